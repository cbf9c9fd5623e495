* ----------------------------------------------------------------------------------------------
* pasq_out.sp: PASQ loads and output emitter followers
* ----------------------------------------------------------------------------------------------
.subckt pasq_out cp cn outp outn eo1 eo2 vcc gnd
* ---- loads ----
* R_CM 171 Ohm: 3.6 mA x 171 = 0.62 V common drop; load drop 0.75 V tt, >= 0.6 V res bcs
* the drop sets the output common mode (~1.75 V) and the quad's Vce: > 0.45 V hot, < 1.5 V cold
xrcm vcc vl gnd rppd w=10u l=6.3u b=0
* R_L 74.6 Ohm a side, 8 strips of 2.2 sq (597 Ohm): Z = +-1 is 2 I_E x y R_L = +-200 mV at
* x, y ~0.8; only 0.13 V DC a side, so its mismatch adds 0.13 V x dR/R of offset
* 2.2 sq a strip: contacts, which the kit's mismatch does not vary, 12 % of each strip
* 70 um2 a side: sigma(dR/R) ~0.2 %
* pole 11.5 GHz tt, 9.5 GHz slow hot (ac bench's cnode_ghz, extracted); C_Z in pasq_xvi
* places a zero on it
xrlp1 vl cp gnd rppd w=2u l=4.35u b=0
xrlp2 vl cp gnd rppd w=2u l=4.35u b=0
xrlp3 vl cp gnd rppd w=2u l=4.35u b=0
xrlp4 vl cp gnd rppd w=2u l=4.35u b=0
xrlp5 vl cp gnd rppd w=2u l=4.35u b=0
xrlp6 vl cp gnd rppd w=2u l=4.35u b=0
xrlp7 vl cp gnd rppd w=2u l=4.35u b=0
xrlp8 vl cp gnd rppd w=2u l=4.35u b=0
xrln1 vl cn gnd rppd w=2u l=4.35u b=0
xrln2 vl cn gnd rppd w=2u l=4.35u b=0
xrln3 vl cn gnd rppd w=2u l=4.35u b=0
xrln4 vl cn gnd rppd w=2u l=4.35u b=0
xrln5 vl cn gnd rppd w=2u l=4.35u b=0
xrln6 vl cn gnd rppd w=2u l=4.35u b=0
xrln7 vl cn gnd rppd w=2u l=4.35u b=0
xrln8 vl cn gnd rppd w=2u l=4.35u b=0
* ---- followers ----
* Ke = 8 units a side, ~250 uA a unit (1.75 mA into 1 kOhm + 0.25 mA keep-alive); separate
* units: Vbe offset 3.66 mV / sqrt(8) = 1.3 mV a side
xf1a fc cp eo1 gnd npn13G2 Nx=1
xf1b fc cp eo1 gnd npn13G2 Nx=1
xf1c fc cp eo1 gnd npn13G2 Nx=1
xf1d fc cp eo1 gnd npn13G2 Nx=1
xf1e fc cp eo1 gnd npn13G2 Nx=1
xf1f fc cp eo1 gnd npn13G2 Nx=1
xf1g fc cp eo1 gnd npn13G2 Nx=1
xf1h fc cp eo1 gnd npn13G2 Nx=1
xf2a fc cn eo2 gnd npn13G2 Nx=1
xf2b fc cn eo2 gnd npn13G2 Nx=1
xf2c fc cn eo2 gnd npn13G2 Nx=1
xf2d fc cn eo2 gnd npn13G2 Nx=1
xf2e fc cn eo2 gnd npn13G2 Nx=1
xf2f fc cn eo2 gnd npn13G2 Nx=1
xf2g fc cn eo2 gnd npn13G2 Nx=1
xf2h fc cn eo2 gnd npn13G2 Nx=1
* ---- level shift ----
* Followers' collectors at fc, one Vbe below vcc: Vce is the load drop less ~18 mV, loaded or
* open (at vcc, drop + Vbe ~1.6 V cold; a resistor shift let an open output reach 1.57 V).
* 8 diode units shared (signal currents cancel at fc), twice the followers' density
xlsa vcc vcc fc gnd npn13G2 Nx=1
xlsb vcc vcc fc gnd npn13G2 Nx=1
xlsc vcc vcc fc gnd npn13G2 Nx=1
xlsd vcc vcc fc gnd npn13G2 Nx=1
xlse vcc vcc fc gnd npn13G2 Nx=1
xlsf vcc vcc fc gnd npn13G2 Nx=1
xlsg vcc vcc fc gnd npn13G2 Nx=1
xlsh vcc vcc fc gnd npn13G2 Nx=1
* R_F 1 kOhm (3.7 sq), vl to fc: a load drop without the tails, from the followers' own current.
* Reference off or low: the quad's Vce, Vbe_d + Vbe_q at bleed (1.535 V slow_cold without R_F),
* falls to 1.42 V with ~0.75 mA in R_F (1.46 V at 1.5 kOhm, the first value; dc bench's
* vce_lowref_v, schematic)
* in operation ~0.2 mA: 34 mV more drop at slow_cold, no power; common mode only
xrf vl fc gnd rppd w=2u l=7.45u b=0
* 0.5 pF MIM: fc at AC ground above the shift's own corner (1/gm ~7 Ohm, ~0.1 pF diffusion)
xcls vcc fc cap_cmim w=18u l=18u
* ---- output resistors ----
* R_O ~12 Ohm, 3 rsil strips of 4 sq (36.5 Ohm): damps the inductive output into 150 fF;
* ~1 % gain loss into 1 kOhm
xro1a eo1 outp gnd rsil w=1u l=4u b=0
xro1b eo1 outp gnd rsil w=1u l=4u b=0
xro1c eo1 outp gnd rsil w=1u l=4u b=0
xro2a eo2 outn gnd rsil w=1u l=4u b=0
xro2b eo2 outn gnd rsil w=1u l=4u b=0
xro2c eo2 outn gnd rsil w=1u l=4u b=0
.ends pasq_out
