# PGA2 study

We record here each attempt at closing the rows of the specification on the schematic: what was changed, what the sizing model predicted and what the benches gave. Figures name the run that made them. The reference partition's three HD3 attempts and the run of the other library's resistor coefficient will be added here as they are made.

## Gain partition

The code sets the gain through a load tap RL(k) and an RS branch RS(k) (architecture notes, section Gain partition). designs/pga2.toml gives both per code as `load_taps` and `source_branches`, and the same tool sizes either partition:

| Partition | load_taps | source_branches | What it costs |
|---|---|---|---|
| reference, RS fixed | 2, 6, 10, 14, 18 | 18, 18, 18, 18, 18 | each half carries 75 mV/RL(k) at 300 mVpp, so the low codes clip |
| switched RS | 18, 18, 18, 18, 18 | 2, 6, 10, 14, 18 | one RS branch with its switch per code, each hanging on S |

## Attempt 1: switched RS on the grid of the last sizing

What changed against the sizing of 54b9c40:

- RS switched by code with the whole load string at every code, RS and RL rounded on one unit of res_xhigh_po (5.73 um wide, 0.84 um long, 5 units in RS at 18 dB). The worst rounding is +0.186 dB at 14 dB.
- S set by the replica to 1.00 V at tt_27 (`source_level`). The model puts it at 0.82 to 1.17 V over the corners, and the op bench at 1.003 V at tt_27. There the nfet switch is nearly off (401 kOhm for an nfet of the bench's stand-in, single run at tt_27), so the sizing chose pfet switches with their wells on the branch. The switch of the 18 dB branch is 132 um wide.
- A compensation branch at D per code (D+, CD(k), switch, CD(k), D-) that holds the differential loop's unity-gain frequency at that of the 18 dB code.

Figures: the sizing report of that tree, and the signoff run of the tree of commit f86c9a4 in /work/main (eight cores, 1090 s of benches), whose hd3 bench still judged the load stage's M2 only against zero.

| Row | 54b9c40, schematic | Attempt 1, predicted | Attempt 1, schematic |
|---|---|---|---|
| gain_error | +0.83 dB (ss_125, 6/18) | -0.406 dB (ss_m40, 18/18) | -0.400 dB (ss_m40), met |
| bandwidth | 38.9 MHz (ff_125) | 30.2 MHz (ss_125, 2/2) | 29.96 MHz (ss_125) |
| band_flatness | +0.39 dB (tt_27) | 0.945 dB (ss_125, 14/10) | 0.954 dB (ss_125) |
| peaking | 1.54 dB (ss_m40) | 4.43 dB (ss_m40, 10/14) | 4.49 dB (ss_m40) |
| pm_local | 61.6 deg (ff_m40) | 1.33 deg (tt_27, common mode) | 5.17 deg (ff_m40) |
| pm_cm | 58.5 deg (ss_m40) | -75.6 deg (ff_m40) | -70.6 deg (ff_125) |
| noise | 19.34 nV/rtHz (ff_125) | 18.5 nV/rtHz (ff_125) | 18.56 nV/rtHz (ss_125) |
| hd3_18db | -32.35 dBc (ff_125) | -43.2 dBc (ff_125) | -29.8 dBc (ff_125) |
| hd3 | 2, 6 and 10 dB clip at 180 to 295 mVpp | -43.2 dBc | -27.6 dBc (ff_125, 2 dB), every code at 300 mVpp |
| supply_current | 159.6 uA (ff_125) | 146 uA (ff_125) | 145.7 uA (ff_125), met |
| offset, 2 dB | not measured | 34 mV (ss_m40) | 32.3 mV (tt_27, mean plus 3 sigma of 40 samples) |

The partition did what it is for: every code reaches 300 mVpp, and gain_error and supply_current are met. The rs_step fault was caught by gain_error (-4.26 dB at ss_m40).

Both common-mode loops failed, and the model and the stb bench agree on it. The code steps of the op bench left the output common mode by 280 to 484 mV at every corner, against 50 mV, so the stage oscillates in common mode. In common mode no current flows in RS, so S is a high-impedance node and the local loop has two poles close together at S and D. Each RS branch and its switch load S in common mode, and with five branches and a 132 um switch the common-mode margin fell from 78 deg (the same tool with the reference partition) to 1.4 deg in the model at tt_27. The CMFB loop then showed a resonance near 30 to 50 MHz through M3's gate-drain capacitance. One-off model runs on that point, none kept:

| Change | Least differential, common, CMFB margin (deg) |
|---|---|
| as sized | 70.1, 1.4, -75.1 |
| without the RS branches of 2 to 14 dB and without the 18 dB switch | 76.3, 62.4, -18.5 (tt_27 only) |
| 10 to 30 um MIM from the 18 dB branch midpoints or from S to VSS | down to 60.4, -29.7, -400 |
| capacitance from D to VSS | common and CMFB worse |
| bias line decoupling (BP, BN, CMG) | no better |
| switch share 0.10, 270 fF on each output | 69.1, 24.4, 59.9, with the output pole lowered |
| MI1 at L = 0.5 um, switch share 0.15, MI2 drop 0.13 V | 72.6, 15.3, 25.9 at the base point; the grid's best point at these settings gave pm_cm -115 deg |

A scan of 384 points (the grid with switch share 0.05 and 0.10 and S at 0.95 and 1.05 V) admitted 6, and none had pm_cm above zero. The stage is therefore kept on the reference partition, which the same tool sizes with both loops at 54.9 deg and 50.5 deg predicted, until the search of the next step finds a stable point of the switched one. What it must search: the switch area against the share of RS it may take, the impedance of S in common mode (MI1's length, M1's current), and compensation of the common-mode loops that the differential path does not see.

## Attempt 2: reference partition with the new tool

The committed point keeps RS fixed (one branch shared by every code, no RS switch) and switches RL. The tool is the same, so the CS branches now have pfet switches with their wells on the branch and nfet keepers to S, the load switches are drawn in whole measured fingers, and S is set to 1.0 V. Figures: the sizing report, and the signoff run of the tree committed with this study in /work/main (eight cores, shared with a pytest run).

| Row | Predicted | Schematic |
|---|---|---|
| gain_error | -0.707 dB (ss_m40, 18/2) | -0.700 dB (ss_m40, 18/2), 0.5 mdB past |
| bandwidth | 36.7 MHz (ff_125, 18/18) | 36.6 MHz (ss_125, 18/18) |
| band_flatness | 0.301 dB (tt_27, 18/18) | 0.297 dB (tt_125, 18/18) |
| peaking | 1.24 dB (ss_m40, 10/18) | 1.002 dB (ss_m40, 10/2) |
| pm_local | 55.0 deg (ss_m40, common mode) | 65.2 deg (ss_m40), met |
| pm_cm | 50.5 deg (ff_m40) | 52.4 deg (ss_m40), met |
| noise | 19.5 nV/rtHz (ff_125) | 19.54 nV/rtHz (ss_125) |
| hd3_18db, hd3 | -48.5 dBc at 18 dB, -10.7 dBc at 2 dB (ff_125) | no value: the load stage at its 2 dB code cuts off |
| supply_current | 160 uA (ff_125) | 159.6 uA (ff_125) |
| offset | 6.89 mV (ss_m40) | 6.85 mV at tt_27, both codes |

The code steps hold the output common mode within 0.10 mV, and `mosaic-gain compare` found the model within tolerance at all 180 comparisons and at both offset codes (largest offset error -13.0% at 2 dB).

## Attempt 3: the search outside CI

`make search` screened the grid of [search] in designs/pga2.toml at commit febf5ca: RS 900, 1000 and 1200 Ohm, M1 at 22, 26, 30 and 34 uA, L 1.0 and 1.5 um and 150 and 200 um2 of gate, M2 at 12, 14 and 16 uA, 0.5 and 0.75 um and gm/ID 16 and 20, S at 0.9, 1.0 and 1.1 V and the MI2 drop at 0.15 and 0.2 V, on the reference partition, 3456 points on eight processes in about 24 minutes. The screening predicts the 2 and 18 dB codes against an 18 dB load at the seven locked corners, with CS at its starting value. The search then sized CS code by code for the ten best screened points and the front below, and chose the best of those twelve. Its report is build/search/pga2.md of that run (not kept).

Only 66 points were admitted. The first refusal of the others was M1's saturation margin (996), no operating point (768, mostly the CMFB tail at the cold slow corner), the gm-boost term at ff_125 (705), and the saturation margins of the CMFB pair and of MI1. Among the admitted points the least noise was 16.8 nV/rtHz (at 160.0 uA) and the widest bandwidth 53.3 MHz (at 174 uA, 19.2 nV/rtHz). No admitted point reaches the 15 nV/rtHz of the noise row.

Front of noise against the least bandwidth within 150 uA, from the model, worst corner:

| Point | RS (Ohm) | M1 (uA, um, um2) | M2 (uA, um) | MI2 drop (V) | Noise (nV/rtHz) | Bandwidth (MHz) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| F1 | 1000 | 26, 1.5, 200 | 14, 0.5 | 0.2 | 17.52 | 43.4 | 145.7 |
| F2 | 1000 | 26, 1.5, 200 | 14, 0.5 | 0.15 | 18.15 | 44.1 | 145.5 |

Only 15 admitted points draw 150 uA or less, and these two beat the other 13 on both figures. With CS sized, F1 and F2 still score -1.93 and -1.99, on peaking. The chosen point is the committed one with the MI2 drop raised from 0.15 to 0.2 V (score -0.378, the same as before to three places, and 0.7 nV/rtHz less noise in the model).

Both front points were run on the benches (`signoff sim signoff/pga2.toml` ac, noise, op and stb on the schematic, eight corners with fs_125, clones of febf5ca, not kept):

| Row | F1 | F2 |
|---|---|---|
| gain_error | +2.05 dB (fs_125) | +2.10 dB (fs_125) |
| bandwidth | 43.1 MHz (ss_125) | 43.8 MHz (ss_125) |
| band_flatness | +0.588 dB (fs_125) | +0.587 dB (fs_125) |
| peaking | 3.01 dB (ss_m40) | 3.05 dB (ss_m40) |
| noise | 17.73 nV/rtHz (fs_125) | 18.43 nV/rtHz (fs_125) |
| supply_current | 145.8 uA (ff_125), met | 145.6 uA (ff_125), met |
| pm_local | 63.3 deg (ss_m40), met | 63.1 deg (ss_m40), met |
| pm_cm | 63.5 deg (ff_m40), met | 63.3 deg (ff_m40), met |

At the seven locked corners F1's benches agree with the model: noise 17.56 nV/rtHz (ss_125) against 17.52 predicted, bandwidth 43.07 against 43.4 MHz and supply 145.8 against 145.7 uA. fs_125, which the sizing does not see, is now the worst corner for gain_error, flatness and noise. At fs_125 the nfet load switches lose their overdrive, as the crossing of the earlier sizing showed, and the codes read up to 2 dB high (the 2 dB code of F1 gives 4.02 dB there).

What the three attempts show: within 150 uA and with the gm-boost refusal in force, the model finds nothing below 17.5 nV/rtHz or above 44 MHz on this grid, against 15 nV/rtHz and 51 MHz. The levers outside the grid are the currents of the bias, the replica and the CMFB, the partition with RS switched (unstable in common mode, attempt 1), and load switches that keep their overdrive at fs_125.

