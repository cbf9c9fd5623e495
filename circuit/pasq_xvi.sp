* pasq_xvi: X voltage-to-current converter of PASQ.
* A degenerated npn13G2 pair: R_X between the two emitters, one tail sink on each emitter
* (tx1 -> ex1, tx2 -> ex2, 1.0 mA each from pasq_tails). The collectors pull I_B(1 +- x)
* from the inverted diode pair of pasq_quad (dp, dn), so x ~ Vx / (I_B R_X).
* Side 1 (base xp) collects at dp: with pasq_quad's wiring the product is +X*Y.
.subckt pasq_xvi xp xn dp dn ex1 ex2 gnd
* Kx = 4 units a side: 250 uA a unit at X = 0, 500 uA at full scale, under the unit's
* high-injection knee (ikf 2.25 mA); four separate instances so that each draws its own
* emitter-area error and the pair's offset averages as 1/sqrt(4).
xq1a dp xp ex1 gnd npn13G2 Nx=1
xq1b dp xp ex1 gnd npn13G2 Nx=1
xq1c dp xp ex1 gnd npn13G2 Nx=1
xq1d dp xp ex1 gnd npn13G2 Nx=1
xq2a dn xn ex2 gnd npn13G2 Nx=1
xq2b dn xn ex2 gnd npn13G2 Nx=1
xq2c dn xn ex2 gnd npn13G2 Nx=1
xq2d dn xn ex2 gnd npn13G2 Nx=1
* R_X ~615 Ohm: I_B R_X = 0.62 V, u = I_B R_X / VT ~ 24, so the converter's compression
* (~0.2/u of full scale) stays near 0.4 % FS (the dc bench's cx_pct, schematic: 0.37 % FS at
* tt); w 2 um keeps the emitter net short and the resistor's own capacitance small.
* R = 260 l/w + 35/w (rppd, ohm, um).
xrx ex1 ex2 gnd rppd w=2u l=4.6u b=0
.ends pasq_xvi
