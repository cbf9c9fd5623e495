# PASQ corner crossings

Each block's shortest bench at the crossings of the specification's ranges, run once outside
CI on the design of commit bc9a565 with the drawn core extracted (capacitance only): `make
crossings` on a clean clone, 2026-12-24, which runs, for each crossing CORNER of
crossings/crossings.toml, `signoff sim crossings/crossings.toml BENCH --corner CORNER
--samples 0` for BENCH = dc (the core and the output stage), tails (the tail mirrors' block
deck) and ac; the open-output bench at slow_cold and fast_cold; and the ring bench at tt and
fast_cold. Nothing here gates CI. Every block works at every crossing and no row misses, so no
crossing stands in signoff/pending; the aims that miss are marked.

| crossing | process (MOS, HBT) | res, cap | vdd | temp |
|---|---|---|---|---|
| ss_hivdd_cold | ss, wcs | wcs | 3.465 V | -40 C |
| ff_lovdd_hot | ff, bcs | bcs | 3.135 V | 85 C |
| ss_rcbcs_cold | ss, wcs | bcs | 3.135 V | -40 C |
| ss_rcbcs_hot | ss, wcs | bcs | 3.135 V | 85 C |
| ff_rcwcs_cold | ff, bcs | wcs | 3.465 V | -40 C |
| ff_rcwcs_hot | ff, bcs | wcs | 3.465 V | 85 C |

## dc bench (rows nl <= 2.0 % FS and vce_max <= 1.5 V; aim nl_fs_pct <= 2.0 % FS)

| crossing | nl_pct | nl_fs_pct | fs_mv | scale | vce_max_v | drop_min_v |
|---|---|---|---|---|---|---|
| ss_hivdd_cold | 0.18 | 0.47 | 191.7 | 0.987 | 1.384 | 0.683 |
| ff_lovdd_hot | 0.45 | 1.51 | 189.6 | 1.042 | 1.341 | 0.577 |
| ss_rcbcs_cold | 0.39 | 1.77 | 204.8 | 1.124 | 1.316 | 0.560 |
| ss_rcbcs_hot | 0.39 | 1.33 | 181.8 | 0.991 | 1.341 | 0.575 |
| ff_rcwcs_cold | 0.20 | 0.52 | 198.0 | 1.023 | 1.381 | 0.683 |
| ff_rcwcs_hot | 0.22 | 0.55 | 178.2 | 0.926 | 1.406 | 0.709 |

## tails block deck (output current over iref_in; compliance ratios)

| crossing | kty1 (18) | ktx (24) | kto1 (2.5) | ty at 0.55 V / 1.2 V | tx at 0.8 V / 1.2 V | to at 1.5 V / 1.9 V | V(iref) |
|---|---|---|---|---|---|---|---|
| ss_hivdd_cold | 18.02 | 24.02 | 2.508 | 0.995 | 0.998 | 0.999 | 1.446 |
| ff_lovdd_hot | 18.05 | 24.07 | 2.517 | 0.991 | 0.997 | 0.998 | 1.220 |
| ss_rcbcs_cold | 18.02 | 24.03 | 2.511 | 0.995 | 0.998 | 0.998 | 1.359 |
| ss_rcbcs_hot | 18.05 | 24.06 | 2.519 | 0.989 | 0.996 | 0.997 | 1.327 |
| ff_rcwcs_cold | 18.02 | 24.03 | 2.508 | 0.995 | 0.998 | 0.999 | 1.340 |
| ff_rcwcs_hot | 18.04 | 24.05 | 2.512 | 0.991 | 0.998 | 0.999 | 1.308 |

## ac bench (row bw >= 8 GHz; aims flat_db <= 1.0 dB, Re(Zin) + source > 0)

| crossing | bw_ghz | peak_db | flat_db | bw_small_ghz | zin_dm_ohm | zin_cm_ohm | dnode_ghz | cnode_ghz |
|---|---|---|---|---|---|---|---|---|
| ss_hivdd_cold | 18.9 | 0.56 | 0.56 | 19.0 | +360 | -5 | 21.3 | 10.0 |
| ff_lovdd_hot | 16.8 | 0.02 | 0.25 | 16.9 | +304 | **-140** | 19.2 | 13.4 |
| ss_rcbcs_cold | 17.2 | 0.04 | 0.32 | 17.3 | +326 | -62 | 21.8 | 12.2 |
| ss_rcbcs_hot | 12.7 | 0.01 | **1.09** | 12.7 | +338 | -82 | 15.4 | 11.7 |
| ff_rcwcs_cold | 24.5 | 1.36 | **1.28** | 24.6 | +345 | -11 | 26.9 | 11.4 |
| ff_rcwcs_hot | 18.3 | 0.70 | 0.70 | 18.3 | +327 | -84 | 18.7 | 10.9 |

Marked, the aims missed at a crossing (each recorded, none a row):
- flat_db at ss_rcbcs_hot (1.09 dB, the response falls: slow HBTs with the zero moved up by low
  R_X C_Z) and ff_rcwcs_cold (1.28 dB, peaking: fast HBTs with the zero moved down by high R_X
  C_Z). C_Z tracks the MIM's and rppd's corners, the poles the HBTs'; a C_Z of 28 fF would trade
  the second for a 0.89 dB droop at slow_hot (design notes, C_Z and R_B).
- zin_cm_ohm at ff_lovdd_hot (-140 Ohm a pin, so -40 Ohm with the source's 100 Ohm): the port's
  common-mode resistance; where it is negative the pin is a ~9 fF capacitance, and the ring
  bench below settles.

## open-output bench (design review R4; 1 MOhm loads)

| corner | vce_max_v (every HBT) | vce_f_max_v (followers) | drop_min_v |
|---|---|---|---|
| slow_cold | 1.383 | 0.936 | 0.676 |
| fast_cold | 1.310 | 0.788 | 0.565 |

With the outputs open the followers' largest Vce is 0.94 V (1.57 V on the first circuit); the
1.38 V is the X pair's, as with the loads.

## ring bench (design review R3; 1 nH a side, a 0.5 FS differential step with a 35 ps edge at 1 ns, a 50 mV common-mode step at 4 ns, Y = +1)

| corner | pin peak (V, final 0.175) | output step (V) | output p-p 1-2 ns after the edge | same, 2.5-3 ns after | common-mode p-p 1-2 ns after its step |
|---|---|---|---|---|---|
| tt | 0.186 | 0.0499 | 2.3 uV | 1.1 uV | 0 (below the 0.1 uV print) |
| fast_cold | 0.187 | 0.0561 | 47 uV | 21 uV | 0 |

The port settles: the ringing after the edge is microvolts and decays in both modes.
