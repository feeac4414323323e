PGA2 design review
==================

PGA2 is the 2 to 18 dB programmable-gain stage of the GNSS low-IF receiver, a
gm-boosted source-degenerated amplifier on SKY130 at 1.5 V, described in "PGA2
and its sizing tool". Its plan was reviewed before any design work by reviewers
who had no part in it and who were given only the customer requirements and the
plan. Concrete cases were worked through the plan at the worst corner, with real
loads and parasitics, and a fault was reported only when a failing case could be
shown. In the first review (DR1 to DR10) the device figures were taken from
single-device ngspice runs on the kit (tt, ss, ff and tt_mm), and the rest is
hand calculation. No whole stage was simulated. The plan was changed as the
table shows, and no requirement was eased.

A second review of the same plan added cases SR1 to SR3. It was made by reading
only, and nothing was simulated for it. The figures of SR1 and SR2 come from
the small-signal half circuit given with each case. On the stage the benches
confirm the effect of the load stage in SR1, and find the common-mode local
loop of SR2 with more margin than the differential one. At this step the project contains its skeleton, the two matched-group
cells pga2_input_pair (the M1 quad) and pga2_mirror (the M2 and M3 row), which
signoff run checks in DRC and LVS, our guard-ring check, and the gm/ID tables
of both devices at the seven corners. The device figures of DR1 to DR3 are set
beside those of the tables in "Device facts from the gm/ID tables". The
sizing, its nodal model and the netlist of the whole stage exist (step 3), and
so do the ac, stb, noise, op, hd3_max_gain, hd3, offset and psrr benches of
the stage on its schematic (step 4). Their figures in the last column come
from signoff run at all seven corners, and at tt_27 with 40 mismatch samples
for offset and psrr, as described in "PGA2 testbenches". The figures of SR3,
DR4, DR10 and BR5 come from the signoff run in .ci/run on a clean clone of
commit 7b787a7, held to two cores, unless a row names a one-off run. That run
predates the resistor edit of the last section, and "PGA2 testbenches" sets
the figures of the corrected benches beside it. The layout of the
whole stage and its extraction are not built, and the other tests belong to
the step of the work given in parentheses, numbered as in the section "Order
of work" of "PGA2 and its sizing tool".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR1
     - A fixed input common mode of 0.55 V leaves no operating window. VSG1
       runs from 0.04 V (ff_125) to 0.61 V (ss_m40) while VGS2 stays at 0.64
       to 0.77 V. M1 is in triode at tt_125 and ff_125 (VSD1 of 0.07 and
       0.00 V), and MI1 has 0.34 V against 0.31 V of VDSsat at ss_m40.
     - serious
     - VCM is made on chip by a replica of the input branch and brought out
       on the VCM pin. The CMFB holds the output at it, and M2 runs in weak
       inversion to lower VGS2. The tool refuses a sizing with less than
       100 mV of saturation margin on any device at any corner or crossing run.
     - Margin check at the seven corners with a unit case that must refuse a
       fixed 0.55 V (step 3). The op bench prints VSD of M1 and of MI1 at
       every code and corner on the schematic. The least VSD is 419 mV for
       M1 (ff_m40) and 365 mV for MI1 (ss_m40).
   * - DR2
     - The starting sizing fails the gm-boost refusal about six times over.
       With M1 at L = 0.35 um, gm1 ro1 is 8 to 11 and 1/(gm1 gm2 ro1) is
       613 Ohm at tt_27 and 720 Ohm at ss_125 against RS/10 = 100 Ohm. With
       rD of ro1 in parallel with 80 kOhm the gain is 6.4 dB low.
     - serious
     - M1 at L of 1 um or more (gm ro near 54), M2 at gm/ID of 14 or more,
       and MI2 cascoded or degenerated to keep rD near ro1. The refusal is
       evaluated at all corners, the rD term is reported beside it, and the
       nominal Zs is folded into RL.
     - Unit case with the first budget, which the tool must refuse (step 3).
       The ac bench on the schematic gives gain_error from -0.28 to +1.17 dB.
       The 6 dB code misses at every corner (+1.17 dB at ss_125), and the
       other codes hold the row.
   * - DR3
     - Noise at 125 C is 17 to 19 nV/rtHz against 15 nV/rtHz. nfet_01v8_lvt
       has a gamma of 1.4 to 2.6 at 4 MHz rather than 0.8, and the MI2 term
       grows with (1/gm1 + RS)^2. The noise bracket reaches 13.4 kOhm at
       ss_125.
     - serious
     - The tables carry the drain noise from .noise at each bias, and the
       model sums all sources by nodal analysis. MI2 is degenerated and the
       current saved goes into M1. The plan no longer claims that the budget
       closes, and the sizing must show it.
     - The noise bench on the schematic gives 15.97 nV/rtHz at tt_125 and
       16.00 nV/rtHz at ss_125, where the model predicts 18.71 and
       18.83 nV/rtHz. The row misses, worst at ff_125 (16.08 nV/rtHz).
   * - DR4
     - Offset 3 sigma is about 14 mV against 5 mV. With the kit's threshold
       mismatch (10.89 mV um for pfet_01v8_lvt), M1 at 40/0.35 has a sigma of
       2.6 to 2.9 mV in 40- and 60-sample tt_mm runs, and the pair alone
       gives 11 to 12 mV at 3 sigma.
     - serious
     - The tool predicts the offset over all devices from the kit's
       coefficients and refuses a sizing above the limit. M1 gets 100 to
       240 um2 of gate area per side, and each current source is sized for a
       sigma(dI) RS below 0.5 mV.
     - The offset bench with 40 fixed-seed samples at tt_27 on the
       schematic gives a mean of +0.14 mV and a sigma of 2.64 mV, so mean
       plus 3 sigma is +8.07 mV and the row misses. The tool predicts
       5.38 mV at 3 sigma there, 32% below the bench's 7.92 mV, which
       mosaic-gain compare lists as a miss of its 30% tolerance.
   * - DR5
     - The open switches of the load array load the output 3.5 times more
       than planned. Sized for 2% of RL at 2 dB and ff_125 they are 186 um
       wide, and at 18 dB the four open ones add about 210 fF per output
       (CL near 290 fF). With RL 35% high at ss_m40 the bandwidth falls to
       about 48 MHz against 51 MHz.
     - serious
     - The load array is segmented so that the high codes, where RL is
       largest, have no large open switch on the outputs. Switches are sized
       from the spread of Ron over the corners, and the extracted output
       capacitance goes back into the model.
     - The ac bench after extraction at ss_m40 and 18 dB (step 6, arrays
       drawn in step 5).
   * - DR6
     - The local loop is slowest at ff_125, and devices sized for offset slow
       it further. Its pole gm1 gm2 RS/(2 pi CD) is 116 MHz at tt_27 with
       CD = 80 fF. At ff_125 RS drops to 0.68 and gm1 gm2 to 0.74 of those
       values, which puts the pole at 58 MHz and band_flatness at -0.19 dB.
       With the gate areas of DR4, CD nears 200 fF and flatness nears -1 dB.
     - serious
     - The loop is sized at its slowest corner without counting on CS. CD has
       a budget per device in the model. The extra offset area goes into M1
       and not into M2 and M3, because they load D.
     - The ac bench at all codes and corners on the schematic. band_flatness
       is +0.31 dB at ff_125 and +0.42 dB at ss_125 (18 dB), so the band now
       rises instead of falling. After extraction (step 6) not run yet.
   * - DR7
     - An unstable or peaking stage could pass all rows. Above
       1/(2 pi RS CS) the loop gain has two integrators. With that zero near
       the 120 MHz crossover the phase margin is at most 45 deg and about
       35 deg at ss with high R and C. The peak near 100 MHz is not seen by
       bw_mhz, the CMFB loop had no bench, and a common-mode oscillation
       cancels in the differential FFT.
     - serious
     - Three binding rows were added to the specification (peaking of at most
       1 dB, and pm_local and pm_cm of at least 45 deg, at all codes).
     - The stb bench at all corners on the schematic gives pm_local of at
       least 70.2 deg and pm_cm of at least 58.9 deg (both at ss_m40). The
       ac bench gives up to 2.43 dB of peaking (ss_m40, 10 dB), which fails
       its row. The extracted netlist (step 6) and the doubled-CS fault are
       not run yet.
   * - DR8
     - Two planted faults would not be caught as first written. RS is
       derived, and a patch of RS in the design file moves RL with it and
       leaves the gain unchanged. A MIM plate has dozens of via3 cuts, and
       LVS does not see one missing.
     - moderate
     - The RS fault patches the derived RS after RL is fixed, rebuilds the
       views on relative paths and must fail gain_error. The CS via fault
       removes all via3 cuts of one CS plate and must fail LVS.
     - The RS fault is in place and moves every gain down by 3.7 to 3.9 dB
       in the ac bench. Because gain_error already misses on the clean
       schematic, signoff counts no catch, and the fault stays on the
       pending list until the row passes. The CS via fault (step 5) is not
       built.
   * - DR9
     - The CMFB sense node CMS floats when no code is asserted. A one-hot
       code at all zeros (at reset or during a break-before-make change)
       opens all load switches, and the common mode of the chain drifts on
       leakage.
     - moderate
     - The code is a 3-bit binary word decoded inside the stage by our
       transistor-level decoder, which always closes one load branch. Codes
       4 to 7 select 18 dB.
     - The op bench at all eight codes, and its transient from code 0 to 7
       and back, 0.5 us a code. From 100 ns after each step the output
       common mode stays within 0.11 mV at every corner, which our
       check-codes command holds to 50 mV. The edges themselves give glitches
       of 156 to 228 mV (BR1).
   * - DR10
     - HD3 at 2, 6 and 10 dB (and nearly at 14 dB) is out of reach by hard
       clipping. At 300 mVpp the peak current per half is 75 mV/RL (59.5,
       37.6 and 23.7 uA at 2, 6 and 10 dB) against about 17 uA in M2 and M3.
       Keeping the modulation index of the 18 dB code would take about 490 uA
       at 2 dB.
     - serious
     - None in the circuit, because the topology is the one the customer
       named and the current budget is fixed. The hd3 row stays binding. The
       clipping bound is the analysis, and three recorded attempts decide
       whether the row is declared out of reach. hd3_max_gain is a bench of
       its own, so a failed run at a low code cannot void hd3_18db. A rival
       with RS switched per code (RL fixed near 7.94 kOhm) runs as a stretch
       variant. The input setting is amended by SR3.
     - The hd3 bench prints HD3 and the amplitude reached at every code, and
       fails its run at every corner because the 2, 6 and 10 dB codes reach
       only 152 to 279 mVpp. Worst HD3 by code against the model's clipping
       bound at the same corner: 2 dB -9.2 dBc (bound -10.3), 6 dB -12.5
       (-11.8), 10 dB -14.9 (-16.9), 14 dB -18.2 dBc at 285 mVpp (-28.2),
       18 dB -32.2 dBc (-42.3). hd3_max_gain runs on its own and gives
       -32.2 dBc at ff_125 (BR5). The study report with its three attempts
       and the rival (step 7) is not made yet.
   * - SR1
     - The code of the load stage xnext is undefined, yet it changes the
       response of the DUT. The source of xnext lags its gate at high
       frequency, and its Cgs then presents a negative conductance that grows
       with its CS. With the DUT at 18 dB (RL 7.94 kOhm, 0.33 pF of other
       load) and xnext at gm1 = gm2 = 0.3 mS, RS = 1 kOhm, CD = 0.15 pF and
       Cgs = 0.7 pF, the load lifts the gain at 35 MHz by about 1.5 dB with
       a half-circuit CS of 1.6 pF and by 2.7 dB with 2.65 pF. The 1.2 dB
       between them exceeds the 1 dB peaking limit.
     - serious
     - The model loads the output with the input admittance of the next
       stage at each of its codes, in place of a fixed capacitance, and the
       sizing must hold the ac rows at the worst of them.
     - The model loads the DUT with a copy of the next stage at each of its
       five codes (step 3). The ac bench runs all 25 pairs at every corner.
       At ss_m40 and 10 dB the load stage's code moves peaking from 2.10 to
       2.43 dB, and each ac row is held at all 25 pairs. In a one-off run
       without the load stage (not kept) the DUT showed no peaking at any
       code at tt_27, so the input of the next stage makes the peaking that
       fails its row.
   * - SR2
     - pm_local can pass while the common-mode local loop has half the
       margin. RS and CS carry only differential current. In common mode the
       signal current of M2 can return only through M1, and the crossover
       rises. With gm1 = gm2 = 0.3 mS, CD = 0.15 pF, 1 pF from S to AC
       ground, RS = 1 kOhm and a half-circuit CS of 2.65 pF, the differential
       loop has 47 deg and one half broken with the other closed also reads
       about 47 deg. The common-mode loop crosses at 119 MHz with 22 deg.
     - serious
     - The model computes the local loop in common mode too, with the
       capacitance from S to ground (the M1 n-well is tied to S) in the
       budget, and the sizing must hold 45 deg in both modes.
     - The model's return ratio of the M2 pair with differential and
       common-mode injection, the M1 n-well capacitance in the budget (step 3).
       The stb bench breaks both halves together. The common-mode loop has
       78.8 deg or more and the differential loop 70.2 deg or more at every
       corner and pair, against 35.4 deg in the model (BR3).
   * - SR3
     - The HD3 benches test below 300 mVpp whenever the gain is low, because
       the input is set from the nominal gain. At a corner where the 18 dB
       code has 17.4 dB (within gain_error) the output is 280 mVpp. HD3 rises
       2 dB per dB of output, and -50.5 dBc there is about -49.3 dBc at
       300 mVpp, which fails hd3_18db.
     - moderate
     - No change to the circuit. The benches correct the input until the
       output reaches 300 mVpp before HD3 is judged.
     - The hd3_max_gain and hd3 benches follow the third rule below. At the
       18 dB code every corner reaches 299.96 to 300.00 mVpp after the
       third run, from 286.8 to 302.3 mVpp in the first run.
       On a stand-in with gains 0.7 dB high and low the benches land within
       1%, and a stand-in that cannot reach 300 mVpp fails the HD3 reader
       (tests/test_benches.py).

