# PASQ datasheet: four-quadrant multiplier tap cell, IHP SG13G2

PASQ multiplies a wideband differential signal X by a signed, slowly set weight Y: Z = X * Y,
+-200 mV differential at Z = +-1. It is the tap-weight cell of an analog feed-forward
equalizer in a linear optical receiver. The circuit is Gilbert's diode-linearized multiplier
(B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response", IEEE JSSC 1968,
sections II and VII) on npn13G2 HBTs, with sg13_hv NMOS cascode tails, rppd loads and emitter
followers, on 3.3 V.

Where a figure comes from: "extracted" is the whole circuit with the drawn core's extraction
(capacitance only) and pasq_tails and pasq_out as schematics with the top's wire estimates;
"model" is the Python model of Gilbert's error terms (model/), with parameters from block runs
at the same corner; "estimate from .noise" is ngspice's small-signal noise analysis. Unless a
line says otherwise, the figures are from one run, `bash .ci/run` on a clean clone of commit
839e00d (2026-12-24, empty HOME; 405 s for test and sign-off on this 8-core machine),
read from build/signoff/pasq/spec/.

## Pins

| pin | direction | what |
|---|---|---|
| xp, xn | in | X, differential; full scale Vx_FS = 0.70 V; common mode VCC - 0.95 V |
| yp, yn | in | Y (the tap weight), differential; full scale Vy_FS = 0.52 V; common mode VCC - 1.49 V |
| outp, outn | out | Z, differential, +-200 mV at Z = +-1, common mode about VCC - 1.59 V (tt) |
| iref | in | 100 uA reference current into the pin (V(iref) about 1.33 V at tt) |
| vcc, gnd | supply | 3.3 V +-5 % |

## Operating conditions

| | min | typ | max | |
|---|---|---|---|---|
| supply VCC | 3.135 | 3.3 | 3.465 | V |
| temperature | -40 | 27 | 85 | C |
| reference current | | 100 | | uA, from a source of 1 MOhm or more |
| X full scale Vx_FS | | 0.70 | | V differential (X = +-1) |
| Y full scale Vy_FS | | 0.52 | | V differential (Y = +-1) |
| X common mode | | VCC - 0.95 | | V |
| Y common mode | | VCC - 1.49 | | V |
| load, each output | | 1 kOhm and 150 fF to gnd | | |

Sources it is specified with: X from a resistor-loaded stage on the same supply (Thevenin
100 Ohm a side at VCC - 0.95 V); Y from a supply-referenced weight source (1 kOhm a side at
VCC - 1.49 V). **What may not drive X:** an emitter follower. X = +1 FS needs the positive pin
at about VCC - 0.60 V, which a follower from VCC cannot reach; X must come from a
resistor-loaded stage (or any source that reaches VCC - 0.6 V with about 100 Ohm). The X port's
common-mode input resistance is negative (least -72 Ohm a pin at tt, extracted), so the
source's own 100 Ohm a side is part of the specification: a source of under 80 Ohm a side, or
one with more than about 1 nH of series inductance, is outside it.

## Rows of the specification

Every binding row, its limit, the worst figure over its corners, where, and its source. Corners:
tt (3.3 V, 27 C), slow_hot (ss, 3.135 V, 85 C, passives and HBTs wcs), slow_cold (ss, 3.135 V,
-40 C, wcs), fast_cold (ff, 3.465 V, -40 C, bcs).

| row | limit | worst | where | source |
|---|---|---|---|---|
| nl, peak nonlinearity, X and Y over +-0.8 FS at seven values of the other | <= 2.0 % FS | 0.44 % FS (tt 0.29) | fast_cold | extracted |
| nl_mismatch, mean + 3 sigma of 30 samples | <= 3.0 % FS | 1.34 % FS | tt | extracted |
| offset_mismatch, untrimmed, mean -+ 3 sigma | +-3 % FS | -2.18 / +2.24 % FS | tt | extracted |
| vce_max, every HBT, every DC point to 1.25 FS | <= 1.5 V | 1.405 V | slow_hot at 85 C, 3.135 V | extracted |
| feedthrough_mismatch, 1 GHz full-scale X at Y = 0, in phase, mean -+ 3 sigma | +-3.162 % (-30 dB) | -1.06 / +1.26 % | tt | extracted |
| feedthrough_stretch (gates nothing) | +-1.0 % (-40 dB) | 1.26 %: missed | tt | extracted |
| bw, X -3 dB at Y = +-1, first crossing | >= 8 GHz | 13.7 GHz (tt 17.7, slow_cold 18.5, fast_cold 23.6) | slow_hot | extracted |
| bw_stretch (gates nothing) | >= 12 GHz | 13.7 GHz: met | slow_hot | extracted |
| power, loads included | <= 36 mW | 33.3 mW | tt | extracted |
| function_tt, 1 GHz X at 0.8 FS times Y = +-0.8 | <= 10 % FS | 0.05 % FS | tt | extracted |
| function, the same at every corner | <= 20 % FS | 4.5 % FS | fast_cold | extracted |
| model_nl, model against transistors on nl | <= 0.3 points | 0.007 points | tt | model against extracted |

