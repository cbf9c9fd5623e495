* pasq_core: the matching-critical core of PASQ, the cell that is drawn common-centroid.
* It groups the X and Y converters with their degeneration resistors, the diode pair and the
* quad, so that the drawn cell and this netlist are one circuit. It is drawn by layout/core.py
* (make gds), and every row runs on its extracted netlist, whose capacitances take the place of
* the wire estimates that the schematic carried.
.include pasq_xvi.sp
.include pasq_yvi.sp
.include pasq_quad.sp
.subckt pasq_core xp xn yp yn ex ey1 ey2 cp cn vcc gnd
xx xp xn dp dn e1 e2 ex gnd pasq_xvi
xy yp yn qa qb ey1 ey2 gnd pasq_yvi
xq dp dn qa qb cp cn vcc gnd pasq_quad
.ends pasq_core