Rules for the later benches
---------------------------

The ac and stb benches of step 4 follow the first two rules, and the HD3
benches follow the third. The HD3 benches hold the load stage at its 10 dB
code only. A run of hd3_max_gain with all five load codes at every corner
moved HD3 by at most 0.03 dB, and the 10 dB load was the worst at all seven
corners (see "PGA2 testbenches").

- The load stage xnext is driven from code sources of its own, apart from
  those of xdut. The ac bench runs each DUT code with xnext at each of its five
  gains and prints the figures of all 25 pairs, and each ac row is held at all
  of them. A smaller set of xnext codes may be used only where the model shows
  it to be the worst at all corners, and the reason is then written in the
  bench. The stb bench takes the same xnext codes for pm_cm, because the CMFB
  loop contains the output node that xnext loads.
- The stb bench breaks the M1-M2 loop in both halves at once, in a copy of the
  netlist, and measures the loop gain once with differential and once with
  common-mode injection. pm_local is the smaller of the two, at each code and
  corner. A break in one half with the other closed reads only the
  differential margin and is not used.
- Each HD3 bench starts from the input given by the nominal gain and then
  scales it by the ratio of 300 mVpp to the measured differential fundamental.
  It makes exactly three transient runs and then judges. The output is close
  to linear at -50 dBc, and each correction cuts the amplitude error from the
  0.7 dB of gain_error to well below 1%. The bench prints the fundamental
  reached beside hd3_dbc. A code whose fundamental is not within 1% of 300 mVpp
  after the last run fails the run of its bench.

