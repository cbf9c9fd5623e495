* pasq: top of the PASQ four-quadrant multiplier cell.
*   xp, xn  X input (Vx_FS differential; from a resistor-loaded stage, common mode VCC - 0.95 V)
*   yp, yn  Y input, the signed tap weight (common mode VCC - 1.49 V, from a supply-referenced source)
*   outp, outn  differential output, Z = X*Y, +-200 mV at Z = +-1
*   iref    100 uA reference current into the pin
* The blocks' subcircuits come from their own files, included here, so that this file is the
* whole cell's schematic (the macro's LVS reference); a configuration that lists a block
* supplies it and drops these copies.
.include pasq_core.sp
.include pasq_tails.sp
.include pasq_out.sp
.subckt pasq xp xn yp yn outp outn iref vcc gnd
xcore xp xn yp yn ex ey1 ey2 cp cn vcc gnd pasq_core
xtails iref ex ey1 ey2 eo1 eo2 vcc gnd pasq_tails
xout cp cn outp outn eo1 eo2 vcc gnd pasq_out
* wire estimate: cp, core edge to the follower bases (~60 um of Metal2)
xwcp cp gnd cparasitic c=8f
* wire estimate: cn, as cp
xwcn cn gnd cparasitic c=8f
* wire estimate: ex, tail drain to the centre of R_X (~100 um)
xwex ex gnd cparasitic c=10f
* wire estimate: ey1, tail drain to the Y emitters (~100 um)
xwey1 ey1 gnd cparasitic c=10f
* wire estimate: ey2, as ey1
xwey2 ey2 gnd cparasitic c=10f
* wire estimate: eo1, keep-alive sink to the follower emitter (~100 um)
xweo1 eo1 gnd cparasitic c=10f
* wire estimate: eo2, as eo1
xweo2 eo2 gnd cparasitic c=10f
* wire estimate: outp, follower to the output pin (~50 um)
xwop outp gnd cparasitic c=5f
* wire estimate: outn, as outp
xwon outn gnd cparasitic c=5f
.ends pasq
