# PGA2 testbenches

The benches of PGA2 are ngspice decks in benches/pga2/ and the stb bench of the tool, which `signoff run signoff/pga2.toml` runs at the seven corners of the specification. The offset and psrr benches run with mismatch instead, 40 fixed-seed samples at tt_27, as signoff runs every row that names its samples. The whole stage is not laid out yet, so every row is judged on the schematic through its ROW/schematic item, and its layout part stays on the pending list.

Each bench places the stage as xdut and loads it with a second instance, xnext, whose inputs are the outputs of xdut, except the op, offset and psrr benches (below). Both stages are fed from ideal sources outside the stage.

| Source | Connection | Value |
|---|---|---|
| vdd | supply of xdut | the corner's supply |
| vnext | supply of xnext, so its current is not counted | the corner's supply |
| ibias | from the xdut supply into IBIAS, so idd_ua counts it | 5 uA |
| inext | from the xnext supply into its IBIAS | 5 uA |
| vinp, vinn | inputs of xdut, from the VCM pin of xdut | 0 V DC, AC as each bench needs |
| vin, einp, einn | in the noise, hd3, offset and psrr benches, one source vin drives INP and INN from VCM through two ideal halves of gain 0.5 and -0.5, so v(in) is the differential input | as each bench needs |
| vg2, vg1, vg0 | code of xdut | 0 or the supply |
| vn2, vn1, vn0 | code of xnext, apart from that of xdut | 0 or the supply |

Codes 0 to 4 give 2, 6, 10, 14 and 18 dB, and codes 5 to 7 give 18 dB as well. The decks set the codes with `alter` inside one ngspice run per corner. Every bench finds its operating points by source stepping alone (`.option noopiter gminsteps=0`). Direct Newton iteration has ended on points with the outputs outside the rails at ss_125, ff_m40 and ff_125, and once the resistors were edited gmin stepping ended on other wrong points (finding BR7 of the design review). At ff_m40 and 18 dB it left the load stage with the sources of its input pair at 92 mV and its outputs at 72 mV, so the stage's bandwidth read 34 MHz against 80 MHz and its CMFB margin 81 deg against 61 deg. At ss_m40 and 2 dB it put CMS at 1.87 V, above the supply. The body of the kit's res_xhigh_po turns negative above about 3.6 V across a short unit, so the solver can meet states that the circuit never reaches, and a nodeset on CMS did not keep it off them. Source stepping found the normal point in every case, on the ac bench at ff_m40 in 16% more time and on the stb bench at ff_m40 in about the same time (one-off runs, not kept). A singular step, which ngspice retries, is no failure. A step that stays singular ends in an error line, which is. The decks with xnext (ac, noise, hd3, hd3_max_gain and stb) reset the circuit before each code pair, so that each pair's operating point is solved from the deck's own state and not from the pair before: at ss_m40 the ac deck without the reset left the load stage at 6 dB with the centre of its RS at 1.3 kV after the 18/2 pair (one-off run of the ac deck at 18/0 and 18/6 on the stage with the CS array mended, not kept). The log then prints the circuit's title again after each `Reset re-loads circuit` line, and `mosaic-gain compare` counts such a title once.

## Resistor edit

ngspice turns the voltage-dependent body of res_xhigh_po into a behavioural element, so the body keeps its room value at every temperature (review finding CR1) and has no noise. Each bench therefore runs as a command that edits a copy of the corner's netlist first (`python3 -m mosaic_gain.bench DECK`, or the stb command). The edit reads the kit's models through the corner's header and changes every res_xhigh_po instance as follows.

| Part | Edit |
|---|---|
| body | l becomes 0.0592 + f (l - 0.0592) um, with f = 1 + tc1 (T - 25) + tc2 (T - 25)^2 from the kit's body model at the corner's temperature and sheet resistance (0.78 at 125 C and 1.17 at -40 C with 2 kOhm/sq). The heads keep their own coefficient. |
| capacitance to substrate | the kit draws it over l + 2.08 um, so the edit puts back the difference at each end as a plain capacitor to the substrate node, negative where the body grew (0.065 fF for a 5.73 x 0.55 um unit at 125 C, 4.1% of its own) |
| body noise (noise bench only) | a 4kT/R current across the body's inner nodes, from a shorted resistor of the edited body's value through a current-controlled source, so the heads are not counted twice |

The edit writes numbers, not the kit's parameter names, because a kit parameter that holds a random function draws again wherever it is named and would move every mismatch sample. It knows the six subcircuit names that Magic extracts for the layer (the generic one, whose body is at the instance's level, and the five fixed widths, whose body is one level down), fails on a resistor line it cannot read and when its count of edited bodies differs from the count of res_xhigh_po instances, and refuses a parallel count (m or mult) other than 1. The command then runs the deck on the copy in run/ and fails when an analysis ran at another temperature than the edit's.

## Benches

