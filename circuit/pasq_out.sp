* pasq_out: loads and output followers of PASQ.
* R_CM carries the quad's whole current and sets the common drop; R_L carries only the
* differential signal (0.1 V DC a side), so R_L mismatch adds only 0.1 V x dR/R of offset.
* Followers (base cp/cn, emitter eo1/eo2) drive outp/outn through R_O; their collectors sit
* below vcc by the level shift R_S, so that their Vce ~ drop + Vbe - 0.33 V stays under 1.5 V
* cold (a collector at vcc would see drop + Vbe ~1.6 V).
* eo1, eo2 take the keep-alive sinks to1, to2 of pasq_tails.
.subckt pasq_out cp cn outp outn eo1 eo2 vcc gnd
* R_CM 167 Ohm: 3.0 mA x 167 = 0.50 V common drop; with the 0.1 V on R_L the load drop is
* 0.6 V at tt and >= 0.45 V at res bcs, and the quad's Vce = Vbe_d + Vbe_q - drop < 1.5 V cold.
xrcm vcc vl gnd rppd w=10u l=6.3u b=0
* R_L 68.5 Ohm: Z = +-1 is 3.0 mA x 66.7 = +-200 mV differential at the collectors, and
* 2.7 % more makes up the followers' loss into 1 kOhm (re + R_O ~ 27 Ohm); W L = 25 um2 for
* sigma(dR/R) = 0.3 %, 0.3 mV of offset; the node's pole, 68.5 Ohm with ~150 fF, ~15 GHz.
xrlp vl cp gnd rppd w=10u l=2.5u b=0
xrln vl cn gnd rppd w=10u l=2.5u b=0
* Followers, Ke = 8 units a side, ~270 uA a unit (1.9 mA into 1 kOhm + 0.25 mA keep-alive):
* separate instances for a Vbe offset of 3.66 mV / sqrt(8) = 1.3 mV a side.
xf1a fc1 cp eo1 gnd npn13G2 Nx=1
xf1b fc1 cp eo1 gnd npn13G2 Nx=1
xf1c fc1 cp eo1 gnd npn13G2 Nx=1
xf1d fc1 cp eo1 gnd npn13G2 Nx=1
xf1e fc1 cp eo1 gnd npn13G2 Nx=1
xf1f fc1 cp eo1 gnd npn13G2 Nx=1
xf1g fc1 cp eo1 gnd npn13G2 Nx=1
xf1h fc1 cp eo1 gnd npn13G2 Nx=1
xf2a fc2 cn eo2 gnd npn13G2 Nx=1
xf2b fc2 cn eo2 gnd npn13G2 Nx=1
xf2c fc2 cn eo2 gnd npn13G2 Nx=1
xf2d fc2 cn eo2 gnd npn13G2 Nx=1
xf2e fc2 cn eo2 gnd npn13G2 Nx=1
xf2f fc2 cn eo2 gnd npn13G2 Nx=1
xf2g fc2 cn eo2 gnd npn13G2 Nx=1
xf2h fc2 cn eo2 gnd npn13G2 Nx=1
* R_S 158 Ohm: 2.15 mA x 158 = 0.34 V collector level shift a side.
xrs1 vcc fc1 gnd rppd w=4u l=2.3u b=0
xrs2 vcc fc2 gnd rppd w=4u l=2.3u b=0
* R_O 10 Ohm: series output resistor, damps the follower's inductive output against the
* 150 fF load; 1 % gain loss into 1 kOhm, the same a side.
xro1 eo1 outp gnd rppd w=20u l=0.6u b=0
xro2 eo2 outn gnd rppd w=20u l=0.6u b=0
.ends pasq_out
