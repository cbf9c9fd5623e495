=================================
PASQ design review: the findings
=================================

One row for each finding of the design review (plan review, ids B, O, L; review of the first
circuit, R; review of the drawn core, C; review of the drawn whole, D): its failing case,
severity, fix or the reason for none, and the test or run that covers it. Figures are from the
CI run, ``bash .ci/run`` on a clean clone of commit 26b2176, 2026-12-25, empty HOME, 1162 s,
all five configurations SIGNOFF PASS (read from ``build/signoff/*/spec/`` and the benches'
logs), unless a row names its own run; rows B to C keep the figures of the earlier CI run on
commit 746b79a where the later run gave the same to the digits shown.

Terms used in the table:

- Severity: blocks tape-out (a row or a kit rule broken on silicon); weakens sign-off (a check
  that cannot see or cannot fail); lesser (documentation, margins, tidiness).
- Extracted: the three drawn blocks' extractions (capacitance only) joined by circuit/pasq.sp,
  as signoff/pasq.toml runs them. The macro: the whole drawn cell's extraction,
  signoff/pasq_macro.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 27 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - B1
     - Diode-node pole ~13.5 GHz, not 30 GHz (slow_hot, Y = +1, Kq 24, Kd 16).
     - blocks tape-out
     - Units halved, budget from the kit's card at wcs and 85 C; now Kq 18, Kd 12 (B3).
     - ``ac`` bench at every corner prints ``dnode_ghz`` (driving-point impedance of dp, dn).
       Extracted, the CI run: 14.4 GHz at slow_hot (18.9 at tt).
   * - B2
     - Collector node plus array wiring puts bw under 8 GHz (slow_hot, extracted).
     - blocks tape-out
     - Kq and Kd for the poles; wiring budgeted, then drawn and extracted; C_Z's zero placed on
       the collector-node pole.
     - Row bw (``ac``) at every corner on the extracted blocks (pasq.toml) and on the macro
       (pasq_macro.toml); ``cnode_ghz`` printed. The CI run: bw 12.8 GHz at slow_hot
       extracted, 12.5 GHz on the macro (cnode_ghz 8.6 GHz).
   * - B3
     - The bandwidth fix eats the offset margin (offset_mismatch at Kq 12).
     - lesser
     - Kq 18 after a miss with Kq 12 (+3.10 % FS; design notes).
     - Row offset_mismatch, 30 seeded samples of ``dc`` at tt. Extracted, the CI run: -2.48 /
       +2.29 % FS (17 % of the limit left, under the 20 % aim: design notes).
   * - O1
     - da and dr measured the X converter, not the core (tt, Y = +-0.8).
     - weakens sign-off
     - measure/transfer.py fits da and dr against the core's own x_c, from the drops across the
       two equal halves of R_X (vrx1, vrx2; device probes do not survive extraction); cx apart.
     - tests/test_transfer.py: a known area, ohmic and converter term each recovered within
       10 %, a split independent of the drop's size. Tests pass in the CI run.
   * - O2
     - The drawn core and pasq_core were different circuits: LVS fails, no extracted core.
     - blocks tape-out
     - pasq_core holds the X and Y pairs with R_X and R_Y, the diodes and the quad.
     - LVS of each drawn block against its circuit file and of the macro against
       circuit/pasq.sp (``signoff run`` of pasq_core, pasq_tails, pasq_out, pasq_macro.toml).
       The CI run: LVS match for all four (the core's 120 HBTs; the dummies hold no device).
   * - O3/L2
     - vce_max could not see the worst case: sweeps stopped at 0.8 FS; no corner hot at
       3.465 V.
     - weakens sign-off
     - ``dc`` points at +-1 and +-1.25 FS on both inputs and with the reference low or off,
       kept out of the fits; vce_max at both supply and both temperature ends of every process
       corner.
     - Row vce_max (16 runs). Extracted, the CI run: 1.421 V worst (ss process, -40 C, 3.135 V,
       the 5 uA setting); 1.405 V with the reference on (slow_hot, 85 C).
   * - O4
     - "Seven equal steps" gave eight curves and no 0.
     - weakens sign-off
     - ``dc`` holds -0.8 .. +0.8 in six steps of 0.26667, 0 exact.
     - transfer.py refuses six, eight or no-zero grids (tests/test_transfer.py). Tests pass.
   * - L1
     - The Y pair passed 1.5 V hot at high supply (ff/bcs, 85 C, 3.465 V).
     - blocks tape-out
     - Y common mode VCC - 1.49 V (benches/fixture.sp).
     - Row vce_max at 3.465 V, 85 C. Extracted, the CI run: 1.340 V at fast_cold process,
       85 C, 3.465 V.
   * - L3
     - A follower cannot drive the X input to full scale.
     - blocks tape-out
     - X from a resistor-loaded stage; the datasheet's operating conditions say that an emitter
       follower may not drive X, and why.
     - Every bench's X source (benches/sources.sp): the stage's Thevenin equivalent, 100 Ohm a
       side at VCC - 0.95 V.
   * - R1
     - The X response rises in band (+2.3 dB at 8 GHz, tt); the bw row passed on that zero.
     - weakens sign-off
     - X tail at the centre of R_X; C_Z 31 fF.
     - ``ac`` prints flat_db (largest gain error 10 MHz-8 GHz at Y = +-1) at every corner, aim
       <= 1.0 dB. The CI run: 0.22 / 0.56 / 0.50 / 0.34 dB at tt / slow_hot / slow_cold /
       fast_cold extracted, 0.19 / 0.65 / - / 0.29 on the macro. Missed at two crossings
       (1.23 dB; corner crossings, section 5).
   * - R2
     - Full scale sat on the converters' cut-off; nl passed only because its window stops at
       0.8 FS.
     - weakens sign-off
     - Currents and resistors moved into the converters' linear range (design notes). Cost:
       power 33.1 mW (8 % margin) and the Kq-18 collector load.
     - ``dc`` prints nl_fs_pct (the fourteen curves over +-1 FS) and fs_mv (X = Y = +-1), aim
       nl_fs_pct <= 2.0 % FS. Extracted, the CI run: nl_fs_pct 0.81 / 0.49 / 0.47 / 1.95 % FS,
       fs_mv 192 / 171 / 192 / 210 mV.
   * - R3
     - The X port had a negative input resistance; a source with ~1-3 nH can oscillate.
     - blocks tape-out
     - X tail at the centre of R_X; base stoppers R_B 300 Ohm (design notes).
     - ``ac`` prints zin_dm_ohm and zin_cm_ohm (least Re(Zin), 10 MHz-100 GHz); ring bench
       (1 nH a side, a 35 ps edge) outside CI at tt, fast_cold and ff_lovdd_hot. The CI run:
       differential +219 to +260 Ohm a pair with no help from the source; common mode -42 to -5
       Ohm a pin, positive with the source's 100 Ohm at every locked corner and at every
       crossing (-87 Ohm worst, ff_lovdd_hot). The port settles with 1 nH a side at all three
       ring corners (corner crossings, section 8).
   * - R4
     - An unloaded output broke the 1.5 V limit (slow_cold, 1 MOhm loads).
     - blocks tape-out
     - A diode-connected npn13G2 level shift in the followers' collectors. With the reference
       off as well: not mended (C2).
     - benches/open.sp (1 MOhm loads) at slow_cold and fast_cold, outside CI: 1.383 V worst
       with the reference on, followers 0.97 V (corner crossings, section 6). With the
       reference off as well 1.545 V: pending (C2).
   * - R5
     - Lesser: last -3 dB crossing taken; no bw at small Y; off-side units near zero current;
       R_L and R_O fractions of a square; self-heating tail; full scales typed in a dozen
       places.
     - lesser
     - First crossing; bw_small_ghz printed; bleeds; R_L eight rppd strips of 2.2 squares a
       side, R_O three rsil strips of 4 squares; thermal tail in the datasheet; full scales
       typed once (benches/fullscale.sp).
     - tests/test_response.py (first crossing); bw_small_ghz 12.8 GHz at slow_hot (the CI
       run); benches/alive.sp (schematic only). Alive bench and thermal tail as recorded in
       design notes and the datasheet (earlier runs, named there).
   * - C1
     - The quad's emitter wiring broke phi_E = phi_B (~8 mV against ~0.5 mV, ~0.5 % FS ohmic
       error); the extraction gives the HBTs' nets no resistance.
     - weakens sign-off
     - Core wiring rework (design notes): TopMetal2 emitter strips to centre-tapped bars,
       Kelvin base tracks, one strap a unit.
     - layout/core.py prints each device's mean emitter and base wiring resistance, the
       unit-current spread and phi_E, phi_B of the wiring (``make gds``, every CI run); the
       model reads them (build/gds/pasq_core.wiring.json). The CI run: phi_E - phi_B of the
       wiring 0.317 mV (aim 0.5; 1.526 / 1.209 mV), largest unit spread 0.68 %;
       dr_wired_model_pct 0.016 % FS at tt, 0.026 at slow_hot; nl 0.2810 % FS with the wiring
       against 0.2811 without (tt). A printed figure, not simulated on an extraction: pending
       'tool:' row core-wire-resistance (and D3).
   * - C2
     - The quad passed 1.5 V with the reference off or low (slow_cold, X = Y = 0).
     - blocks tape-out
     - R_F, 1 kOhm from vl to fc (three attempts in design notes). With the outputs also open:
       not mended, pending open-output-reference-off.
     - ``dc`` points with the reference at 0, 5, 14, 50 uA and the pin open at both supply and
       both temperature ends of every corner (row vce_max; vce_lowref_v printed);
       benches/ramp.sp at slow_cold and fast_cold, outside CI. Extracted, the CI run:
       vce_lowref_v 1.421 V worst; 1.431 V worst at the crossings; ramp 1.408 / 1.401 V at
       slow_cold / fast_cold. Outputs also open: 1.545 V (open bench, slow_cold).
   * - C3
     - The emitter-node buses gave a 0.32 % FS systematic offset, invisible to the 30 samples.
     - weakens sign-off
     - The Y collectors tap each pair's bar at its centre.
     - layout/core.py prints the wiring offset at X = Y = 0 (aim 0.05 % FS); the model prints
       offset_wired_pct. The CI run: the quad 0.0000 % FS printed (emitter drops alone
       0.0000), model offset_wired_pct 0 at every corner.
   * - C4
     - Two of the five blocks, and the cell, not drawn: no macro that a chip can place.
     - blocks tape-out
     - layout/tails.py, layout/out.py, layout/pasq.py.
     - signoff/pasq_tails.toml, pasq_out.toml, pasq_macro.toml (DRC, LVS, extraction, the
       locked row, a planted layout fault each); every row of signoff/pasq.toml on the three
       drawn blocks. The CI run: all SIGNOFF PASS; tails function 0.15 / 3.79 / 4.65 % FS,
       output stage bw 23.06 / 17.29 / 32.13 GHz, macro bw 15.87 / 12.50 / 20.73 GHz (tt /
       slow_hot / fast_cold), 166.1 x 244.6 um (the CI run on 746b79a; 166.1 x 246.1 um since the
       tails' tie strips).
   * - C5
     - Lesser: Cell untested; model without the wiring term; model not on the schematic; tails'
       ey pins at their buses' ends; ring bench not at ff_lovdd_hot; tracks at the current
       limit; power margin.
     - lesser
     - Cell and its loop share tested; the model's wiring term and ``--schematic``; ty1, ty2
       symmetric about the Y cascodes' axis and the core's ey1, ey2 feeds at each bar's centre;
       ring bench at ff_lovdd_hot; kit.ALLOW = 10 % on every wire and via of the four scripts.
       Power: none, a trade for linearity to full scale (design notes).
     - tests/test_model.py (Z(0) = -0.19, common point u_x = 0.19); ``signoff sim
       signoff/pasq.toml model --schematic --samples 0 --corner tt``, 2026-12-24 on commit
       746b79a's design: nl_err 0.007 points, nl 0.281 % FS model, 0.288 transistors; the Y
       mirrors' source returns 0.17 uV apart, ty1 - ty2 0.0001 % of the Y current
       (layout/tails.py's print in ``make gds``), the core's ey feeds' two sides 30 uV apart
       (layout/core.py's comment); the ring settles at ff_lovdd_hot; power keeps 8.1 % of its
       limit, under the 20 % aim.
   * - D1
     - The macro's via stacks broke the kit's TopVia1 current limit: vcc into the core 1.75 x,
       ey1 and ey2 1.29 x; none in the printed table.
     - blocks tape-out
     - Every via level of every stack in the four layout scripts sized for its own current with
       its own cut limit (Via1-Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA a cut; 10 %
       allowance); kit.Sized.stack records each level in the printed table; a short level
       exits the script non-zero.
     - ``make gds``: the table, and layout/pasq.py's read-back from build/gds/pasq.gds
       (drawn/needed): vcc V3 9/8, V4 9/8, TopVia1 3/3, TopVia2 1/1 (2/2 at the right margin
       onto the stage strap); ey1 V3 9/5, V4 9/5, TopVia1 2/2, TopVia2 1/1; ey2 V3 9/5, V4 9/5,
       TopVia1 2/2. DRC and LVS of pasq_macro.toml in the CI run: zero errors, match.
   * - D2
     - CI took 37 minutes (2197 s, commit 4f584af's CI run) against the specification's
       30-minute aim.
     - weakens sign-off
     - Measured first (the run folders of a ``make signoff`` on this design, 1670 s;
       signoff/pasq.toml 1514 s, its dc runs at the temperature ends 164-691 s each, the
       faults' 403 s): every dc sweep's first operating point and some mid-sweep points failed
       Newton in ngspice's DC transfer-curve mode at -40 and 85 C and stepped gmin (67-101
       times in one run, 5-12 s each); a plain operating point at the same bias converged
       directly. The extracted tails' device count was not the cause. Fix: the dc bench walks
       each kind's curves in one dc sweep of a step source, its drives functions of the step
       (every recorded point the same); transfer.py skips the walked points.
     - CI's printed time: 2197 s before (commit 4f584af's CI run), 1162 s after (the CI run). Figures
       unchanged to the sixth digit (a dc run at slow_cold through ``signoff sim``: nl
       0.175084 % FS both, dr 0.074240 / 0.074241).
   * - D3
     - The 'tool:' stand-in for the core's wiring resistance could never fail: 0.817 mV
       against the 0.5 mV aim, exit 0.
     - weakens sign-off
     - layout/core.py exits non-zero past its aims: \|phi_E - phi_B\| of the wiring <= 0.5 mV,
       wiring offset <= 0.05 % FS (the X pair's wiring now counted), unit spread <= 2 %.
     - Planted fault tests/faults/core_vias.patch (quad straps' Via3/Via4 from 3 x 3 to
       2 x 2: 0.817 mV), applied by tests/test_layout.py to a copy, whose build must fail. The
       older layout fault core_strap (a quad unit's emitter strap left out) caught by the same
       check (unit spread 2.28 %): a command fault in signoff/pasq_core.toml (``make gds``
       fails, "past its aims").
   * - D4
     - Lesser: the X pair's emitter wiring unequal; the followers mirrored, not
       common-centroid; two README labels; two kit rules and this table not built; the house
       style.
     - lesser
     - The X pair's emitter wiring matched (R_X's e1 feed widened in proportion). The
       followers: not redrawn common-centroid, the gradient's offset under a tenth of the
       offset row's margin (0.052 % FS). README corrected (dr_wired_model_pct is at Y = 1; the
       worst vce_max point is the 5 uA setting). LU.b and the spacing beside wide lines
       measured by the project's own script, layout/rules.py, on every GDS that ``make gds``
       builds. This table; the house style; ``make plots`` installs what it needs.
     - ``make gds`` (layout/core.py's print): x1 = x2 = 7.284 Ohm; the X part of the wiring
       offset 0.055 -> 0.005 % FS, printed with the quad's, 0.0054 % FS in all. The followers'
       offset from a gradient, estimated: 46 um between the two followers' centroids across
       the stage's axis, 0.003 % FS at 1 %/mm of I_S, 0.030 % FS at 10 %/mm; the macro's own
       heat ~38 mK across the pair, 0.017 % FS. layout/rules.py's figures (make gds in the CI
       run): LU.b 2.10 / 18.44 / 2.10 / 18.44 um on core / tails / output stage / macro (the
       tails first read 39.67 um, and TopMetal2 3.3 um beside wide lines: mended with tie strips
       and narrower straps, design notes section 28); TopMetal2 beside wide lines 5.30 um on the
       tails and the macro; Metal1-Metal5 beside wide lines 0.240 um least.
   * - D5
     - X common mode only typical; the X pair's Vce rises one for one as it falls.
     - lesser
     - Lower bound VCC - 1.04 V stated (datasheet, section 4.1).
     - Row vce_max, extracted, the CI run: 1.405 V, reference on, slow_hot.