| Bench | Analysis | Prints | Row |
|---|---|---|---|
| ac | AC from 1 MHz to 3 GHz, 40 points a decade, every code of xdut against every code of xnext (25 pairs) | gain_db, gain_error_db, bw_mhz, band_flatness_db, peaking_db per pair | gain_error, bandwidth, band_flatness, peaking |
| stb | loop gain by Tian's method in a copy of the netlist, 1 kHz to 10 GHz, every code of xdut with xnext at code 0 (short form, 5 pairs); `make stb-full` runs all 25 pairs outside CI | pm_local_deg, pm_cm_deg, pm_differential_deg, pm_common_deg per pair | pm_local, pm_cm |
| noise | .noise at 4 MHz, 18 dB code, xnext at each of its five codes | vn_in_nv, vn_out_nv per pair; each source's input density and share of the power at 18/2 dB | noise |
| op | operating point at all eight codes, then a transient through the codes, no xnext | idd_ua, vsd_m1p_mv, vsd_m1n_mv, vsd_mi1p_mv, vsd_mi1n_mv, output_cm_mv, vcm_mv, v_sp_mv, v_sn_mv, rs_switch_ohm, cs_switch_od_mv, cs_keeper_od_mv per code; cm_held_mv, cm_glitch_mv | supply_current; cs_switch_overdrive and cs_keeper_overdrive of signoff/pga2.toml |
| hd3_max_gain | transient at 4 MHz, 18 dB code, load stage at 2 dB, an AC run and two transient runs with the input corrected, then `python3 -m mosaic_gain.hd3` on the waveforms | hd3_dbc, vout_pp_mv, hd2_dbc, load_vout_pp_mv, load_m2_least_ua | hd3_18db |
| hd3 | the same at codes 0 to 4 | the same per code | hd3 |
| offset | three operating points at the 18 dB code and three at 2 dB, one mismatch sample a run, no xnext | vos_18db_mv at 18 dB, vos_mv at 2 dB, dc_gain_db and output_offset_mv at both | offset (vos_mv only) |
| psrr | AC at 1 MHz from the input and from the xdut supply, codes 0 to 4, one mismatch sample a run, no xnext | psrr_db, supply_gain_db per code | psrr (stretch) |

### ac

The gain is the differential output over the differential input. gain_error_db is the gain at 4 MHz less the code's nominal gain. bw_mhz is the first frequency above 1 MHz where the gain falls 3 dB below its value at 1 MHz, band_flatness_db the gain at 12.33 MHz less the gain at 1 MHz, and peaking_db the highest gain from 1 MHz up less the gain at 1 MHz. The highest gain includes the 1 MHz point, so a difference below zero is interpolation and is printed as 0. All 25 pairs are printed and judged, so no xnext code is picked by a sweep (review finding SR1). The sweep starts at 1 MHz, the lowest frequency that any figure reads; the decade below it, which an earlier sweep held, fed no figure.

### stb

