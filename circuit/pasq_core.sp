* ----------------------------------------------------------------------------------------------
* pasq_core.sp: PASQ matching-critical core, drawn common-centroid
* ----------------------------------------------------------------------------------------------
.include pasq_xvi.sp
.include pasq_yvi.sp
.include pasq_quad.sp
.subckt pasq_core xp xn yp yn ex ey1 ey2 cp cn vcc gnd
xx xp xn dp dn e1 e2 ex gnd pasq_xvi
xy yp yn qa qb ey1 ey2 gnd pasq_yvi
xq dp dn qa qb cp cn vcc gnd pasq_quad
.ends pasq_core
