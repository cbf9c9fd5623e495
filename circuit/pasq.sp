* pasq: top of the PASQ four-quadrant multiplier cell.
*   xp, xn  X input (Vx_FS differential; from a resistor-loaded stage, common mode VCC - 0.95 V)
*   yp, yn  Y input, the signed tap weight (common mode VCC - 1.49 V, from a supply-referenced source)
*   outp, outn  differential output, Z = X*Y, +-200 mV at Z = +-1
*   iref    100 uA reference current into the pin
* The blocks' subcircuits come from their own files, included here, so that this file is the
* whole cell's schematic (the macro's LVS reference); a configuration that lists a block
* supplies it and drops these copies. The wiring between the blocks is drawn by layout/pasq.py
* and extracted with the macro in signoff/pasq_macro.toml; signoff/pasq.toml joins the three
* blocks' extractions by this file's ideal wires. No wire estimate.
.include pasq_core.sp
.include pasq_tails.sp
.include pasq_out.sp
.subckt pasq xp xn yp yn outp outn iref vcc gnd
xcore xp xn yp yn ex ey1 ey2 cp cn vcc gnd pasq_core
xtails iref ex ey1 ey2 eo1 eo2 vcc gnd pasq_tails
xout cp cn outp outn eo1 eo2 vcc gnd pasq_out
.ends pasq