DR10 kept the input level free of a search because a failed measure in a
search voids the run, and with it hd3_18db. The correction above does not
reopen that case. It has a fixed count of runs, none of its measures is
expected to fail, and the bench therefore lists nothing under may_fail. The
hd3_max_gain bench carries only the 18 dB code, so a failed run there is a
failure of hd3_18db itself. The hd3 bench fails at the codes that clip, which
leaves only the hd3 row open, as DR10 expects. Its best figures at those codes
are taken from the study of step 7.

Three departures followed when the benches outgrew the CI budget on two cores
(see "PGA2 testbenches"). The HD3 benches make an AC run and two transient
runs in place of three transient runs: the first input comes from the
small-signal gain, and the second from a cubic fit of the first run, and the
judged run holds two periods in place of four. The stb bench that signoff runs holds the load stage
at code 0 (short form). Code 0 is not the worst load code at every point: in
the full form of the CI signoff run of 35b9ff1 it stood up to 0.10 deg
(pm_local) and 0.02 deg (pm_cm) above the least of the five, so the short form
can read a margin up to 0.10 deg high. The full form stays as ``make
stb-full``, outside CI. The offset and psrr benches run without the load
stage, whose input draws no current at DC; at tt_27 with a fixed imbalance the
load stage moved the offset by under 0.01 uV and psrr_db by under 0.04 dB. The
op bench runs without it too; its code steps then read the glitch a few
percent high and the held figure within 0.005 mV.

