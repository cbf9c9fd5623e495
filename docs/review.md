# PASQ review table

One line for each finding of the design review (PASQ plan review, ids B, O and L; review of the
first circuit, ids R), the test or run that covers it, and its status now. "Extracted" means
the drawn core's extracted netlist (capacitance only) in the whole circuit, with pasq_tails and
pasq_out as schematics and the top's wire estimates; "the CI run" is `bash .ci/run` on a clean
clone of commit 4db3fdf, 2026-12-24 (figures read from build/signoff/pasq/spec/ and the benches'
logs; the runs on commits bc9a565 and 58261e8, the same design, gave the same figures).
Crossing figures are in docs/crossings.md.

| id | finding | covered by | status |
|---|---|---|---|
| B1 | diode-node pole ~13.5 GHz, not 30 GHz | `ac` bench at every corner; it prints `dnode_ghz`, the diode node's pole from the driving-point impedance of (dp, dn) in the same deck | extracted, the CI run: dnode_ghz 14.9 GHz at slow_hot (19.7 at tt) with Kq 18, Kd 12 |
| B2 | collector node plus array wiring puts bw under 8 GHz | row bw (`ac` bench) at every corner on the extracted core, in both configurations; `cnode_ghz` printed | met, extracted, the CI run: bw 13.7 GHz at slow_hot (cnode_ghz 9.5 GHz, with C_Z's zero placed on it); extracted wiring against the estimates in design notes ("Layout: what the drawn core needed") |
| B3 | the bandwidth fix eats the offset margin | row offset_mismatch, 30 seeded samples of the `dc` bench at tt | met, extracted, the CI run: -2.18 / +2.24 % FS; it had missed (+3.10 % FS) with Kq 12 once the converters were backed off for full scale, and Kq went to 18 (design notes) |
| O1 | da and dr measured the X converter, not the core | measure/transfer.py fits da and dr against the core's own x_c, formed from the drops across the two equal halves of R_X (vrx1, vrx2; device probes do not survive extraction), cx apart; tests/test_transfer.py recovers a known area, ohmic and converter term each within 10 % and a split independent of the drop's size | done; tests pass; x_c from the drops agrees with the device currents to 1e-4 (schematic, tt, design notes) |
| O2 | the drawn core and pasq_core were different circuits | circuit/pasq_core.sp (X and Y pairs with R_B, R_X, C_Z, R_Y and the bleeds, the diodes and the quad) against the drawn core: LVS in `signoff run signoff/pasq_core.toml` | LVS match in the CI run (120 HBTs; the dummies hold no device) |
| O3/L2 | vce_max could not see the worst case | `dc` bench points at +-1 and +-1.25 FS on both inputs, kept out of the fits; row vce_max at both supply and both temperature ends of every process corner (16 runs) | met, extracted, the CI run: 1.405 V worst (slow_hot process at 85 C, 3.135 V) |
| O4 | "seven equal steps" gave eight curves and no 0 | `dc` bench holds -0.8 .. +0.8 in six steps of 0.26667 with 0 exact; transfer.py refuses six, eight, or no-zero grids (tests/test_transfer.py) | done; tests pass |
| L1 | the Y pair passed 1.5 V hot at high supply | Y common mode VCC - 1.49 V in benches/fixture.sp; row vce_max at 3.465 V, 85 C | met, extracted, the CI run: vce_max 1.340 V at fast_cold process, 85 C, 3.465 V |
| L3 | a follower cannot drive the X input to full scale | X source in benches/fixture.sp is the resistor-loaded stage's Thevenin equivalent, 100 Ohm a side at VCC - 0.95 V, in every bench | done in the benches (X source in benches/sources.sp); the datasheet's operating conditions say that an emitter follower may not drive X, and why |
| R1 | the X response rises in band (+2.3 dB at 8 GHz) | `ac` bench prints flat_db (largest gain error 10 MHz-8 GHz at Y = +-1) at every corner; aim <= 1.0 dB | mended: the X tail moved to the centre of R_X and a 31 fF C_Z places the zero on the collector pole; flat_db 0.22 / 0.41 / 0.52 / 0.37 dB at tt / slow_hot / slow_cold / fast_cold, extracted, the CI run; missed at two crossings (docs/crossings.md) |
| R2 | full scale sat on the converters' cut-off | `dc` bench prints nl_fs_pct (the fourteen curves fitted over +-1 FS) and fs_mv (output at X = Y = +-1); aim nl_fs_pct <= 2.0 % FS at every corner | mended: I_E 1.8 mA, I_B 1.2 mA, R_X 562 Ohm, Kq 18, Kd 12; nl_fs_pct 0.82 / 0.49 / 0.47 / 1.99 % FS, fs_mv 192 / 171 / 192 / 210 mV, extracted, the CI run; cost 2.7 mW (power 33.3 mW) and the Kq-18 collector load (design notes) |
| R3 | the X port had a negative input resistance | `ac` bench prints zin_dm_ohm and zin_cm_ohm (least Re(Zin), 10 MHz-100 GHz); the ring bench (1 nH a side, a 35 ps edge) outside CI | mended: differential +310 to +366 Ohm with no help from the source; common mode -72 to -19 Ohm a pin, so with the source's 100 Ohm positive at every locked corner (the CI run); the common mode is not positive at the ff_lovdd_hot crossing, and the port settles with 1 nH a side (docs/crossings.md); the trade against bandwidth is in design notes |
| R4 | an unloaded output broke the 1.5 V limit | benches/open.sp (1 MOhm loads) at slow_cold and fast_cold, outside CI | mended: a diode-connected level shift shared by the followers; figures in docs/crossings.md |
| R5 | first crossing, bw at small Y, bleed, R_L and R_O squares, self-heating tail, typed full scales | the ac post script takes the first -3 dB crossing (tests/test_response.py holds a response whose last crossing differs); bw_small_ghz and peak_small_db printed; bleeds from dp, dn, qa, qb to gnd with benches/alive.sp (schematic only); R_L eight rppd strips of 2.2 squares a side, R_O three rsil strips of 4 squares; the full scales typed once (benches/fullscale.sp) | done: bw_small_ghz 13.7 GHz at slow_hot (the CI run); alive bench at tt: every unit 0.86 uA or more within +-1 FS, the doubly overdriven quad unit 29 nA at +-1.25 FS on both inputs (a product of two off-side ratios, design notes); the self-heating tail is in the datasheet (section "Thermal tail", from the CI run's fast_cold ac run) |
