# PASQ review table

One line for each finding of the plan review (PASQ plan review, ids as there), the test or run
that covers it, and its status now. "Schematic" means transistors with estimated wire loads;
nothing here is extracted yet, since the core is not drawn.

| id | finding | covered by | status |
|---|---|---|---|
| B1 | diode-node pole ~13.5 GHz, not 30 GHz | `ac` bench at every corner; it also prints `dnode_ghz`, the diode node's pole from the driving-point impedance of (dp, dn) in the same deck | run on the schematic (`signoff run signoff/pasq.toml`): dnode_ghz 18.2 GHz at slow_hot, as budgeted (~18 GHz); the extracted run waits for the layout |
| B2 | collector node plus array wiring puts bw under 8 GHz | `ac` bench (row bw) at every corner with the wire estimates (`* wire estimate` in circuit/pasq.sp and circuit/pasq_core.sp); `cnode_ghz` printed | met on the schematic at every corner: bw 19.9 GHz at slow_hot, cnode_ghz 12.5 GHz (budget ~14 GHz); wiring from a drawn floorplan and the extracted run wait for the layout |
| B3 | the bandwidth fix eats the offset margin | row offset_mismatch, 30 seeded samples of the `dc` bench at tt | met on the schematic: -2.50 / +2.54 % FS (3 sigma), against the plan's 2.40 % FS estimate |
| O1 | da and dr measured the X converter, not the core | measure/transfer.py fits da and dr against the core's own x_c = (Ic1 - Ic2)/(Ic1 + Ic2) from saved X-pair device currents, cx apart; tests/test_transfer.py recovers a known area, ohmic and converter term each within 10 % | done; tests pass |
| O2 | the drawn core and pasq_core were different circuits | circuit/pasq_core.sp holds the X and Y pairs with R_X and R_Y, the diodes and the quad (it includes pasq_xvi.sp, pasq_yvi.sp, pasq_quad.sp); LVS of the drawn core | netlist done; LVS waits for the layout (signoff/pending: pasq_core-layout) |
| O3/L2 | vce_max could not see the worst case | `dc` bench points at +-1 and +-1.25 FS on both inputs and a grid of both at once, kept out of the fits; row vce_max at both supply and both temperature ends of every process corner (16 runs) | met on the schematic: 1.39 V worst (X pair, slow_hot process at 85 C, 3.465 V) |
| O4 | "seven equal steps" gave eight curves and no 0 | `dc` bench holds -0.8 .. +0.8 in six steps of 0.26667 with 0 exact; transfer.py refuses six, eight, or no-zero grids (tests/test_transfer.py) | done; tests pass |
| L1 | the Y pair passed 1.5 V hot at high supply | Y common mode VCC - 1.49 V in benches/fixture.sp; row vce_max at 3.465 V, 85 C | met on the schematic: the Y pair's largest Vce is 1.28 V at ff, 85 C, 3.465 V (vce_y columns of that run's transfer.dat) |
| L3 | a follower cannot drive the X input to full scale | X source in benches/fixture.sp is the resistor-loaded stage's Thevenin equivalent, 100 Ohm a side at VCC - 0.95 V, in the dc, ac, ft and fn benches | done in the benches; the datasheet's warning waits for the datasheet (signoff/pending: datasheet) |