`signoff run signoff/pasq.toml`: SIGNOFF PASS (rows and planted faults); `signoff run
signoff/pasq_core.toml`: SIGNOFF PASS (DRC zero errors, LVS match, bw on the extracted core,
the layout's planted fault).

## Aims beyond the rows (printed, never at a row's cost)

From the same run, extracted core.

| figure | aim | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| flat response: largest gain error 10 MHz-8 GHz at Y = +-1 (dB) | <= 1.0 | 0.22 | 0.41 | 0.52 | 0.37 |
| full-scale linearity: nl over +-1 FS (% FS) | <= 2.0 | 0.82 | 0.49 | 0.47 | 1.99 |
| output at X = Y = +-1 (mV, ideal 200) | | 192 | 171 | 192 | 210 |
| X port, least Re(Zin) differential, 10 MHz-100 GHz (Ohm) | > -200 with the source | +329 | +366 | +360 | +310 |
| X port, least Re(Zin) a pin, common mode (Ohm) | > -100 with the source | -72 | -39 | -19 | -56 |
| bandwidth at small Y (Y = +-0.27) (GHz) | | 17.7 | 13.7 | 18.5 | 23.6 |
| peaking at small Y (dB) | | 0.22 | 0.10 | 0.53 | 0.39 |

Margins: every row keeps 20 % of its limit but power (7.5 %, the cost of linearity to full
scale) and offset under mismatch (25 % at its worse side). At the crossings of the ranges
(outside CI, docs/crossings.md) no row misses; flat response misses its aim at two crossings
(1.09 dB at ss with bcs passives, hot; 1.28 dB at ff with wcs passives, cold).

## Scale factor over the corners, and why

Z = k X Y with k (the dc bench's least-squares scale) 1.015 at tt, 0.888 at slow_hot, 0.992
at slow_cold and 1.163 at fast_cold (extracted). The output at full scale is about
2 I_E u_x u_y R_L, where u_x and u_y are the converters' current splits. The tails are set by
the external 100 uA reference through sg13_hv mirrors and hardly move; the load R_L follows
the kit's rppd sheet resistance (-10 % at bcs, +10 % at wcs), and the converters' degeneration,
rppd too, moves u_x and u_y the other way, but less, since their splits are only partly set by
R. The model gives the same spread (scale 1.021, 0.895, 0.996, 1.165). An equalizer that sets
its weights in a loop takes k up; a fixed-weight user scales Y by 1/k.

## The model of Gilbert's error terms

The command bench `model` (model/run.py) simulates PASQ's blocks at each corner through the
kit's models and the configuration's netlists: one npn13G2 unit (n kT/q, I_S, the
emitter-referred ohmic resistance r_e + r_b/(beta + 1), beta, its capacitances), each resistor
copied from the netlist by the nets it joins, the tails from the reference source, and the drawn
core with ideal tails of those currents: its X and Y converters' transfer, and the balance point
of each quad pair with the other input steered to one side, which gives the loops' area ratios
gamma1 and gamma2 (section III). It fits V = p0 + p1 2 atanh(u) + p2 u to each converter
(p1 = n kT/q, p2 = I_T (R + r_e + R_s/(beta + 1))), solves the loop equation with each device's
own ohmic resistance (section IV, eq. 20), adds the loads and followers, and takes nl by the dc
bench's definition. In the same command it runs the whole circuit on the same fourteen curves.

| corner | nl_model_pct (model) | nl_tran_pct (extracted) | nl_err_pts | scale, model | gamma1, gamma2 |
|---|---|---|---|---|---|
| tt | 0.281 | 0.288 | 0.007 | 1.021 | 1.000, 1.000 |
| slow_hot | 0.193 | 0.196 | 0.003 | 0.895 | 1.000, 1.000 |
| slow_cold | 0.171 | 0.175 | 0.004 | 0.996 | 1.000, 1.000 |
| fast_cold | 0.433 | 0.440 | 0.007 | 1.165 | 1.000, 1.000 |

At tt the model gives phi_E = 5.34 mV and phi_B = 5.37 mV (Kq/Kd = I_E/I_B puts them equal),
an ohmic term of 0.012 % FS by eq. 28, and a converter fit that holds to 0.002 % of its range;
the X converter's residue is the largest part of nl, as the dc bench's cx_pct shows.

The model's bandwidth estimate (poles of the diode and collector nodes, the X emitters' zero
from C_Z against R_X and its pole, the input and the followers; section VII) is printed as
bw_model_ghz beside the ac bench's bw_ghz: 23.7 / 18.1 / 25.5 / 33.1 GHz at tt / slow_hot /
slow_cold / fast_cold against the ac bench's 17.7 / 13.7 / 18.5 / 23.6 GHz. Its collector-node
pole, the one that limits, is 11.3 GHz at tt against the ac bench's cnode_ghz 11.5. The
estimate runs high because it takes each node as one pole and leaves out the HBTs' excess
phase; it is a guide to which node limits, not a figure of the specification.

Records too long for CI come from the model: `make model-records` (docs/model-records.md): at
tt, nl over +-1.0 FS on a fine grid is 0.90 % FS and over +-1.25 FS 4.8 % FS (the converters
saturating), and Z - k X Y stays within 0.53 % FS over |X|, |Y| <= 0.8 (model).

## Planted faults and what catches them

| fault (tests/faults/) | the slip | row it fails (the CI run) | what the model sees (model bench at tt on a patched copy) |
|---|---|---|---|
| diode_short | the dn diode drawn and netlisted with 8 units, not 12 (LVS still matches) | nl: 2.39 to 4.14 % FS over the four corners (4.14 at fast_cold) | gamma1 = gamma2 = 1.50 |
| xtail_half | the X tail's mirror with 24 fingers, sized for one side's 1.2 mA | nl: 4.56 to 10.96 % FS over the four corners (10.96 at fast_cold) | I_tx 1.2 mA, phi_B 2.76 mV against phi_E 5.34 mV |
| core_strap (pasq_core.toml) | a quad unit loses its emitter strap | lvs | |

## Noise (estimates from .noise)

Every figure here is an estimate from ngspice .noise, small-signal at X = 0, with the
fixture's source, load and reference resistors noisy: `signoff sim signoff/pasq.toml noise
--corner C --samples 0`, pasq_core its extracted layout, run on commit 49de7af, whose circuit
this datasheet's commit does not change. First,
the kit's rppd does make thermal noise in .noise: one R_L strip (597 Ohm at tt) gives
3.146 nV/sqrt(Hz) against sqrt(4kTR) = 3.146 nV/sqrt(Hz) (ratio 1.000 at tt and at slow_hot;
`signoff sim signoff/pasq.toml rnoise --corner tt --samples 0`). Both decks use Sparse 1.3:
ngspice 45 refuses .noise under KLU.

| estimate from .noise | tt | slow_hot |
|---|---|---|
| output noise density at 1 GHz, Y = +1 / -1 / 0 (nV/sqrt(Hz), differential) | 5.11 / 5.11 / 3.49 | 5.37 / 5.37 / 3.89 |
| output noise 10 MHz-8 GHz, Y = +1 / -1 / 0 (uV rms) | 426 / 426 / 293 | 435 / 435 / 319 |
| X-referred at 1 GHz, Y = +-1 (nV/sqrt(Hz), at the X source) | 17.9 | 21.3 |
| X-referred 10 MHz-8 GHz, Y = +-1 (mV rms) | 1.47 | 1.72 |
| X-referred at Y = 0, through the Y = +1 gain (nV/sqrt(Hz) at 1 GHz; mV rms) | 12.2; 1.01 | 15.4; 1.26 |
| SNR of a full-scale output sine (141 mV rms) against the band's noise, Y = +1 (dB) | 50.4 | 50.2 |

At Y = +-1 the diode pair (39 % of the output noise power at tt) and the quad (37 %) set the
floor: the linearizing diodes divide X by u = I_B R_X / (kT/q), about 26, so their shot noise
counts at X multiplied by u. The loads R_L give 9 %, the followers 4 %, R_B 4 %, R_X 3 %. At
Y = 0 the quad (69 %) and R_L (19 %) remain. Noise that enters through Y reaches the output only
multiplied by an X signal and is not in these figures. ngspice 45's per-device totals for the
kit's OSDI resistors are wrong (they sum past the total); the shares above split the OSDI
devices' remainder by their input-referred totals, and were checked by making one resistor
group noiseless at a time (design notes).

## Thermal tail

The npn13G2 model self-heats. At fast_cold the X gain at Y = +1 rises 0.029 dB from 10 MHz
to 50 MHz (the ac bench's xgain, extracted, the CI run): (0.031 dB at 100 MHz, 0.044 dB at 1 GHz). The units' junction temperature follows
the signal current below a few tens of MHz and the gain follows it, so the low-frequency gain
sits on a small slow step. An equalizer adapting its taps sees it as a gain error of that size
below ~50 MHz; Gilbert's section VI gives the cure that PASQ keeps: equal dissipation in the
inner and outer pairs at balance.

## What changed from Gilbert's 1968 design, and why

- **Tails: sg13_hv NMOS wide-swing cascode mirrors** from one external 100 uA reference, in
  place of lateral pnp and resistor current sources. The kit has no good pnp, resistor tails
  would tie the currents to VCC and to the rppd's spread, and the cascode keeps the Y tails in
  saturation down to 0.55 V at the slow, cold corner; the bias has one operating point and
  needs no start-up.
- **A stack sized by the npn13G2's 1.5 V collector-emitter limit**: diodes at VCC, the quad's
  collectors one load drop below it, the loads dropping at least 0.45 V, the X common mode set
  high (VCC - 0.95 V) and Y at VCC - 1.49 V, so that no HBT sees more than 1.405 V at any
  corner, supply and temperature end (vce_max).
- **Inverted diodes with their anodes at VCC** (Gilbert's Fig. 8, the "inverted" pair): the X
  pair's collectors pull the diodes' cathodes, so the quad's bases sit a Vbe under VCC with no
  bias network, and the quad copies the inverted ratio of the X currents.
- **Degenerated converters**: X and Y are voltages here, turned into currents by emitter-
  degenerated pairs (R_X 2 x 281 Ohm with one tail at its centre; R_Y 2 x 145 Ohm between two
  tails), in place of the paper's current inputs; their own residue is the largest part of nl,
  and the dc bench prints it apart (cx_pct).
- **C_Z across the X emitters and base stoppers R_B**: a zero placed on the collector-node pole
  for a flat response, and stoppers that keep the X port's differential resistance positive.
- **The followers' level shift**: the followers' collectors sit one Vbe under VCC (a
  diode-connected npn13G2, bypassed), so that a follower's Vce is about the load drop with or
  without a load; with its collector at VCC an open output reached 1.57 V.
- **rppd loads split into R_CM and R_L**: R_CM carries the whole quad current and sets the
  common drop, R_L only the signal, so the loads' mismatch gives only 0.13 V x dR/R of offset.
- **Common-centroid units with equal emitter and base resistance ratios by geometry**: every
  device is made of unit npn13G2 cells of one size, Kq/Kd = 18/12 = I_E/I_B, so the quad's and
  the diodes' units run at one current density and phi_E = phi_B by construction (section IV,
  eq. 28: no ohmic distortion when they are equal); the units are spread point-symmetrically in
  one array with dummies (layout/core.py).
- **Bleeds**: small rhigh resistors from dp, dn, qa and qb to gnd keep every unit conducting at
  overdrive, where Gilbert's design let the off side cut off; the HBT model's self-heating fails
  to converge at zero current.
- **The error split measured by seven held values**: in place of a single distortion figure,
  the dc bench differentiates the transfer curves at seven Y values, as the paper's derivative
  display does (section III, Fig. 4), and reports the area (parabolic) and ohmic (cubic) errors
  against the core's own input ratio, with the converter's residue apart.
- **Outputs**: emitter followers with 12 Ohm rsil series resistors drive 1 kOhm and 150 fF,
  where the paper drove its loads from the collectors.

## Curves

Made by `make plots` from the sign-off run named in each plot's footnote (extracted core): the CI
run on commit bfe8550, which gave every row the figure of the run named above.

- Transfer curves at the seven Y values (tt): docs/plots/transfer.png
- Their derivatives dZ/dX, Gilbert's display of the area and ohmic errors (tt): docs/plots/slope.png
- X response at Y = +-1 at each corner: docs/plots/xresponse.png
- Output offset of the 30 mismatch samples (tt): docs/plots/offset.png
- The drawn core, 67.0 x 181.8 um: docs/core-layout.png

![transfer](plots/transfer.png)
![slope](plots/slope.png)
![X response](plots/xresponse.png)
![offset](plots/offset.png)
