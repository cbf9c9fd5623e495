* pasq_core: the matching-critical core of PASQ, the cell that is drawn common-centroid.
* It groups the X and Y converters with their degeneration resistors, the diode pair and the
* quad, so that the drawn cell and this netlist are one circuit.
.include pasq_xvi.sp
.include pasq_yvi.sp
.include pasq_quad.sp
.subckt pasq_core xp xn yp yn ex1 ex2 ey1 ey2 cp cn vcc gnd
xx xp xn dp dn ex1 ex2 gnd pasq_xvi
xy yp yn qa qb ey1 ey2 gnd pasq_yvi
xq dp dn qa qb cp cn vcc gnd pasq_quad
* Array wiring inside the core, from the floorplan budget (<= 50 fF a net); these go when
* the core is drawn, since its extraction replaces them.
* wire estimate: dp, 8 diode emitters, 4 X collectors and 24 quad bases across the array
xwdp dp gnd cparasitic c=40f
* wire estimate: dn, as dp
xwdn dn gnd cparasitic c=40f
* wire estimate: qa, 24 quad emitters and 8 Y collectors
xwqa qa gnd cparasitic c=25f
* wire estimate: qb, as qa
xwqb qb gnd cparasitic c=25f
* wire estimate: cp, 24 quad collectors to the core's edge
xwcp cp gnd cparasitic c=40f
* wire estimate: cn, as cp
xwcn cn gnd cparasitic c=40f
* wire estimate: ex1, X emitters kept short beside R_X
xwe1 ex1 gnd cparasitic c=8f
* wire estimate: ex2, as ex1
xwe2 ex2 gnd cparasitic c=8f
.ends pasq_core
