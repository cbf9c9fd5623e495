* PASQ bench fixture, included by every bench: the whole circuit between the specification's
* sources and loads, fed from {vdd}. Each bench adds its own X and Y drive, the differential
* sources vxd (node xd) and vyd (node yd), in volts.
*   X: a resistor-loaded stage, Thevenin 100 Ohm a side, common mode VCC - 0.95 V.
*   Y: a supply-referenced weight source, 1 kOhm a side, common mode VCC - 1.49 V.
*   iref: 100 uA at the pin at tt (V(iref) ~1.33 V) through a 1 MOhm output resistance.
*   Outputs: 1 kOhm || 150 fF to ground each.
* Input full scales: the parameters vxfs and vyfs of fullscale.sp (Vx_FS, Vy_FS).
* The blocks' own files come in through the top, circuit/pasq.sp (harness.sp includes it): a
* configuration that lists a block supplies it and drops those copies; one that lists one block
* (a drawn block's own configuration) uses the others' copies.
* The sources, loads and starting guesses around the top cell (harness.sp, which the model's
* whole-circuit run shares).
.include harness.sp
