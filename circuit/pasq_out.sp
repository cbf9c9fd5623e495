* pasq_out: loads and output followers of PASQ.
* R_CM carries the quad's whole current and sets the common drop; R_L carries only the
* differential signal (0.13 V DC a side), so R_L mismatch adds only 0.13 V x dR/R of offset.
* Followers (base cp/cn, emitter eo1/eo2) drive outp/outn through R_O. Their collectors share
* fc, one Vbe below vcc by a diode-connected npn13G2 level shift, so that a follower's Vce is
* the load drop plus its own Vbe less the level shift's, about the drop whatever the output's
* load: with the outputs open both run at the keep-alive current alone and the two Vbe still
* cancel (a collector at vcc would see drop + Vbe ~1.6 V cold; a resistor level shift, which
* only the load's current sets, let an open output reach 1.57 V).
* eo1, eo2 take the keep-alive sinks to1, to2 of pasq_tails.
.subckt pasq_out cp cn outp outn eo1 eo2 vcc gnd
* R_CM 171 Ohm: 3.6 mA x 171 = 0.62 V common drop; with the 0.13 V on R_L the load drop is
* 0.75 V at tt and >= 0.6 V at res bcs. The drop sets the output common mode, VCC - drop -
* Vbe ~1.75 V, and so the 1 kOhm loads' current; the quad's Vce = Vbe_d + Vbe_q - drop stays
* above 0.45 V hot with the signal and under 1.5 V cold.
xrcm vcc vl gnd rppd w=10u l=6.3u b=0
* R_L 74.6 Ohm a side, eight rppd strips in parallel, each 2.2 squares (w 2u, l 4.35u, 597 Ohm):
* Z = +-1 is 2 I_E x y R_L = +-200 mV differential at the collectors with the converters at
* x, y ~0.8 of their range; several squares a strip keep the contacts, which the kit's mismatch
* does not vary, to 12 % of each strip, and 70 um2 a side give sigma(dR/R) ~0.2 %. The node's
* pole, ~75 Ohm against the quad's 36 collectors, the followers and the drawn core's wiring,
* is 11.5 GHz at tt and 9.5 GHz at the slow, hot corner (ac bench's cnode_ghz, extracted);
* C_Z in pasq_xvi places a zero on it.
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
* Followers, Ke = 8 units a side, ~250 uA a unit (1.75 mA into 1 kOhm + 0.25 mA keep-alive):
* separate instances for a Vbe offset of 3.66 mV / sqrt(8) = 1.3 mV a side.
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
* Level shift, 8 diode-connected units shared by both followers (their signal currents cancel
* at fc): at twice the followers' current density its Vbe is ~18 mV larger, so the followers'
* Vce is the drop less ~18 mV, with or without a load.
xlsa vcc vcc fc gnd npn13G2 Nx=1
xlsb vcc vcc fc gnd npn13G2 Nx=1
xlsc vcc vcc fc gnd npn13G2 Nx=1
xlsd vcc vcc fc gnd npn13G2 Nx=1
xlse vcc vcc fc gnd npn13G2 Nx=1
xlsf vcc vcc fc gnd npn13G2 Nx=1
xlsg vcc vcc fc gnd npn13G2 Nx=1
xlsh vcc vcc fc gnd npn13G2 Nx=1
* R_F 1 kOhm (rppd, w 2u, l 7.45u, 3.7 squares) from the load node vl to fc: a load drop that
* does not need the tails. The 1 kOhm loads draw ~2 mA a side through the followers whatever the
* tails do; R_F takes part of it through R_CM, (Vbe_ls - drop) / R_F. With the reference off or
* low the quad's current, and so its drop, vanishes and its Vce is Vbe_d + Vbe_q at bleed current
* (1.535 V at ~4 uA into iref, slow_cold, without R_F); R_F then carries ~0.75 mA, a drop of
* ~0.14 V: 1.42 V at its worst point (1.46 V with 1.5 kOhm, the first value; dc bench,
* vce_lowref_v, schematic). In operation Vbe_ls - drop is ~0.2 V: ~0.2 mA, 34 mV more drop at
* slow_cold; no power, since the current is the followers' own. vl and fc are both AC ground:
* common mode only.
xrf vl fc gnd rppd w=2u l=7.45u b=0
* Bypass, 0.5 pF MIM across the level shift: keeps the followers' collectors at AC ground
* above the diode's own corner (1/gm ~7 Ohm with ~0.1 pF of diffusion capacitance).
xcls vcc fc cap_cmim w=18u l=18u
* R_O ~12 Ohm, three rsil strips in parallel (w 1u, l 4u, 36.5 Ohm, 4 squares each): damps the
* follower's inductive output against the 150 fF load; ~1 % gain loss into 1 kOhm.
xro1a eo1 outp gnd rsil w=1u l=4u b=0
xro1b eo1 outp gnd rsil w=1u l=4u b=0
xro1c eo1 outp gnd rsil w=1u l=4u b=0
xro2a eo2 outn gnd rsil w=1u l=4u b=0
xro2b eo2 outn gnd rsil w=1u l=4u b=0
xro2c eo2 outn gnd rsil w=1u l=4u b=0
.ends pasq_out
