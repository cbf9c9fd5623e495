# PASQ design notes

Each design failure met while building PASQ, with its cause and fix; each trade for an aim
beyond the rows, with its best figure.

Terms used in the notes:

- Source of a figure: schematic (transistors with estimated wire loads) or extracted (the drawn
  core's extraction, capacitance only, in the whole circuit); each figure names its run.
- On a copy: a copy of the design with the one change named, run by `signoff sim CONFIG BENCH
  --corner CORNER --samples 0`; the copies are not kept.

## 1. Tail mirrors: the first cascode lost saturation at the fast, hot corner
- Seen: with 4 um cascode fingers in pasq_tails, the Y-tail current at a 0.55 V drain fell to
  0.971 of its 1.2 V value at ff, 85 C (block deck benches/tails.sp, schematic).
- Cause: the narrower cascode runs at a larger Vgs, which pulls the mirror devices' drains
  (iref R_b - (Vgs(cascode) - Vgs(mirror))) down to ~0.20 V, into their triode region.
- Fix: 6 um cascode fingers, R_b retuned (2 x 34 um rppd, 4.43 kOhm). Mirror drains at
  0.34-0.39 V over the corners; the 0.55 V / 1.2 V ratio 0.991-0.995 at the five corners
  checked with benches/tails.sp. R_b where the 0.55 V ratio peaks at ss, -40 C (flat from 26
  to 38 um).
- Cost: 94 fF at each Y-tail drain, 60 fF at each X tail.

## 2. The X-emitter zero peaks the X response; the X port's resistance is negative
- Seen (design review R1, R3; reproduced on the first circuit, schematic, tt): X gain relative
  to 10 MHz +2.25 dB at 8 GHz; least Re(Zin) of the X port -689 Ohm differential (near 5 GHz)
  and -1087 Ohm a pin in common mode (near 1.1 GHz).
- Cause: each X emitter carried its tail's cascode drain (60 fF) and wiring across R_X / 2: a
  zero near 7 GHz. The X pair is then an emitter follower into a capacitive load, whose input
  resistance is negative between f_beta and f_T.
- Fix: the X tail at the centre of R_X (two halves, one 2.4 mA tail at ex). Differentially ex
  is a virtual ground, so the tail's capacitance leaves the emitters. On a copy with only this
  change: differential Re(Zin) +48 Ohm at its least; the response falling monotonically
  (-1.1 dB at 8 GHz, bw 12.3 GHz at tt; 9.7 GHz at slow_hot). Then the zero placed on purpose
  with a MIM C_Z across the emitters, and base stoppers R_B for a positive differential port:
  C_Z 31 fF and R_B 300 Ohm, chosen on the extracted core (section 3).
- Not kept: a common-mode snubber at ex (25 Ohm and 5 pF, ideal parts, on a copy). Common mode
  positive at tt (least +25 Ohm a pin), but the negative region moved lower, to -5.8 kOhm near
  0.1 GHz at fast_cold, where the pin is a few fF.

## 3. C_Z and R_B: flat response against the port's common mode
- C_Z: the zero 1/(2 pi R_X C_Z) against the collector-node pole. Extracted core, ac bench at
  slow_hot / tt / fast_cold: C_Z 28 fF, flat_db 0.89 / 0.30 / 0.11 and bw 12.7 / 16.4 /
  21.9 GHz; 31 fF, 0.41 / 0.22 / 0.37 and 13.7 / 17.7 / 23.6 GHz; 34 fF, 0.35 / 0.52 / 0.67
  (peaking 0.72 dB at fast_cold). Kept: 31 fF, every corner within 0.5 dB.
- R_B, on copies (schematic, core wire estimates, Kq 18, C_Z 28 fF): 164 Ohm, differential
  Re(Zin) -194 Ohm (tt); 300 Ohm, positive at every corner (+36 to +146 Ohm), bw 14.3 GHz at
  slow_hot; 800 Ohm, the common mode positive too (least +181 Ohm a pin at slow_hot), but bw at
  slow_hot 10.6 GHz (-1.5 dB at 8 GHz) and 2.4 nV/rtHz more thermal noise a side. Kept: 300 Ohm.
- Trade recorded: the common-mode aim (Re(Zin) + 100 Ohm > 0 a pin) met on the extracted core
  at tt, slow_hot and fast_cold (zin_cm_ohm -72 / -39 / -56 Ohm, the CI run); missed at the
  ff_lovdd_hot crossing (-140 Ohm, corner crossings, section 5). Where it is negative the pin
  is a ~9 fF capacitance (-j18 kOhm at 1 GHz); with 1 nH a side the port settles (ring bench,
  below).
- Ring bench (benches/ring.sp: 1 nH in series with each X source side, a 35 ps edge) at tt and
  fast_cold, extracted (`make crossings`): output peak-to-peak 1-2 ns after the edge 2.3 uV
  and 47 uV, decaying; no common-mode ringing. The first circuit, on a copy with the same
  bench, also settled (0.21 mV peak-to-peak at fast_cold, decaying to 0.05 mV): 1 nH did not
  find its negative resistance; a longer line or a different source could.

## 4. Full scale sat on the converters' cut-off (R2): currents for linearity, Kq for offset
- Seen (design review R2; reproduced, schematic): nl over +-1 FS 1.67 % FS at tt and 3.80 % FS
  at fast_cold; output at X = Y = 1 183 mV at tt (dc bench, nl_fs_pct and fs_mv).
- Cause: Vx_FS 0.70 V against I_B R_X 0.63 V, Vy_FS 0.52 V against I_E R_Y 0.43 V, with the
  rppd at -10 % at res bcs.
- Fix: the output is 2 R_L I_E x y = 2 R_L x Vy / R_Y, so I_E moves the Y pair away from its
  cut-off without changing the gain. I_E 1.5 -> 1.8 mA a side; I_B 1.0 -> 1.2 mA to keep
  Kq/Kd = I_E/I_B (phi_E = phi_B); R_X 629 -> 562 Ohm (I_B R_X 0.63 -> 0.67 V); R_L 72 -> 75
  Ohm (eight strips); R_CM for a 0.75 V drop (the lower output common mode takes back 0.3 mA
  from the 1 kOhm loads). On a copy at Kq 12: nl_fs_pct 0.86 / 0.52 / 1.65 % FS at tt /
  slow_hot / fast_cold, fs_mv 194 / 177 / 209 mV, power 33.1 mW (30.6 before).
- Seen (the offset row, Kq 12): offset_mismatch -2.88 / +3.10 % FS (3 sigma of 30, on a copy,
  schematic): missed.
- Cause: the quad's area offset scales with I_E R_L; for linearity to full scale the converters
  reach only ~0.85 of their range at X = Y = 1, so I_E R_L is larger against the full-scale
  output.
- Fix: Kq 12 -> 18 and Kd 8 -> 12 (the architecture's fallback): -2.43 / +2.66 % FS on a copy.
  Cost: 36 quad collectors on each of cp, cn; the collector-node pole 12.3 -> 9.5 GHz at
  slow_hot; C_Z grown to place the zero on it.
- Trade recorded: power 33.3 mW at tt (fn bench, extracted, the CI run), 7.5 % under the 36 mW
  row, where the margin aim asks 20 %. The full-scale aim met at every corner, at fast_cold
  with no room: nl_fs_pct 1.99 % FS (the CI run; 1.65 % FS on the Kq-12 copy). Offset
  -2.18 / +2.24 % FS in the CI run.

## 5. An unloaded output broke the 1.5 V limit (R4)
- Seen (design review R4): the followers' Vce 1.57 V at slow_cold with the outputs open.
- Cause: the followers' collector level shift was a resistor, whose drop only the load's
  current set.
- Fix: one diode-connected npn13G2 level shift of 8 units shared by both followers (their signal
  currents cancel at fc), a 0.5 pF MIM across it: the followers' Vce is the load drop plus the
  difference of two Vbe at comparable current densities, whatever the load.
- Run: open-output bench (benches/open.sp, 1 MOhm loads), extracted, `make crossings`: the
  followers' largest Vce 0.94 V at slow_cold and 0.79 V at fast_cold; every HBT's 1.38 V (the
  X pair's).

## 6. Bleeds: a current common to both sides, not across the devices
- Seen: a first bleed, rhigh across each X and Y device's collector and emitter: nl_fs_pct 0.86
  against 0.81 % FS without bleeds (on copies, tt).
- Cause: it keeps the diode and quad emitter nodes alive but takes its current from the off
  device itself, so the pair cuts off earlier.
- Fix: bleeds from dp, dn, qa, qb to gnd: the same nodes alive, the converters left alone (a
  current common to both diodes only scales x): nl_fs_pct 0.80 % FS. Kept.
- Limit: the doubly overdriven quad unit (X and Y both at 1.25 FS) still falls to ~30 nA, the
  product of two off-side ratios, 18 uA / 2.4 mA each. At X, Y within +-1 FS every unit carries
  0.86 uA or more (alive bench, schematic, tt). Bleeds ten times larger: ~8 % of the gain and
  1.5 mW; not taken.
- Checked: the gmin stepping and the 'temperature limiting function received NaN' message,
  which the review linked to near-zero currents, did not move with the bleeds. dc bench at tt,
  its four supply-temperature ends (copies with no bleed, the first bleed and the kept one,
  schematic): gmin stepped 71-88 times in each -40 C run and 36 times in each 85 C run, NaN
  once in each; none at 27 C. Cause: section 7.

## 7. Operating points: dummies at zero current, starting guesses at the temperature ends
- Seen: once the core was drawn, every operating point of the dc bench (the start of each of
  its 36 sweeps) failed Newton, failed dynamic gmin stepping and needed true gmin stepping,
  even at 27 C and 3.465 V; a dc run at -40 C 3-5 minutes, the mismatch set at tt about 9
  minutes (extracted, on copies).
- Cause 1: the first layout drew its 68 dummy units as whole kit npn13G2 cells, every terminal
  on gnd; the extraction keeps them as HBTs, and a self-heating HBT at exactly zero current
  gives the model's temperature limiting function a NaN. Shown on the schematic: 68 such
  devices added to pasq_core gave the same NaN and gmin stepping at 27 C (an op deck at tt,
  3.465 V); none without them.
- Fix 1: the dummies are the kit cell without its emitter window (layout/core.py): no device
  in the extraction there (120 HBTs, not 188); DRC and LVS pass. The same op deck on the
  extracted core: no gmin stepping, no NaN; the dc bench at tt with its mismatch set 4.6
  minutes (on a copy, beside another run).
- Cause 2: the starting guesses (.nodeset) are typical-temperature values; at -40 C and 85 C
  the stack sits 50-140 mV from them (qa 1.69 V below vcc at -40 C against 1.58 V guessed), and
  each sweep's first operating point steps gmin. ngspice has no temperature in a .nodeset
  expression.
- Fix 2, none: without starting guesses the temperature ends converge faster, but 11 to 15 of
  the 30 mismatch samples of the dc and ft benches found no operating point (on copies). The
  guesses kept; the temperature ends pay a few minutes.
- Later: the guesses were not the whole cause; ngspice's DC transfer-curve mode steps gmin
  where a plain operating point does not, and the dc bench now walks its curves (section 24).

## 8. The extraction renumbers devices
- Seen: with the drawn core in the dc bench (extracted), the X pair's current probes
  (@q.xdut.xcore.xx.xq1a...[ic]) and the net xx.e1 no longer existed; the bench stopped.
- Cause: the extraction is flat: devices renumbered, a sub-instance's net x/n becomes x_n.
- Fix: e1 and e2 are nets of pasq_core (ports of pasq_xvi); the dc bench forms the core's input
  ratio x_c from the drops across the two equal halves of R_X, (V(e1) - V(e2)) / (V(e1) +
  V(e2) - 2 V(ex)). Against the device currents it agrees to 1e-4 at every fit point
  (schematic, tt). Device currents (the bleeds' check) moved to the alive bench, run on the
  schematic.

## 9. rppd: the head resistance is 70/w, not 35/w
- Seen: R_X halves drawn w 1u l 1.05u for 307 Ohm gave 340 Ohm (an ngspice run of the kit's
  rppd at res_typ); the gain fell 5 %.
- Cause: the model's head resistance rzspec/w applies at each end: R = 260 l/(w + 0.006) +
  70/w.
- Fix: every rppd size taken from a kit run (values in the block files' comments).

## 10. Layout: what the drawn core needed
- First DRC, seen: an emitter via centred 7.5 nm off the grid; vias with no pad on their top
  metal (M2.c1, M3.c1, M4.c1). Fix: coordinates snapped to 5 nm; every metal of a via stack
  padded.
- Base tracks on Metal3, seen: the total capacitance unchanged, cp-cn coupling 2.1 -> 3.9 fF.
  Reverted.
- C_Z, seen: a small C_Z broke TM1.b (TopMetal1 spacing). Cause: the kit's top plate is a fixed
  2.52 um. Fix: the script reads the plate's box from the PCell.
- Current density, seen: the first tracks 0.4 um wide, where a quad column carries up to 1.8 mA
  (the kit's technology LEF: 2 mA/um on Metal2-5, 1 mA/um on Metal1, 0.4 mA a via cut). Fix:
  every track, bus and via stack sized for its largest DC current (table in layout/core.py);
  cp and cn 43 -> 48 fF (extracted). R_X, 2.4 mA in one half when the pair is overdriven:
  1 -> 4 um wide for the same resistance.
- Extracted wiring against the schematic's estimates (budget 40 fF on dp, dn, cp, cn and 25 fF
  on qa, qb, made for a 64-unit array): extracted totals dp 57.5, dn 56.2, qa 58.3, qb 54.8,
  cp 47.7, cn 47.7, e1 10.6, e2 10.6 fF (96-unit array; about 23 fF of qa's is the kit cells'
  own emitter metal). The row that the extraction moved: bw at slow_hot 14.3 GHz (schematic
  with estimates, C_Z 28 fF) -> 12.7 GHz (extracted, same C_Z), mended by C_Z 31 fF.

## 11. Some mismatch samples and corners found no operating point
- Seen: in the first whole runs (`signoff run signoff/pasq.toml`, schematic) mismatch sample 19
  of the dc and ft benches, later sample 8 and the tt run at 85 C / 3.135 V, stopped with
  "Transient op failed, timestep too small" after gmin and source stepping had failed, each
  time at an npn13G2 of the X pair; ngspice also printed "The temperature limiting function
  received NaN". The same deck with the HBTs' self-heating off converged every time.
- Cause: from ngspice's zero starting point the tails' gates are at 0 V, so every HBT starts at
  zero current, and the self-heating HBTs' Newton steps wander (the kit's note: HBT
  self-heating stalls at zero current). Convergence depended on the sample and on the last
  sweep's end state: it looked random.
- Fix: starting guesses (`.nodeset`, which constrains no solution) in benches/fixture.sp, the
  tails' gate nodes first, then the stack from vcc down; the dc bench runs every curve in two
  halves outward from 0 (walked in one sweep a kind since section 24). With them, all 30 seeds of the tt mismatch set converged from zero
  with no gmin stepping (op runs of the dc deck, seeds 1-30); the whole dc bench at tt with its
  30 samples and 4 supply-temperature ends in 55 s instead of 11 minutes.
- Not kept: a shunt from every node (`rshunt`): it helped some cases, treated a symptom and left
  others failing.

## 12. The scale factor moves with the corners
- Seen: `scale` from the dc bench 0.88 at slow_hot and 1.18 at fast_cold (1.015 at tt); the fn
  bench's error 4.8 % FS at fast_cold (limit 20 % FS); schematic, first circuit. The repaired
  design, extracted, the CI run: scale 0.888 / 1.015 / 0.992 / 1.163 at slow_hot / tt /
  slow_cold / fast_cold, function error 4.5 % FS worst (fast_cold).
- Cause: the gain is 2 R_L / (I_TX R_X R_Y) with the converters' 2 r_e added to R_X and R_Y.
  The reference current is external and fixed, so the gain follows the rppd sheet resistance
  (-10/+10 % at bcs/wcs) and, through r_e = VT / I, temperature.
- Fix: none needed for the rows (function <= 20 % FS met at every corner); a reference that
  tracks rppd would make the scale factor a ratio of resistors. A choice for the datasheet, not
  a fault.

## 13. Noise estimate: the diode pair and the quad set the noise floor
- Checked first (benches/rnoise.sp, `signoff sim signoff/pasq.toml rnoise --corner tt
  --samples 0`): one rppd of R_L's size, fed by a noiseless AC current source, gives in .noise
  3.146 nV/sqrt(Hz) against sqrt(4kTR) = 3.146 with R = 597.1 Ohm (Re(Z) in the same deck) and
  T = 300.15 K (rppd_noise_ratio 1.000, 1 MHz to 10 GHz); at slow_hot 658.3 Ohm, 358.15 K,
  ratio 1.000. The r3_cmc device makes its thermal noise. ngspice 45 refuses .noise under KLU
  ("Noise simulation is not (yet) supported with 'option KLU'", on a copy of the deck with
  `option klu`); both noise decks set `.option sparse`, their logs read "Using SPARSE 1.3".
- Seen: the per-source output integrals of the noise2 plot (`noise ... 1`, `print all`) add up
  to more than the total for the OSDI devices (r3_cmc rppd, rhigh, rsil; psp103). At tt,
  Y = +1, the built-in devices (HBTs, the fixture's resistors) give 387 uV of the 425 uV total,
  the OSDI devices' own entries 604 uV; at Y = 0 the R_L strips read 4.7 V each. Their entries
  are close to their X-referred integrals instead (a ratio 0.87-1.04 over the devices). The
  X-referred list does add up (1.4698 mV, every part included, against inoise_total
  1.4698 mV), and the total output spectrum is right (its trapezoid integral over the sweep
  within 1e-4 of onoise_total).
- Cause: ngspice 45's OSDI noise summary, not the circuit.
- Fix in measure/noise.py: a built-in device's share is its own output integral; the OSDI
  devices share what the built-in ones leave, in proportion to their X-referred integrals. The
  script refuses a listing whose X-referred parts miss inoise_total by 0.1 %, or whose built-in
  parts exceed the total.
- Checked on a copy of the extracted tt run, one block's resistors at a time made ideal
  noiseless resistors of the same value (the drop in output noise power over 10 MHz-10 GHz is
  that block's share): R_B 3.87 %, R_X 2.81 %, R_L 8.15 %, R_O 1.66 % at Y = +1 (the script:
  3.88, 2.74, 8.83, 1.74); R_L 17.9 % and R_O 3.6 % at Y = 0 (19.1, 3.1). All six resistor
  groups ideal but noisy: the total moved by 0.3 %.
- Seen (noise bench, extracted core, tt): X-referred 17.9 nV/sqrt(Hz) at 1 GHz at Y = +-1; of
  the output noise 38.7 % the diode pair's, 37.3 % the quad's, 8.8 % R_L, 4.1 % the followers,
  3.9 % R_B, 2.7 % R_X, 1.3 % the X source's 100 Ohm.
- Cause: Gilbert's linearization itself. The X voltage reaches the diode nodes divided by
  u = I_B R_X / VT ~ 26, so any noise voltage at the diode nodes (the diodes' and the quad's
  base resistance and shot noise) counts at X multiplied by u; the converters' own noise (R_B,
  R_X, the X pair) counts 1 : 1. The quad's collector shot noise is the floor at Y = 0
  (68.8 %, with R_L 19.1 %).
- Fix: none; no row holds noise. A lower noise would take a smaller u (less X linearity to full
  scale, nl_fs_pct) or more diode and quad units (more collector-node capacitance, bandwidth).

## 14. The model

### 14.1 The bleeds' sign
- Seen (model bench on a copy, `signoff sim signoff/pasq.toml model --corner tt --samples 0`,
  extracted core): the model's scale 1.061 against the transistors' 1.015; its collector
  currents' sum 3.554 mA against the core block run's 3.633 mA.
- Cause: the model subtracted the bleeds and the quad's base currents from the diodes' and the
  quad's currents. Both are drawn through them: the quad's emitters feed the Y collectors and
  the qa, qb bleeds; the diodes feed the X collectors, the dp, dn bleeds and the quad's bases.
- Fix: added, in the cell (model/gilbert.py) and in the balance run that reads gamma
  (model/run.py). Then at tt: scale 1.021 (transistors 1.015), nl 0.281 % FS against 0.288.

### 14.2 What its bandwidth leaves out
- Seen: with the diode and collector nodes as single poles and the X emitters' zero from C_Z,
  the model gives 23.7 GHz at tt against the ac bench's 17.7.
- Tried: the source and stoppers seen through beta(f), an emitter inductance
  (100 Ohm + R_B)/omega_T, alone: 25.6 GHz in a first cut that divided it by the units a side
  (a slip), 35.1 GHz without the slip. With C_Z it resonates and lifts the response, where the
  circuit's base-side capacitances damp it. Left out.
- Cause of the gap: the HBTs' excess phase and the distributed collector node, which one pole a
  node leaves out.
- Fix: none; the estimate stays a guide to which node limits (the collector node, 11.3 GHz in
  the model, 11.5 in the ac bench), and no row rests on it.

### 14.3 A warning read as a failure
- Seen (first whole CI run with the model, clean clone of 8a3972c): model_nl gave no value at
  slow_cold and fast_cold; the model stopped on "singular matrix" in its core block run's log.
- Cause: ngspice's "Warning: singular matrix: check node ..." lines during gmin stepping (the
  R_Y midpoint and ex sit between ideal tail sources at the first iteration); every sweep had
  finished.
- Fix: the model fails on ngspice's errors and on a data file short of its sweep's rows (each
  file's count checked), not on that warning. model_nl at slow_cold 0.004 and fast_cold 0.007
  points on a copy (`signoff sim ... model --corner C --samples 0`).

## 15. Planted circuit faults: a slip that the row catches
- Seen: the first choice for the second fault, the X tail mirror drawn with 36 fingers
  (1.8 mA, copied from the Y tail's line), moved the transistors' nl only to 0.91 % FS at tt
  (the model: 1.01, phi_B 4.07 mV against phi_E 5.34): the row would not have caught it.
- Cause: a fault must fail its row; that slip is too small for nl.
- Fix: the slip kept is the mirror sized for one side's current, 24 fingers (1.2 mA): nl
  7.73 % FS at tt (model 7.94, nl_err 0.21 points), phi_B 2.76 mV.
- The diode fault (diode D2 with 8 units) needed the layout's bookkeeping to count a device's
  units rather than take K from the constants, and the vcc buses to skip a cell that became a
  dummy. LVS still matches; at tt the transistors' nl 3.12 % FS, the model's 3.16 with gamma
  1.50 on both loops.

## 16. Bench slips met on the way (not circuit faults)
- Seen: ngspice's `compose ... values -0.8 -0.53 ...` read the list as one expression and gave
  11 values for 18. Fix: the dc bench computes its held values as (n - 3) * 0.8 / 3, which
  also makes 0 exact.
- Seen: vectors made with `let` inside an analysis's plot are gone once the next analysis runs.
  Fix: the ac bench keeps its per-Y results in vectors made before the first analysis.

## 17. The core's wiring broke phi_E = phi_B; its emitter-node buses gave an offset
- Seen (design review, "Review of the drawn core", C1 and C3; the review's figures, read from
  the first drawn core's stretches with the kit's sheet resistances, nothing simulated): each
  quad column's Metal5 emitter track tapered to the current-density limit, so every unit pitch
  dropped ~1.4 mV and units sat 1.4-6.7 mV above their bus; the wiring added ~8 mV to phi_E and
  ~0.5 mV to phi_B, an ohmic error of ~0.5 % FS by the model's loop equation against Gilbert's
  condition phi_E = phi_B (section IV, eq. 28). On the qa and qb buses Q1's landings sat
  0.88 mV above the Y collector taps, Q2's 0.59, Q3's 0.33, Q4's 0.11: 0.32 % FS of systematic
  offset, since Q1 and Q3 both collect at cp.
- Cause: widths sized for electromigration, not for matching; the quad's bases sensed the diode
  net where diode current flowed; the Y collectors tapped each bus at one end.
- Fix (layout/core.py): one strap pattern for every unit, quad and diode alike; the quad's
  emitters on a 3 um TopMetal2 strip a column (0.026 Ohm a pitch) to a bar that joins each
  pair's two columns, the Y collector tapping the bar's centre, equally far from both devices;
  the quad's bases on a Metal4 track a column that carries base current only, landing at the
  top of its column's diode strip (Kelvin sensing); each column's diodes feeding their own X
  unit, so the strips' ties carry only bleed and base current; the diodes' base and collector
  trunks joined only at the vcc pin; every wire 10 % over its largest DC current (kit.ALLOW;
  the review's C5 found tracks exactly at the limit).
- Figures (layout/core.py's print in `make gds`: each net's drawn stretches solved at X = Y = 0,
  tt, the kit's typical sheet and via resistances; not extracted, since the extraction gives the
  HBTs' nets no resistance): phi_E of the wiring 1.526 mV, phi_B 1.209 mV, difference 0.317 mV
  (aim 0.5; the review's first core ~7.5); each quad device 0.350 Ohm of emitter and 7.49 Ohm
  of base wiring, all four alike; diodes 0.381 Ohm; largest unit-current spread 0.68 % (the X
  pair; the quad 0.09 %); wiring offset 0.0000 % FS (aim 0.05; the review's first core 0.32).
- The model with these resistances (`signoff sim signoff/pasq.toml model --corner tt --samples
  0`, 2026-12-24, block runs on the extracted blocks): phi_E 6.645 mV, phi_B 6.602 mV with the
  wiring (5.339 / 5.372 without), ohmic term dr_wired_model_pct 0.016 % FS, nl 0.2810 % FS with
  the wiring against 0.2811 without.
- Trade: the Kelvin base tracks and the TopMetal2 strips add wiring capacitance. The core's
  extracted wiring capacitance 386.8 -> 458.6 fF (the sum over its nets, signoff extract). At
  tt the X bandwidth 17.7 GHz (the CI run on commit 839e00d: the first core extracted, the
  output stage a schematic with wire estimates) -> 16.25 GHz (all three blocks drawn and
  extracted, so not the core's wiring alone), dnode_ghz 19.7 -> 18.9 GHz (`signoff sim
  signoff/pasq.toml ac --corner tt --samples 0`, 2026-12-24); within the row's 8 GHz and the
  stretch row's 12 GHz at every corner (README). The core 67.0 x 170.5 um (was 67.0 x 181.8).

## 18. The quad passed 1.5 V with the reference current off or low
- Seen (design review, "Review of the drawn core", C2; the review's operating-point deck at
  slow_cold, X = Y = 0): 1.529 V with the reference source off, 1.535 V at ~5 uA, 1.501 V at
  ~14 uA, 1.487 V with the pin open. A supply ramp ahead of the reference, or a tap of the
  equalizer switched off by its reference, is in this state.
- Cause: the load drop is the quad's own current through R_CM and R_L; with the tails off it
  vanishes, and the quad's Vce is Vbe_d + Vbe_q at bleed current.
- Fix: R_F, an rppd from the load node vl to the followers' collector node fc (circuit/
  pasq_out.sp). The 1 kOhm output loads draw ~2 mA a side through the followers whatever the
  tails do, and R_F takes part of it through R_CM: a drop that needs no tail.
- Runs: the dc bench holds the review's cases as points (reference 0, 5, 14, 50 uA behind its
  1 MOhm, then the pin open, at both supply and both temperature ends), kept out of the fits,
  and prints their worst Vce as vce_lowref_v; they count in the row vce_max. benches/ramp.sp
  (outside CI) ramps the supply from 0 to 3.465 V with the reference arriving late.
- Attempts (each the worst Vce over the low-reference points, slow_cold): without R_F 1.535 V
  (schematic); R_F 1.5 kOhm 1.457 V (dc bench on the extracted core of the time), and the ramp
  bench at slow_cold 1.446 V at its worst, 1.321 V at its end; R_F 1 kOhm 1.421 V (dc bench,
  schematic core, on a copy). Kept: 1 kOhm. In operation it carries ~0.2 mA (34 mV more drop at
  slow_cold) and no power of its own, since the current is the followers'.
- Not held by R_F: the outputs open and the reference off. No load current flows, R_F carries
  nothing, and the quad goes back to Vbe_d + Vbe_q at bleed current. The open bench prints that
  state (vce_lowref_open_v, corner crossings, section 6): outside the specification's rows
  (which hold the outputs loaded); the datasheet's operating conditions name it (section 22).

## 19. The output stage's first cut loaded the collector nodes
- Seen: the first cut of layout/out.py extracted 36 fF on cp (signoff extract, pasq_out alone);
  cp and cn set the X bandwidth with R_L.
- Cause: the stage's collector-node metal.
- Fix: the collector-node metal cut: one 0.3 um base feed along the boundary between the two
  follower rows, each column's base track joining just its two units and none under the fc bus;
  cp and cn metal 1 um apart on a side (the cp-cn capacitance counts twice in the differential
  signal); the links that cross the other bus 0.6 um. Extracted: 28.3 fF on cp (pasq_out
  alone), cn its mirror image. Row bw on the extracted stage (signoff/pasq_out.toml, the CI run
  on commit 746b79a): 23.06 / 17.29 / 32.13 GHz at tt / slow_hot / fast_cold.

## 20. The macro: the collector nodes as mirror images; the inter-block wiring's cost
- Placement (layout/pasq.py): the stage right of the core, mirrored about the core's axis, so
  that cp and cn run from the core's right edge to the stage's left edge on Metal3 as mirror
  images (0.830 Ohm each, no via, no crossover); the tails under the core with tx under ex.
- Wires between blocks that carry tail currents (ey1, ey2, eo1, eo2): lengths differ (197.6 /
  167.4 um, 235.8 / 219.1 um, printed by `make gds`). They are in series with the tails'
  current sources: their resistance changes no current, only headroom (the tails' compliance:
  corner crossings, section 4).
- The extracted macro (signoff/pasq_macro.toml, the whole drawn cell's extraction in the
  fixture; the CI run on commit 746b79a): bw 15.87 / 12.50 / 20.73 GHz at tt / slow_hot /
  fast_cold, against the blocks' 16.25 / 12.80 / 21.26 GHz with ideal wires between them (the
  same run's signoff/pasq.toml) and 16.25 GHz at tt (`signoff sim signoff/pasq.toml ac
  --corner tt --samples 0`, 2026-12-24). The wiring between the blocks, mostly cp and cn, costs
  ~0.4 GHz at tt; flat_db 0.19 / 0.65 / 0.29 dB (aim 1.0).
- The rows other than bw run on the three blocks' extractions: a flat extraction of the macro
  has none of the hierarchical nodes that the dc bench's probes, the model's block runs and the
  noise post read. The extraction holds capacitance only, so the wiring between the blocks
  changes no DC figure. Its AC part, on the macro at tt without mismatch (`signoff sim
  signoff/pasq_macro.toml ft --corner tt --samples 0`, and fn, 2026-12-24): in-phase
  feedthrough 0.0044 % against 0.0038 % on the blocks with ideal wires (the same command on
  signoff/pasq.toml), function error 0.11 % FS against 0.08, power 33.1 mW both.

## 21. Offset under mismatch kept less margin with the whole cell drawn
- Seen: offset_mismatch, 30 seeded samples at tt, -2.48 / +2.29 % FS (the CI run on commit
  746b79a: three drawn blocks extracted) against -2.18 / +2.24 % FS (the CI run on commit
  839e00d: the first drawn core, the other blocks schematics). The limit (+-3 % FS) holds; the
  20 % margin aim (2.4 % FS) misses by 0.08 % FS at the negative side.
- Cause, as far as the runs show: the samples' standard deviation 0.74 -> 0.80 % FS, their mean
  +0.03 -> -0.09 % FS. From 30 samples a standard deviation is known to about 13 % and a mean to
  about 0.15 % FS: the change is within what the run resolves. The wiring's own systematic
  offset is 0.0000 % FS (layout/core.py's print; the quad alone, 0.0054 % FS with the X pair
  since section 26).
- Fix: none. Kq went to 18 for this row once (section 4); the next step, larger quad units or
  more of them, costs the collector-node pole that bw_stretch now keeps with 4 % to spare.

## 22. The outputs open with the reference off: R_F holds nothing (pending)
- Seen: benches/open.sp (1 MOhm loads) with the reference off, at 5 uA or the pin open:
  vce_lowref_open_v 1.545 V at slow_cold and 1.531 V at fast_cold (`signoff sim
  crossings/crossings.toml open --corner slow_cold --samples 0`, 2026-12-24, extracted blocks).
- Cause: R_F's drop is the output loads' current; open outputs draw none, and the tails, which
  would set the other drop, are off. The quad's Vce is Vbe_d + Vbe_q at bleed current, as on
  the first circuit.
- Mends weighed, none built: a resistor from the load node to gnd, or larger bleeds (~0.3 mA for
  the ~50 mV needed at slow_cold, ~1 mW always, leaving power 5 % of margin); a clamp on the
  load node that the tails' bias turns off (an sg13_hv NMOS from vl to gnd, its gate held low
  by an inverter on the mirror gate b, ~3 uA when the reference runs): no power in operation, a
  new device group in pasq_out and its layout.
- Reason for none: the state is outside the specification's rows, which hold the outputs
  loaded. It stands in signoff/pending (open-output-reference-off); the datasheet's operating
  conditions name it.

## 23. Noise shares of the extracted output stage
- Seen: with the output stage extracted, measure/noise.py put R_L, the followers and R_O in
  "other".
- Cause: the extraction numbers pasq_out's devices (X0, X1, ...), and the script knew them by
  their schematic names.
- Fix: measure/noise.py classes them by model and nets, as it does the extracted core's, and
  fails on a device of the stage that fits no block (tests/test_noise.py).

## 24. CI took 37 minutes: cold operating points at the temperature ends
- Seen: `make signoff` on this design took 1670 s (2026-12-25, this machine, the run folders of
  signoff/pasq.toml read for each run's start and end); signoff/pasq.toml took 1514 s of it, its
  spec check 1111 s and its two faults 403 s. The dc runs at 27 C took 37-55 s; those at -40 or
  85 C took 164-691 s (tt at -40 C, 3.465 V the longest), and each fault's longest corner
  170-400 s. The CI run on commit 4f584af took 2197 s.
- Cause: in ngspice's DC transfer-curve mode the first point of every sweep, and some later
  points, failed Newton at the temperature ends and stepped gmin (dynamic stepping failing, then
  true gmin stepping): 101 times in the 514 s run of tt at -40 C, 3.465 V, about 5 s each
  (alone, on a copy). A plain `op` at the same bias converged directly in 0.1-0.2 s; raising
  itl1 and itl2 to 1000 did not help. The dc bench ran 51 sweeps a run (every curve in two
  halves outward from 0), so it paid 51 cold starts. The extracted tails' 288 single-finger
  devices were not the cause: at 27 C the run took 37 s with them.
- Fix: the dc bench walks all the curves of one kind in one dc sweep of a step source, the X and
  Y drives functions of the step (out from 0 to +1.25 FS, back, out to -1.25 FS, back, then to
  the next held value); the walked points carry kind -1, which measure/transfer.py skips (its
  tests). Eight cold starts a run instead of 51, and at most the hardest corner steps gmin:
  tt 26 s (was 37), fast_cold 53 s, slow_hot 63 s, tt at -40 C, 3.465 V 104 s (was 514), each
  alone on a copy; `signoff sim signoff/pasq.toml dc --corner slow_cold --samples 0` (five runs)
  59 s (was 268 s).
- A first walk built its drives from a chain of sources (the step within a curve, the curve,
  the swept value, each its own node, some dividing by another node): it stepped gmin at 27 C,
  where the old bench had not (tt 78 s). Each source reads the step directly now, with
  constants only; a point's first Newton step then meets at most one kink.
- Figures unchanged within the runs' own noise: the same dc runs before and after agree to the
  sixth digit (slow_cold: nl 0.175084 % FS both, nl_x 0.095416 / 0.095418, dr 0.074241 /
  0.074240, vce_max 1.42066 V both; da at its numerical floor, 1-4e-6 % FS; offset 1e-11 to
  1e-10 % FS, a numerical zero).
- CI after: `bash .ci/run` on a clean clone of commit 26b2176, empty HOME: 1162 s for test and
  sign-off (2197 s on 4f584af before); signoff/pasq.toml's spec 541 s and faults 133 s (1111 s
  and 403 s in the measurement above). Against that measurement every dc-bench row (nl,
  vce_max, model_nl) is equal to 2.4e-6 relative or better, power and the output stage's bw
  equal. Moved by the layout work of the same change, not by the bench: bw +0.2 % (the core's
  matched e1 feed, section 26), function_tt 0.082 to 0.079 % FS; and the three 30-sample rows
  within their own sampling noise (nl_mismatch 1.46 to 1.48, offset -2.48 to -2.46, feedthrough
  1.28 to 1.22 % FS; sigma from 30 samples carries ~13 % standard error): the redrawn tails'
  extraction lists its 289 devices in another order (read from the two extracted netlists), the
  likely reason a seed's draws now fall on other devices (not traced device by device).

## 25. The core's layout fault after the wiring check
- Seen: with layout/core.py failing past its aims, the planted layout fault core_strap (a quad
  unit's emitter strap left out) no longer built: the unit's 25 uA crosses a thin Metal5 tie,
  the unit spread reads 2.28 % against the 2 % aim, and signoff counted the failed build as no
  catch.
- Fix: the fault is caught by the check that now sees it first: signoff/pasq_core.toml runs it
  as a command fault (make gds must fail, printing "past its aims"). A base or collector strap
  left out instead still builds, but LVS does not see it either (the abutting cells join it):
  tried on copies, not kept.

## 26. The X pair's emitter wiring gave an offset
- Seen: counting the X pair in the wiring offset (design review D4), layout/core.py printed
  0.0552 % FS against its 0.05 % aim: R_X's e1 feed ran 5.3 um longer on Metal4 than e2's,
  x1 7.637 Ohm against x2 7.284 Ohm.
- Fix: e1's feed widened in proportion (1.32 to 1.93 um): x1 = x2 = 7.284 Ohm; the wiring
  offset 0.0054 % FS (quad 0.0000, X pair 0.0054 from the base wiring, 28.5 against 31.7 Ohm).
  The offset at Y = +-1 is I_B dr / Vx_FS, 1.2 mA / 0.70 V, 0.17 % FS an Ohm.

## 27. The followers against a gradient (estimate, not redrawn)
- The two followers' centroids lie 46.0 um apart across the output stage's axis (mirrored, not
  common-centroid). A process gradient of 1 %/mm in I_S gives 12 uV of output offset
  (0.003 % FS), a pessimistic 10 %/mm 119 uV (0.030 % FS); the macro's own heat (about 15 mW
  at the core and 7 mW at the tails, point sources in silicon, 148 W/mK) puts about 38 mK across
  the pair, 70 uV at -1.8 mV/K (0.017 % FS). The gradients are assumptions, not kit data. The
  worst sum, 0.047 % FS, is under a tenth of the offset row's smaller margin (0.52 % FS): the
  followers stay mirrored.

## 28. The tails broke LU.b and TM2.bR
- Seen: layout/rules.py on the drawn tails (and the macro that holds them): LU.b 39.67 um at
  (59.15, 1.50) against 20 um, and TopMetal2 3.3 um beside wide lines against 5 um (TM2.bR).
  Each mirror row was one 71-finger PCell whose N+ ran 98 um between its two end ties; the gnd
  and vcc TopMetal2 plates ran 3.3 um apart over 109 um, and the two rows' gnd straps 2.9 um
  apart over runs of 57 and 22 um. The kit's DRC as signoff runs it passed both (README, its
  forms of these rules).
- Fix: a substrate tie strip under each mirror row's b strap (Activ 0.6 um, x -1.14 to 99.42,
  a Via1 every 5 um onto the row's Metal2 plate; row B up 0.5 um, row A 1.0 um further): every
  N+ point within 15.2 um of a strip, the worst point of the block now 18.44 um (a cascode
  island's end, unchanged). Both rows get the same strip, so their surroundings stay
  translations of each other; no finger or drain stripe moved in x. Row A's TopMetal2 strap
  12 um tall about its TopVia2 line, row B's to 8 um above its line, the comb bars 20 um wide
  (one centred on m0's drain): gaps 5.9 um between the straps, 5.3 um to the vcc plate; no
  TopMetal2 piece over 35 x 35 um, so no slits (Slt.i_TM2). Tails 110.76 x 60.52 um (was
  59.02 tall), macro 166.1 x 246.1 um.
- The source returns improved with the wider comb: tx -62.1 uV from m0 (was -69.6), ty1 - ty2
  -0.164 uV (was -0.172). The tails bench at tt: every current identical to the printed digit
  (ity1 1.8027632 mA), cty1 +1.6e-4 and ctx +1.7e-4 (extracted, `signoff sim
  signoff/pasq_tails.toml tails --corner tt --samples 0`, before and after).

## 29. Two layout builds at once broke each other
- Seen: a `make gds` stopped in layout/tails.py with FileNotFoundError on
  /tmp/bondpad_code_pre.py, raised inside the kit's PCell library, while another build ran.
- Cause: the kit's library writes and deletes a file of a fixed name in the temporary folder
  each time it loads; signoff builds the planted faults' copies side by side.
- Fix: make gds gives each build its own TMPDIR.
