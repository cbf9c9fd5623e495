# PASQ: four-quadrant multiplier tap cell, IHP SG13G2

PASQ is a four-quadrant analog multiplier IP in IHP SG13G2: the signed tap-weight cell of an
analog feed-forward equalizer in a linear optical receiver. X is the signal (to beyond 8 GHz),
Y the signed tap weight, and the differential output is Z = X * Y, +-200 mV at Z = +-1. It is
Gilbert's diode-linearized multiplier on npn13G2 HBTs: an inverted diode pair turns the X
pair's currents into the quad's base voltages, so the quad stays linear and its scale factor
is free of kT/q (B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response",
IEEE JSSC 1968, sections II and VII). sg13_hv NMOS cascode mirrors make the tails from a
100 uA reference; rppd loads and emitter followers drive the outputs. 3.3 V +-5 %, -40 to 85 C.
The core is drawn and every row is judged on its extracted netlist.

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
| pasq_out.sp | R_CM (171 Ohm) and R_L (75 Ohm, eight rppd strips a side) loads, Ke = 8 unit followers whose collectors share one diode-connected level shift (8 units, 0.5 pF bypass), R_O 12 Ohm (three rsil strips) |
| pasq.sp | top: `pasq xp xn yp yn outp outn iref vcc gnd`, with the estimated wire loads outside the core (`* wire estimate`) |

Input full scales (datasheet constants, typed once in benches/fullscale.sp): Vx_FS = 0.70 V and
Vy_FS = 0.52 V differential. X must come from a resistor-loaded stage (common mode VCC - 0.95 V):
an emitter follower cannot reach VCC - 0.60 V, where X = +1 FS needs the pin. Y comes from a
supply-referenced source at VCC - 1.49 V.

