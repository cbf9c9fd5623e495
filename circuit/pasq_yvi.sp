* pasq_yvi: Y voltage-to-current converter of PASQ.
* A degenerated npn13G2 pair: R_Y between the emitters, one tail sink on each emitter
* (ty1 -> ey1, ty2 -> ey2, 1.5 mA each). Its collectors are the quad's emitter nodes
* qa (side 1, base yp: I_E (1 + y)) and qb (I_E (1 - y)), so y ~ Vy / (I_E R_Y).
.subckt pasq_yvi yp yn qa qb ey1 ey2 gnd
* Ky = 8 units a side: 190 uA a unit at Y = 0; the pair's Vbe offset, 3.66 mV / sqrt(8),
* is 0.30 % of the 0.43 V full scale and goes straight into X feedthrough at Y = 0.
xq1a qa yp ey1 gnd npn13G2 Nx=1
xq1b qa yp ey1 gnd npn13G2 Nx=1
xq1c qa yp ey1 gnd npn13G2 Nx=1
xq1d qa yp ey1 gnd npn13G2 Nx=1
xq1e qa yp ey1 gnd npn13G2 Nx=1
xq1f qa yp ey1 gnd npn13G2 Nx=1
xq1g qa yp ey1 gnd npn13G2 Nx=1
xq1h qa yp ey1 gnd npn13G2 Nx=1
xq2a qb yn ey2 gnd npn13G2 Nx=1
xq2b qb yn ey2 gnd npn13G2 Nx=1
xq2c qb yn ey2 gnd npn13G2 Nx=1
xq2d qb yn ey2 gnd npn13G2 Nx=1
xq2e qb yn ey2 gnd npn13G2 Nx=1
xq2f qb yn ey2 gnd npn13G2 Nx=1
xq2g qb yn ey2 gnd npn13G2 Nx=1
xq2h qb yn ey2 gnd npn13G2 Nx=1
* R_Y ~290 Ohm: I_E R_Y = 0.43 V, u ~ 17; with Y full scale ~0.5 V differential the off-side
* emitter, and so the Y-tail drain, sits near Vy_cm - Vbe - 0.18 V at full scale, ~0.56 V at
* the slow, cold corner (plan estimate), where the tails still hold their current.
xry ey1 ey2 gnd rppd w=4u l=4.3u b=0
.ends pasq_yvi
