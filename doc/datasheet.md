# PASQ datasheet: four-quadrant multiplier tap cell, IHP SG13G2

PASQ multiplies a wideband differential signal X by a signed, slowly set weight Y: Z = X * Y,
+-200 mV differential at Z = +-1. The tap-weight cell of an analog feed-forward equalizer in a
linear optical receiver.

## 1. Description

- Circuit: Gilbert's diode-linearized multiplier (B. Gilbert, "A Precise Four-Quadrant
  Multiplier with Subnanosecond Response", IEEE JSSC 1968, sections II and VII) on npn13G2
  HBTs.
- Tails: sg13_hv NMOS cascode mirrors. Loads: rppd. Outputs: emitter followers. Supply: 3.3 V.

Sources of the figures:

- Extracted: the whole circuit with the three drawn blocks' extractions (core, tails, output
  stage; capacitance only) joined by the top's ideal wires.
- Macro: the whole drawn cell's extraction, the wiring between the blocks included.
- Model: the Python model of Gilbert's error terms (model/), with parameters from block runs at
  the same corner.
- Estimate from .noise: ngspice's small-signal noise analysis.
- Run: unless a line says otherwise, `bash .ci/run` on a clean clone of commit 26b2176
  (2026-12-25, empty HOME; 1162 s for test and sign-off on this 8-core machine), read from
  build/signoff/*/spec/ and the benches' logs there (the CI run).

## 2. The macro

The drawn cell and its sign-off:

| | |
|---|---|
| cell | pasq (one GDS top cell, built by `make gds` from layout/core.py, tails.py, out.py, pasq.py) |
| size | 166.1 x 246.1 um, 40,859 um2 (core 67.0 x 170.5, tails 110.8 x 60.5, output stage 68.6 x 74.9) |
| metals | Metal1 to TopMetal2; the vcc and gnd straps on TopMetal2 along the top and bottom edges; every wire and via level sized for its DC current with 10 % over it |
| kit rules measured by layout/rules.py | LU.b 18.44 um (limit 20); TopMetal2 beside wide lines 5.30 um (5); Metal1-Metal5 beside wide lines 0.240 um or more (0.22, 0.24); make gds in the CI run |
| pins | xp xn yp yn iref on the left edge, outp outn on the right edge (labelled on their metal), vcc and gnd the straps |
| sign-off | DRC zero errors, LVS match against circuit/pasq.sp, row bw on its extraction: 15.91 / 12.53 / 20.78 GHz at tt / slow_hot / fast_cold, flat_db 0.19 / 0.64 / 0.31 dB; a planted layout fault caught (signoff/pasq_macro.toml, SIGNOFF PASS) |
| outside CI, tt, no mismatch | the whole drawn cell's extraction in the ft and fn benches (`signoff sim signoff/pasq_macro.toml ft --corner tt --samples 0`, and fn; 2026-12-24, commit 895b5ac's design, before the tails' tie strips and the core's matched e1 feed): in-phase feedthrough 0.0044 % (0.0038 % on the three blocks with ideal wires between them), function error 0.11 % FS (0.08), power 33.1 mW (33.1) |
| picture | doc/pasq-layout.png |

## 3. Pins

The cell's pins:

| pin | direction | what |
|---|---|---|
| xp, xn | in | X, differential; full scale Vx_FS = 0.70 V; common mode VCC - 0.95 V typical, its range in section 4.1 |
| yp, yn | in | Y (the tap weight), differential; full scale Vy_FS = 0.52 V; common mode VCC - 1.49 V |
| outp, outn | out | Z, differential, +-200 mV at Z = +-1, common mode 1.673 V, VCC - 1.63 V (tt, extracted, an op of the CI run's dc deck) |
| iref | in | 100 uA reference current into the pin (V(iref) about 1.33 V at tt) |
| vcc, gnd | supply | 3.3 V +-5 % |

## 4. Operating conditions

### 4.1 Ranges

The ranges the rows hold over:

| | min | typ | max | |
|---|---|---|---|---|
| supply VCC | 3.135 | 3.3 | 3.465 | V |
| temperature | -40 | 27 | 85 | C |
| reference current | | 100 | | uA, from a source of 1 MOhm or more; off or low is allowed with the outputs loaded (section 4.3) |
| X full scale Vx_FS | | 0.70 | | V differential (X = +-1) |
| Y full scale Vy_FS | | 0.52 | | V differential (Y = +-1) |
| X common mode | VCC - 1.04 | VCC - 0.95 | | V; min: the X pair's Vce rises one for one as it falls, and vce_max leaves 95 mV (1.405 V extracted, slow_hot, the reference on) |
| Y common mode | | VCC - 1.49 | | V |
| load, each output | | 1 kOhm and 150 fF to gnd | | |

### 4.2 Sources

- X: a resistor-loaded stage on the same supply (Thevenin 100 Ohm a side at VCC - 0.95 V).
- Y: a supply-referenced weight source (1 kOhm a side at VCC - 1.49 V).
- **What may not drive X:** an emitter follower. X = +1 FS needs the positive pin at about
  VCC - 0.60 V, which a follower from VCC cannot reach. X must come from a resistor-loaded
  stage (or any source that reaches VCC - 0.6 V with about 100 Ohm).
- The X source's own 100 Ohm a side: part of the specification. The X port's common-mode input
  resistance is negative (least -42 Ohm a pin at tt, extracted). Outside the specification: a
  source of under 80 Ohm a side, or one with more than about 1 nH of series inductance.

### 4.3 The reference off or low

- **Outputs loaded** (1 kOhm): the cell may sit with the reference current off, low or the pin
  open (a supply ramp ahead of the reference, a tap switched off). R_F keeps a load drop; no
  HBT passes 1.421 V (extracted, the dc bench's low-reference points; 1.408 V during a supply
  ramp with the reference late, outside CI).
- **Outputs open as well** (no load current): the quad reaches 1.545 V at slow_cold (open
  bench, outside CI). Keep the outputs loaded, or the reference on, whenever the supply is up
  (pending in signoff/pending as open-output-reference-off).

## 5. Rows of the specification

Corners: tt (3.3 V, 27 C), slow_hot (ss, 3.135 V, 85 C, passives and HBTs wcs), slow_cold (ss,
3.135 V, -40 C, wcs), fast_cold (ff, 3.465 V, -40 C, bcs).

Every binding row, its limit, the worst figure over its corners, where, and its source:

| row | limit | worst | where | source |
|---|---|---|---|---|
| nl, peak nonlinearity, X and Y over +-0.8 FS at seven values of the other | <= 2.0 % FS | 0.42 % FS (tt 0.29) | fast_cold | extracted |
| nl_mismatch, mean + 3 sigma of 30 samples | <= 3.0 % FS | 1.48 % FS | tt | extracted |
| offset_mismatch, untrimmed, mean -+ 3 sigma | +-3 % FS | -2.46 / +2.29 % FS | tt | extracted |
| vce_max, every HBT, every DC point to 1.25 FS, the reference at 0, 5, 14, 50 uA and open included | <= 1.5 V | 1.421 V (the 5 uA setting; 1.405 V with the reference on) | ss process, -40 C, 3.135 V | extracted |
| feedthrough_mismatch, 1 GHz full-scale X at Y = 0, in phase, mean -+ 3 sigma | +-3.162 % (-30 dB) | -0.92 / +1.22 % | tt | extracted |
| feedthrough_stretch (gates nothing) | +-1.0 % (-40 dB) | 1.22 %: missed | tt | extracted |
| bw, X -3 dB at Y = +-1, first crossing | >= 8 GHz | 12.8 GHz (tt 16.3, slow_cold 17.0, fast_cold 21.3); macro 12.5 GHz (tt 15.9, fast_cold 20.8) | slow_hot | extracted; macro |
| bw_stretch (gates nothing) | >= 12 GHz | 12.8 GHz: met (macro 12.5) | slow_hot | extracted; macro |
| power, loads included | <= 36 mW | 33.1 mW | tt | extracted |
| function_tt, 1 GHz X at 0.8 FS times Y = +-0.8 | <= 10 % FS | 0.08 % FS | tt | extracted |
| function, the same at every corner | <= 20 % FS | 4.5 % FS | fast_cold | extracted |
| model_nl, model against transistors on nl | <= 0.3 points | 0.013 points (tt 0.007) | fast_cold | model against extracted |

- `signoff run` on each configuration, the same CI run, each SIGNOFF PASS: signoff/pasq.toml
  (the rows above and the two planted circuit faults); pasq_core.toml, pasq_tails.toml,
  pasq_out.toml and pasq_macro.toml (each drawn block and the macro: DRC zero errors, LVS
  match, its locked row on its extraction, its planted layout fault).
- The blocks' rows (each block extracted, the other two their schematics), at tt / slow_hot /
  fast_cold: core bw 18.45 / 14.45 / 24.36 GHz; tails function 0.15 / 3.79 / 4.65 % FS;
  output stage bw 23.06 / 17.29 / 32.13 GHz.

## 6. Aims beyond the rows (printed, never at a row's cost)

The aims and the benches' printed figures, from the same run, extracted:

| figure | aim | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| flat response: largest gain error 10 MHz-8 GHz at Y = +-1 (dB) | <= 1.0 | 0.23 | 0.54 | 0.52 | 0.35 |
| the same on the macro (dB) | <= 1.0 | 0.19 | 0.64 | | 0.31 |
| full-scale linearity: nl over +-1 FS (% FS) | <= 2.0 | 0.81 | 0.49 | 0.47 | 1.95 |
| output at X = Y = +-1 (mV, ideal 200) | | 192 | 171 | 192 | 210 |
| X port, least Re(Zin) differential, 10 MHz-100 GHz (Ohm) | > -200 with the source | +238 | +260 | +259 | +218 |
| X port, least Re(Zin) a pin, common mode (Ohm) | > -100 with the source | -42 | -35 | -5 | -23 |
| bandwidth at small Y (Y = +-0.27) (GHz) | | 16.3 | 12.8 | 17.0 | 21.3 |
| peaking at small Y (dB) | | 0.23 | 0.12 | 0.51 | 0.35 |
| the core's wiring: phi_E - phi_B (mV, layout/core.py's print, tt) | <= 0.5 | 0.317 | | | |
| the core's wiring: systematic offset, the quad at X = Y = 0 and the X pair at Y = +-1 (% FS, layout/core.py's print, tt) | <= 0.05 | 0.0054 | | | |

- Margins: every row keeps 20 % of its limit but power (8.1 %, the cost of linearity to full
  scale) and offset under mismatch (18.0 % at its worse side; design notes, section 21).
- At the crossings of the ranges (outside CI; corner crossings): no binding row misses. Flat
  response misses its aim at two crossings (1.22 dB at ss with bcs passives, hot, 1.25 dB at ff
  with wcs passives, cold); bw_stretch at one (11.9 GHz, ss with bcs passives, hot).

## 7. Scale factor over the corners

Z = k X Y, k the dc bench's least-squares scale (extracted): 1.014 at tt, 0.888 at slow_hot,
0.991 at slow_cold, 1.161 at fast_cold.

- Output at full scale: about 2 I_E u_x u_y R_L, u_x and u_y the converters' current splits.
- Tails: set by the external 100 uA reference through sg13_hv mirrors; they hardly move.
- R_L: follows the kit's rppd sheet resistance (-10 % at bcs, +10 % at wcs). The converters'
  degeneration, rppd too, moves u_x and u_y the other way, but less, since their splits are
  only partly set by R.
- Model: the same spread (scale 1.021, 0.895, 0.996, 1.165).
- Use: an equalizer that sets its weights in a loop takes k up; a fixed-weight user scales Y by
  1/k.

## 8. The model of Gilbert's error terms

### 8.1 What it runs

- Command bench `model` (model/run.py): PASQ's blocks at each corner through the kit's models
  and the configuration's netlists.
- Block runs: one npn13G2 unit (n kT/q, I_S, the emitter-referred ohmic resistance r_e +
  r_b/(beta + 1), beta, its capacitances); each resistor copied from the netlist by the nets it
  joins; the tails from the reference source; the drawn core with ideal tails of those
  currents: its X and Y converters' transfer, and the balance point of each quad pair with the
  other input steered to one side, which gives the loops' area ratios gamma1 and gamma2
  (section III).
- Fit and solve: V = p0 + p1 2 atanh(u) + p2 u to each converter (p1 = n kT/q, p2 = I_T (R +
  r_e + R_s/(beta + 1))); the loop equation with each device's own ohmic resistance (section
  IV, eq. 20); the loads and followers added; nl by the dc bench's definition.
- Whole circuit: in the same command, on the same fourteen curves.
- Wiring: the drawn core's wiring resistances (build/gds/pasq_core.wiring.json, from
  layout/core.py: each device's mean emitter and base wiring resistance, which the extraction
  leaves out), added to each device's own (the *_wired_* figures).
- `--schematic`: on the schematic, before a layout.

### 8.2 Model against transistors

nl and scale by corner, the model against the extracted circuit:

| corner | nl_model_pct (model) | nl_tran_pct (extracted) | nl_err_pts | scale, model | gamma1, gamma2 |
|---|---|---|---|---|---|
| tt | 0.281 | 0.288 | 0.007 | 1.021 | 1.000, 1.000 |
| slow_hot | 0.193 | 0.196 | 0.003 | 0.895 | 1.000, 1.000 |
| slow_cold | 0.171 | 0.175 | 0.004 | 0.996 | 1.000, 1.000 |
| fast_cold | 0.433 | 0.420 | 0.013 | 1.165 | 1.000, 1.000 |

### 8.3 phi_E, phi_B and the ohmic term, with and without the drawn wiring

The model's phi_E, phi_B, ohmic term and nl by corner:

| corner | phi_E, phi_B (mV), devices alone | the same with the drawn wiring | ohmic term dr (% FS), alone / wired | nl with the wiring (% FS) |
|---|---|---|---|---|
| tt | 5.339, 5.372 | 6.645, 6.602 | 0.012 / 0.016 | 0.281 |
| slow_hot | 6.816, 6.860 | 8.163, 8.080 | 0.014 / 0.026 | 0.192 |
| slow_cold | 7.197, 7.229 | 8.490, 8.447 | 0.016 / 0.021 | 0.171 |
| fast_cold | 3.758, 3.783 | 5.047, 5.021 | 0.012 / 0.013 | 0.417 |

- Kq/Kd = I_E/I_B puts phi_E and phi_B equal; the drawn wiring keeps them within 0.09 mV
  (Gilbert, section IV, eq. 28: no ohmic distortion when they are equal).
- The wiring's systematic offset in the model: zero at every corner.
- The converter fit: within 0.003 % of its range. The X converter's residue is the largest part
  of nl (the dc bench's cx_pct).

### 8.4 Bandwidth estimate

- bw_model_ghz (poles of the diode and collector nodes, the X emitters' zero from C_Z against
  R_X and its pole, the input and the followers; section VII), printed beside the ac bench's
  bw_ghz: 22.5 / 17.3 / 24.3 / 31.4 GHz at tt / slow_hot / slow_cold / fast_cold, against the
  ac bench's 16.3 / 12.8 / 17.0 / 21.3 GHz.
- Its collector-node pole, the one that limits: 10.0 GHz at tt, against the ac bench's
  cnode_ghz 10.3.
- Runs high: each node taken as one pole; the HBTs' excess phase left out. A guide to which
  node limits, not a figure of the specification.

### 8.5 Records too long for CI

From `make model-records` (model records; its run named there), model, tt:

- nl over +-1.0 FS on a fine grid: 0.90 % FS; over +-1.25 FS: 4.8 % FS (the converters
  saturating).
- Z - k X Y within 0.53 % FS over |X|, |Y| <= 0.8.

## 9. Planted faults and what catches them

Each planted fault, the slip it plants, and what catches it:

| fault (tests/faults/) | the slip | row it fails (the CI run) | what the model sees (model bench at tt on a patched copy) |
|---|---|---|---|
| diode_short | the dn diode drawn and netlisted with 8 units, not 12 (LVS still matches) | nl: 2.38 to 4.11 % FS over the four corners (4.11 at fast_cold) | gamma1 = gamma2 = 1.50 (an earlier run, design notes) |
| xtail_half | the X tail's mirror with 24 fingers, sized for one side's 1.2 mA | nl: 4.56 to 10.94 % FS over the four corners (10.94 at fast_cold) | I_tx 1.2 mA, phi_B 2.76 mV against phi_E 5.34 mV (an earlier run, design notes) |
| core_strap (pasq_core.toml) | a quad unit loses its emitter strap | make gds fails past the core's wiring aims (unit spread 2.28 % against 2 %), a command fault | |
| core_vias (tests/test_layout.py) | the quad straps' Via3/Via4 arrays from 3 x 3 to 2 x 2 | the build fails: phi_E - phi_B of the wiring 0.817 mV against 0.5 | |
| tails_ytrack (pasq_tails.toml) | a Y mirror finger's drain dropped on the other Y track (38 and 34 fingers) | lvs | |
| out_crossover (pasq_out.toml) | the Via2 array of cp's crossover left out: four cp strips hang loose | lvs | |
| macro_ex_via (pasq_macro.toml) | the Via2 stack of the macro's ex wire left out: the X tail no longer reaches R_X's centre | lvs | |

## 10. Noise (estimates from .noise)

### 10.1 Conditions

- Every figure here: an estimate from ngspice .noise, small-signal at X = 0, with the
  fixture's source, load and reference resistors noisy.
- Run: `signoff sim signoff/pasq.toml noise --corner C --samples 0`, the three drawn blocks
  extracted, on 2026-12-24 on commit 746b79a's design with measure/noise.py as committed after
  it (which classes the extracted output stage's devices by their nets).
- rppd's thermal noise in .noise, checked first: one R_L strip (597 Ohm at tt) gives
  3.146 nV/sqrt(Hz) against sqrt(4kTR) = 3.146 nV/sqrt(Hz) (ratio 1.000 at tt and at
  slow_hot; `signoff sim signoff/pasq.toml rnoise --corner tt --samples 0`).
- Solver: Sparse 1.3 in both decks; ngspice 45 refuses .noise under KLU (the rnoise figures
  are from a run on the first drawn core; the bench holds one strip in its own deck).

### 10.2 Figures

The noise estimates at tt and slow_hot:

| estimate from .noise | tt | slow_hot |
|---|---|---|
| output noise density at 1 GHz, Y = +1 / -1 / 0 (nV/sqrt(Hz), differential) | 5.11 / 5.11 / 3.49 | 5.36 / 5.36 / 3.88 |
| output noise 10 MHz-8 GHz, Y = +1 / -1 / 0 (uV rms) | 421 / 420 / 290 | 429 / 428 / 315 |
| X-referred at 1 GHz, Y = +-1 (nV/sqrt(Hz), at the X source) | 17.9 | 21.2 |
| X-referred 10 MHz-8 GHz, Y = +-1 (mV rms) | 1.45 | 1.70 |
| X-referred at Y = 0, through the Y = +1 gain (nV/sqrt(Hz) at 1 GHz; mV rms) | 12.2; 1.00 | 15.4; 1.25 |
| SNR of a full-scale output sine (141 mV rms) against the band's noise, Y = +1 (dB) | 50.5 | 50.4 |

### 10.3 Where it comes from

- At Y = +-1: the diode pair (38.5 % of the output noise power at tt) and the quad (37.2 %)
  set the floor. The linearizing diodes divide X by u = I_B R_X / (kT/q), about 26, so their
  shot noise counts at X multiplied by u.
- The rest at Y = +-1: the loads R_L 8.8 %, the followers 4.3 %, R_B 4.0 %, R_X 2.7 %, R_O
  1.8 %; R_F and R_CM nothing (common mode).
- At Y = 0: the quad (68 %), R_L (19 %) and the followers (9 %).
- Not in these figures: noise that enters through Y (it reaches the output only multiplied by
  an X signal).
- ngspice 45's per-device totals for the kit's OSDI resistors are wrong (they sum past the
  total). The shares above split the OSDI devices' remainder by their input-referred totals,
  checked by making one resistor group noiseless at a time (design notes, section 13).

## 11. Thermal tail

- The npn13G2 model self-heats. At fast_cold the X gain at Y = +1 rises 0.018 dB from 10 MHz
  to 50 MHz (the ac bench's xgain.dat, extracted, the CI run); 0.019 dB at 100 MHz, 0.034 dB
  at 1 GHz.
- Cause: the units' junction temperature follows the signal current below a few tens of MHz,
  and the gain follows it: the low-frequency gain sits on a small slow step.
- In use: an equalizer adapting its taps sees it as a gain error of that size below ~50 MHz.
  Gilbert's section VI gives the cure that PASQ keeps: equal dissipation in the inner and outer
  pairs at balance.

## 12. What changed from Gilbert's 1968 design, and why

- **Tails: sg13_hv NMOS wide-swing cascode mirrors** from one external 100 uA reference, in
  place of lateral pnp and resistor current sources. The kit has no good pnp; resistor tails
  would tie the currents to VCC and to the rppd's spread; the cascode keeps the Y tails in
  saturation down to 0.55 V at the slow, cold corner; the bias has one operating point and
  needs no start-up.
- **A stack sized by the npn13G2's 1.5 V collector-emitter limit**: diodes at VCC, the quad's
  collectors one load drop below it, the loads dropping at least 0.45 V, the X common mode set
  high (VCC - 0.95 V) and Y at VCC - 1.49 V, so that no HBT sees more than 1.421 V at any
  corner, supply and temperature end, the reference off included (vce_max).
- **Inverted diodes with their anodes at VCC** (Gilbert's Fig. 8, the "inverted" pair): the X
  pair's collectors pull the diodes' cathodes, so the quad's bases sit a Vbe under VCC with no
  bias network, and the quad copies the inverted ratio of the X currents.
- **Degenerated converters**: X and Y are voltages here, turned into currents by emitter-
  degenerated pairs (R_X 2 x 281 Ohm with one tail at its centre; R_Y 2 x 145 Ohm between two
  tails), in place of the paper's current inputs; their own residue is the largest part of nl,
  printed apart by the dc bench (cx_pct).
- **C_Z across the X emitters and base stoppers R_B**: a zero placed on the collector-node pole
  for a flat response; stoppers that keep the X port's differential resistance positive.
- **The followers' level shift**: the followers' collectors one Vbe under VCC (a
  diode-connected npn13G2, bypassed), so that a follower's Vce is about the load drop with or
  without a load; with its collector at VCC an open output reached 1.57 V.
- **R_F, from the load node to the followers' level shift**: a load drop that the output loads'
  current keeps whether or not the tails run, so that the quad stays under 1.5 V with the
  reference off or low (1.421 V worst, extracted; without it 1.535 V).
- **Wiring matched as well as devices**: the quad's emitters return on TopMetal2 bars tapped at
  their centre and its bases are sensed on tracks that carry base current only, so that the
  wiring adds alike to phi_E and phi_B (0.317 mV apart, layout/core.py's print) and gives no
  systematic offset; a width sized for current is not one sized for matching.
- **rppd loads split into R_CM and R_L**: R_CM carries the whole quad current and sets the
  common drop, R_L only the signal, so the loads' mismatch gives only 0.13 V x dR/R of offset.
- **Common-centroid units with equal emitter and base resistance ratios by geometry**: every
  device made of unit npn13G2 cells of one size, Kq/Kd = 18/12 = I_E/I_B, so the quad's and the
  diodes' units run at one current density and phi_E = phi_B by construction (section IV,
  eq. 28: no ohmic distortion when they are equal); the units spread point-symmetrically in
  one array with dummies (layout/core.py).
- **Bleeds**: small rhigh resistors from dp, dn, qa and qb to gnd keep every unit conducting at
  overdrive, where Gilbert's design let the off side cut off; the HBT model's self-heating fails
  to converge at zero current.
- **The error split measured by seven held values**: in place of a single distortion figure,
  the dc bench differentiates the transfer curves at seven Y values, as the paper's derivative
  display does (section III, Fig. 4), and reports the area (parabolic) and ohmic (cubic) errors
  against the core's own input ratio, with the converter's residue apart.
- **Outputs**: emitter followers with 12 Ohm rsil series resistors drive 1 kOhm and 150 fF,
  where the paper drove its loads from the collectors.

## 13. Curves

- Source: `make plots` from the sign-off run named in each plot's footnote (extracted; the
  footnote's "extracted core" is the three drawn blocks extracted): the CI run on commit
  26b2176 named above, on its clean clone. Layout pictures: `make layout-png` from the same
  commit.
- Transfer curves at the seven Y values (tt): doc/plots/transfer.png
- Their derivatives dZ/dX, Gilbert's display of the area and ohmic errors (tt):
  doc/plots/slope.png
- X response at Y = +-1 at each corner: doc/plots/xresponse.png
- Output offset of the 30 mismatch samples (tt): doc/plots/offset.png
- The drawn core, 67.0 x 170.5 um: doc/core-layout.png
- The macro, 166.1 x 246.1 um: doc/pasq-layout.png

![transfer](plots/transfer.png)
![slope](plots/slope.png)
![X response](plots/xresponse.png)
![offset](plots/offset.png)
![macro](pasq-layout.png)
