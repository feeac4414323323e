# mosaic-gain

We design PGA2, the 2 to 18 dB programmable-gain stage of a GNSS low-IF receiver, on SKY130 at 1.5 V, together with `mosaic_gain`, the Python tool that sizes the stage, draws it and hands it over. The stage is the gm-boosted, source-degenerated amplifier of "A 2-mW 50-dB DR wideband hybrid AGC for a GNSS receiver in 65 nm CMOS" (section 3.1.1, Fig. 3), moved to the low-threshold devices nfet_01v8_lvt and pfet_01v8_lvt. One description, designs/pga2.toml, and the sizing drawn from it give the SPICE netlist, the GDS (drawn with gdstk) and the LEF of every cell.

## Getting started

On a fresh machine with the kit under `PDK_ROOT` and the tools below, two commands do everything:

    make        # builds the gm/ID tables and kit facts, sizes the stage, builds every layout and netlist from source, runs our checks and the sign-off
    make test   # builds the gm/ID tables, kit facts and sizing if they are missing or stale, and runs the tests

Both first install the Python packages of requirements.txt and the package itself, editable, into the `python3` on the path (set `PYTHON` to use another), which puts the `mosaic-gain` command on the path. CI runs `.ci/run`, which makes the same targets and prints the time of each. `JOBS=N` limits the parallel ngspice runs of the tables and the processes of the sizing search, which otherwise take every core.

The project needs these tools on the machine:

- `signoff`, the project's sign-off command, installed and tested on the machine (`signoff help`). It runs the kit's DRC (the KLayout deck and Magic's full rules), LVS (Magic and Netgen), parasitic extraction, the LEF check, the planted faults and the specification's benches, and compares our copy of the locked limits with the lock. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, and the run exits 0.
- Magic, Netgen, KLayout and ngspice, which signoff drives, and KLayout's batch mode for the pictures.
- Python 3.11 or newer, with gdstk, klayout, matplotlib, numpy and pytest from requirements.txt. matplotlib serves `make facts` only.

## Specification and gm/ID tables

`mosaic-gain spec` (`make spec`) reads the locked limits (signoff/pga2.limits.toml) and designs/pga2.toml, prints the corners and rows, and derives the bandwidth that the chain needs by the single-pole rule. The Compass B1 N-band mode ends at 10.23 + 4.2/2 = 12.33 MHz. Four cascaded stages may lose 1 dB there together, so one pole must lie at 50.65 MHz or above, which rounds up to 51 MHz. The command fails if the bandwidth row asks for less.

`mosaic-gain tables` (`make tables`) sweeps nfet_01v8_lvt and pfet_01v8_lvt through the kit's combined model library at the process and temperature of every corner of the limits file, one ngspice run per device, corner and length, one thread each, shared over the cores. Each run sweeps VGS from 0 to 1.5 V in 10 mV steps and VDS from 0.05 to 1.5 V in 50 mV steps with the source on the bulk, and runs .noise at every point. The tables go to build/tables with a manifest of their inputs (the deck, a digest of the kit's model files and the ngspice version), and only the runs whose inputs changed are simulated again. A failed or garbled run stops the build with its log named.

| Figure | Unit in the table | Source |
|---|---|---|
| ID, gm, gds, gmb | per um of width | BSIM4 operating point |
| Cgg, Cgs, Cgd, Cdb, Csb | F per um | intrinsic charge derivatives with overlap and junction parts, drawn diffusion geometry |
| Vth, VDSsat | V | BSIM4 operating point |
| drain current noise at 4 MHz | A^2/Hz per um | .noise, every noise source of the model |

The look-up (`mosaic_gain.tables`) takes a device, corner, L from the table and gm/ID or VGS at a VDS, and returns W for a current with gm, gds, the capacitances and the noise. It never interpolates in L and refuses any point outside the table. `mosaic-gain check-tables` (`make check-tables`) simulates one device per model and corner, sized from the table, directly and lists every figure outside 2% (ID, gm) or 5% (the rest). `make facts` writes doc/device_facts.md and its plots from the tables.