The drawn core (layout/core.py, `make gds`; docs/core-layout.png): one 8 x 12 array at the kit
cell's pitch holds the quad's four devices (columns Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1) and the diodes at the
columns' ends, each device point-symmetric about the array's centre, in a ring of dummy units;
the X and Y pairs are cross-coupled (X1 X2 X2 X1) in rings of their own; R_X, R_Y, R_B and the
bleeds are mirrored about the arrays' axis; every unit has one strap pattern, and every wire is
sized for its largest DC current (the kit's technology LEF). 67.0 x 181.8 um.

## Results

Every figure below is from one run: `bash .ci/run` with an empty HOME on a clean clone of
commit 839e00d (later commits change only documents), 2026-12-24, 405 s for test and
sign-off on this 8-core machine, read from build/signoff/pasq/spec/ and the benches' logs
there. The core in every run is its extracted netlist (build/signoff/pasq/netlists/
pasq_core.spice, capacitance only: the kit's extraction gives no wire resistance); pasq_tails
and pasq_out, which are not drawn, are their schematics with the top's wire estimates.
(signoff's own table writes "met on the schematic" for these rows, since two of the three
cells are schematic.) `signoff run signoff/pasq_core.toml`: DRC zero errors, LVS match, bw met
on the extracted core at tt, slow_hot and fast_cold, the strap fault caught by LVS: SIGNOFF
PASS. `signoff run signoff/pasq.toml`: every row met, both planted circuit faults caught by the
row nl (diode_short 2.39-4.14 % FS, xtail_half 4.56-10.96 % FS over the corners): SIGNOFF PASS.
The datasheet (docs/datasheet.md) holds these figures with the model's, the noise estimate and
the curves (the plots from the run on commit bfe8550, whose figures are the same in every row).

| row | limit | worst | where | source |
|---|---|---|---|---|
| nl, peak nonlinearity over +-0.8 FS | <= 2.0 % FS | 0.44 % FS (tt 0.29) | fast_cold | extracted core |
| nl_mismatch, mean + 3 sigma | <= 3.0 % FS | 1.34 % FS | tt, 30 samples | extracted core |
| offset_mismatch, mean -+ 3 sigma | +-3 % FS | -2.18 / +2.24 % FS | tt, 30 samples | extracted core |
| vce_max, every DC point to 1.25 FS | <= 1.5 V | 1.405 V | slow_hot at 85 C, 3.135 V | extracted core |
| feedthrough_mismatch, in-phase, mean -+ 3 sigma | +-3.162 % (-30 dB) | -1.06 / +1.26 % | tt, 30 samples | extracted core |
| feedthrough_stretch | +-1.0 % (-40 dB) | 1.26 %: missed (stretch, gates nothing) | tt, 30 samples | extracted core |
| bw, X -3 dB at Y = +-1 (first crossing) | >= 8 GHz | 13.7 GHz (tt 17.7) | slow_hot | extracted core |
| bw_stretch | >= 12 GHz | 13.7 GHz: met | slow_hot | extracted core |
| power | <= 36 mW | 33.3 mW | tt | extracted core |
| function_tt, 1 GHz X at 0.8 FS times Y = +-0.8 | <= 10 % FS | 0.05 % FS | tt | extracted core |
| function | <= 20 % FS | 4.5 % FS | fast_cold | extracted core |
| model_nl, model against transistors on nl | <= 0.3 points | 0.007 points (model 0.281, transistors 0.288 % FS) | tt | model against extracted |

The aims beyond the rows and the benches' other figures, from the same run (extracted core):

| figure | aim | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| flat_db, largest gain error 10 MHz-8 GHz at Y = +-1 | <= 1.0 dB | 0.22 | 0.41 | 0.52 | 0.37 |
| peak_db (X response) | | 0.22 | 0.10 | 0.52 | 0.37 |
| nl_fs_pct, nonlinearity over +-1 FS | <= 2.0 % FS | 0.82 | 0.49 | 0.47 | 1.99 |
| fs_mv, output at X = Y = +-1 (ideal 200) | | 192 | 171 | 192 | 210 |
| zin_dm_ohm, least Re(Zin) differential, 10 MHz-100 GHz | > -200 (with the source) | +329 | +366 | +360 | +310 |
| zin_cm_ohm, least Re(Zin) a pin, common mode | > -100 (with the source) | -72 | -39 | -19 | -56 |
| bw_small_ghz, bw at Y = +-0.27 | | 17.7 | 13.7 | 18.5 | 23.6 |
| peak_small_db, at Y = +-0.27 | | 0.22 | 0.10 | 0.53 | 0.39 |
| dnode_ghz (diode-node pole) | | 19.7 | 14.9 | 21.2 | 27.7 |
| cnode_ghz (collector-node pole) | | 11.5 | 9.5 | 10.0 | 14.0 |
| nl_x_pct / nl_y_pct | | 0.24 / 0.29 | 0.14 / 0.20 | 0.10 / 0.18 | 0.44 / 0.42 |
| dr_pct (ohmic, X(X^2-1)/4) | | 0.039 | 0.046 | 0.067 | 0.003 |
| cx_pct (X converter residue) | | 0.28 | 0.19 | 0.16 | 0.43 |
| scale (1 is ideal) | | 1.015 | 0.888 | 0.992 | 1.163 |
| drop_min_v | | 0.63 | 0.70 | 0.68 | 0.57 |

The margin aim (20 % of each limit) holds for every row but power (7.5 %, the cost of linearity
to full scale: design notes) and offset_mismatch (25 % of the limit left at its worse side).
Where an aim misses at a crossing of the ranges (flat_db at two crossings, the common-mode
port at one), docs/crossings.md says so with its figure. The scale factor follows the rppd
sheet resistance, since the reference current is external and fixed (0.89 at slow_hot, 1.16 at
fast_cold).

## Commands

The sign-off tool `signoff` (installed on the machine, `signoff help`) is a tool this project
needs: it runs the benches at every corner and under mismatch, checks the drawn core's DRC and
LVS, extracts it, and holds each figure to the specification. Its last line is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in
signoff/pending.

- Test command (what CI runs, after installing what it uses): `make test signoff`
  - `make test`: pytest on the measurement scripts (measure/transfer.py, measure/response.py,
    measure/phasor.py, measure/noise.py), the model's known answers (model/) and the plot
    script's derivative, statistics and failures (docs/plots.py).
  - `make signoff`: `make gds`, then `signoff run` whole on each configuration in signoff/:
    pasq_core.toml (kind analog: DRC, LVS, extraction, the bw row on the extracted core, the
    layout's planted fault) and pasq.toml (kind models: every locked row, on the extracted core).
- `make gds`: build/gds/pasq_core.gds from layout/core.py (never committed); `make core-png`:
  docs/core-layout.png.
- `make plots`: the datasheet's plots in docs/plots/ (transfer curves, their derivatives, X
  response, offset under mismatch) from the last `make signoff` (build/signoff/pasq/spec/,
  extracted core), and docs/core-layout.png; python3 with numpy and matplotlib, outside CI.
- `make model-records CORNER=tt`: the model's records too long for CI (linearity over +-1.25 FS
  on a fine grid, the error surface over X and Y), docs/model-records.md.
- While designing: `make sim BENCH=dc CORNER=tt` (one bench at one corner); `make tails CORNER=tt`
  (the tail mirrors' block deck); `signoff sim signoff/pasq.toml alive --schematic --samples 0
  --corner tt` (least current of each HBT group at overdrive, schematic only); `signoff sim
  signoff/pasq.toml noise --corner tt --samples 0` (the noise estimate from .noise, extracted
  core) and `... rnoise ...` (rppd's thermal noise against sqrt(4kTR)); no row uses these
  benches, so `signoff run` does not run them.
- Outside CI: `make crossings` (each block's shortest bench at the crossings of the ranges, the
  open-output case and the X port with 1 nH a side; crossings/crossings.toml, figures in
  docs/crossings.md).
- CI: `bash .ci/run`.

## What is where

- circuit/: one block a file, hand-written SPICE, each size's reason beside the device.
- layout/: core.py (the drawn core, klayout.db) and core_png.py (its picture).
- benches/: plain ngspice decks. fullscale.sp (the input full scales), fixture.sp (sources and
  loads of the specification, shared), dc.sp (rows nl, nl_mismatch, offset_mismatch, vce_max),
  ac.sp (bw), ft.sp (feedthrough_mismatch), fn.sp (function_tt, function, power), tails.sp
  (block deck), alive.sp (bleeds, schematic), noise.sp (the noise estimate, no row), rnoise.sp
  (rppd's thermal noise in .noise against sqrt(4kTR), no row), open.sp and ring.sp (outside
  CI). fixture.sp includes harness.sp (the top between its sources and loads) and sources.sp
  (the supply and the X and Y sources), which the model's block and whole-circuit runs share.
- model/: the model of Gilbert's error terms. gilbert.py (the equations: sections III, IV, VII,
  and PASQ's cell built from them), blocks.py (the block runs' decks and fits), run.py (the
  command bench `model`: block runs, parameters in the run folder's params.json, the
  whole-circuit DC run, nl_err_pts), records.py (`make model-records`).
- measure/: post scripts, product code with tests in tests/.
- signoff/: pasq.toml (kind models) and pasq_core.toml (kind analog), each including its locked
  limits (pasq.limits.toml, pasq_core.limits.toml, unchanged copies); pending (every row, part
  and fault not yet met or built, with its reason).
- crossings/: the crossings' configuration (outside CI).
- tests/faults/: planted faults (patches, each a deliberate test bug): core_strap (layout,
  fails LVS in pasq_core.toml), diode_short and xtail_half (circuits, each fails the row nl in
  pasq.toml; the model sees both).
- docs/: datasheet.md, review.md (the review findings and what covers them), design-notes.md
  (each design failure, its cause and fix, and each trade), crossings.md, model-records.md
  (generated by `make model-records`), core-layout.png, plots.py and plots/ (the datasheet's
  plots, generated by `make plots`).

## Not done yet

Nothing of the specification is pending: signoff/pending holds one find in ngspice 45 (its
per-device noise summary for the kit's OSDI devices), which measure/noise.py works round. Open
beyond it: the stretch
row feedthrough_stretch (-40 dB) is missed (1.26 % against 1.0 %, it gates nothing); power keeps
7.5 % of margin and offset_mismatch 25 %, short of the 20 % margin aim only for power; the
model's bandwidth estimate runs above the ac bench's (datasheet); noise is an estimate from
.noise, and noise entering through Y is not estimated. Later work is the four-tap equalizer
built from this cell, with its weight-update loop.
