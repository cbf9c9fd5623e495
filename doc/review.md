# PASQ review table

One line for each finding of the design review (PASQ plan review, ids B, O and L; review of the
first circuit, ids R; review of the drawn core, ids C), the test or run that covers it, and its
status now. "Extracted" means the three drawn blocks' extracted netlists (capacitance only)
joined by circuit/pasq.sp, as signoff/pasq.toml runs them; "the macro" is the whole drawn cell's
extraction in signoff/pasq_macro.toml. "The CI run" is `bash .ci/run` on a clean clone of
commit 746b79a, 2026-12-24, empty HOME, all five configurations SIGNOFF PASS (figures read from
build/signoff/*/spec/ and the benches' logs; the CI runs on commits fced9a6 and 4f584af gave the same values).
Crossing figures are in doc/crossings.md.

| id | finding | covered by | status |
|---|---|---|---|
| B1 | diode-node pole ~13.5 GHz, not 30 GHz | `ac` bench at every corner; it prints `dnode_ghz`, the diode node's pole from the driving-point impedance of (dp, dn) in the same deck | extracted, the CI run: dnode_ghz 14.4 GHz at slow_hot (18.9 at tt) with Kq 18, Kd 12 |
| B2 | collector node plus array wiring puts bw under 8 GHz | row bw (`ac` bench) at every corner on the extracted blocks (pasq.toml) and on the macro (pasq_macro.toml); `cnode_ghz` printed | met, the CI run: bw 12.8 GHz at slow_hot extracted, 12.5 GHz on the macro (cnode_ghz 8.6 GHz, with C_Z's zero placed on it) |
| B3 | the bandwidth fix eats the offset margin | row offset_mismatch, 30 seeded samples of the `dc` bench at tt | met, extracted, the CI run: -2.48 / +2.29 % FS (17 % of the limit left, under the 20 % aim: design notes); it had missed (+3.10 % FS) with Kq 12 once, and Kq went to 18 (design notes) |
| O1 | da and dr measured the X converter, not the core | measure/transfer.py fits da and dr against the core's own x_c, formed from the drops across the two equal halves of R_X (vrx1, vrx2; device probes do not survive extraction), cx apart; tests/test_transfer.py recovers a known area, ohmic and converter term each within 10 % and a split independent of the drop's size | done; tests pass in the CI run |
| O2 | the drawn core and pasq_core were different circuits | LVS of each drawn block against its circuit file and of the macro against circuit/pasq.sp (`signoff run` of pasq_core, pasq_tails, pasq_out, pasq_macro.toml) | LVS match for all four in the CI run (the core's 120 HBTs; the dummies hold no device) |
| O3/L2 | vce_max could not see the worst case | `dc` bench points at +-1 and +-1.25 FS on both inputs and with the reference low or off, kept out of the fits; row vce_max at both supply and both temperature ends of every process corner (16 runs) | met, extracted, the CI run: 1.421 V worst (ss process, -40 C, 3.135 V, a reference-off point); 1.405 V with the reference on (slow_hot, 85 C) |
| O4 | "seven equal steps" gave eight curves and no 0 | `dc` bench holds -0.8 .. +0.8 in six steps of 0.26667 with 0 exact; transfer.py refuses six, eight, or no-zero grids (tests/test_transfer.py) | done; tests pass |
| L1 | the Y pair passed 1.5 V hot at high supply | Y common mode VCC - 1.49 V in benches/fixture.sp; row vce_max at 3.465 V, 85 C | met, extracted, the CI run: vce_max 1.340 V at fast_cold process, 85 C, 3.465 V |
| L3 | a follower cannot drive the X input to full scale | X source in benches/sources.sp is the resistor-loaded stage's Thevenin equivalent, 100 Ohm a side at VCC - 0.95 V, in every bench | done in the benches; the datasheet's operating conditions say that an emitter follower may not drive X, and why |
| R1 | the X response rises in band (+2.3 dB at 8 GHz) | `ac` bench prints flat_db (largest gain error 10 MHz-8 GHz at Y = +-1) at every corner; aim <= 1.0 dB | mended (X tail at the centre of R_X, C_Z 31 fF); flat_db 0.22 / 0.56 / 0.50 / 0.34 dB at tt / slow_hot / slow_cold / fast_cold extracted, 0.19 / 0.65 / - / 0.29 on the macro, the CI run; missed at two crossings (1.23 dB, doc/crossings.md) |
| R2 | full scale sat on the converters' cut-off | `dc` bench prints nl_fs_pct (the fourteen curves fitted over +-1 FS) and fs_mv (output at X = Y = +-1); aim nl_fs_pct <= 2.0 % FS at every corner | mended; nl_fs_pct 0.81 / 0.49 / 0.47 / 1.95 % FS, fs_mv 192 / 171 / 192 / 210 mV, extracted, the CI run; cost: power 33.1 mW (8 % margin) and the Kq-18 collector load (design notes) |
| R3 | the X port had a negative input resistance | `ac` bench prints zin_dm_ohm and zin_cm_ohm (least Re(Zin), 10 MHz-100 GHz); the ring bench (1 nH a side, a 35 ps edge) outside CI at tt, fast_cold and ff_lovdd_hot | mended: differential +219 to +260 Ohm a pair with no help from the source; common mode -42 to -5 Ohm a pin, positive with the source's 100 Ohm at every locked corner (the CI run) and at every crossing (-87 Ohm worst, ff_lovdd_hot); the port settles with 1 nH a side at all three ring corners (doc/crossings.md) |
| R4 | an unloaded output broke the 1.5 V limit | benches/open.sp (1 MOhm loads) at slow_cold and fast_cold, outside CI | mended with the reference on: 1.383 V worst, followers 0.97 V (doc/crossings.md); with the reference off as well 1.545 V: pending (see C2) |
| R5 | first crossing, bw at small Y, bleed, R_L and R_O squares, self-heating tail, typed full scales | the ac post script takes the first -3 dB crossing (tests/test_response.py); bw_small_ghz printed; bleeds with benches/alive.sp (schematic only); R_L eight rppd strips of 2.2 squares a side, R_O three rsil strips of 4 squares; full scales typed once (benches/fullscale.sp) | done: bw_small_ghz 12.8 GHz at slow_hot (the CI run); alive bench and thermal tail as recorded in design notes and the datasheet (earlier runs, named there) |
| C1 | the quad's emitter wiring breaks phi_E = phi_B (~8 mV against ~0.5 mV, ~0.5 % FS ohmic error) | layout/core.py prints each device's mean emitter and base wiring resistance, the unit-current spread and phi_E, phi_B of the wiring from the drawn stretches (`make gds`, every CI run); the model reads them (build/gds/pasq_core.wiring.json) and prints nl, phi_E, phi_B and the ohmic term with the wiring; the unextracted wire resistance is the pending 'tool:' row core-wire-resistance | mended (core wiring rework, design notes): phi_E - phi_B of the wiring 0.317 mV (aim 0.5; 1.526 / 1.209 mV), largest unit spread 0.68 %; model with the wiring, the CI run: dr_wired_model_pct 0.016 % FS at tt, 0.026 at slow_hot; nl 0.2810 % FS with the wiring against 0.2811 without (tt). Printed figure, not simulated on an extraction: signoff's extraction gives the HBTs' nets no resistance (pending, tool:) |
| C2 | the quad passes 1.5 V with the reference off or low | `dc` bench points with the reference at 0, 5, 14, 50 uA and the pin open at both supply and both temperature ends of every corner (row vce_max; vce_lowref_v printed); benches/ramp.sp at slow_cold and fast_cold, outside CI | mended by R_F (1 kOhm, vl to fc; three attempts in design notes): vce_lowref_v 1.421 V worst, extracted, the CI run; 1.431 V worst at the crossings; ramp 1.408 / 1.401 V at slow_cold / fast_cold. Not mended with the outputs also open: 1.545 V (open bench, slow_cold), pending open-output-reference-off |
| C3 | the emitter-node buses give a 0.32 % FS systematic offset | layout/core.py prints the wiring offset at X = Y = 0 from its stretches (aim 0.05 % FS); the model prints offset_wired_pct | mended: the Y collectors tap each pair's bar at its centre; 0.0000 % FS printed (emitter drops alone 0.0000), model offset_wired_pct 0 at every corner (the CI run) |
| C4 | two of the five blocks, and the cell, not drawn | layout/tails.py, layout/out.py, layout/pasq.py; signoff/pasq_tails.toml, pasq_out.toml, pasq_macro.toml (DRC, LVS, extraction, the locked row, a planted layout fault each); every row of signoff/pasq.toml on the three drawn blocks | done: all SIGNOFF PASS in the CI run; tails function 0.15 / 3.79 / 4.65 % FS, output stage bw 23.06 / 17.29 / 32.13 GHz, macro bw 15.87 / 12.50 / 20.73 GHz (tt / slow_hot / fast_cold), 166.1 x 244.6 um |
| C5 | lesser: Cell untested; model without the wiring term; model not on the schematic; tails' ey pins at their buses' ends; ring bench not at ff_lovdd_hot; tracks at the current limit; power margin | tests/test_model.py tests Cell and its loop share (Z(0) = -0.19, common point u_x = 0.19); model/run.py's wiring term and `--schematic`; the tails' ty1, ty2 pins symmetric about the Y cascodes' axis (layout/tails.py) and the core's ey1, ey2 feeds at each bar's centre on the arrays' axis; ring bench at ff_lovdd_hot (crossings); kit.ALLOW = 10 % on every wire and via of the four scripts; power | done but power: tests pass; the model runs on the schematic (`signoff sim signoff/pasq.toml model --schematic --samples 0 --corner tt`, 2026-12-24 on commit 746b79a's design: nl_err 0.007 points, nl 0.281 % FS model, 0.288 transistors); the Y mirrors' source returns differ by 0.17 uV, ty1 - ty2 0.0001 % of the Y current (layout/tails.py's print in `make gds`), the core's ey feeds' two sides by 30 uV (layout/core.py's comment); the ring settles at ff_lovdd_hot; power keeps 8.1 % of its limit, under the 20 % aim (a trade in design notes) |
