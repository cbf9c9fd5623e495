* pasq_tails -- PASQ tail current sinks: sg13_hv NMOS wide-swing cascode mirrors
*
* iref (100 uA, into the pin)  ->  tx1, tx2 = 1.0 mA  (X-pair tails, drains >= 0.9 V)
*                                   ty1, ty2 = 1.5 mA  (Y-pair tails, drains down to 0.55 V at ss -40 C)
*                                   to1, to2 = 0.25 mA (keep-alive sinks of the output followers, >= 1.5 V)
*
* Scheme (resistor-biased low-voltage cascode, one branch, no start-up needed):
*   iref -> node a (the iref pin itself); rb from a to b; reference cascode mc0 (drain b, gate a) on the
*   reference mirror m0 (drain c, gate b). Output mirrors gate at b, output cascodes gate at a.
*   V(c) = Vgs(m0) + iref*Rb - Vgs(mc0) = iref*Rb - (Vt(mc0) - Vt(m0)) - (Vov(mc0) - Vov(m0)),
*   0.34..0.39 V over the corners: 0.17 V above Vdsat of the mirror devices at ss -40 C
*   (0.08 V at ff 85 C), leaving ~0.17 V for the output cascode at Vout = 0.55 V. Rb is where
*   the Y current at 0.55 V peaks at ss -40 C: less starves the mirrors' ro, more the cascode.
*   Every output cascode runs at the current density of mc0, so every mirror drain sits at
*   V(c) and the ratios are set by geometry alone.
*   The only path for iref is rb-mc0-m0, so the bias has one operating point: no start-up.
*
* Unit fingers (all ratios exact by finger count, 50 uA per finger):
*   mirror   finger W 14u L 1u  -> ref 2, X 20, Y 30, follower 5 fingers
*   cascode  finger W 6u  L 0.5u -> the same finger counts
* Junction areas from the kit's own finger formulas (outer S stripes z1 = 0.34u, shared
* stripes z2 = 0.38u; even ng: drain inside, sources at both ends), given explicitly.
*
* vcc: not used. The block draws no supply current of its own (budget 0.3 mA): its only
* bias branch is iref itself. The pin is kept for the PASQ interface.
* Gate area: mirrors 1568 um2, cascodes 336 um2. rb: 1 rppd, 2u x 34u.

.subckt pasq_tails iref tx1 tx2 ty1 ty2 to1 to2 vcc gnd

* ---- reference branch --------------------------------------------------------------
* 17 sq x 260 Ohm/sq + heads = 4.43 kOhm (3.95..4.92k over corners): 0.44 V at 100 uA, V(c) 0.34..0.39 V
xrb   iref b   gnd rppd w=2u l=34u b=0
* reference cascode: 2 fingers of the cascode unit, current density of every output cascode
xmc0  b    iref c   gnd sg13_hv_nmos w=12u  l=0.5u ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u
* reference mirror: 2 fingers of the mirror unit, Vgt 0.26 V at ss -40 C; 28 um2 -> 1.3 mV sigma(Vt), a common gain error only
xm0   c    b    gnd  gnd sg13_hv_nmos w=28u  l=1u   ng=2  as=9.52p ad=5.32p ps=57.36u pd=28.76u

* ---- Y-pair tails, 1.5 mA = 30 fingers ---------------------------------------------
* cascode W/L 360: Vgt 0.23 V, Vdsat 0.20 V at ss -40 C, so ty holds 0.5 % at 0.55 V; 95 fF at ty
xmcy1 ty1  iref ny1 gnd sg13_hv_nmos w=180u l=0.5u ng=30 as=36p   ad=34.2p ps=204u pd=191.4u
xmcy2 ty2  iref ny2 gnd sg13_hv_nmos w=180u l=0.5u ng=30 as=36p   ad=34.2p ps=204u pd=191.4u
* mirror W/L 420: Vgt 0.26 V at 1.5 mA ss -40 C; W L 420 um2 -> 0.34 mV sigma(Vt); kit MC sigma(ty1-ty2) 0.47 %
xmy1  ny1  b    gnd  gnd sg13_hv_nmos w=420u l=1u   ng=30 as=84p   ad=79.8p ps=460u pd=431.4u
xmy2  ny2  b    gnd  gnd sg13_hv_nmos w=420u l=1u   ng=30 as=84p   ad=79.8p ps=460u pd=431.4u

* ---- X-pair tails, 1.0 mA = 20 fingers ---------------------------------------------
* cascode: same density as Y; 60 fF at tx
xmcx1 tx1  iref nx1 gnd sg13_hv_nmos w=120u l=0.5u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
xmcx2 tx2  iref nx2 gnd sg13_hv_nmos w=120u l=0.5u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
* mirror: same density as Y; W L 280 um2 -> 0.42 mV sigma(Vt); kit MC sigma(tx1-tx2) 0.52 %
xmx1  nx1  b    gnd  gnd sg13_hv_nmos w=280u l=1u   ng=20 as=57.4p ad=53.2p ps=316.2u pd=287.6u
xmx2  nx2  b    gnd  gnd sg13_hv_nmos w=280u l=1u   ng=20 as=57.4p ad=53.2p ps=316.2u pd=287.6u

* ---- output-follower keep-alive sinks, 0.25 mA = 5 fingers -------------------------
* cascode: same density; drains >= 1.5 V so compliance is not at stake here
xmco1 to1  iref no1 gnd sg13_hv_nmos w=30u  l=0.5u ng=5  as=6.6p  ad=6.6p  ps=38.2u pd=38.2u
xmco2 to2  iref no2 gnd sg13_hv_nmos w=30u  l=0.5u ng=5  as=6.6p  ad=6.6p  ps=38.2u pd=38.2u
* mirror: 5 unit fingers (odd ng: kit's odd-finger junction formula); W L 70 um2 -> 0.84 mV sigma(Vt)
xmo1  no1  b    gnd  gnd sg13_hv_nmos w=70u  l=1u   ng=5  as=15.4p ad=15.4p ps=86.2u pd=86.2u
xmo2  no2  b    gnd  gnd sg13_hv_nmos w=70u  l=1u   ng=5  as=15.4p ad=15.4p ps=86.2u pd=86.2u

.ends pasq_tails
