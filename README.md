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

All figures are from the schematic (transistors, junction areas, the kit's rppd and cparasitic
wire estimates); the core is not drawn yet, so none is extracted. Rows and limits are the
specification's. Made by `signoff run signoff/pasq.toml` on 2026-12-24 (SIGNOFF OPEN: every row
met but model_nl, whose model is not built), read from build/signoff/pasq/spec/.

| row | limit | worst | where | source |
|---|---|---|---|---|
| nl, peak nonlinearity over +-0.8 FS | <= 2.0 % FS | 0.89 % FS (tt 0.52) | fast_cold | schematic |
| nl_mismatch, mean + 3 sigma | <= 3.0 % FS | 1.84 % FS | tt, 30 samples | schematic |
| offset_mismatch, mean -+ 3 sigma | +-3 % FS | -2.50 / +2.54 % FS | tt, 30 samples | schematic |
| vce_max, every DC point to 1.25 FS | <= 1.5 V | 1.39 V (X pair, off side) | slow_hot at 85 C, 3.465 V | schematic |
| feedthrough_mismatch, in-phase, mean -+ 3 sigma | +-3.162 % (-30 dB) | -1.16 / +1.35 % | tt, 30 samples | schematic |
| feedthrough_stretch | +-1.0 % (-40 dB) | 1.35 %: missed (stretch, gates nothing) | tt, 30 samples | schematic |
| bw, X -3 dB at Y = +-1 | >= 8 GHz | 19.9 GHz (tt 26.0) | slow_hot | schematic |
| bw_stretch | >= 12 GHz | 19.9 GHz | slow_hot | schematic |
| power | <= 36 mW | 30.6 mW | tt | schematic |
| function_tt, 1 GHz X at 0.8 FS times Y = +-0.8 | <= 10 % FS | 0.08 % FS | tt | schematic |
| function | <= 20 % FS | 4.8 % FS | fast_cold | schematic |
| model_nl | <= 0.3 points | not measured: the model is not built | | |

Figures the benches print beside the rows, from the same run (schematic):

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| nl_x_pct / nl_y_pct | 0.37 / 0.52 | 0.21 / 0.33 | 0.19 / 0.33 | 0.71 / 0.89 |
| da_pct (area, parabolic, no mismatch) | 0.000 | 0.000 | 0.000 | 0.000 |
| dr_pct (ohmic, X(X^2-1)/4) | 0.011 | 0.032 | 0.047 | 0.083 |
| cx_pct (X converter residue) | 0.37 | 0.24 | 0.22 | 0.62 |
| scale (1 is ideal) | 1.015 | 0.880 | 0.993 | 1.179 |
| drop_min_v | 0.51 | 0.57 | 0.56 | 0.46 |
| peak_db (X response) | 2.5 | 1.9 | 2.7 | 3.2 |
| dnode_ghz (diode-node pole) | 24.4 | 18.2 | 26.0 | 35.1 |
| cnode_ghz (collector-node pole) | 15.3 | 12.5 | 13.1 | 18.9 |
| power_mw | 30.6 | 27.9 | 27.3 | 33.4 |

The diode linearization shows in the dc bench: against the core's own input ratio the ohmic term
dr stays under 0.1 % FS at every corner (diode and quad units at one current density, so
phi_E = phi_B, Gilbert section IV), and what nonlinearity there is comes from the input
converters (cx and the Y sweeps). The scale factor follows the rppd sheet resistance and
temperature, since the reference current is external and fixed.

## Commands

The sign-off tool `signoff` (installed on the machine, `signoff help`) is a tool this project
needs: it runs the benches at every corner and under mismatch, checks the drawn core's DRC and
LVS, extracts it, and holds each figure to the specification. Its last line is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in
signoff/pending.

- Test command (what CI runs, after installing what it uses): `make test signoff`
  - `make test`: pytest on the measurement scripts (measure/transfer.py, measure/response.py,
    measure/phasor.py).
  - `make signoff`: `make gds`, then `signoff run` whole on each configuration in signoff/:
    pasq_core.toml (kind analog: DRC, LVS, extraction, the bw row on the extracted core, the
    layout's planted fault) and pasq.toml (kind models: every locked row, on the extracted core).
- `make gds`: build/gds/pasq_core.gds from layout/core.py (never committed); `make core-png`:
  docs/core-layout.png.
- While designing: `make sim BENCH=dc CORNER=tt` (one bench at one corner); `make tails CORNER=tt`
  (the tail mirrors' block deck); `signoff sim signoff/pasq.toml alive --schematic --samples 0
  --corner tt` (least current of each HBT group at overdrive, schematic only).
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
  (block deck), alive.sp (bleeds, schematic), open.sp and ring.sp (outside CI).
- measure/: post scripts, product code with tests in tests/.
- signoff/: pasq.toml (kind models) and pasq_core.toml (kind analog), each including its locked
  limits (pasq.limits.toml, pasq_core.limits.toml, unchanged copies); pending (every row, part
  and fault not yet met or built, with its reason).
- crossings/: the crossings' configuration (outside CI).
- tests/faults/: planted faults (patches, each a deliberate test bug).
- docs/: review.md (the review findings and what covers them), design-notes.md (each design
  failure, its cause and fix, and each trade), crossings.md, core-layout.png.

## Not done yet

signoff/pending lists it: the Python model and its row model_nl; the two planted circuit
faults; the noise estimate; the datasheet.
