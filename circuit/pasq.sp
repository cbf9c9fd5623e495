* ----------------------------------------------------------------------------------------------
* pasq.sp: PASQ top cell, the macro's LVS reference
* ----------------------------------------------------------------------------------------------
* the blocks' own files; a configuration that lists a block drops its copy
.include pasq_core.sp
.include pasq_tails.sp
.include pasq_out.sp
* wires between the blocks ideal here: no wire estimate
.subckt pasq xp xn yp yn outp outn iref vcc gnd
xcore xp xn yp yn ex ey1 ey2 cp cn vcc gnd pasq_core
xtails iref ex ey1 ey2 eo1 eo2 vcc gnd pasq_tails
xout cp cn outp outn eo1 eo2 vcc gnd pasq_out
.ends pasq