Review of the stage as the sizing writes it
-------------------------------------------

The implementation of step 3 (the bias families, the replica, the CMFB, the
load and CS arrays and the decoder) was reviewed once more by a reviewer who
had no part in it and who was given the customer requirements, the plan and a
description of the change. The reviewer simulated single devices and small
circuits of their own on the kit and worked the rest by hand. The stage itself
was not simulated for the review. The findings and what each changed:

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - CR1
     - ngspice drops the temperature coefficient of the res_xhigh_po body, so
       one resistor reads the same at -40, 27 and 125 C, where the kit's
       model asks for 0.795 of its value at ff_125 and 1.18 at ss_m40. The
       replica's headroom resistor then drops less at ff_125, and the
       gm-boost term there grows to about 1.8 times RS/10 on the kit's model
       while it passes in ngspice.
     - serious
     - Fixed in the benches (RR1 below), and in the kit facts, the sizing
       and its model ("The model's capacitance, loops and resistors").
     - The one-unit tests of tests/test_resistors.py, and every bench at
       the seven corners in the signoff run named under RR1. The sizing's
       part has its own row below.
   * - CR2
     - A static decoder of minimum pfet_01v8_lvt leaks 4.5 to 6.7 uA at
       ff_125, which the 150 uA supply row cannot afford.
     - serious
     - None needed as built. The decoder's pfets are 1 um long, and its
       static current is 0.19 uA at ff_125.
     - The decoder's truth-table test at all 8 codes and 7 corners, which
       holds its static current under 1 uA.
   * - CR3
     - The bias of M2 is the difference of the MI1 and MI2 currents, so the
       low output resistance of MI1 moves it 2.6 times more. I2 runs from
       14.3 uA (ss_m40) to 17.1 uA (ff_125), and the supply reaches 152 uA at
       ff_125.
     - moderate
     - The model now copies each mirror's VGS at its own VDS, so it predicts
       this spread and the supply at every corner. The circuit is unchanged.
     - The operating-point check of the netlist at 7 corners (supply within
       10%, every margin listed).
   * - CR4
     - Parallel load branches hang every unselected string and its switch on
       the outputs, about 146 fF more on each output at 18 dB than the
       selected branch alone.
     - serious
     - The load is now one string from each output to CMS, tapped where each
       lower gain ends, with a switch from each tap to CMS and none at 18 dB.
     - The model at every code against every code of the next stage; the ac
       bench of step 4.
   * - CR5
     - M2 and M3 sit at different VDS, so M3 copies 0.88 to 0.97 of M2's
       signal current over the corners, and about 0.66 dB of gain is lost at
       tt_27 if the model leaves it out.
     - moderate
     - The model copies M2's VGS into M3 at its own VDS, and the third pass
       of the build corrects each RL by what the model's typical gain lacks.
       The spread over the corners stays in the predicted gain_error.
     - tests/test_model.py, the gain against RL/(RS + Zs) with the output
       resistance and gm3/gm2; the ac bench of step 4.
   * - CR6
     - In common mode no current flows in RS or CS, so the local loop has 3.9
       times the differential loop gain and a pole at S near 55 MHz. The
       common-mode margin is about 25 deg by hand and 34 deg in the model.
     - serious
     - None adopted. A 3 to 5 pF capacitor from the RS midpoint to VSS lifts
       the model's common-mode margin to 43 to 51 deg, but with the CMFB of
       that sizing it took pm_cm from 65 deg to between 25 and 34 deg
       (one-off model runs, not kept). pm_local stays a predicted miss.
     - The model's return ratio of the M2 pair with common-mode injection;
       the stb bench of step 4.

