# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME, held to two cores with `taskset`.

| Stage | 7bb4e7e (s) | 3a67516 (s) | 536c371, shared (s) | fafde4b (s) | Content |
|---|---|---|---|---|---|
| setup | 8 | 8 | 8 | 5 | pip install of requirements.txt, already satisfied, and of the package, editable |
| spec | 1 | 1 | 1 | 0 | limits and design read, single-pole rule |
| tables | 139 | 126 | 139 | 106 | 126 ngspice runs (2 devices, 7 corners, 10 or 8 lengths), 4530 bias points each with .noise, and the kit facts |
| table-check | 3 | 4 | 5 | 4 | 14 direct simulations against the tables |
| sizing | 869 | 282 | 263 | 90 | until 536c371 a search of 96 candidates; since, the one point of [sizing], CS code by code (since 198b5cd, one CS scale of 8 judged at 25 code pairs, not timed on two cores), and the prediction at 25 code pairs and 7 corners |
| op-check | 19 | 20 | 20 | 15 | the operating point of the written netlist at 7 corners |
| views | 9 | 7 | 7 | 6 | GDS, SPICE and LEF of the two group cells, and the netlist of pga2 |
| guard-rings | 1 | 1 | 1 | 1 | our guard-ring check on both cells |
| tests | 192 | 234 | 259 | 123 | pytest |
| signoff | 2000 | not measured | 3875 | 2584 | lock, rebuilt, drc, lvs, pex, lef, the eight benches (below) and three faults |
| code-steps | 1 | not measured | 0 | 1 | our check of the op bench's code-step transient |
| prediction | 24 | not measured | 15 | 12 | the model against the ac, noise, stb and offset logs |
| whole run | 3266 | not measured | 4593 | 2947 | |

Every column is `.ci/run` on a clean clone with an empty HOME, held to cores 0 and 1 with `taskset`. The run of fafde4b had the machine to itself and took 49.1 minutes, 5.9 under the 55 that we keep as our bound. The run of 536c371 shared the machine with a search on the other six cores and with a stale ngspice process, so its figures lean high, and they showed the 25-pair stb bench, the load stage in every bench and the four-period HD3 run to be too slow for two cores. 3a67516's run was stopped in its signoff stage.

Signoff's spec check took 2008 s and its faults 576 s in the run of fafde4b, with the fs_125 corner added to the seven of the limits. The benches share the two cores, so the time each run of a bench took is close to its cost in processor time:

| Bench | Runs | 7bb4e7e (s) | 536c371, shared (s) | fafde4b (s) | Form in fafde4b |
|---|---|---|---|---|---|
| hd3 | 7 or 8 | 1002 | 2226 | 1292 | 5 codes, an AC run and two transient runs each, the judged run over two periods |
| stb | 7 or 8 | 1096 | 731 | 645 | short form, 5 pairs (load stage at code 0); `make stb-full` runs 25 |
| ac | 7 or 8 | 225 | 598 | 515 | 25 code pairs, from 1 MHz |
| op | 7 or 8 | 408 | 1276 | 477 | 8 operating points and the code-step transient, without the load stage |
| psrr | 40 | 444 | 581 | 415 | 5 codes, two AC points each, at tt_27, without the load stage |
| offset | 40 | 172 | 602 | 275 | two codes, three operating points each, at tt_27, without the load stage |
| hd3_max_gain | 7 or 8 | 169 | 440 | 258 | the 18 dB code |
| noise | 7 or 8 | 44 | 136 | 123 | 5 load codes, with the source summary at 18/2 dB |

The RS fault reruns the ac bench at every corner, 1058 s of runs in the faults stage of fafde4b.

The benches cost four to five times what they did at 7bb4e7e before these cuts. The resistor units went from about 90 to 418 bodies a stage once RS and RL became whole counts of one unit, each body is a behavioural element in ngspice, and every bench carries a second stage as its load. At tt_27 an operating point by source stepping took 2.2 s with the load stage and 0.7 s without it (one core, not kept). We cut the time without easing a figure:

- stb runs its short form, the load stage at code 0, with the full form as `make stb-full` (doc/benches.md says why code 0).
- op, offset and psrr run without the load stage, which none of their figures sees beyond 0.04 dB or a few percent of a glitch (doc/benches.md).
- The HD3 benches set their input from an AC run and one coarse transient, and judge two periods, which read HD3 within 0.04 dB of four on the waveforms of 35b9ff1.
- The ac sweep starts at 1 MHz, where its first figure is read.
- CI sizes the one point that `make search` wrote into designs/pga2.toml. The search itself (3456 candidates) took about 24 minutes on eight cores outside CI. On two cores the sizing stage fell from 263 s (536c371, shared) to 90 s.
- The two HD3 refusal tests run on a stand-in that bends over near 220 mVpp, which fails in a second where the old one took over a minute, and the tests stage fell to 123 s.

The layout of the whole stage, its extraction and the faults of the CS array are still ahead, and each step that adds a stage adds its row here.
