* ----------------------------------------------------------------------------------------------
* pasq_yvi.sp: PASQ Y voltage-to-current converter
* ----------------------------------------------------------------------------------------------
* output 2 R_L x Vy / R_Y: I_E sets how far into its range the pair runs, not the gain
.subckt pasq_yvi yp yn qa qb ey1 ey2 gnd
* Ky = 8 units a side, 225 uA a unit at Y = 0: Vbe offset 3.66 mV / sqrt(8), 0.25 % of the
* 0.52 V FS, goes straight into X feedthrough at Y = 0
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
* R_Y = 2 x 145 Ohm (kit run 144.5): I_E R_Y = 0.52 V, u ~20; 4 um wide for 1.8 mA at FS
* I_E 1.8 mA (1.5 mA first): Y within 2 % FS of a line over +-1 FS, fast cold (nl_fs_pct)
* the off-side emitter, and the Y-tail drain, near Vy_cm - Vbe - Vy/2: ~0.56 V slow cold
xry1 ey1 ym gnd rppd w=4u l=1.96u b=0
xry2 ey2 ym gnd rppd w=4u l=1.96u b=0
* bleeds 88 kOhm (~18 uA): an overdriven pair's off-side quad node keeps a current; common to
* qa and qb, it leaves the product x (I_qa - I_qb) as it is
xbl1 qa gnd gnd rhigh w=0.5u l=27u b=0
xbl2 qb gnd gnd rhigh w=0.5u l=27u b=0
.ends pasq_yvi