The reviewer also noted that the CS switch has its highest resistance at
ff_125 once the resistor coefficient is applied, and that the switch sources
on CMS add a pole near 190 MHz to the common-mode sense path. The model holds
every switch's capacitance on CMS; the first note waits on CR1.

Findings of the benches
-----------------------

The benches of step 4 found the following on the schematic. None of them was
reviewed by a reviewer outside the work.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - BR1
     - Each code step puts a common-mode glitch of 156 to 228 mV on the
       outputs (worst at ff_m40). In a one-off run at tt_27 it stayed more
       than 50 mV away for up to 12 ns after the edge. The load switches are
       up to 68 um wide, and their gate charge lands on the output strings.
     - moderate
     - None yet. From 100 ns after each step the common mode holds within
       0.11 mV, which is what DR9 asks. Whether the chain can take the glitch
       is a question for the gain loop of phase 2.
     - The op bench prints cm_glitch_mv at every corner, and check-codes
       lists it.
   * - BR2
     - The output common mode sits 59 to 88 mV above VCM at every corner
       (88 mV at ff_125), so the next stage does not sit at its own replica
       point and its M1 loses that much of its headroom.
     - moderate
     - None yet.
     - The op bench prints output_cm_mv and vcm_mv at every code and corner.
   * - BR3
     - The nodal model is pessimistic where the sizing leans on it. Its
       bandwidth is 22 to 50% below the ac bench at every pair, its noise 17
       to 20% above the noise bench, and its common-mode local loop has
       35.4 deg against at least 78.8 deg in the stb bench. The gain agrees
       within 0.04 dB. The sizing tuned CS against the lower bandwidth, and
       the stage shows more peaking than predicted.
     - serious
     - None yet. The comparison is kept in "PGA2 model against the
       benches", and each miss is listed there.
     - mosaic-gain compare at tt_27, ss_m40 and ff_125 after each signoff
       run in CI.
   * - BR4
     - The stage's netlist gave no source and drain geometry, so ngspice
       took none of the junction area that the gm/ID tables were swept with.
       The schematic was faster than the sizing assumed (127 against 144 MHz
       at tt_27, 2 dB, after and before).
     - moderate
     - Fixed. The netlist writer gives ad, as, pd and ps by the rule of the
       tables. LVS drops these properties.
     - tests/test_stage_netlist.py and tests/test_views.py check the
       geometry on every transistor line.
   * - BR5
     - The HD3 benches drive the load stage with 300 mVpp, which it cannot
       pass at any of its codes without clipping. Its input current then
       bends the output of the DUT. At tt_27 and 18 dB (one-off runs, not
       kept) HD3 is -35.8 dBc with the load stage and -41.0 dBc without it,
       and the DC transfer curve alone gives -47.5 dBc. With the input cut
       to a third the third harmonic falls by only 7 dB and the fifth stays,
       where a static cubic would drop the third by 29 dB.
     - serious
     - None yet. The benches keep the load stage, as every bench of the
       stage does. hd3_18db misses by 13 to 18 dB with it, and at tt_27 by
       9 dB without it.
       Whether a chain ever drives the next stage this hard is a question for
       the HD3 model and the sizing of the steps that close the row.
     - The hd3_max_gain and hd3 benches at every corner on the schematic.

