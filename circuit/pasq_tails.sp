* pasq_tails -- PASQ tail current sinks: sg13_hv NMOS wide-swing cascode mirrors
*
* iref (100 uA, into the pin)  ->  tx       = 2.4 mA  (X-pair tail at the centre of R_X, drain >= 0.8 V)
*                                   ty1, ty2 = 1.8 mA  (Y-pair tails, drains down to 0.55 V at ss -40 C)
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
*   mirror   finger W 14u L 1u  -> ref 2, X 48, Y 36, follower 5 fingers
*   cascode  finger W 6u  L 0.5u -> the same finger counts
* Junction areas from the kit's own finger formulas (outer S stripes z1 = 0.34u, shared
* stripes z2 = 0.38u; even ng: drain inside, sources at both ends), given explicitly.
*
* vcc: not used. The block draws no supply current of its own (budget 0.3 mA): its only
* bias branch is iref itself. The pin is kept for the PASQ interface.
* Gate area: mirrors 1848 um2, cascodes 396 um2. rb: 1 rppd, 2u x 34u.

.subckt pasq_tails iref tx ty1 ty2 to1 to2 vcc gnd

* ---- reference branch --------------------------------------------------------------
* 17 sq x 260 Ohm/sq + heads = 4.43 kOhm (3.95..4.92k over corners): 0.44 V at 100 uA, V(c) 0.34..0.39 V
xrb   iref b   gnd rppd w=2u l=34u b=0
* reference cascode: 2 fingers of the cascode unit, current density of every output cascode
xmc0  b    iref c   gnd sg13_hv_nmos w=12u  l=0.5u ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u
* reference mirror: 2 fingers of the mirror unit, Vgt 0.26 V at ss -40 C; 28 um2 -> 1.3 mV sigma(Vt), a common gain error only
xm0   c    b    gnd  gnd sg13_hv_nmos w=28u  l=1u   ng=2  as=9.52p ad=5.32p ps=57.36u pd=28.76u

* ---- Y-pair tails, 1.8 mA = 36 fingers ---------------------------------------------
* cascode W/L 432, the unit density of every cascode: ty holds 0.5 % at 0.55 V at ss -40 C
* (benches/tails.sp: ry1_055 0.995 at slow_cold, 0.991 at slow_hot); 115 fF at ty (cty1)
xmcy1 ty1  iref ny1 gnd sg13_hv_nmos w=216u l=0.5u ng=36 as=42.84p ad=41.04p ps=242.3u pd=229.7u
xmcy2 ty2  iref ny2 gnd sg13_hv_nmos w=216u l=0.5u ng=36 as=42.84p ad=41.04p ps=242.3u pd=229.7u
* mirror W/L 504, the unit density of every mirror; W L 504 um2 -> 0.31 mV sigma(Vt), ~0.45 % sigma(ty1-ty2)
xmy1  ny1  b    gnd  gnd sg13_hv_nmos w=504u l=1u   ng=36 as=99.96p ad=95.76p ps=546.3u pd=517.7u
xmy2  ny2  b    gnd  gnd sg13_hv_nmos w=504u l=1u   ng=36 as=99.96p ad=95.76p ps=546.3u pd=517.7u

* ---- X-pair tail, 2.4 mA = 48 fingers, at the centre of R_X -------------------------
* cascode: same density as Y; 160 fF at tx (ctx), which only the X pair's common mode sees
xmcx  tx   iref nx  gnd sg13_hv_nmos w=288u l=0.5u ng=48 as=56.52p ad=54.72p ps=318.8u pd=306.2u
* mirror: same density as Y; its mismatch is a common-mode current of the X pair, no offset
xmx   nx   b    gnd  gnd sg13_hv_nmos w=672u l=1u   ng=48 as=131.9p ad=127.7p ps=718.8u pd=690.2u

* ---- output-follower keep-alive sinks, 0.25 mA = 5 fingers -------------------------
* cascode: same density; drains >= 1.5 V so compliance is not at stake here
xmco1 to1  iref no1 gnd sg13_hv_nmos w=30u  l=0.5u ng=5  as=6.6p  ad=6.6p  ps=38.2u pd=38.2u
xmco2 to2  iref no2 gnd sg13_hv_nmos w=30u  l=0.5u ng=5  as=6.6p  ad=6.6p  ps=38.2u pd=38.2u
* mirror: 5 unit fingers (odd ng: kit's odd-finger junction formula); W L 70 um2 -> 0.84 mV sigma(Vt)
xmo1  no1  b    gnd  gnd sg13_hv_nmos w=70u  l=1u   ng=5  as=15.4p ad=15.4p ps=86.2u pd=86.2u
xmo2  no2  b    gnd  gnd sg13_hv_nmos w=70u  l=1u   ng=5  as=15.4p ad=15.4p ps=86.2u pd=86.2u

.ends pasq_tails