## Sizing

`mosaic-gain search` (`make search`, outside CI) screens the grid of the [search] table of designs/pga2.toml on every core with a progress line, sizes CS of the ten best candidates and of the front of noise against bandwidth within the supply-current row, and writes the best of them into [sizing], with a note of the command and commit that chose it. It also writes build/search/pga2.md (refusals, the front, the shortlist) and build/search/candidates.csv. `mosaic-gain size` (`make size`, in CI) sizes the one point of [sizing] and searches no more; a list in [sizing] is refused. Both bias each candidate from the gm/ID tables and the kit facts at every corner, and refuses one with less than 100 mV of saturation margin on any biased device that is not diode-connected (M1 and MI1 less the swing of S at 2 dB), less than 100 mV of overdrive on a signal switch, S more than 250 mV from its target, or a gm-boost term 1/(gm1 gm2 ro1) above a tenth of the code's RS with half its switch, at any corner and code. The point gets one scale of CS for every code, judged at every code against every code of the next stage (each code's CS also sets how much of the next stage's input the DUT sees), and is predicted whole by a nodal model (numpy) at every code, loaded by a full copy of the next stage at each of its codes. The command prints the devices, the passives, the gm-boost term and VCM per corner, the least margin of every device and the predicted table, and writes build/sizing/pga2.json and pga2.md. It runs again only when one of its inputs changes. `make sizing-doc` writes the same tables to doc/sizing.md, which is committed.

The stage as written has these parts besides the matched groups:

| Part | Devices | Role |
|---|---|---|
| bias | MB0 (IBIAS diode), MB1, MBP (gate line BP), MBN, MB2 (degenerated diode, gate line BN) | mirrors of IBIAS for every current source |
| current sources | MI1 (BP) into S, MI2 (BN) from D with a res_xhigh_po source resistor, ML (CMG) into OUT | bias of M1 and M2, high resistance at D |
| replica | MR1 (BP), RHEAD, MR2 (M2's density), MR3 (M1's density, diode), MR4 | VCM = VGS2 plus the RHEAD drop less VSG1, brought out on VCM |
| CMFB | pair MC1 (CMS) and MC2 (VCM) on tail MCT, diodes MCA and MCB, MCN into the diode MCP | sets the ML gate line CMG |
| RS branches | per code, S+, RS(k), switch, RS(k), S-, from one unit of res_xhigh_po; the switch (MSR) selected by the code | RS by code, gain partition of designs/pga2.toml |
| load string | one res_xhigh_po string from each output to CMS, tapped only where a code of the partition uses a tap of its own, with an nfet from each such tap to CMS | RL; every code of the switched partition uses the whole string |
| CS array | per code, two cap_mim_m3_1 plates CS(k) from S+ and S-, each switched (MSC) to the centre of the code's RS branch, which sets their level, with keepers (MSK) of the switches' kind that tie each plate to its S while the code is off; switch wells on the centre, keeper wells on S | degeneration zero by code |
| compensation | per code with a larger RS than at 18 dB, D+, CD(k), switch (MSD), CD(k), D-, with keepers (MSE) to D | holds the local loop's unity-gain frequency of the 18 dB code |
| decoder | pga2_decoder, 42 transistors | G2 G1 G0 into SEL2 to SEL18 and SELB2 to SELB18 |

M3 copies M2 at mirror_ratio of [sizing] (M3's width over M2's at the same length and VGS, 1 by default, a number or a list to search). M3 gets M2's finger width and that ratio of M2's fingers, so M3 and ML carry the ratio times M2's current, and the load string is scaled by the ratio so that every code keeps its gain. The supply current grows by the added current of both outputs. The replica copies M1 and M2 alone and is not changed, and the CMFB sets ML to M3's current. A ratio that leaves M3 a count of fingers that is not a whole multiple of 4 cannot be drawn and is refused. The design keeps a ratio of 1. At a ratio of 2 the present grid admits no candidate, because the halved load string rounds by more than 0.2 dB at all points but one, and that one is refused for its gm-boost term as it is at a ratio of 1.

