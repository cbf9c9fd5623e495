# PASQ: four-quadrant multiplier tap cell, IHP SG13G2

PASQ is a four-quadrant analog multiplier IP in IHP SG13G2: the signed tap-weight cell of an
analog feed-forward equalizer in a linear optical receiver. X is the signal (to beyond 8 GHz),
Y the signed tap weight, and the differential output is Z = X * Y, +-200 mV at Z = +-1. It is
Gilbert's diode-linearized multiplier on npn13G2 HBTs: an inverted diode pair turns the X
pair's currents into the quad's base voltages, so the quad stays linear and its scale factor
is free of kT/q (B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response",
IEEE JSSC 1968, sections II and VII). sg13_hv NMOS cascode mirrors make the tails from a
100 uA reference; rppd loads and emitter followers drive the outputs. 3.3 V +-5 %, -40 to 85 C.
The whole cell is drawn: the core, the tails and the output stage each by its own short
klayout.db script, and the macro pasq (166.1 x 246.1 um, 40,859 um2) that places and wires
them. Every row is judged on the three blocks' extracted netlists, and the macro signs off
whole (DRC, LVS, the row bw on its extraction).

## Block diagram

```
        vcc ──────┬───────────────────────────────┬─────────────────────────┐
                  │ diode anodes, bleeds          │ R_CM, 2 x R_L           │ level-shift diode
 xp,xn ─[R_B]─┐ ┌─┴──────────── pasq_core ────────┴──┐                      │ (bypassed)
              └►│ pasq_xvi ──dp,dn──► pasq_quad ─cp,cn┼──────► pasq_out ─────┴─► outp,outn
 yp,yn ────────►│ pasq_yvi ──qa,qb──────┘             │         (followers, R_O)
                └─ ex (centre of R_X) ── ey1 ey2 ─────┘               │ eo1 eo2
 iref ───────► pasq_tails ── tx ── ty1 ty2 ─────────────── to1 to2 ───┘
```

