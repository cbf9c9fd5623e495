# PASQ corner crossings

Each block's shortest bench at the crossings of the specification's ranges. Outside CI; gates
nothing.

## 1. Runs

- Design: the drawn blocks as now (the core with R_X's e1 feed matched, the tails with their
  substrate tie strips, every via level sized), extracted (capacitance only) and joined by
  circuit/pasq.sp; the dc bench that walks its curves.
- Runs: 2026-12-25, `make crossings` (each `signoff sim crossings/crossings.toml BENCH --corner
  CORNER --samples 0`, one after another, 16 min); logs in build/crossings/.
- Benches at each crossing CORNER of crossings/crossings.toml: dc (the core and the output
  stage, with the low-reference points), tails (the tail mirrors' block deck) and ac.
- Further runs: the open-output bench at slow_cold and fast_cold; the supply ramp at slow_cold
  and fast_cold; the ring bench at tt, fast_cold and ff_lovdd_hot.
- Against the first record (2026-12-24, commit 746b79a's design): every dc, tails, open, ramp
  and ring figure the same to the digits printed here; in the ac table flat_db moved by up to
  0.02 dB and zin_cm_ohm by 1 Ohm.
- Result: every block works at every crossing; no binding row misses.
- Marked (bold): the aims that miss, the stretch row bw_stretch at one crossing, and one state
  outside the rows (the outputs open with the reference off), which stands in signoff/pending.

## 2. The crossings

The six crossings of crossings/crossings.toml:

| crossing | process (MOS, HBT) | res, cap | vdd | temp |
|---|---|---|---|---|
| ss_hivdd_cold | ss, wcs | wcs | 3.465 V | -40 C |
| ff_lovdd_hot | ff, bcs | bcs | 3.135 V | 85 C |
| ss_rcbcs_cold | ss, wcs | bcs | 3.135 V | -40 C |
| ss_rcbcs_hot | ss, wcs | bcs | 3.135 V | 85 C |
| ff_rcwcs_cold | ff, bcs | wcs | 3.465 V | -40 C |
| ff_rcwcs_hot | ff, bcs | wcs | 3.465 V | 85 C |

## 3. dc bench

Rows nl <= 2.0 % FS and vce_max <= 1.5 V (the low-reference points included); aim nl_fs_pct
<= 2.0 % FS. Figures at each crossing:

| crossing | nl_pct | nl_fs_pct | fs_mv | scale | vce_max_v | vce_lowref_v | drop_min_v |
|---|---|---|---|---|---|---|---|
| ss_hivdd_cold | 0.18 | 0.47 | 191.6 | 0.986 | 1.420 | 1.420 | 0.717 |
| ff_lovdd_hot | 0.45 | 1.50 | 189.5 | 1.042 | 1.341 | 1.121 | 0.607 |
| ss_rcbcs_cold | 0.38 | 1.74 | 204.7 | 1.122 | 1.431 | 1.431 | 0.610 |
| ss_rcbcs_hot | 0.39 | 1.32 | 181.7 | 0.990 | 1.341 | 1.150 | 0.610 |
| ff_rcwcs_cold | 0.20 | 0.52 | 197.9 | 1.022 | 1.402 | 1.402 | 0.714 |
| ff_rcwcs_hot | 0.22 | 0.55 | 178.2 | 0.926 | 1.406 | 1.107 | 0.723 |

- vce_lowref_v: the largest Vce over the points with the reference at 0, 5, 14 and 50 uA behind
  its 1 MOhm and with the pin open (design review, "Review of the drawn core", C2).
- Cold, the run's worst point is one of them (1.431 V at ss_rcbcs_cold); R_F holds it under
  1.5 V.

## 4. tails block deck

Output current over iref_in, and compliance ratios, at each crossing:

| crossing | kty1 (18) | ktx (24) | kto1 (2.5) | ty at 0.55 V / 1.2 V | tx at 0.8 V / 1.2 V | to at 1.5 V / 1.9 V | V(iref) |
|---|---|---|---|---|---|---|---|
| ss_hivdd_cold | 18.02 | 24.02 | 2.508 | 0.995 | 0.998 | 0.999 | 1.446 |
| ff_lovdd_hot | 18.05 | 24.07 | 2.517 | 0.991 | 0.997 | 0.998 | 1.220 |
| ss_rcbcs_cold | 18.02 | 24.03 | 2.511 | 0.995 | 0.998 | 0.998 | 1.359 |
| ss_rcbcs_hot | 18.05 | 24.06 | 2.519 | 0.989 | 0.996 | 0.997 | 1.327 |
| ff_rcwcs_cold | 18.02 | 24.03 | 2.508 | 0.995 | 0.998 | 0.999 | 1.340 |
| ff_rcwcs_hot | 18.04 | 24.05 | 2.511 | 0.991 | 0.998 | 0.999 | 1.308 |

## 5. ac bench

Row bw >= 8 GHz, stretch row bw_stretch >= 12 GHz; aims flat_db <= 1.0 dB and Re(Zin) + source
> 0. Figures at each crossing:

| crossing | bw_ghz | peak_db | flat_db | bw_small_ghz | zin_dm_ohm | zin_cm_ohm | dnode_ghz | cnode_ghz |
|---|---|---|---|---|---|---|---|---|
| ss_hivdd_cold | 17.4 | 0.55 | 0.55 | 17.5 | +259 | +7 | 20.6 | 9.0 |
| ff_lovdd_hot | 15.5 | 0.03 | 0.33 | 15.5 | +217 | -88 | 18.4 | 11.8 |
| ss_rcbcs_cold | 15.9 | 0.03 | 0.39 | 16.0 | +234 | -35 | 21.0 | 10.9 |
| ss_rcbcs_hot | **11.9** | 0.00 | **1.22** | 11.9 | +245 | -68 | 14.8 | 10.5 |
| ff_rcwcs_cold | 22.2 | 1.26 | **1.25** | 22.3 | +248 | +9 | 25.8 | 10.1 |
| ff_rcwcs_hot | 16.8 | 0.69 | 0.69 | 16.9 | +240 | -47 | 17.9 | 9.7 |

Misses at a crossing, each recorded (no binding row):
- flat_db at ss_rcbcs_hot: 1.22 dB, the response falls (slow HBTs, the zero moved up by low R_X
  C_Z). At ff_rcwcs_cold: 1.25 dB, peaking (fast HBTs, the zero moved down by high R_X C_Z).
  C_Z tracks the MIM's and rppd's corners, the poles the HBTs'. First drawn core: 1.09 and
  1.28 dB (design notes, section 3).
- bw at ss_rcbcs_hot: 11.9 GHz. The binding row's 8 GHz holds; the stretch row's 12 GHz (gates
  nothing, judged at the locked corners, 12.5 GHz worst there) misses at this crossing. First
  drawn core with the output stage's schematic: 12.7 GHz; the matched core wiring and the
  drawn stage's collector-node metal cost it (design notes, sections 17 and 19).
- zin_cm_ohm at ff_lovdd_hot: -88 Ohm a pin (-140 on the first drawn core), +12 Ohm with the
  source's 100 Ohm; the ring bench settles there (section 8).

## 6. open-output bench

Design review R4; 1 MOhm loads. Figures at slow_cold and fast_cold:

| corner | vce_max_v (every HBT) | vce_f_max_v (followers) | drop_min_v | vce_lowref_open_v (reference off or low as well) |
|---|---|---|---|---|
| slow_cold | 1.383 | 0.969 | 0.702 | **1.545** |
| fast_cold | 1.310 | 0.841 | 0.604 | **1.531** |

- Outputs open, reference on: the followers' largest Vce 0.97 V (1.57 V on the first circuit);
  the 1.38 V is the X pair's, as with the loads.
- Outputs open, reference off or at 5 uA (or the pin open): the quad reaches 1.545 V. No load
  current flows, so R_F carries none and nothing holds the load drop.
- The specification's rows hold the outputs loaded; every loaded point meets 1.5 V. This state
  stands in signoff/pending (open-output-reference-off) with the figure; the datasheet's
  operating conditions name it.

## 7. supply ramp

Design review, "Review of the drawn core", C2. Supply 0 to 3.465 V in 10 us, the reference from
15 us, X = Y = +1 FS, loads as in the fixture. Figures at slow_cold and fast_cold:

| corner | vce_max_v | vce_noref_max_v (before the reference) | vce_q_max_v (quad) | vce_end_v (reference on) |
|---|---|---|---|---|
| slow_cold | 1.408 | 1.408 | 1.408 | 1.321 |
| fast_cold | 1.401 | 1.401 | 1.401 | 1.310 |

## 8. ring bench

Design review R3. 1 nH a side, a 0.5 FS differential step with a 35 ps edge at 1 ns, a 50 mV
common-mode step at 4 ns, Y = +1. Figures at three corners:

| corner | pin peak (V, final 0.175) | output step (V) | output p-p 1-2 ns after the edge | same, 2.5-3 ns after | common-mode p-p 1-2 ns after its step |
|---|---|---|---|---|---|
| tt | 0.188 | 0.0499 | 10.7 uV | 4.9 uV | 0 (below the 0.1 uV print) |
| fast_cold | 0.190 | 0.0561 | 28.7 uV | 12.8 uV | 0 |
| ff_lovdd_hot | 0.190 | 0.0507 | 3.5 uV | 1.6 uV | 0 |

The port settles at every corner run, ff_lovdd_hot included (the crossing of the least
common-mode resistance): microvolts of ringing after the edge, decaying in both modes.