Faults of the kit's resistor in ngspice
---------------------------------------

After the schematic benches the instruments were found to run the
res_xhigh_po body wrong in two ways, CR1 above and its missing noise, and the
plan was revised for both. A fresh reviewer of the revised plan, who was given
only the customer requirements and the plan, reported RR1 to RR4 ("Design
review of the PGA2 plan", third turn). RR1 and RR2 are built here, and RR3 and
RR4 belong to the model and the resistor arrays of later steps. BR6 and BR7
were found while the edit was built, and no reviewer outside the work saw
them. RUN1 is the signoff run in .ci/run on a clean clone of commit 60f89d8,
held to two cores, whose figures "PGA2 testbenches" gives.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - Body noise
     - ngspice makes the voltage-dependent body a behavioural element with
       no noise, so only the two heads of each resistor are noisy. A 1.41 x
       10 um unit gives 1.57 nV/rtHz at 125 C where 4kTR is 15.9 nV/rtHz.
       The noise bench read 12.84 nV/rtHz at tt_27 and 18 dB, where the
       model gives 15.24 (12.79 with its resistor bodies made noiseless, a
       probe at review).
     - serious
     - The noise bench adds a 4kT/R current across the inner nodes of each
       body (RR2).
     - test_unit_noise_is_4ktr and test_unit_without_body_noise_has_only_its_heads
       in tests/test_resistors.py. In RUN1 the noise bench gives
       15.28 nV/rtHz there, and the model agrees within 3.5% at tt_27,
       ss_m40 and ff_125.
   * - RR1
     - No corner parameter brings the body coefficient into the hot and
       cold decks (a .param on the sheet resistance, an alterparam and a
       second subcircuit definition all leave the resistor at its room
       value), and a 'tool:' row in its place would stop two rows from
       gating CI.
     - serious
     - Every bench that signoff judges is a command that sets l of each
       res_xhigh_po body to 0.0592 + f (l - 0.0592) um at the corner's
       temperature and sheet resistance, and puts back the capacitance to
       substrate that the kit draws over the changed length. No 'tool:' row.
     - test_unit_resistance_against_the_kit_formula at -40, 27 and 125 C
       within 0.5% (11.566 kOhm at 125 C), which fails if the coefficient
       is ever applied twice; test_short_unit_keeps_its_capacitance; every
       bench at the seven corners in RUN1.
   * - RR2
     - The body noise current can miss the body that the run simulates: set
       from a body left at its room value, computed before the l edit,
       placed across the instance pins, or left out of the fixed-width
       subcircuits that hold the body one level down.
     - serious
     - The l edit and the injection are one pass over the copy, with R from
       the edited body, across the body's inner nodes, for all six names.
       The pass fails when its count of bodies differs from the count of
       res_xhigh_po instances.
     - test_unit_noise_is_4ktr at -40 and 125 C, fixed-width and generic,
       within 1% with R from the same run; the refusals of unknown and
       garbled resistor lines in tests/test_resistors.py.
   * - BR6
     - An edit that writes the kit's sheet-resistance parameter into an
       expression moves every mismatch sample, because the parameter holds
       a random function that is drawn again wherever it is named. In
       one-off runs at tt_27 (not kept) sample 12 of the offset bench went
       from -2.11 to +0.48 mV with the length alone, where the resistors
       change the offset by far less.
     - serious
     - The edit evaluates the kit's parameters itself, refuses one that
       rests on a draw, and writes plain numbers.
     - test_edit_keeps_every_mismatch_draw and
       test_sheet_resistance_that_rests_on_a_draw_fails.
   * - BR7
     - With the resistors edited, gmin stepping ended on wrong operating
       points. At ff_m40 and 18 dB the load stage settled with the sources
       of its input pair at 92 mV and its outputs at 72 mV, so the stage's
       bandwidth read 34 MHz against 80 MHz and its CMFB margin 81 deg
       against 61 deg. In the stb bench at ss_m40 (2 dB, load stage 14 dB)
       CMS settled at 1.87 V, above the supply, with a 1e15 ohm shunt on
       every node the outputs at 3.3 V (2 dB, load stage 6 dB), and in one
       psrr sample the body's expression overflowed (one-off runs, not
       kept). The body of the kit's model turns negative above about 3.6 V
       across a short unit, and a nodeset on CMS did not help at ff_m40.
     - serious
     - Every bench finds its operating points by source stepping alone, and
       the stb bench has no shunt.
     - Every bench at the seven corners and the 40 samples in RUN1 with no
       voided run.

