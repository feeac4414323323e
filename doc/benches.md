# PGA2 testbenches

The benches of PGA2 are ngspice decks in benches/pga2/, and one command bench in the tool, which `signoff run signoff/pga2.toml` runs at the seven corners of the specification. The whole stage is not laid out yet, so every row is judged on the schematic through its ROW/schematic item, and its layout part stays on the pending list.

Each bench places the stage as xdut and loads it with a second instance, xnext, whose inputs are the outputs of xdut. Both stages are fed from ideal sources outside the stage.

| Source | Connection | Value |
|---|---|---|
| vdd | supply of xdut | the corner's supply |
| vnext | supply of xnext, so its current is not counted | the corner's supply |
| ibias | from the xdut supply into IBIAS, so idd_ua counts it | 5 uA |
| inext | from the xnext supply into its IBIAS | 5 uA |
| vinp, vinn | inputs of xdut, from the VCM pin of xdut | 0 V DC, AC as each bench needs |
| vg2, vg1, vg0 | code of xdut | 0 or the supply |
| vn2, vn1, vn0 | code of xnext, apart from that of xdut | 0 or the supply |

Codes 0 to 4 give 2, 6, 10, 14 and 18 dB, and codes 5 to 7 give 18 dB as well. The decks set the codes with `alter` inside one ngspice run per corner. Every deck starts the operating point from gmin stepping (`.option noopiter`), because direct Newton iteration has ended on points with the outputs outside the rails at ss_125, ff_m40 and ff_125.

## Benches

| Bench | Analysis | Prints | Row |
|---|---|---|---|
| ac | AC from 100 kHz to 3 GHz, 40 points a decade, every code of xdut against every code of xnext (25 pairs) | gain_db, gain_error_db, bw_mhz, band_flatness_db, peaking_db per pair | gain_error, bandwidth, band_flatness, peaking |
| stb | loop gain by Tian's method in a copy of the netlist, 1 kHz to 10 GHz, the same 25 pairs | pm_local_deg, pm_cm_deg, pm_differential_deg, pm_common_deg per pair | pm_local, pm_cm |
| noise | .noise at 4 MHz, 18 dB code, xnext at each of its five codes | vn_in_nv, vn_out_nv per pair | noise |
| op | operating point at all eight codes, then a transient through the codes | idd_ua, vsd_m1p_mv, vsd_m1n_mv, vsd_mi1p_mv, vsd_mi1n_mv, output_cm_mv, vcm_mv per code; cm_held_mv, cm_glitch_mv | supply_current |

### ac

The gain is the differential output over the differential input. gain_error_db is the gain at 4 MHz less the code's nominal gain. bw_mhz is the first frequency above 1 MHz where the gain falls 3 dB below its value at 1 MHz, band_flatness_db the gain at 12.33 MHz less the gain at 1 MHz, and peaking_db the highest gain from 1 MHz up less the gain at 1 MHz. The highest gain includes the 1 MHz point, so a difference below zero is interpolation and is printed as 0. All 25 pairs are printed and judged, so no xnext code is picked by a sweep (review finding SR1).

### stb