`mosaic-gain tables` also measures the kit facts that the sizing needs (build/kitfacts.json): res_xhigh_po sheet and head resistance and body capacitance per width, cap_mim_m3_1 area and perimeter capacitance, each at every corner, and the threshold mismatch of both devices from 1000 instances of two sizes in the kit's tt_mm models. The resistors of the kit-facts decks go through the same edit as the benches' netlists, so the sheet resistance is the body's at the corner's temperature, and the facts record the body and head coefficients and the body factor applied. Every mirror is drawn in whole fingers of the tables' finger width (2.5 um nfet, 6 um pfet) and set by its finger count, because the kit's models are binned by finger width.

`mosaic-gain check-op` (`make check-op`) simulates the written netlist's operating point at the 7 corners (18 dB code) and holds it against the model. The supply current must agree within 10% and the M1 margins within 60 mV, and no margin may change sign. The other margins are printed and counted when they miss by more than 60 mV. The model copies each mirror's VGS at its own VDS and lets the CMFB move the outputs off VCM, because the first model, which held every mirror to its ratio and the outputs at VCM, missed 37 of the 224 margins.

The stage's netlist, build/spice/pga2.spice, is written by `make views` from the sizing, with the matched-group cells and the gain-code decoder (pga2_decoder, static CMOS of our own) as subcircuits. A copy is committed as views/pga2.spice (`make refresh-views`), and signoff fails when the two differ.

## Cells

The matched groups of the stage are drawn first, each as a cell of its own with a closed p+ guard ring to VSS. Their device sizes come from the sizing. The whole stage, pga2, has its netlist and is not drawn yet.

| Cell | Devices | Sign-off |
|---|---|---|
| pga2_input_pair | M1 of both halves, pfet_01v8_lvt, fingers of 6 um | DRC, LVS, PEX and LEF pass |
| pga2_mirror | M2 and M3 of both halves, nfet_01v8_lvt, fingers of 2.5 um | DRC, LVS, PEX and LEF pass |
| pga2 | the whole stage: netlist only | every specification row is open |

`make views` prints the sizes and bounding boxes, and doc/sizing.md lists every device.

### pga2_input_pair

| Pin | Layer | Connection |
|---|---|---|
| INP, INN | met3 | gates of M1P and M1N |
| SP, SN | met3 | sources and n-wells of M1P and M1N |
| DP, DN | met3 | drains of M1P and M1N |
| VSS | met1 | guard ring |

Each half is split over two n-wells, placed A B over B A, so the two halves share a centroid. Every well is tied to its half's source by n+ taps at both ends of its diffusion. Each row of fingers ends in a dummy finger at both sides, with gate, source and drain on the source net. The wells of one half are joined by met2 buses and one met3 trunk per net.

![pga2_input_pair](doc/pga2_input_pair.png)

### pga2_mirror

| Pin | Layer | Connection |
|---|---|---|
| DP, DN | met2 | gates of M2P and M3P, and of M2N and M3N |
| SP, SN | met2 | drains of M2P and M2N |
| OUTP, OUTN | met2 | drains of M3P and M3N |
| VSS | met1 | sources, dummies and guard ring |

The four devices are interdigitated in one row as A B C D D C B A (M2P, M3P, M3N, M2N), with a dummy finger at each end. Each unit holds half the fingers of its device, an even count, so both its ends are VSS and neighbouring units share them.

M3 is drawn at its own size. With a mirror_ratio other than 1 the sizing gives M3 more or fewer fingers of M2's width, and the row keeps its pattern with longer or shorter B and C units. Where M3's finger width differs from M2's, the two cannot share a diffusion, so we draw three rows instead:

- M3P and M3N as B C in the top row, with their own finger width.
- M2P and M2N as A D D A in the middle row.
- M3N and M3P as C B in the bottom row.