The model's capacitance, loops and resistors
--------------------------------------------

RR3 of the third turn and the faults below were found in the sizing model
while its bandwidth was 22 to 45% low against the ac bench. No reviewer
outside the work saw MS1 to MS4. RUN2 is `make size`, `make signoff` and
`mosaic-gain compare` run in /work/main on the tree of commit b1358ad
(eight cores), whose figures "PGA2 model against the benches" gives.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - RR3
     - In a DC sweep ngspice reports BSIM4's intrinsic charge derivatives
       alone, so the tables lacked the overlap capacitance (cgd below
       0.6 fF against about 27 fF by AC on a 100 x 0.5 um nfet_01v8_lvt).
     - serious
     - The tables add the overlap terms at their bias to the intrinsic
       matrix over gate, drain and source, as BSIM4's AC stamp does, and
       keep the junctions apart.
     - `mosaic-gain check-tables`: all 16 entries of the matrix of both
       devices at the seven corners against AC with one terminal driven,
       280 comparisons and none outside 5%;
       test_compare_catches_sign_and_factor_of_two,
       test_convert_signs_and_width, test_matrix_of_a_saturated_device.
   * - MS1
     - The model stamped cdb and csb as two-terminal capacitors from drain
       and source to bulk. In saturation those terms are transcapacitances
       (M1P: 41.8 fF stamped from DP to SP where BSIM4 has cdd 0.22 fF,
       cdg -128.5 fF and cds +170.1 fF), so the output pole was predicted
       low and the sizing over-compensated with CS.
     - serious
     - Every device is stamped with its whole charge matrix as capacitive
       transadmittances against its bulk, and its junctions as plain
       capacitors.
     - RUN2: bandwidth within 1.3% at all 75 pairs (22 to 45% low before),
       gain within 0.024 dB and noise within 0.4%.
   * - MS2
     - The local and CMFB margins were the return ratios of one
       transconductor with the DUT's inputs at AC ground. The stb bench
       breaks the gates of M2 and M3 and of MC1 and ties the inputs to the
       stage's own VCM. On the sizing of 02660cf at tt_27, 18/18 dB, the
       model gave the CMFB loop a DC gain of 14.4 against 8.76 on the bench,
       because the return ratio of MC1 counts its own degeneration by MC2
       (a factor of 1 + gm1/gm2), and a common-mode local margin of 10.6 deg
       against 83.6 deg (one-off probe, not kept).
     - serious
     - The model's loop gains come from Tian's method at the bench's probe
       points with the inputs on VCM, from one factorisation per pair.
     - test_loop_gain_against_hand, test_loop_gain_of_two_probes_weighs_both,
       and RUN2: pm_local within 5 deg of the stb bench at 11 of 15 points
       (worst +6.9 deg at ff_125, 10 dB; a listed miss).
   * - MS3
     - The model put its estimates of the M1 well (0.12 fF/um2) and of the
       output wiring (10 fF) into the circuit that it compares with the
       schematic benches, which hold neither. The common-mode local margin
       then read 9 to 14 deg under the stb bench.
     - moderate
     - `mosaic-gain compare` runs the model without the two estimates. The
       sizing keeps them.
     - RUN2 as above.
   * - MS4
     - With a fixed common mode the load copy's VCM was a node of its own
       with no conductance to anything.
     - minor
     - Every fixed node is shared by the DUT and its load copy.
     - tests/test_linear.py, which runs the model's linear circuit as an
       ngspice deck and holds it to the numpy solution within 0.5% and 1 deg
       from 100 kHz to 3 GHz.
   * - CR1, the sizing's part
     - The kit facts, the sizing and its refusals took the resistors at
       their room value.
     - serious
     - The kit facts run their resistor decks through the benches' edit and
       record the body's and heads' coefficients from the kit's model file.
       With them no point of the old sizing grid passes the gm-boost refusal
       at ff_125 (96 Ohm against RS/10 = 62 Ohm for the point of 02660cf),
       so mirror_gm_id moved from 16 to 20, and the point now chosen misses
       bandwidth and supply_current on the schematic (pending rows). The
       next step re-sizes.
     - test_build_resistor_follows_temperature at tt_125 and tt_m40 within
       0.5% of the kit's formula, test_resistors_follow_the_corner_temperature,
       test_deck_runs_the_bodies_at_the_corner_temperature.