The bench is `python3 -m mosaic_gain.stb`, which signoff runs with the netlist of each corner. It copies the cell pga2 as pga2_stb and breaks three nets: the gates of M2 and M3 on each half (the DP and DN pins of XMIRROR), and the gate of the CMFB sense device MC1 (CMS). At each break a 0 V source and a current source sit in the bench. The M1-M2 loop is broken in both halves at once and driven once in differential and once in common mode, and pm_local_deg is the smaller of the two margins (review findings SR2 and DR7). The CMFB loop is broken at its sense point. Each loop has one run with voltage injection and one with current injection, and the loop gain is T = (i - v)/(1 + v - i) from the gate-side voltage v of the first run and the probe current i of the second (Tian's method). The phase margin is 180 deg plus the phase at the worst unity crossing. A loop with no crossing in the sweep, or not negative at 1 kHz, is refused. The operating point comes from source stepping, as in the decks. A 1e15 ohm shunt on every node, which an earlier version used against singular steps of gmin stepping, ended on outputs at 3.3 V at ss_m40 once the resistors were edited.

The command takes `--form short` or `--form full`, and signoff/pga2.toml passes its `stb_form` variable, "short". The full form runs every DUT code against every load-stage code, six AC runs a pair, and cost 3659 s of processor time over the seven corners in the CI signoff run of 35b9ff1 (8 cores), a third of all bench time. The short form holds the load stage at code 0. In that full-form run code 0 gave the least margin at 22 (pm_local) and 23 (pm_cm) of the 35 points of corner and DUT code, and elsewhere stood at most 0.10 deg (pm_local) and 0.02 deg (pm_cm) above the least of the five load codes; the least margin of each corner moved by at most 0.034 deg. This is the exception that the rules for the later benches in the design review notes allow, and the reason is written in mosaic_gain/stb.py. `make stb-full` runs the full form outside CI (`signoff sim signoff/pga2.toml stb --schematic -D stb_form=full`), which prints and judges all 25 pairs at the seven corners without signing off. The ac bench keeps all 25 pairs, because the load code moved bandwidth by up to 1.2 MHz and peaking by up to 0.10 dB in the same run and no one load code was worst for every ac figure.

### noise

The differential input comes from one source (vin) through two ideal VCVS of gain 0.5 and -0.5, so ngspice refers the output noise to the differential input. vn_in_nv is its density at 4 MHz in nV/rtHz. The bench runs with `--noise`, so the body of every res_xhigh_po in both stages carries its thermal noise.

With the load stage at code 0 (2 dB) the analysis keeps a summary at its one point (`noise v(outp, outn) vin lin 1 4e6 4e6 1`). ngspice then adds to the plot the output density of every device and of every generator inside it, about 10,000 vectors for the two stages, and the deck writes the plot as an ASCII raw file, noise_sources_4_0.raw (about 0.9 MB). With `--sources 4 0` the command reads that file and prints, after the log, a block headed "noise sources, code 4, load stage code 0" with one line per source, largest first: its density referred to the input in nV/rtHz and its share of the power in %, then the total. The lines hold no "=", so signoff reads no figure from them.

Each source is named as the sizing model names it. A transistor takes its instance name in pga2 (the devices of XPAIR and XMIRROR their own), a resistor string its element, with the heads of its units and the edit's body-noise resistors added in, and the decoder counts as one source. The load stage's sources carry the prefix X. Only a device's own total is added, never the generators inside it (.id, .1overf and the like of BSIM4, _thermal and _1overf of a resistor). The command fails when the file is missing or garbled, when a source lies outside both stages, and when the devices do not add up to onoise_spectrum within 1e-6 of the power. The summary costs no time that we could measure: the deck at tt_27 on one core took 15.5 to 17.2 s with it and 15.6 to 18.7 s without it (three runs each beside other work, not kept).

At tt_27 and 18/2 dB the model, without its layout estimates, splits the noise as the bench does. The bench figures are those of `signoff sim signoff/pga2.toml noise --schematic --corner tt_27` on the sizing of the point that `make search` wrote (MI2 drop 0.2 V), whose log tests/test_noise.py keeps.

| Group | Model (nV/rtHz) | Model share (%) | Bench (nV/rtHz) | Bench share (%) |
|---|---|---|---|---|
| M1 pair | 9.31 | 34.52 | 9.33 | 34.44 |
| MI2 degeneration | 6.43 | 16.45 | 6.44 | 16.42 |
| RS | 5.90 | 13.87 | 5.90 | 13.77 |
| M3 output copies | 4.68 | 8.73 | 4.69 | 8.72 |
| MI2 sinks | 4.64 | 8.58 | 4.73 | 8.86 |
| M2 mirror | 4.22 | 7.10 | 4.23 | 7.09 |
| MI1 sources | 3.92 | 6.11 | 3.92 | 6.07 |
| ML loads | 2.66 | 2.82 | 2.67 | 2.82 |
| RL | 2.12 | 1.80 | 2.12 | 1.78 |
| load stage | 0.16 | 0.01 | 0.16 | 0.01 |
| switches | 0.07 | 0.00 | 0.04 | 0.00 |
| bias and replica | 0.01 | 0.00 | 0.19 | 0.01 |
| CMFB | 0.00 | 0.00 | 0.00 | 0.00 |
| total | 15.85 | 100 | 15.90 | 100 |

The MI2 sinks differ most, the model's share 3% under the bench's. The bias lines reach the differential output on the bench only through the small imbalance of its two halves (M1N gives 6.606 and M1P 6.587 nV/rtHz), which the symmetric model cannot have, and they stay under 0.01% of the power. The model gives each open CS switch the noise of the tables' VGS = 0 row, although it sets its conductance to 1 pS a finger. At ff_125 MSC2 to MSC14 add 0.51 nV/rtHz each in the model (0.3% of the power), where the bench gives each of them under 0.001 nV/rtHz at tt_27.

### op

idd_ua is the current of the xdut supply, IBIAS included. The headroom of M1 is the source-drain voltage SP - DP (and SN - DN), that of MI1 is VDD - SP, both printed at every code (review finding DR1). The transient holds each code for 0.5 us, from 0 up to 7 and back to 0, with 1 ns edges. cm_held_mv is the largest move of the output common mode, less VCM, from its value before the first step, counted from 100 ns after each edge to the next edge. cm_glitch_mv is the same over the whole transient. `mosaic-gain check-codes` (`make check-codes`, a CI stage after signoff) reads the op logs of the signoff run and fails when cm_held_mv exceeds 50 mV at any corner (review finding DR9). Signoff can't hold this figure, because it is no row of the specification.

cs_switch_od_mv is the least VGS - VTH of the selected code's CS switches (XMSC<gain>P and N, the larger of a gate's two halves), and cs_keeper_od_mv the least of the keepers of every other code (XMSK<gain>P and N), each from the end of the device that gives the larger VGS, since ngspice gives vgs and vds from the netlist's source pin and vth from the end that acts as the source. The command writes their lines from the netlist at the marker `*@cs_switch_overdrive`, and fails before ngspice where a code lacks its switch or a keeper on each side, or an instance names another gain, appears twice or is short of four pins and a device.

