* pasq_yvi: Y voltage-to-current converter of PASQ.
* A degenerated npn13G2 pair: R_Y between the emitters, in two halves about ym, one tail sink
* on each emitter (ty1 -> ey1, ty2 -> ey2, I_E = 1.8 mA each). Its collectors are the quad's
* emitter nodes qa (side 1, base yp: I_E (1 + y)) and qb (I_E (1 - y)), so y ~ Vy / (I_E R_Y).
* The output is 2 R_L I_E x y = 2 R_L x Vy / R_Y: I_E sets how far into its range the pair
* runs at full scale, and not the gain; 1.8 mA (1.5 mA in the first cut) keeps the Y curves
* within 2 % FS of a line over +-1 FS at the fast, cold corner (dc bench's nl_fs_pct).
.subckt pasq_yvi yp yn qa qb ey1 ey2 gnd
* Ky = 8 units a side: 225 uA a unit at Y = 0; the pair's Vbe offset, 3.66 mV / sqrt(8),
* is 0.25 % of the 0.52 V full scale and goes straight into X feedthrough at Y = 0.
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
* R_Y = 2 x 145 Ohm (a kit run gives 144.5 Ohm a half): I_E R_Y = 0.52 V, u ~ 20; 4 um wide,
* for the 1.8 mA that crosses it at full scale. The two halves are drawn symmetric about the
* pair; with Y full scale 0.52 V differential the off-side emitter, and so the Y-tail drain,
* sits near Vy_cm - Vbe - Vy/2, ~0.56 V at the slow, cold corner.
xry1 ey1 ym gnd rppd w=4u l=1.96u b=0
xry2 ey2 ym gnd rppd w=4u l=1.96u b=0
* Bleeds, 88 kOhm rhigh from each quad emitter node to gnd (~18 uA): an overdriven Y pair
* leaves the quad's off-side emitter node with a current. The quad's output is x (I_qa - I_qb),
* so a current common to qa and qb leaves the product, and the Y pair's own currents, as they are.
xbl1 qa gnd gnd rhigh w=0.5u l=27u b=0
xbl2 qb gnd gnd rhigh w=0.5u l=27u b=0
.ends pasq_yvi
