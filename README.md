# PASQ: four-quadrant multiplier tap cell, IHP SG13G2

PASQ is a four-quadrant analog multiplier IP in IHP SG13G2: the signed tap-weight cell of an
analog feed-forward equalizer in a linear optical receiver. X is the signal (to beyond 8 GHz),
Y the signed tap weight, and the differential output is Z = X * Y, +-200 mV at Z = +-1. It is
Gilbert's diode-linearized multiplier on npn13G2 HBTs: an inverted diode pair turns the X
pair's currents into the quad's base voltages, so the quad stays linear and its scale factor
is free of kT/q (B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response",
IEEE JSSC 1968, sections II and VII). sg13_hv NMOS cascode mirrors make the tails from a
100 uA reference; rppd loads and emitter followers drive the outputs. 3.3 V +-5 %, -40 to 85 C.

## Block diagram

```
        vcc ──────┬──────────────────────────────┬────────────────────────┐
                  │ diode anodes                  │ R_CM, 2 x R_L          │ R_S level shifts
 xp,xn ─────┐  ┌──┴─────────── pasq_core ─────────┴──┐                    │
            └─►│ pasq_xvi ──dp,dn──► pasq_quad ─cp,cn─┼──────► pasq_out ───┴─► outp,outn
 yp,yn ───────►│ pasq_yvi ──qa,qb──────┘              │         (followers, R_O)
               └─ ex1 ex2 ─────── ey1 ey2 ────────────┘               │ eo1 eo2
 iref ───────► pasq_tails ── tx1 tx2 ── ty1 ty2 ───────── to1 to2 ────┘
```

| block (circuit/) | what it is |
|---|---|
| pasq_xvi.sp | X pair, Kx = 4 npn13G2 units a side, R_X = 615 Ohm rppd between the emitters, 1.0 mA tails |
| pasq_yvi.sp | Y pair, Ky = 8 units a side, R_Y = 290 Ohm, 1.5 mA tails; its collectors feed the quad's emitters |
| pasq_quad.sp | inverted diode pair (Kd = 8 units a diode, anodes at vcc) and cross-coupled quad (Kq = 12 units a device) |
| pasq_core.sp | the three above: the matching-critical cell that is to be drawn common-centroid |
| pasq_tails.sp | sg13_hv NMOS wide-swing cascode mirrors from iref: 2 x 1.0 mA, 2 x 1.5 mA, 2 x 0.25 mA |
| pasq_out.sp | R_CM (167 Ohm) and R_L (68.5 Ohm) loads, Ke = 8 unit followers with an R_S collector level shift, R_O 10 Ohm |
| pasq.sp | top: `pasq xp xn yp yn outp outn iref vcc gnd`, with the estimated wire loads (`* wire estimate`) |

Input full scales (datasheet constants): Vx_FS = 0.70 V and Vy_FS = 0.52 V differential.
X must come from a resistor-loaded stage (common mode VCC - 0.95 V): an emitter follower
cannot reach VCC - 0.60 V, where X = +1 FS needs the pin. Y comes from a supply-referenced
source at VCC - 1.49 V.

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
needs: it runs the benches at every corner and under mismatch and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that all that failed stands in signoff/pending.

- Test command (what CI runs, after installing what it uses): `make test signoff`
  - `make test`: pytest on the measurement scripts (measure/transfer.py, measure/phasor.py).
  - `make signoff`: `signoff run` whole on each configuration in signoff/ (now signoff/pasq.toml).
- While designing: `make sim BENCH=dc CORNER=tt` (one bench at one corner); `make tails CORNER=tt`
  (the tail mirrors' block deck).
- CI: `bash .ci/run`.

## What is where

- circuit/: one block a file, hand-written SPICE, each size's reason beside the device.
- benches/: plain ngspice decks. fixture.sp (sources and loads of the specification, shared),
  dc.sp (rows nl, nl_mismatch, offset_mismatch, vce_max), ac.sp (bw), ft.sp
  (feedthrough_mismatch), fn.sp (function_tt, function, power), tails.sp (block deck).
- measure/: post scripts, product code with tests in tests/.
- signoff/: pasq.toml (kind models), pasq.limits.toml (the locked limits, an unchanged copy),
  pending (every row, part and fault not yet met or built, with its reason).
- docs/: review.md (the plan review's findings and what covers them), design-notes.md (each
  design failure, its cause and fix).

## Not done yet

signoff/pending lists it: the Python model and its row model_nl; the core's layout and its
kind-analog configuration (so no figure here is extracted); the three planted faults; the noise
estimate; the datasheet; the corner-crossing runs of each block's shortest bench.