| block (circuit/) | what it is |
|---|---|
| pasq_xvi.sp | X pair, Kx = 4 npn13G2 units a side, R_B = 300 Ohm base stoppers, R_X = 2 x 281 Ohm rppd from the emitters e1, e2 to the centre ex where one 2.4 mA tail sinks, C_Z = 31 fF MIM across the emitters (a zero placed on the collector pole), 130 kOhm rhigh bleeds from dp, dn to gnd |
| pasq_yvi.sp | Y pair, Ky = 8 units a side, R_Y = 2 x 145 Ohm, 1.8 mA tails; its collectors feed the quad's emitters; 88 kOhm bleeds from qa, qb to gnd |
| pasq_quad.sp | inverted diode pair (Kd = 12 units a diode, anodes at vcc) and cross-coupled quad (Kq = 18 units a device); Kq/Kd = I_E/I_B, so diode and quad units run at one current density |
| pasq_core.sp | the three above: the matching-critical cell, drawn common-centroid by layout/core.py |
| pasq_tails.sp | sg13_hv NMOS wide-swing cascode mirrors from iref: 2.4 mA (X, at the centre of R_X), 2 x 1.8 mA (Y), 2 x 0.25 mA (follower keep-alive) |
| pasq_out.sp | R_CM (171 Ohm) and R_L (75 Ohm, eight rppd strips a side) loads, Ke = 8 unit followers whose collectors share one diode-connected level shift (8 units, 0.5 pF bypass), R_F 1 kOhm from the load node to the level shift (a load drop that needs no tail: the quad stays under 1.5 V with the reference off), R_O 12 Ohm (three rsil strips) |
| pasq.sp | top: `pasq xp xn yp yn outp outn iref vcc gnd`; includes the three blocks' files, so it is the whole cell's schematic (the macro's LVS reference); no wire estimates, the wiring between the blocks is drawn and extracted |

Input full scales (datasheet constants, typed once in benches/fullscale.sp): Vx_FS = 0.70 V and
Vy_FS = 0.52 V differential. X must come from a resistor-loaded stage (common mode VCC - 0.95 V
typical; its range: the datasheet, section 4.1): an emitter follower cannot reach VCC - 0.60 V,
where X = +1 FS needs the pin. Y comes from a supply-referenced source at VCC - 1.49 V.

### The drawn cell (`make gds`; doc/core-layout.png, doc/pasq-layout.png)

| block | script | size (um) | matching drawn |
|---|---|---|---|
| pasq_core | layout/core.py | 67.0 x 170.5 | one 8 x 12 array at the kit cell's pitch holds the quad (columns Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1) and the diodes, each device point-symmetric, in a ring of dummies; X and Y pairs cross-coupled; resistors mirrored about the axis. Wiring matched as well as devices: one strap for every unit, the quad's emitters on TopMetal2 strips to bars tapped at their centre by the Y collectors, the quad's bases sensed (Kelvin) on tracks that carry base current only; the script prints each device's wiring resistance, phi_E and phi_B of the wiring and the wiring's offset, and writes them for the model |
| pasq_tails | layout/tails.py | 110.8 x 60.5 | every output built from one unit finger (mirror W 14 u L 1 u, cascode W 6 u L 0.5 u); the two Y mirrors common-centroid about the reference, their cascodes Y1 Y2 Y2 Y1; every source returning alike (the script solves the return network and prints each mirror's source offset); a substrate tie strip along each mirror row (LU.b); bias lines shielded |
| pasq_out | layout/out.py | 68.6 x 74.9 | one side drawn once and mirrored about the axis; R_L strips interleaved O T T O T O O T so both sides share one centroid; followers and level shift in dummy-ringed arrays; collector-node metal kept short and apart (28.3 fF on cp, extracted) |
| pasq (macro) | layout/pasq.py | 166.1 x 246.1 | the stage mirrored beside the core so that cp and cn run as mirror images on Metal3 (0.830 Ohm each, no via, no crossover); the tails under the core with tx under ex; every wire and every via level of every stack sized for its DC current with a 10 % allowance (Via1-Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut), the table printed and the stacks' cuts read back from the written GDS |

The ports of the macro: xp xn yp yn and iref on the left edge, outp outn on the right edge, vcc
the TopMetal2 strap along the top, gnd the TopMetal2 strap along the bottom, each labelled on
its metal in the top cell pasq.

### Two kit rules measured by the project (layout/rules.py, in every `make gds`)

layout/rules.py measures on each GDS that make gds builds LU.b (the largest distance from any
N+ Activ in the substrate to a substrate tie, the kit's own layer derivations, limit 20 um) and
the least spacing beside wide lines (Metal1 0.22 um beside lines over 0.3 um wide over a run
above 1 um; Metal2-Metal5 0.24 um beside lines over 0.39 um; 0.6 um where width and run pass
10 um; TopMetal2 5 um beside lines over 5 um over a run above 50 um), each with its place, and
fails the build past a rule. Does the kit's DRC deck that signoff runs hold these rules? Read
from the deck and from the logs of `signoff run signoff/pasq_out.toml --only drc`: it executes
LU.b in its front-end run and M1.e, M1.f, M2.e-M5.e, M2.f-M5.f and TM2.bR in its back-end
run, but in weaker forms than the rules' words. Its LU.b marks only an N+ area no part of which
lies within 20 um of a tie, so a long N+ area tied at its ends passes: it found nothing on the
first drawn tails, where the mirror rows' N+ lay 39.67 um from a tie. Its wide-line checks
measure a layer against its own wide part and miss facing wide lines: on small drawn cases it
gave no M2.e for two 0.5 um Metal2 lines 0.22 um apart and no TM2.bR for two 10 um TopMetal2
lines 3.3 um apart over 60 um. The script's figures stand beside the deck's, not in its place.

## Results

Every figure below is from one run unless it names another: `bash .ci/run` with an empty HOME
on a clean clone of commit 26b2176, 2026-12-25, 1162 s for test and sign-off on this 8-core
machine (the CI run), read from build/signoff/*/spec/ and the benches' logs there. CI took
2197 s before this change (the CI run on commit 4f584af). Where the time went, measured from
the run folders of a `make signoff` on the design before it (1670 s): signoff/pasq.toml 1514 s,
its dc runs at -40 and 85 C 164-691 s each and its two faults 403 s, because every dc sweep's
first point, and some later points, stepped gmin in ngspice's DC transfer-curve mode at the
temperature ends. The dc bench now walks each kind's curves in one sweep: signoff/pasq.toml
541 s and 133 s in the CI run, every dc figure the same to the sixth digit (design notes,
section 24). All five configurations end SIGNOFF PASS:

| configuration | what it judges | result |
|---|---|---|
| signoff/pasq.toml (kind models) | every locked row at its corners and under mismatch, on the three drawn blocks' extractions (capacitance only) joined by circuit/pasq.sp; the planted circuit faults | every row met; diode_short caught by nl (2.38-4.11 % FS over the corners), xtail_half by nl (4.56-10.94 % FS): SIGNOFF PASS |
| signoff/pasq_core.toml (analog) | DRC, LVS, extraction and bw of the core; fault core_strap | DRC zero, LVS match, bw 18.45 / 14.45 / 24.36 GHz (tt / slow_hot / fast_cold), 11,426 um2, fault caught by make gds past the core's wiring aims: SIGNOFF PASS |
| signoff/pasq_tails.toml (analog) | the same for the tails, with the row function; fault tails_ytrack | function 0.15 / 3.79 / 4.65 % FS, 6,703 um2, fault caught by LVS: SIGNOFF PASS |
| signoff/pasq_out.toml (analog) | the same for the output stage, with the row bw; fault out_crossover | bw 23.06 / 17.29 / 32.13 GHz, 5,135 um2, fault caught by LVS: SIGNOFF PASS |
| signoff/pasq_macro.toml (analog) | the whole macro: DRC, LVS against circuit/pasq.sp, its extraction (the wiring between the blocks included) in the fixture for the row bw; fault macro_ex_via | bw 15.91 / 12.53 / 20.78 GHz, flat_db 0.19 / 0.64 / 0.31 dB, 40,859 um2, fault caught by LVS: SIGNOFF PASS; outside CI, tt without mismatch, on commit 895b5ac's design: in-phase feedthrough 0.0044 %, function error 0.11 % FS on the macro (design notes) |

The rows, from signoff/pasq.toml (the source column: "extracted" is the three drawn blocks'
extractions):

| row | limit | worst | where | source |
|---|---|---|---|---|
| nl, peak nonlinearity over +-0.8 FS | <= 2.0 % FS | 0.42 % FS (tt 0.29) | fast_cold | extracted |
| nl_mismatch, mean + 3 sigma | <= 3.0 % FS | 1.48 % FS | tt, 30 samples | extracted |
| offset_mismatch, mean -+ 3 sigma | +-3 % FS | -2.46 / +2.29 % FS | tt, 30 samples | extracted |
| vce_max, every DC point to 1.25 FS, the reference at 0, 5, 14, 50 uA and open included | <= 1.5 V | 1.421 V (the 5 uA setting) | ss process, -40 C, 3.135 V | extracted |
| feedthrough_mismatch, in-phase, mean -+ 3 sigma | +-3.162 % (-30 dB) | -0.92 / +1.22 % | tt, 30 samples | extracted |
| feedthrough_stretch | +-1.0 % (-40 dB) | 1.22 %: missed (stretch, gates nothing) | tt, 30 samples | extracted |
| bw, X -3 dB at Y = +-1 (first crossing) | >= 8 GHz | 12.8 GHz (tt 16.3); the macro's own extraction 12.5 GHz | slow_hot | extracted |
| bw_stretch | >= 12 GHz | 12.8 GHz: met (12.5 on the macro) | slow_hot | extracted |
| power | <= 36 mW | 33.1 mW | tt | extracted |
| function_tt, 1 GHz X at 0.8 FS times Y = +-0.8 | <= 10 % FS | 0.08 % FS | tt | extracted |
| function | <= 20 % FS | 4.5 % FS | fast_cold | extracted |
| model_nl, model against transistors on nl | <= 0.3 points | 0.013 points (fast_cold; tt 0.007: model 0.281, transistors 0.288 % FS) | fast_cold | model against extracted |

The aims beyond the rows and the benches' other figures, from the same run (extracted):

| figure | aim | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| flat_db, largest gain error 10 MHz-8 GHz at Y = +-1 | <= 1.0 dB | 0.23 | 0.54 | 0.52 | 0.35 |
| flat_db on the macro's extraction (pasq_macro.toml) | <= 1.0 dB | 0.19 | 0.64 | | 0.31 |
| peak_db (X response) | | 0.23 | 0.12 | 0.52 | 0.35 |
| nl_fs_pct, nonlinearity over +-1 FS | <= 2.0 % FS | 0.81 | 0.49 | 0.47 | 1.95 |
| fs_mv, output at X = Y = +-1 (ideal 200) | | 192 | 171 | 192 | 210 |
| zin_dm_ohm, least Re(Zin) differential, 10 MHz-100 GHz | > -200 (with the source) | +238 | +260 | +259 | +218 |
| zin_cm_ohm, least Re(Zin) a pin, common mode | > -100 (with the source) | -42 | -35 | -5 | -23 |
| bw_small_ghz, bw at Y = +-0.27 | | 16.3 | 12.8 | 17.0 | 21.3 |
| dnode_ghz (diode-node pole) | | 18.9 | 14.4 | 20.5 | 26.6 |
| cnode_ghz (collector-node pole) | | 10.3 | 8.6 | 9.0 | 12.2 |
| dr_pct (ohmic, X(X^2-1)/4) | | 0.046 | 0.049 | 0.074 | 0.016 |
| cx_pct (X converter residue) | | 0.28 | 0.19 | 0.16 | 0.43 |
| scale (1 is ideal) | | 1.014 | 0.888 | 0.991 | 1.161 |
| drop_min_v | | 0.66 | 0.72 | 0.71 | 0.61 |
| vce_lowref_v, worst Vce with the reference off or low | <= 1.5 V (in vce_max) | 1.263 | 1.138 | 1.421 | 1.409 |

The core's wiring (layout/core.py's print in `make gds`: the drawn stretches at tt with the
kit's sheet and via resistances; the extraction gives the HBTs' nets no resistance, so this
stands in, signoff/pending core-wire-resistance), against the design review's reading of the
first drawn core:

| figure | aim | first drawn core (the review's reading) | now |
|---|---|---|---|
| phi_E - phi_B of the wiring | <= 0.5 mV | ~7.5 mV (phi_E ~8, phi_B ~0.5) | 0.317 mV (1.526 / 1.209) |
| the wiring's systematic offset: the quad at X = Y = 0, the X pair at Y = +-1 | <= 0.05 % FS | 0.32 % FS (the quad) | 0.0054 % FS (quad 0.0000, X pair 0.0054; 0.055 before R_X's e1 feed was matched) |
| ohmic error in the model's loop equation | | ~0.5 % FS (Y = 0.8) | dr_wired_model_pct 0.016 % FS at Y = 1 (model, tt, the CI run; 0.026 at slow_hot) |
| largest unit-current spread of a device | <= 2 % | quad units 1.4-6.7 mV apart (~20 %) | 0.68 % (X pair; quad 0.09 %) |

The margin aim (20 % of each limit) holds for every row but power (8.1 % left, the cost of
linearity to full scale: design notes) and offset_mismatch (18.0 % left at its worse side,
-2.46 % FS; 25 % on the first drawn core with the other blocks as schematics: design notes).
The bandwidth stretch row keeps 4 % on the macro. Where an aim misses at a crossing of the
ranges (flat_db at two crossings, bw_stretch at one), the corner crossings (doc/crossings.md, rerun on this design) say so with their figures.
The scale factor follows the rppd sheet resistance, since the reference current is external
and fixed (0.89 at slow_hot, 1.16 at fast_cold).

## Commands

The sign-off tool `signoff` (installed on the machine, `signoff help`) is a tool this project
needs: it runs the benches at every corner and under mismatch, checks each drawn block's and
the macro's DRC and LVS, extracts them, and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands in signoff/pending.

- While designing: `make sim BENCH=fn CORNER=tt` (one bench at one corner; it needs the tools
  below and builds the layouts first; `signoff sim signoff/pasq.toml BENCH --corner C --samples
  0` runs a bench without mismatch samples), and
  `make test` (pytest; needs python3 with numpy, scipy and pytest).
- Test command (what CI runs, after installing what it uses): `make test signoff`
  - `make test`: pytest on the measurement scripts (measure/transfer.py, measure/response.py,
    measure/phasor.py, measure/noise.py), the model's known answers (model/, the Cell path
    included), the plot script's derivative, statistics and failures (doc/plots.py), the rules
    script on small layouts the tests draw (layout/rules.py) and the core's planted wiring
    fault (tests/test_layout.py, which needs PYTHON_EXE and PDK_ROOT as make gds does).
  - `make signoff`: `make gds`, then `signoff run` whole on each configuration in signoff/:
    pasq.toml (kind models: every locked row on the three drawn blocks' extractions, the two
    planted circuit faults), pasq_core.toml, pasq_tails.toml, pasq_out.toml and pasq_macro.toml
    (kind analog: DRC, LVS, extraction, the block's locked row on its extraction, the layout's
    planted fault).
  - Needs: ngspice and signoff on the PATH, PDK_ROOT (default /opt/pdk) and PYTHON_EXE, a
    Python with the klayout module (default /opt/eda/bin/python3), make and patch.
- `make gds`: build/gds/ (never committed) from layout/core.py, tails.py, out.py and pasq.py,
  each printing its size, its wires and via levels against their currents and its wiring
  figures (core.py fails past its wiring aims, any script past a wire's current), then
  layout/rules.py on each of the four GDS (fails past LU.b or a wide-line spacing);
  `make layout-png`: doc/core-layout.png and doc/pasq-layout.png.
- `make plots`: the datasheet's plots in doc/plots/ (transfer curves, their derivatives, X
  response, offset under mismatch) from the last `make signoff` (build/signoff/pasq/spec/), and
  the layout pictures; outside CI. It installs numpy and matplotlib itself (pip).
- `make model-records CORNER=tt`: the model's records too long for CI (linearity over +-1.25 FS
  on a fine grid, the error surface over X and Y), doc/model-records.md.
- Outside CI: `make tails CORNER=tt` (the tail mirrors' block deck); `signoff sim
  signoff/pasq.toml alive --schematic --samples 0 --corner tt` (least current of each HBT group
  at overdrive, schematic only); `signoff sim signoff/pasq.toml noise --corner tt --samples 0`
  (the noise estimate from .noise) and `... rnoise ...` (rppd's thermal noise against
  sqrt(4kTR)); no row uses these benches, so `signoff run` does not run them. `make crossings`
  (each block's shortest bench at the crossings of the ranges, the open-output bench, the
  supply ramp with the reference late, the X port with 1 nH a side; crossings/crossings.toml,
  figures in doc/crossings.md).
- CI: `bash .ci/run` (prints signoff/pending last).

## What is where

- circuit/: one block a file, hand-written SPICE, each size's reason beside the device; pasq.sp
  the top, which includes the three blocks.
- layout/: one short klayout.db script a drawn block: core.py (the core, its wiring figures in
  build/gds/pasq_core.wiring.json; it fails the build past its wiring aims), tails.py, out.py,
  and pasq.py (the macro, which reads the three blocks' GDS); kit.py (the kit's layers, rules,
  current limits, sheet and via resistances and the drawing primitives the four share: the
  table of wires and via levels checked against their current, pins); rules.py (two kit rules
  measured on a GDS: LU.b and the spacing beside wide lines); png.py (a picture of a GDS).
- benches/: plain ngspice decks. fullscale.sp (the input full scales), fixture.sp (sources and
  loads of the specification, shared), dc.sp (rows nl, nl_mismatch, offset_mismatch, vce_max,
  with the low-reference points), ac.sp (bw), ft.sp (feedthrough_mismatch), fn.sp
  (function_tt, function, power), tails.sp (block deck), alive.sp (bleeds, schematic), noise.sp
  (the noise estimate, no row), rnoise.sp (rppd's thermal noise in .noise against sqrt(4kTR),
  no row), open.sp, ramp.sp and ring.sp (outside CI). fixture.sp includes harness.sp (the top
  between its sources and loads) and sources.sp (the supply and the X and Y sources), which the
  model's block and whole-circuit runs share.
- model/: the model of Gilbert's error terms. gilbert.py (the equations: sections III, IV, VII,
  and PASQ's cell built from them, with the drawn wiring's resistances), blocks.py (the block
  runs' decks and fits), run.py (the command bench `model`: block runs, parameters in the run
  folder's params.json, the whole-circuit DC run, nl_err_pts; `--schematic` runs it before a
  layout), records.py (`make model-records`).
- measure/: post scripts, product code with tests in tests/.
- signoff/: pasq.toml (kind models) and pasq_core.toml, pasq_tails.toml, pasq_out.toml,
  pasq_macro.toml (kind analog), each including its locked limits (the *.limits.toml files,
  unchanged copies); pending (every item not yet met or built, with its reason).
- crossings/: the crossings' configuration (outside CI).
- tests/faults/: planted faults (patches, each a deliberate test bug): tails_ytrack,
  out_crossover and macro_ex_via (layouts, each fails LVS in its configuration); core_strap
  (a quad unit's emitter strap left out: make gds fails past the core's wiring aims, a command
  fault in pasq_core.toml); core_vias (the quad straps' Via3/Via4 from 3 x 3 to 2 x 2:
  tests/test_layout.py applies it to a copy and its build must fail); diode_short and
  xtail_half (circuits, each fails the row nl in pasq.toml; the model sees both).
- doc/: datasheet.md, design_review.rst (the review table: each finding's failing case,
  severity, fix and test or run), design-notes.md
  (each design failure, its cause and fix, and each trade), crossings.md, model-records.md
  (generated by `make model-records`), core-layout.png and pasq-layout.png (generated by `make
  layout-png`), plots.py and plots/ (the datasheet's plots, generated by `make plots`).

## Not done yet

signoff/pending holds seven items, none a binding row of the specification: core-wire-resistance
(tool: the extraction gives the HBTs' nets no resistance, so the core's wiring resistance is
simulated nowhere; layout/core.py's figures stand in, and make gds fails past their aims);
ngspice-osdi-noise-summary (a find in ngspice 45's per-device noise summary, which
measure/noise.py works round); open-output-reference-off (with the outputs open and the
reference off the quad reaches 1.545 V at slow_cold, outside CI: R_F needs load current; a
clamp that the tails' bias turns off is the mend not yet built); feedthrough-stretch (the
stretch row, -40 dB, missed: 1.22 % against 1.0 %, it gates nothing); margin-aims (power keeps
8.1 % of its limit and offset_mismatch 18.0 %, short of the 20 % margin aim); crossing-aims
(flat_db at two crossings and bw_stretch at one, doc/crossings.md); ffe (the four-tap
equalizer of the specification's later work, not built yet; its locked limits are copied and
no configuration includes them). Open beyond them: the model's bandwidth estimate runs above
the ac bench's (datasheet); noise is an estimate from .noise, and noise entering through Y is
not estimated.
