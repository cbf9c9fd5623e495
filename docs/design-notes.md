# PASQ design notes

Each design failure met while building PASQ, with its cause and its fix. Figures name the run
that made them; all are schematic (transistors with the estimated wire loads), none extracted.

## Tail mirrors: the first cascode lost saturation at the fast, hot corner
- Seen: with 4 um cascode fingers in pasq_tails, the Y-tail current at a 0.55 V drain fell to
  0.971 of its 1.2 V value at ff, 85 C (block deck benches/tails.sp, schematic).
- Cause: the narrower cascode runs at a larger Vgs, which pulls the mirror devices' drains
  (iref R_b - (Vgs(cascode) - Vgs(mirror))) down to ~0.20 V, into their triode region.
- Fix: 6 um cascode fingers and R_b retuned (2 x 34 um rppd, 4.43 kOhm): the mirror drains sit
  at 0.34-0.39 V over the corners, and the 0.55 V / 1.2 V ratio is 0.991-0.995 at the five
  corners checked with benches/tails.sp. Cost: 94 fF at each Y-tail drain, 60 fF at each X
  tail. R_b sits where the 0.55 V ratio peaks at ss, -40 C (flat from 26 to 38 um).

## The X-emitter zero peaks the X response
- Seen: the ac bench (`signoff sim signoff/pasq.toml ac --corner CORNER --samples 0`,
  schematic) gives bw 19.9 GHz with 1.9 dB of peaking at slow_hot and 35 GHz with 3.2 dB at
  fast_cold; the 8 GHz row is met with room, but the response is not flat.
- Cause: each X emitter carries ~70 fF to ground (the X tail's cascode drain, 60 fF, and wiring)
  across R_X / 2 ~ 310 Ohm: the converter's transconductance rises from ~7 GHz, a zero that the
  architecture wanted placed on purpose or kept out of band.
- Fix: open. Either narrower X-tail cascodes (the X tails have ~0.5 V of spare compliance, so
  they can run at a larger Vov than the Y tails) or a resistor between tail and emitter, then the
  zero placed against the collector pole on purpose; judged at fast_cold, where peaking is worst.

## Some mismatch samples and corners found no operating point
- Seen: in the first whole runs (`signoff run signoff/pasq.toml`, schematic) mismatch sample 19
  of the dc and ft benches, later sample 8 and the tt run at 85 C / 3.135 V, stopped with
  "Transient op failed, timestep too small" after gmin and source stepping had failed, each
  time at an npn13G2 of the X pair; ngspice also printed "The temperature limiting function
  received NaN". The same deck with the HBTs' self-heating off converged every time.
- Cause: from ngspice's zero starting point the tails' gates are at 0 V, so every HBT starts at
  zero current, and the self-heating HBTs' Newton steps then wander (the kit's note: HBT
  self-heating stalls at zero current). Whether a run converged depended on the sample and on
  the last sweep's end state, so it looked random.
- Fix: starting guesses (`.nodeset`, which constrains no solution) in benches/fixture.sp, the
  tails' gate nodes first, then the stack from vcc down; and the dc bench runs every curve in
  two halves outward from 0. With them, all 30 seeds of the tt mismatch set converged from zero
  with no gmin stepping (op runs of the dc deck, seeds 1-30), and the whole dc bench at tt with
  its 30 samples and 4 supply-temperature ends ran in 55 s instead of 11 minutes.
- A shunt from every node (`rshunt`) also helped some cases and was not kept: it treated a
  symptom and left others failing.

## The scale factor moves with the corners
- Seen: `scale` from the dc bench is 0.88 at slow_hot and 1.18 at fast_cold (1.015 at tt), and
  the fn bench's error is 4.8 % FS at fast_cold (limit 20 % FS), schematic.
- Cause: the gain is 2 R_L / (I_TX R_X R_Y) with the converters' 2 r_e added to R_X and R_Y:
  the reference current is external and fixed, so the gain follows the rppd sheet resistance
  (-10/+10 % at bcs/wcs) and, through r_e = VT / I, temperature.
- Fix: none needed for the rows (function <= 20 % FS at every corner is met); a reference that
  tracks rppd would make the scale factor a ratio of resistors. Written down as a choice for the
  datasheet, not a fault.

## Bench slips met on the way (not circuit faults)
- ngspice's `compose ... values -0.8 -0.53 ...` read the list as one expression and gave 11
  values for 18: the dc bench now computes its held values as (n - 3) * 0.8 / 3, which also
  makes 0 exact.
- Vectors made with `let` inside an analysis's plot are gone once the next analysis runs: the ac
  bench keeps its per-Y results in vectors made before the first analysis.
