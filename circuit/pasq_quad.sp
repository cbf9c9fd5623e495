* ----------------------------------------------------------------------------------------------
* pasq_quad.sp: PASQ inverted diode pair and cross-coupled quad
* ----------------------------------------------------------------------------------------------
* B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response",
* IEEE JSSC 1968, Fig. 8
* I(cp) - I(cn) = -2 I_E x y: pasq_out's loads make it +X*Y
.subckt pasq_quad dp dn qa qb cp cn vcc gnd
* ---- diodes D1 (dp), D2 (dn) ----
* Kd = 12 units, 100 uA a unit at X = 0 (I_B = 1.2 mA); Kq/Kd = I_E/I_B: one current density,
* phi_E = phi_B by geometry (Gilbert, section IV, eq. 28: no ohmic distortion)
xd1a vcc vcc dp gnd npn13G2 Nx=1
xd1b vcc vcc dp gnd npn13G2 Nx=1
xd1c vcc vcc dp gnd npn13G2 Nx=1
xd1d vcc vcc dp gnd npn13G2 Nx=1
xd1e vcc vcc dp gnd npn13G2 Nx=1
xd1f vcc vcc dp gnd npn13G2 Nx=1
xd1g vcc vcc dp gnd npn13G2 Nx=1
xd1h vcc vcc dp gnd npn13G2 Nx=1
xd1i vcc vcc dp gnd npn13G2 Nx=1
xd1j vcc vcc dp gnd npn13G2 Nx=1
xd1k vcc vcc dp gnd npn13G2 Nx=1
xd1l vcc vcc dp gnd npn13G2 Nx=1
xd2a vcc vcc dn gnd npn13G2 Nx=1
xd2b vcc vcc dn gnd npn13G2 Nx=1
xd2c vcc vcc dn gnd npn13G2 Nx=1
xd2d vcc vcc dn gnd npn13G2 Nx=1
xd2e vcc vcc dn gnd npn13G2 Nx=1
xd2f vcc vcc dn gnd npn13G2 Nx=1
xd2g vcc vcc dn gnd npn13G2 Nx=1
xd2h vcc vcc dn gnd npn13G2 Nx=1
xd2i vcc vcc dn gnd npn13G2 Nx=1
xd2j vcc vcc dn gnd npn13G2 Nx=1
xd2k vcc vcc dn gnd npn13G2 Nx=1
xd2l vcc vcc dn gnd npn13G2 Nx=1
* ---- quad: Q1, Q3 to cp; Q2, Q4 to cn ----
* Kq = 18 units, 100 uA a unit at Y = 0 (I_E = 1.8 mA): area offset 0.05 Z / sqrt(Kq), the
* output offset's largest part; with the converters at ~0.85 of range at FS the offset row needs
* 18; ~110 fF of devices on each collector node
xq1a cp dp qa gnd npn13G2 Nx=1
xq1b cp dp qa gnd npn13G2 Nx=1
xq1c cp dp qa gnd npn13G2 Nx=1
xq1d cp dp qa gnd npn13G2 Nx=1
xq1e cp dp qa gnd npn13G2 Nx=1
xq1f cp dp qa gnd npn13G2 Nx=1
xq1g cp dp qa gnd npn13G2 Nx=1
xq1h cp dp qa gnd npn13G2 Nx=1
xq1i cp dp qa gnd npn13G2 Nx=1
xq1j cp dp qa gnd npn13G2 Nx=1
xq1k cp dp qa gnd npn13G2 Nx=1
xq1l cp dp qa gnd npn13G2 Nx=1
xq1m cp dp qa gnd npn13G2 Nx=1
xq1n cp dp qa gnd npn13G2 Nx=1
xq1o cp dp qa gnd npn13G2 Nx=1
xq1p cp dp qa gnd npn13G2 Nx=1
xq1q cp dp qa gnd npn13G2 Nx=1
xq1r cp dp qa gnd npn13G2 Nx=1
xq2a cn dn qa gnd npn13G2 Nx=1
xq2b cn dn qa gnd npn13G2 Nx=1
xq2c cn dn qa gnd npn13G2 Nx=1
xq2d cn dn qa gnd npn13G2 Nx=1
xq2e cn dn qa gnd npn13G2 Nx=1
xq2f cn dn qa gnd npn13G2 Nx=1
xq2g cn dn qa gnd npn13G2 Nx=1
xq2h cn dn qa gnd npn13G2 Nx=1
xq2i cn dn qa gnd npn13G2 Nx=1
xq2j cn dn qa gnd npn13G2 Nx=1
xq2k cn dn qa gnd npn13G2 Nx=1
xq2l cn dn qa gnd npn13G2 Nx=1
xq2m cn dn qa gnd npn13G2 Nx=1
xq2n cn dn qa gnd npn13G2 Nx=1
xq2o cn dn qa gnd npn13G2 Nx=1
xq2p cn dn qa gnd npn13G2 Nx=1
xq2q cn dn qa gnd npn13G2 Nx=1
xq2r cn dn qa gnd npn13G2 Nx=1
xq3a cp dn qb gnd npn13G2 Nx=1
xq3b cp dn qb gnd npn13G2 Nx=1
xq3c cp dn qb gnd npn13G2 Nx=1
xq3d cp dn qb gnd npn13G2 Nx=1
xq3e cp dn qb gnd npn13G2 Nx=1
xq3f cp dn qb gnd npn13G2 Nx=1
xq3g cp dn qb gnd npn13G2 Nx=1
xq3h cp dn qb gnd npn13G2 Nx=1
xq3i cp dn qb gnd npn13G2 Nx=1
xq3j cp dn qb gnd npn13G2 Nx=1
xq3k cp dn qb gnd npn13G2 Nx=1
xq3l cp dn qb gnd npn13G2 Nx=1
xq3m cp dn qb gnd npn13G2 Nx=1
xq3n cp dn qb gnd npn13G2 Nx=1
xq3o cp dn qb gnd npn13G2 Nx=1
xq3p cp dn qb gnd npn13G2 Nx=1
xq3q cp dn qb gnd npn13G2 Nx=1
xq3r cp dn qb gnd npn13G2 Nx=1
xq4a cn dp qb gnd npn13G2 Nx=1
xq4b cn dp qb gnd npn13G2 Nx=1
xq4c cn dp qb gnd npn13G2 Nx=1
xq4d cn dp qb gnd npn13G2 Nx=1
xq4e cn dp qb gnd npn13G2 Nx=1
xq4f cn dp qb gnd npn13G2 Nx=1
xq4g cn dp qb gnd npn13G2 Nx=1
xq4h cn dp qb gnd npn13G2 Nx=1
xq4i cn dp qb gnd npn13G2 Nx=1
xq4j cn dp qb gnd npn13G2 Nx=1
xq4k cn dp qb gnd npn13G2 Nx=1
xq4l cn dp qb gnd npn13G2 Nx=1
xq4m cn dp qb gnd npn13G2 Nx=1
xq4n cn dp qb gnd npn13G2 Nx=1
xq4o cn dp qb gnd npn13G2 Nx=1
xq4p cn dp qb gnd npn13G2 Nx=1
xq4q cn dp qb gnd npn13G2 Nx=1
xq4r cn dp qb gnd npn13G2 Nx=1
.ends pasq_quad