The bench is `python3 -m mosaic_gain.stb`, which signoff runs with the netlist of each corner. It copies the cell pga2 as pga2_stb and breaks three nets: the gates of M2 and M3 on each half (the DP and DN pins of XMIRROR), and the gate of the CMFB sense device MC1 (CMS). At each break a 0 V source and a current source sit in the bench. The M1-M2 loop is broken in both halves at once and driven once in differential and once in common mode, and pm_local_deg is the smaller of the two margins (review findings SR2 and DR7). The CMFB loop is broken at its sense point. Each loop has one run with voltage injection and one with current injection, and the loop gain is T = (i - v)/(1 + v - i) from the gate-side voltage v of the first run and the probe current i of the second (Tian's method). The phase margin is 180 deg plus the phase at the worst unity crossing. A loop with no crossing in the sweep, or not negative at 1 kHz, is refused. The operating point uses `.option rshunt=1e15` as well, because gmin stepping otherwise reports a singular matrix in the load strings of xnext at some pairs, which our runner takes for a failed run. The shunt moves the margins by less than 0.1 deg where both settings run.

### noise

The differential input comes from one source (vin) through two ideal VCVS of gain 0.5 and -0.5, so ngspice refers the output noise to the differential input. vn_in_nv is its density at 4 MHz in nV/rtHz.

### op

idd_ua is the current of the xdut supply, IBIAS included. The headroom of M1 is the source-drain voltage SP - DP (and SN - DN), that of MI1 is VDD - SP, both printed at every code (review finding DR1). The transient holds each code for 0.5 us, from 0 up to 7 and back to 0, with 1 ns edges. cm_held_mv is the largest move of the output common mode, less VCM, from its value before the first step, counted from 100 ns after each edge to the next edge. cm_glitch_mv is the same over the whole transient. `mosaic-gain check-codes` (`make check-codes`, a CI stage after signoff) reads the op logs of the signoff run and fails when cm_held_mv exceeds 50 mV at any corner (review finding DR9). Signoff can't hold this figure, because it is no row of the specification.

## Results on the schematic

`signoff run signoff/pga2.toml` in `.ci/run` on a clean clone of commit b136970, all seven corners:

| Row | Limit | Worst | Corner | Codes (DUT/load, dB) | Verdict |
|---|---|---|---|---|---|
| gain_error | -0.7 to +0.7 dB | +1.17 dB | ss_125 | 6/18 | misses |
| bandwidth | at least 51 MHz | 55.2 MHz | ss_125 | 18/18 | meets |
| band_flatness | -0.25 to +0.25 dB | +0.42 dB | ss_125 | 18/18 | misses |
| peaking | at most 1 dB | 2.43 dB | ss_m40 | 10/10 | misses |
| pm_local | at least 45 deg | 70.2 deg (differential) | ss_m40 | 10/6 | meets |
| pm_cm | at least 45 deg | 58.9 deg | ss_m40 | 18/10 | meets |
| noise | at most 15 nV/rtHz | 16.08 nV/rtHz | ff_125 | 18 | misses |
| supply_current | at most 150 uA | 144.3 uA | ff_125 | all | meets |

The 6 dB code sits 0.37 to 1.17 dB high at every corner, and the other codes stay within -0.28 and +0.41 dB. Peaking comes from the input of the next stage. In a one-off run without xnext (not kept) the stage showed none at tt_27. Each row that misses is on the pending list with its worst figure.

| Corner | Held (mV) | Glitch (mV) | Least VSD of M1 (mV) | Least VSD of MI1 (mV) |
|---|---|---|---|---|
| tt_27 | 0.10 | 185.0 | 486 | 458 |
| tt_m40 | 0.07 | 190.8 | 474 | 435 |
| tt_125 | 0.11 | 183.4 | 499 | 488 |
| ss_m40 | 0.04 | 159.0 | 523 | 365 |
| ss_125 | 0.08 | 155.8 | 555 | 411 |
| ff_m40 | 0.09 | 227.8 | 419 | 511 |
| ff_125 | 0.05 | 219.1 | 440 | 568 |

The output common mode holds within 0.11 mV once 100 ns have passed after a code step. The edges put glitches of up to 228 mV on it (finding BR1 of the design review), and it sits 59 to 88 mV above VCM at every corner (BR2).

## The model against the benches

`mosaic-gain compare` (`make prediction`, a CI stage after signoff) holds the sizing model's gain at 4 MHz, bandwidth and noise against the ac and noise logs at tt_27, ss_m40 and ff_125, at every pair. The tolerances are 0.2 dB, 10% and 10%, and a case outside them is listed without failing CI. The gain agrees within 0.04 dB, but the model's bandwidth is 22 to 50% low at every pair and its noise 17 to 20% high, so 90 of 165 comparisons miss. The table is "PGA2 model against the benches", generated from the same run.

## Tests of the benches

| Test | What it holds |
|---|---|
| tests/test_benches.py | Each deck run by ngspice on a stand-in pga2 of ideal elements with a known second-order response, noise resistors, a code-dependent supply current and known common-mode steps and glitches. Every printed figure agrees with its closed-form value (bandwidth within 0.5%, gains within 0.002 dB), and a stand-in without the pin or the cell fails the run. |
| tests/test_stb.py | The break editor, the phase-margin reader just above and below 45 deg, the worst of several crossings in both orders, refused loop data, and Tian's formula in ngspice on a two-half loop of ideal transconductors against its hand loop gain (within 2% and 1 deg). |
| tests/test_codesteps.py | The op log reader and the 50 mV limit just inside and just past it, with garbled, missing and wrong-corner logs. |
| tests/test_prediction.py | The bench log reader, the tolerances on both sides, and the model against a committed tt_27 log (bandwidth and noise are listed misses). |
| tests/test_gain_hand.py | The model's gain at 10 dB and tt_27 against RL/(RS + 1/(gm1 gm2 rD)) from the model's own device figures, within 2%. |

## Run time

Signoff runs the corners in parallel. On one core an ac run takes about 10 s, a noise run 2 s, an op run 21 s and an stb run 55 to 70 s, because ngspice finds 150 operating points for it. The CI budget on two cores is in "CI time budget".
