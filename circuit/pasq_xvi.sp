* pasq_xvi: X voltage-to-current converter of PASQ.
* A degenerated npn13G2 pair: R_X in two halves from each emitter (e1, e2) to the centre node
* ex, where the X tail of pasq_tails sinks 2 I_B = 2.4 mA. The collectors pull I_B(1 +- x)
* from the inverted diode pair of pasq_quad (dp, dn), so x ~ Vx / (I_B R_X). e1 and e2 are
* ports so that they are nets of the drawn core, which a bench can probe after extraction.
* Side 1 (base xp) collects at dp: with pasq_quad's wiring the product is +X*Y.
* The tail sits at the centre of R_X, not on the emitters: differentially ex is a virtual
* ground, so the tail's drain capacitance (160 fF, benches/tails.sp) no longer loads the
* emitters. On the emitters, it had put a zero near 7 GHz (X gain +2.3 dB at 8 GHz) and made
* the X port's differential input resistance negative (-690 Ohm at 4.7 GHz), since the pair is
* an emitter follower into a capacitive emitter load. The zero is now placed on purpose by C_Z.
.subckt pasq_xvi xp xn dp dn e1 e2 ex gnd
* R_B base stoppers, 300 Ohm a side (rppd, 1 square): they add to the port's input resistance
* where C_Z makes the pair's own part negative, so that the differential Re(Zin) stays
* positive without the source (ac bench's zin_dm_ohm). With the source's 100 Ohm and ~9 fF a
* pin their pole is ~45 GHz. Making the common mode positive too took ~800 Ohm, which cost
* a quarter of the bandwidth (design notes).
xrb1 xp b1 gnd rppd w=2u l=2.04u b=0
xrb2 xn b2 gnd rppd w=2u l=2.04u b=0
* Kx = 4 units a side: 300 uA a unit at X = 0, ~550 uA at full scale, under the unit's
* high-injection knee (ikf 2.25 mA); four separate instances so that each draws its own
* emitter-area error and the pair's offset averages as 1/sqrt(4).
xq1a dp b1 e1 gnd npn13G2 Nx=1
xq1b dp b1 e1 gnd npn13G2 Nx=1
xq1c dp b1 e1 gnd npn13G2 Nx=1
xq1d dp b1 e1 gnd npn13G2 Nx=1
xq2a dn b2 e2 gnd npn13G2 Nx=1
xq2b dn b2 e2 gnd npn13G2 Nx=1
xq2c dn b2 e2 gnd npn13G2 Nx=1
xq2d dn b2 e2 gnd npn13G2 Nx=1
* R_X = 2 x 281 Ohm: I_B R_X = 0.67 V, u = I_B R_X / VT ~ 26; with Vx_FS = 0.70 V the pair
* reaches x ~0.8 of its range at full scale at tt, ~0.9 at the fast, cold corner (rppd -10 %),
* so the X curves stay within 2 % FS of a line over +-1 FS (dc bench's nl_fs_pct).
* R = 260 l/(w + 0.006) + 70/w (rppd, ohm, um; a kit run gives 281 Ohm). 4 um wide: 2.4 mA
* crosses one half when the pair is overdriven, 0.6 mA/um.
xrx1 e1 ex gnd rppd w=4u l=4.06u b=0
xrx2 e2 ex gnd rppd w=4u l=4.06u b=0
* C_Z 31 fF (MIM, 1.5 fF/um2, 4.55 um square) across the emitters: a zero at 1/(2 pi R_X C_Z)
* ~9 GHz, placed on the collector-node pole (cnode_ghz 9.5 GHz at the slow, hot corner,
* extracted), so that the X response stays within 1 dB from 10 MHz to 8 GHz at every corner;
* sized on the extracted core between 28 and 34 fF (design notes).
xcz e1 e2 cap_cmim w=4.55u l=4.55u
* Bleeds, 130 kOhm rhigh from each diode node to gnd (~19 uA): when the pair is overdriven and
* one side cuts off, its diode (and so the quad) keeps a current. A current common to both
* diodes scales x by 1/(1 + 19 uA / 1.2 mA) and adds no curvature, since
* (1 + x + b)/(1 - x + b) = (1 + x/(1+b))/(1 - x/(1+b)).
xbl1 dp gnd gnd rhigh w=0.5u l=40u b=0
xbl2 dn gnd gnd rhigh w=0.5u l=40u b=0
.ends pasq_xvi