v_sp_mv and v_sn_mv are the sources of M1 (S), where the selected RS switch sits, since no DC current flows in RS. rs_switch_ohm is 1/gds of the selected branch's switch: XMSR<gain> (nfet), plus XMSR<gain>Q (pfet) where the branch is a transmission gate; codes 5 to 7 take the 18 dB branch (review finding RV3). ngspice has no test for whether a device exists, and a probe of a missing one is an error, so the deck holds a marker line `*@rs_switch_gds` and the command replaces it with one `let` per branch, read from the pga2 subcircuit of the netlist copy. The command fails before ngspice when a branch of 2, 6, 10, 14 or 18 dB has no XMSR<gain>, when an XMSR line names another gain, appears twice or is short of four pins and a device. The probe names the kit's device inside each instance, `@m.xdut.xmsr2.msky130_fd_pr__nfet_01v8_lvt[gds]`.

Today's netlist has no RS switch, so the op bench fails under the command until the switched-RS netlist lands. A hand run at tt_27 on a copy of today's netlist with stand-in switches added (both ends on SCM, the middle of the fixed RS; nfets of 10/0.15 um at every branch, pfets of 20/0.35 um beside them at 2 and 6 dB, not kept) printed v_sp_mv = v_sn_mv = 1008 mV at every code, 493 Ohm for the two transmission gates and 401 kOhm for the nfet alone: with S near 1.0 V and its body at VSS, an nfet with its gate at 1.5 V is nearly off. The review's 0.66 to 0.80 V for S is not today's sizing.

### hd3_max_gain and hd3