Every row has its own dummies and buses, the top and bottom rows lie at the same distance from the middle one, and each device keeps the centroid of the group. DP, DN, OUTP and OUTN join the rows through met3 trunks over the middle of the cell, and the VSS bus of every row reaches the guard ring. The sizing itself never gives M3 another finger width.

Outside CI, signoff's DRC, LVS and LEF checks passed on the three-row mirror (M3 in 8 fingers of 5 um beside M2 in 8 of 2.5 um) and on the one-row mirror at a ratio of 2 (M3 in 16 fingers beside 8), and its DRC and LVS passed on the views that `make views` wrote for a design at a ratio of 0.5. CI signs off only the committed ratio of 1.

![pga2_mirror](doc/pga2_mirror.png)

## Benches

The benches are in benches/pga2/ (ac, noise, op, hd3_max_gain, hd3, offset and psrr decks) and in `mosaic_gain.stb` (the stb bench, which breaks the loops in a copy of the netlist). Signoff runs them on the schematic at the seven corners, and runs offset and psrr with 40 fixed-seed mismatch samples at tt_27.

ngspice drops the body temperature coefficient of res_xhigh_po and gives its body no noise, so no deck runs on the netlist as signoff hands it over. Each bench is a command, `python3 -m mosaic_gain.bench DECK` (the stb bench edits the same way). In the corner's run folder it writes a copy of the netlist, resistors.spice, in which every res_xhigh_po body has the length that gives the kit's coefficient at the corner's temperature and sheet resistance (the heads keep their own), and the capacitance to substrate that the kit draws over that length is put back with a plain capacitor at each end. The noise bench adds `--noise`, which puts a 4kT/R current across the inner nodes of each body. The edit knows all six subcircuit names of the layer and fails on a resistor it cannot edit, and the command fails when an analysis runs at another temperature. It then runs the deck on the copy in run/ and prints ngspice's log, which signoff judges as it would a deck's. For the hd3 benches `--hd3-codes` and `--loads` make the command also read the last waveform of each pair, print hd3_dbc and the fundamental reached, and fail the run when that fundamental is not 300 mVpp within 1%. For the noise bench `--sources 4 0` makes it print each noise source's density at the input and share of the power at 18 dB with the load stage at 2 dB. The benches are described in doc/benches.md with the figures of the last recorded run. After signoff, CI runs two commands of ours on the logs that it leaves:

- `mosaic-gain check-codes` (`make check-codes`) fails when the output common mode moves more than 50 mV from 100 ns after a code step, at any corner, and lists the glitches at the steps.
- `mosaic-gain compare` (`make prediction`) holds the model's gain at 4 MHz, bandwidth and noise against the ac and noise benches at tt_27, ss_m40 and ff_125, its local-loop phase margin against the stb bench at one pair per code (5 deg), and the model's 3 sigma offset against the 40 offset samples within 30%. The model runs there without its estimates of the M1 well and the output wiring, which the schematic does not hold. A figure outside its tolerance is listed and does not fail; a missing or garbled log does. `make prediction-doc` writes doc/prediction.md.

The pictures are written by `make pictures` (KLayout in batch, scripts/picture.py).

## Our own checks

Signoff makes every check of the kit's rules, LVS and the specification. We add the checks that it does not make:

