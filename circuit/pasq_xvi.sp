* ----------------------------------------------------------------------------------------------
* pasq_xvi.sp: PASQ X voltage-to-current converter
* ----------------------------------------------------------------------------------------------
* Tail at the centre of R_X (ex, a differential virtual ground): on the emitters its 160 fF
* put a zero near 7 GHz (+2.3 dB at 8 GHz) and a negative input resistance (-690 Ohm, 4.7 GHz).
* e1, e2 are ports: nets of the drawn core that a bench can probe after extraction
.subckt pasq_xvi xp xn dp dn e1 e2 ex gnd
* R_B 300 Ohm (1 sq): keeps differential Re(Zin) positive where C_Z makes the pair's negative
* (ac bench's zin_dm_ohm); pole ~45 GHz with 100 Ohm and ~9 fF a pin. A positive common mode
* took ~800 Ohm, a quarter of the bandwidth (design notes).
xrb1 xp b1 gnd rppd w=2u l=2.04u b=0
xrb2 xn b2 gnd rppd w=2u l=2.04u b=0
* Kx = 4 units a side: 300 uA a unit at X = 0, ~550 uA at FS, under the knee (ikf 2.25 mA);
* separate units, offset averages as 1/sqrt(4); side 1 (xp) to dp: +X*Y with pasq_quad
xq1a dp b1 e1 gnd npn13G2 Nx=1
xq1b dp b1 e1 gnd npn13G2 Nx=1
xq1c dp b1 e1 gnd npn13G2 Nx=1
xq1d dp b1 e1 gnd npn13G2 Nx=1
xq2a dn b2 e2 gnd npn13G2 Nx=1
xq2b dn b2 e2 gnd npn13G2 Nx=1
xq2c dn b2 e2 gnd npn13G2 Nx=1
xq2d dn b2 e2 gnd npn13G2 Nx=1
* R_X = 2 x 281 Ohm (kit run): I_B R_X = 0.67 V, u ~26; x ~0.8 at FS tt, ~0.9 fast cold (rppd
* -10 %): within 2 % FS of a line over +-1 FS (dc bench's nl_fs_pct)
* R = 260 l/(w + 0.006) + 70/w (rppd, Ohm, um); 4 um: 2.4 mA in a half overdriven, 0.6 mA/um
xrx1 e1 ex gnd rppd w=4u l=4.06u b=0
xrx2 e2 ex gnd rppd w=4u l=4.06u b=0
* C_Z 31 fF (1.5 fF/um2, 4.55 um square): zero 1/(2 pi R_X C_Z) ~9 GHz on the collector pole
* (cnode_ghz 9.5 GHz slow hot, extracted): X within 1 dB 10 MHz-8 GHz at every corner; sized
* on the extracted core between 28 and 34 fF (design notes)
xcz e1 e2 cap_cmim w=4.55u l=4.55u
* bleeds 130 kOhm (~19 uA): a cut-off side's diode, and so the quad, keeps a current; common to
* both diodes, it scales x by 1/(1 + 19 uA / 1.2 mA), no curvature
xbl1 dp gnd gnd rhigh w=0.5u l=40u b=0
xbl2 dn gnd gnd rhigh w=0.5u l=40u b=0
.ends pasq_xvi