Each pair of codes makes an AC run at 4 MHz and exactly two transient runs, so that the judged run reaches 300 mVpp as review finding SR3 asks. The first transient drives the input for 300 mVpp at the small-signal gain of the AC run. The fundamental is taken to bend as s a (1 - k a^2) with the input a and that gain s, the first run gives k, and the second run takes the input that solves the cubic for 300 mVpp (eight fixed-point steps from the proportional guess, which stands where the solution would pass the bend's peak). A small-signal gain more than 6 dB off the code's nominal one is refused, because at ss_m40 in the CI run of fafde4b the AC run after code 3 settled on another operating point and gave 0.13 at 18 dB. The first input then comes from the nominal gain and the second scales it in proportion. A run settles for 0.25 us from the operating point and reads the fundamental by a DFT, over one period of 4 MHz in the first run and over two in the second. The first run only sets the input, so it takes 5 ns steps and a 5 ns grid, and the judged run 2.5 ns. At tt_27 and 18 dB (one-off run on the netlist of 35b9ff1, not kept) the coarse run read the fundamental 0.12% below the fine one (295.20 against 295.56 mVpp) in 10.6 s against 18.1 s, and the judged run of the new scheme landed at 300.30 mVpp, with HD3 -35.01 dBc against -35.02 dBc from three runs. The judged run held four periods until the CI budget called for less. Cut to its first two periods, every judged waveform of the CI signoff run of 35b9ff1 (hd3 and hd3_max_gain, seven corners) gave HD3 within 0.04 dB of the four-period figure, and within 0.001 dB at the codes that reach 300 mVpp, and its fundamental within 0.08%. The HD3 reader now needs two whole periods, where it needed four. The deck writes the judged run's differential output (`wrdata`, hd3_CODE_LOAD.txt) and prints ngspice's own `fourier` of it to the log.

With `--hd3-codes` and `--loads` the command, after ngspice, reads each waveform (mosaic_gain/hd3.py), takes the DFT over the whole periods from its first sample, and prints hd3_dbc, the fundamental reached as vout_pp_mv, and hd2_dbc per pair. A waveform that is missing or garbled, or whose fundamental lies outside 300 mVpp +-1% (297 to 303 mVpp), fails the run after every pair has been printed, so a code that cannot reach 300 mVpp voids its run and the figures of the other codes stay in command.log. The amplitude comes from a fixed count of runs, so no measure is expected to fail and neither bench lists any under may_fail. hd3_max_gain carries only the 18 dB code, so a clipping code cannot void hd3_18db (review finding DR10).

The load stage sits at its 2 dB code in both benches. With RS switched it is least driven there: it carries 75 mV/RS(2 dB), about 1.26 times the DUT's 18 dB signal current, and at a higher code it clips (Linearity, and review finding RV6). The deck saves the outputs of both stages and the drain currents of the load stage's M2 (`@m.xnext.xmirror.xm2p.msky130_fd_pr__nfet_01v8_lvt[id]` and its XM2N twin) and writes, beside the judged waveform, the load stage's differential output on the same grid (next_CODE_LOAD.txt) and each current at the simulator's own time points (m2p_ and m2n_CODE_LOAD.txt), so that the grid does not smooth the least current. The command prints load_vout_pp_mv, the fundamental of the load stage's output over the judged whole periods, load_m2_least_ua, the least of both currents over the same span, and load_m2_mean_ua, the mean current of that device over the span. A run fails where the least current is at or below a hundredth of the mean, and where a load record is missing, garbled, cut short of the judged span or off the judged grid. No row names either figure.

With the fixed RS of the reference partition the load stage at 2 dB clips at every DUT code. At tt_27 (`signoff sim signoff/pga2.toml hd3 --corner tt_27 --schematic`, not kept) its output reached 130 to 166 mVpp against about 378 mVpp unclipped, and its least M2 current was 0.04 to 0.34 nA. A cut-off nfet with its drain above its source still carries that much leakage, so a test at zero never fires, and the bench takes a hundredth of the mean current as zero instead. With RS switched (run RUN3 of the design review notes) the load stage still reached only 248 to 293 mVpp with its M2 at 0.1 nA or less, while its common-mode loops were unstable.

Before the switched-RS plan the load stage sat at its 10 dB code. The hd3_max_gain bench was run once with all five load codes at every corner on the schematic (sizing of commit dedfb8b, not kept), and HD3 moved by at most 0.03 dB with the load code. On today's netlist at tt_27, 18 dB, the 2 dB load gives -35.03 dBc and a hand run of the same deck with the 10 dB load -35.04 dBc (not kept); the load stage clips at both.

The grid was chosen from one-off runs (not kept). At tt_27 and 18 dB a run with 3 us of settling, eight periods and a 0.5 ns grid gave -35.798 dBc, and 0.5 us, four periods and 2 ns gave -35.807 dBc. The hd3 bench with 0.5 us and 2 ns (signoff in `.ci/run` on a clean clone of commit 53878a0) and the same deck with the bench's 0.25 us and 2.5 ns, run at every corner, agreed within 0.01 dB at 14 and 18 dB and within 0.16 dB at the clipping codes, and the shorter runs cost about a quarter less. In the run of commit 7b787a7 below, ngspice's own fourier of the judged waveform, which reads the last period only, agreed with our DFT within 0.02 dB at 14 and 18 dB at every corner (-35.809 against -35.792 dBc at tt_27, 18 dB) and within 0.25 dB at the clipping codes.

### offset

The bench finds the differential output at zero input, the DC gain from a 1 mV step, and the input offset as the output over the gain. A third operating point with the input at minus that offset corrects the estimate by one Newton step. The figure is the input-referred offset as a source in series with INP, dc_gain_db the DC gain of that sample and output_offset_mv its output offset. The bench measures at 18 dB and at 2 dB, the code with the largest RS, which bound the row (review finding RV2), and prints each code's figures under a line `code N`. Signoff runs the bench once for each of 40 seeds with the kit's mismatch on and holds the mean plus and minus 3 sigma (sample sigma) to the row.

Signoff judges one value of a figure a sample under a statistic. A throwaway configuration with a command bench printing vos_mv twice a sample (4 samples, 3sigma, not kept) was refused: "vos_mv was printed 2 times, and a statistic needs one value a sample", and every run gave no value. It neither pools the values nor takes them by position. Without a statistic, every value of every sample is judged. The bench therefore prints vos_mv once, at 2 dB, and the 18 dB code's offset as vos_18db_mv, which no row names and signoff does not judge. The 2 dB code bounds the row in expectation, since the current-mismatch part only adds to M1's at the larger RS, but 40 samples of the 18 dB code could still spread wider. `mosaic-gain compare` holds each code's mean plus and minus 3 sigma against the row and prints the codes and corners that miss. While the row is on signoff/pending the misses are listed and do not fail.

`mosaic-gain compare` holds the model's 3 sigma at 18 dB against vos_18db_mv and at 2 dB against vos_mv, at each corner where signoff ran the samples, with a tolerance of 30% of the bench's figure (review finding DR4).

With today's fixed RS both codes give the same offset. At tt_27 (`signoff sim signoff/pga2.toml offset --corner tt_27 --schematic`, not kept) vos_mv ran from -7.52 to +8.48 mV at 3 sigma (mean +0.48, sigma 2.67 mV) and vos_18db_mv had the same sigma, 2.67 mV.

### psrr

At each code the bench runs AC at 1 MHz once from vin and once from the xdut supply, and psrr_db is the differential gain over the supply-to-differential-output gain. Without mismatch the two halves cancel, which is why the stretch row asks for the worst of 40 samples.

### No load stage in op, offset and psrr

The op, offset and psrr benches run without xnext. The outputs would drive only the gates of the next stage, which draw no current at DC and little at 1 MHz, while the load stage costs 60% of each run: an offset sample took 17.0 s with it and 7.0 s without, a psrr sample 36.3 and 14.3 s (tt_27, one core, decks of the CI signoff run of 35b9ff1, not kept). We held both forms against each other at tt_27 on the nominal models with a fixed imbalance, M1P 2% and M2P 1% wider in a copy of the edited netlist (one-off runs, not kept): the offset was -1.0576 mV at both codes with and without the load stage, equal to 0.01 uV, and psrr_db differed by at most 0.034 dB at any code (79.724 against 79.755 dB at 2 dB, 76.829 against 76.839 dB at 18 dB). The operating points of the op bench do not see the load stage either. Its code steps do, since the load stage's input slows the output edges. On the decks of the same run at ff_125 and ss_125 (one-off runs, not kept) cm_held_mv was 0.044 against 0.046 mV and 0.096 against 0.100 mV without and with the load stage, and cm_glitch_mv 139.2 against 133.5 mV and 93.6 against 93.3 mV, so the bench without it reads the glitch a little high and the held figure the same. The run at ff_125 took 75 s without the load stage and 162 s with it (one core each, same machine and hour). Without xnext the kit's mismatch draws fall on other devices, so each seed gives another sample than before, and the row's figures of runs before this change are not comparable sample by sample.

## Results on the schematic

`signoff run signoff/pga2.toml` in `.ci/run` on a clean clone of commit 60f89d8, held to two cores, all seven corners, with the resistors edited. The column before lists the run of commit 7b787a7, the last before the edit.

| Row | Limit | Worst | Corner | Codes (DUT/load, dB) | Before the edit | Verdict |
|---|---|---|---|---|---|---|
| gain_error | -0.7 to +0.7 dB | +0.72 dB | ss_125 | 6/18 | +1.17 dB, ss_125 | misses |
| bandwidth | at least 51 MHz | 54.2 MHz | ff_125 | 18/18 | 55.2 MHz, ss_125 | meets |
| band_flatness | -0.25 to +0.25 dB | +0.33 dB | ss_125 | 18/18 | +0.42 dB, ss_125 | misses |
| peaking | at most 1 dB | 3.08 dB | ss_m40 | 10/10 | 2.43 dB, ss_m40 | misses |
| pm_local | at least 45 deg | 67.0 deg (differential) | ss_m40 | 10/6 | 70.2 deg, ss_m40 | meets |
| pm_cm | at least 45 deg | 59.0 deg | ss_m40 | 18/10 | 58.9 deg, ss_m40 | meets |
| noise | at most 15 nV/rtHz | 18.87 nV/rtHz | ff_125 | 18/10 | 16.08 nV/rtHz, ff_125 | misses |
| supply_current | at most 150 uA | 145.1 uA | ff_125 | 14 | 144.3 uA, ff_125 | meets |
| hd3_18db | at most -50 dBc | -28.43 dBc | ff_125 | 18/10 | -32.21 dBc, ff_125 | misses |
| hd3 | at most -50 dBc | no value: 2 to 14 dB miss 300 mVpp | every corner | all/10 | the same | misses |
| offset | -5 to +5 mV, mean +- 3 sigma | +8.06 mV (mean +0.14, sigma 2.64) | tt_27, 40 samples | 18/18 | +8.07 mV | misses |
| psrr (stretch) | at least 40 dB | 59.4 dB | tt_27, sample 5 | 18/18 | 59.4 dB | meets |

The edit moves the rows as the faults it corrects predict. The noise bench now counts the body noise of every resistor, and its input noise rose by 17% at ff_125 and by 19% at tt_27 (15.28 against 12.84 nV/rtHz at 18 dB). At 125 C the resistors are 0.78 of their room value, so the signal current at 300 mVpp is larger and HD3 at 18 dB worse by 3.8 dB at ff_125. At -40 C they are 1.17 of it, and peaking at ss_m40 rose from 2.43 to 3.08 dB. Gain error is a ratio of resistors and moved through the terms in which the devices' gm meets a changed RS. The 6 dB code now sits 0.10 to 0.72 dB high and the other codes within -0.52 and +0.34 dB. The offset samples draw the same mismatch as before (finding BR6) and moved by about 0.01 mV at 3 sigma.

HD3 of the hd3 bench by code, worst over the corners as the command printed it, beside the clipping bound of the sizing model at the same corner (review finding DR10):

| Code | Worst HD3 (dBc) | Corner | Fundamental reached (mVpp) | Reached over the corners (mVpp) | Model bound (dBc) |
|---|---|---|---|---|---|
| 2 dB | -9.02 | tt_125 | 157.2 | 140 to 177 | -10.3 |
| 6 dB | -11.94 | ff_125 | 204.0 | 204 to 249 | -11.8 |
| 10 dB | -15.62 | ff_125 | 229.9 | 230 to 278 | -16.9 |
| 14 dB | -17.30 | ff_125 | 275.3 | 275 to 299 | -28.2 |
| 18 dB | -28.43 | ff_125 | 299.5 | 299 to 300 | -42.3 |

The model bounds are those of the sizing, which still takes the resistors at their room value. The 2, 6 and 10 dB codes clip below 300 mVpp at every corner, and the 14 dB code reaches the window at tt_27, tt_m40 and ss_m40 only. The 18 dB code reaches 300 mVpp everywhere and misses its row by 12 to 22 dB. Before the edit, one-off runs at tt_27 and 18 dB (not kept) gave -47.5 dBc from the static transfer curve and -41.0 dBc from the transient without the load stage, against -35.8 dBc with it (finding BR5 of the design review). The load stage is driven with 300 mVpp at every code, which it cannot pass without clipping, and its input current then bends the DUT's output. The distortion is therefore partly dynamic and partly the load stage's, and neither part is in the model yet.

Peaking comes from the input of the next stage. In a one-off run without xnext before the edit (not kept) the stage showed none at tt_27. Each row that misses is on the pending list with its worst figure.

| Corner | Held (mV) | Glitch (mV) | Least VSD of M1 (mV) | Least VSD of MI1 (mV) |
|---|---|---|---|---|
| tt_27 | 0.08 | 185.0 | 483 | 460 |
| tt_m40 | 0.07 | 178.5 | 542 | 368 |
| tt_125 | 0.06 | 196.5 | 400 | 585 |
| ss_m40 | 0.06 | 139.5 | 599 | 291 |
| ss_125 | 0.06 | 169.5 | 439 | 524 |
| ff_m40 | 0.10 | 215.8 | 478 | 453 |
| ff_125 | 0.05 | 229.2 | 358 | 648 |

The output common mode holds within 0.10 mV once 100 ns have passed after a code step. The edges put glitches of up to 229 mV on it (finding BR1 of the design review), and it sits 56 to 94 mV above VCM at every corner (BR2). The headroom of MI1 at ss_m40 fell from 365 to 291 mV and that of M1 at ff_125 from 440 to 358 mV, at the two corners where the edit moved the resistors most. The sizing, which still takes the resistors at their room value, does not see either (review finding CR1).

## The model against the benches

`mosaic-gain compare` (`make prediction`, a CI stage after signoff) holds the sizing model's gain at 4 MHz, bandwidth and noise against the ac and noise logs at tt_27, ss_m40 and ff_125, at every pair, and its local-loop phase margin against the stb log at the five pairs of its short form, every DUT code with the load stage at code 0 (at the five pairs where the DUT and the load stage shared a code before the short form). The tolerances are 0.2 dB, 10%, 10% and 5 deg, and a case outside them is listed without failing CI. The model now stamps each device's whole capacitance matrix, applies the resistors' temperature coefficient and measures its loops at the stb bench's probes (findings RR3 and MS1 to MS3 of the design review). On the signoff run of commit b1358ad's tree its gain agrees within 0.024 dB, its bandwidth within 1.3% and its noise within 0.4% at every pair, where 100 of 165 comparisons missed before, and its local-loop margin is 0.1 to 6.9 deg above the bench's, outside 5 deg at 4 of 15 points. The table is "PGA2 model against the benches", generated from that run. The figures in the tables above are those of RUN1 and of the sizing before this change. The sizing chosen since misses bandwidth (38.9 MHz at ff_125) and supply_current (159.6 uA) on the schematic, and signoff/pending gives every row's figure from the same run.

## Tests of the benches

| Test | What it holds |
|---|---|
| tests/test_benches.py | Each deck run by ngspice on a stand-in pga2 of ideal elements with a known second-order response, noise resistors, a code-dependent supply current and known common-mode steps and glitches. Every printed figure agrees with its closed-form value (bandwidth within 0.5%, gains within 0.002 dB), and a stand-in without the pin or the cell fails the run. The stand-in's RS switches are level-1 devices, transmission gates at 2 and 6 dB and nfets alone elsewhere, and rs_switch_ohm agrees with kp W/L (VGS - VT) at every code within 0.01%. Its CS switches and keepers are BSIM4 devices without body effect or DIBL (level 1 gives no vth), each at its own overdrive, with a pfet half on one switch and one keeper and one keeper whose drain sits below its source: cs_switch_od_mv and cs_keeper_od_mv agree with the overdrive that the gate sources set within 1 mV at every code, which picks the least in both orders, the larger half of a gate and the VGS from the drain. The noise deck's sources on the stand-in: each input resistor's 4kTR at the input and the filter resistor's behind the 18 dB gain within 1%, and every other element of both stand-ins under 1e-6 of the power. |
| tests/test_stb.py | The break editor, the phase-margin reader just above and below 45 deg, the worst of several crossings in both orders, refused loop data, Tian's formula in ngspice on a two-half loop of ideal transconductors against its hand loop gain (within 2% and 1 deg), the short form's five pairs with the load stage at code 0, and a missing, unknown or garbled form, which fails. |
| tests/test_codesteps.py | The op log reader and the 50 mV limit just inside and just past it, with garbled, missing and wrong-corner logs. |
| tests/test_prediction.py | The bench log readers (the stb log with its corner taken from ngspice's log beside it), the tolerances on both sides, the printed cells, and the model's gain, bandwidth and noise at 18/18 dB and local-loop margin at 18/2 dB against tt_27 logs of the signoff run of the recorded sizing. The stb logs hold the short form's five pairs, cut from that run's full form, and a full-form log is refused. |
| tests/test_noise.py | The raw-file reader on a written file of five sources, and cut, garbled, doubled or missing files, which fail. The source names of devices, resistor units and heads, body-noise resistors, the decoder and the load stage, and a source outside both stages, which fails. Devices that add up to onoise_spectrum and devices that do not. The printed block read back, largest first from either order, and blocks that are missing, printed twice, garbled, negative, short, repeated or without their total, which fail, with the total against the sources just inside and just past 0.1% of the power. The report's groups and its table against the predicted figure. The model's sources at tt_27 and 18/2 dB, named after every biased device and resistor of both stages and adding up to the total, and the shares of the M1 pair, MI2, its degeneration and RS within 10% of the bench's and in the bench's order, from the tt_27 log of the signoff run of the recorded sizing. The same comparison catches the M1 pair doubled, RS 12% or 40% larger and MI2 swapped with its resistor, and passes RS 8% larger. |
| tests/test_gain_hand.py | The model's gain at 10 dB and tt_27 against RL/(RS + 1/(gm1 gm2 rD)) from the model's own device figures, within 2%. |
| tests/test_benches.py (HD3, offset, psrr) | The stand-in with a cubic gain, an input offset and a supply coupling. The hd3 decks reach 300 mVpp within 1% in their two runs from gains 0.7 dB off, a small-signal gain 6.1 dB off the nominal is refused and 5.9 dB taken, in both senses, HD3 agrees with the cubic's closed form within 0.5 dB and with ngspice's fourier of the same waveform within 0.2 dB, and a stand-in that cannot reach 300 mVpp fails the HD3 reader. The stand-in's XMIRROR holds two level-1 nfets in triode, whose drains follow the stage's input, under the kit's device name: the load stage's output agrees with the 2 dB gain within 0.1%, the least M2 current with its closed form within 1%, and the bench fails with the current just below zero (-2.0 uA) and passes just above it (+2.5 uA). vos_18db_mv and vos_mv agree with the offset at both codes and vos_mv is printed once; psrr_db and supply_gain_db agree with their closed forms. |
| tests/test_resistors.py | One 1.41 x 10 um unit through the edit against the kit's formula within 0.5% at -40, 27 and 125 C (11.566 kOhm at 125 C), which fails if ngspice or the kit ever apply the body's coefficient as well; the same unit unedited at its room value, which shows the fault; .noise of the unit, fixed-width and generic, equal to sqrt(4kTR) within 1% at -40 and 125 C with R from the same run; a 5.73 x 0.55 um unit keeping the kit's capacitance within 0.5% at -40 and 125 C (the edit without its capacitors misses by 3.2 and 4.1%); the coefficient at high and low sheet resistance; two units with mismatch whose draws the edit leaves equal; unknown, garbled and parallel resistor lines and a changed kit, which fail. |
| tests/test_bench.py | The bench command around the stand-in with a kit header: the deck runs on the edited copy and prints the same figures, --noise adds the body noise, --sources prints the noise block that adds up to vn_in_nv and fails for a pair that the deck did not summarize, the HD3 reader judges the waveforms, the op deck gets one switch line per branch with the pfet only where it exists and the CS switches and keepers of every code (a switch across the plates is read too), and a code without its CS switch or a keeper on each side, a pfet half without its nfet, a branch without its switch, an unknown gain, a twice-named or short switch line, a missing or doubled pga2 and a doubled marker fail, signoff's start-up file is used where it gives one, and a missing or garbled setting, an unknown resistor, an analysis at another temperature, a missing deck and a deck without a title fail. |
| tests/test_hd3.py | The HD3 reader on built tones: HD3 at -40, -50 and -75 dBc within 0.5 dB, the fundamental as peak to peak, the window just inside and just past 1% on both sides, and missing, garbled, uneven, off-grid or short waveforms, which fail. The load stage: its output, least and mean M2 current, the least at 1.02 and 0.98 of the cut-off (a hundredth of the mean), at 0 and below, the lesser of XM2P and XM2N in both orders, a dip before the judged span left out, and missing, garbled, cut, falling or off-grid records, which fail. |
| tests/test_offset.py | The sample reader by code (vos_mv at 2 dB, vos_18db_mv at 18 dB) and its statistics (sample sigma, the side of mean +- 3 sigma further from zero), the 30% tolerance just inside and past on both sides, the largest error in both orders, missing, extra, garbled and wrong-corner samples, which fail, the model's offset against the input pair alone, and the model against 40 committed samples at 18 dB (vos_18db_mv) from the signoff run of the reference partition's sizing. |

## Run time

Signoff runs the corners in parallel. In the two-core run of commit 7bb4e7e a run took, with both cores busy, about 32 s for ac, 6 s for noise, 58 s for op and 157 s for stb, which computes 150 operating points a corner. The hd3 bench took about 2.4 minutes a corner and hd3_max_gain 24 s. An offset sample took about 4 s and a psrr sample about 11 s. Against the run of commit 7b787a7 the benches cost 35% more in all, from source stepping, the resistor edit and the bench command, most of it in stb (+235 s), psrr (+208 s) and hd3 (+199 s). The CI budget on two cores is in "CI budget".

Before the short form, the stb bench ran every DUT code 0 to 4 against every load code 0 to 4 at each corner. On this machine (8 cores, shared with other work) it took 91 s at tt_27 alone, and 208 to 272 s a corner with all seven corners at once (`signoff sim signoff/pga2.toml stb --schematic`, 4.6 minutes in all, 14.6 minutes of processor time, slowest ss_m40), not kept. The offset bench now makes six operating points a sample instead of three. The hd3 bench at tt_27 took 149 s and hd3_max_gain 60 s, both with other runs beside them.