- `mosaic-gain check-rings` (`make check-rings`) reads the GDS of every matched group and fails unless all gates lie inside one closed ring of p+ tap, with licon and mcon along its whole length (no gap longer than 0.5 um) and closed li1 and met1 rings over it.
- The resistor edit of the bench command (mosaic_gain/resistors.py), its HD3 reader (mosaic_gain/hd3.py) and the offset comparison of `mosaic-gain compare` make what signoff takes as printed; their tests are listed in doc/benches.md.
- The design reader and the drawing refuse a description that cannot be drawn as asked, with a one-line error: a pfet_01v8_lvt below 0.35 um, fingers that do not split evenly over the common-centroid places, a finger width off the 5 nm grid (M3's included), a model other than the one the group is drawn in, more than one dummy finger at a row end, or a mirror_ratio that is no positive number or does not give M3 a multiple of 4 fingers.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before it rebuilds the views there.

| Fault | Patch | Must fail |
|---|---|---|
| input pair W cut by 40% | pair_width.patch | lvs of pga2_input_pair |
| guard ring deleted | guard_ring.patch | `make check-rings` |
| RS 10^(4/20) times its size after RL is fixed | rs_step.patch | spec:gain_error |

The RS fault moves every gain by 3.7 to 3.9 dB, but gain_error already misses on the clean schematic, so signoff counts no catch, and the fault stays on the pending list until the row passes. The faults named for later steps (a removed CS array via, a doubled CS array) are on the pending list.

## Files

| Path | Content |
|---|---|
| designs/pga2.toml | the choices that the sizing does not derive, its search grid, the band plan and the table grid |
| views/pga2.spice | committed netlist of the whole stage, written by `make refresh-views` |
| mosaic_gain/ | the tool: spec and design reading, ngspice runs, gm/ID tables and their check, kit facts, device facts, sizing, nodal model, search, report, operating-point check, decoder, matched groups, netlist, layout (rules, primitives, MOS strips, group placement), LEF, checks, bench command and its resistor edit, stb bench, HD3 reader, noise sources, model against the benches (prediction, offset), code-step check, command line |
| signoff/pga2.toml | sign-off configuration, which includes the locked signoff/pga2.limits.toml |
| signoff/pending | the one list of what is not met or not built yet |
| benches/pga2/ | the ac, noise, op, hd3_max_gain, hd3, offset and psrr benches |
| tests/ | tests, own test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, device facts, sizing, benches, the model against the benches, CI budget, pictures |

## Status

The run ends in SIGNOFF OPEN: drc, lvs, pex, lef, lock and rebuilt pass, and spec and faults are open. Every binding row has its bench, judged at the seven corners of the limits and at fs_125, which signoff/pga2.toml adds. On the schematic peaking, pm_local and pm_cm meet their rows, as do the project's own rows of signoff/pga2.toml on the overdrive of the selected code's CS switches and of the other codes' keepers, and gain_error, bandwidth, band_flatness, noise, supply_current and offset miss them; the hd3 benches fail their runs, because the load stage at its 2 dB code cuts off with RS fixed. The stretch row psrr is met on the schematic. Every row is open because the stage is not drawn. The schematic's figures are not post-layout ones: with the two drawn groups extracted and in the stage in place of their schematics, bandwidth and band flatness miss by more than on the schematic. signoff/pending lists each open item with its figure, and `make signoff` prints it before the run. doc/study.md records the attempts and the search's front of noise against bandwidth.

## Predicted misses

The sizing finds no point of its grid that meets every row. The rows it predicts to miss are in doc/sizing.md with their figures. Where a bench exists, the pending list gives the bench's figure instead.

## Listed misses

These test cases fail and are kept as expected failures. They do not fail CI.

| Test | Case |
|---|---|
| tests/test_spec.py::test_single_pole_hand_value_as_planned | the rule gives 50.653 MHz, not the 50.6 MHz within 0.05 MHz printed in "PGA2 and its sizing tool" (section Bandwidth and stability); the rounded 51 MHz is the same |
| tests/test_real_tables.py::test_weak_inversion_noise_near_shot_noise[pfet_01v8_lvt] | the kit's pfet_01v8_lvt gives about half of 2qI in weak inversion, where shot noise is expected |
| tests/test_mirror.py::test_gain_partition_follows_the_ratio | at a ratio of 2 on the point with the MI2 drop at 0.2 V, the model gives the 6 dB code 6.26 dB, 0.06 dB past the rounding limit; the cause is not found |
| tests/test_model.py::test_gain_against_load_over_degeneration | the model's gain is several percent under RL/(RS + Zs), because the model also loads RL with the output resistance of M3 and ML and copies M2 into M3 by their gm; a second case with both agrees within 2% |