The gain partition
------------------

After the model and the benches were corrected, the gain partition changed:
RS is switched by code as well as RL, and designs/pga2.toml gives each code's
load tap and RS branch. The plan's revision was reviewed by one fresh reviewer
who saw only the requirements and the revised plan. Its findings RV1 to RV6
are below, with the run or test of this project that now covers each. RUN3 is
the signoff run of the tree of commit f86c9a4 (switched partition) in
/work/main on eight cores, recorded in "PGA2 study" (Attempt 1).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - RV1
     - The local loop is least stable at the largest RS, where its
       unity-gain frequency is highest and the pole at S lowest.
     - serious
     - The model stamps every RS branch, on and off, with its switch and
       the M1 well at S. A compensation branch at D per code holds the
       differential loop's unity-gain frequency at that of the 18 dB code.
       In RUN3 the differential margin held (70 deg least), but both
       common-mode loops failed, so the committed point keeps the reference
       partition until the search finds a stable switched point.
     - The stb bench at every DUT and load code at the seven corners
       (RUN3 and CI); `mosaic-gain compare` at 2 and 18 dB.
   * - RV2
     - Offset judged at 18 dB alone, where it is smallest.
     - serious
     - The offset bench measures at 18 dB and at 2 dB. signoff judges one
       figure a sample, vos_mv, which is the 2 dB code; `mosaic-gain
       compare` holds both codes' mean plus and minus 3 sigma to the row and
       the model to both. RUN3 gave 32.3 mV at 2 dB.
     - tests/test_offset.py (row just inside and past, both codes); the
       offset bench of every CI run.
   * - RV3
     - A pfet RS switch with its well at VDD near S of 0.66 to 0.80 V varies
       12 to 44 times over the corners.
     - serious
     - The design states a target for S (source_level, 1.0 V at tt_27), the
       refusal holds S within 250 mV of it at every corner, and the switch
       type (nfet, pfet with its well on the branch, or transmission gate)
       is chosen from kit facts measured at the level of S at each corner.
       Switches join the refusal with 100 mV of overdrive. The op bench
       prints S and the selected switch's resistance.
     - tests/test_partition.py (switch type, refusals just past each
       limit); the op bench at seven corners.
   * - RV4
     - The CS branch as written doubled CS.
     - serious
     - CS and RS are defined once as half-circuit values in the sizing,
       which the netlist and the model both read.
     - tests/test_partition.py, the netlisted plates of every CS branch by
       hand against the model's CS.
   * - RV5
     - A plain MI2 as a noise lever made noise worse.
     - minor
     - The lever is not used; MI2 stays degenerated.
     - The noise bench at ff_125 (pending row noise/schematic).
   * - RV6
     - The HD3 load stage at 2 dB is driven harder than stated.
     - minor
     - The HD3 benches load the DUT with the next stage at its 2 dB code,
       print its output and the least and mean current of its M2, and fail
       where the least falls below a hundredth of the mean, since a cut-off
       device still leaks nanoamperes. In RUN3 the load stage reached 248
       to 293 mVpp and its M2 fell to 0.1 nA or less.
     - tests/test_hd3.py (cut-off just above and below); the hd3 benches of
       every CI run.

The CS array and the documents
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - CA1
     - Selected CS plates had no DC path; nfet keepers could not reach S.
     - serious
     - Plate switches to the RS centre, keepers of the switches' kind, one
       CS scale over every pair; review CR2 open.
     - op rows cs_switch_overdrive, cs_keeper_overdrive.
   * - CA2
     - Schematic bandwidth and flatness could be read as post-layout.
     - minor
     - Pending rows and README say the extracted groups miss by more.
     - None run here.
