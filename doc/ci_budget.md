# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME, held to two cores with `taskset`.

| Stage | 7bb4e7e (s) | 7b787a7 (s) | 3a67516, cores 0 and 1 (s) | Content |
|---|---|---|---|---|
| setup | 8 | 3 | 8 | pip install of requirements.txt, already satisfied, and of the package, editable |
| spec | 1 | 1 | 1 | limits and design read, single-pole rule |
| tables | 139 | 521 | 126 | 126 ngspice runs (2 devices, 7 corners, 10 or 8 lengths), 4530 bias points each with .noise, and the kit facts (9 runs) |
| table-check | 3 | 45 | 4 | 14 direct simulations against the tables |
| sizing | 869 | 868 | 282 | 96 candidates at 7 corners, CS code by code, and the chosen point predicted at 25 code pairs and 7 corners |
| op-check | 19 | 19 | 20 | the operating point of the written netlist at 7 corners |
| views | 9 | 9 | 7 | GDS, SPICE and LEF of the two group cells, and the netlist of pga2 |
| guard-rings | 1 | 0 | 1 | our guard-ring check on both cells |
| tests | 192 | 184 | 234 | pytest, 1010 tests and 5 listed misses (919 and 6 before) |
| signoff | 2000 | 1481 | not measured | signoff run: lock, rebuilt, drc, lvs, pex, lef, the eight benches (below), and three faults (the RS fault rebuilds the views and runs the ac bench at 7 corners) |
| code-steps | 1 | 1 | not measured | our check of the op bench's code-step transient at 7 corners |
| prediction | 24 | 22 | not measured | the model at 3 corners and 25 code pairs against the ac and noise logs, and its offset against the 40 samples |
| whole run | 3266 | 3154 | not measured | |

Every column is `.ci/run` on a clean clone held to two cores. The run of commit 7bb4e7e had cores 2 and 3 of the machine, while another two-core run used cores 0 and 1 for its first 33 minutes, so its figures lean high. The whole run took 54.4 of its 60 minutes.

The tables, the table check and the decoder check now include the files of the kit's library section directly, where they used its `.lib`. ngspice read the combined library through `.lib` in 8 to 10 s in one-off runs and reads the same files as includes in under half a second, so the tables fell from 521 to 139 s with the same data (every array of the 756 table files equal). That bought back what the corrected benches cost.

Signoff's spec check took 1785 s and its faults 213 s. The benches share the cores, so the time each run of a bench took on 2 cores is close to its cost in CPU:

| Bench | Runs | 7bb4e7e, all runs (s) | 7b787a7, all runs (s) | Content |
|---|---|---|---|---|
| stb | 7 | 1096 | 861 | 150 AC runs a corner, each after an operating point |
| hd3 | 7 | 1002 | 803 | 5 codes, three transient runs each |
| psrr | 40 | 444 | 236 | 5 codes, two AC points each, at tt_27 |
| op | 7 | 408 | 335 | 8 operating points and the code-step transient |
| ac | 7 | 225 | 146 | 25 code pairs |
| offset | 40 | 172 | 85 | three operating points at tt_27 |
| hd3_max_gain | 7 | 169 | 141 | the 18 dB code, three transient runs |
| noise | 7 | 44 | 27 | 5 load codes |

The benches cost 35% more than before. Each run now starts Python, reads the kit's models for the resistor edit and writes the edited copy, and every operating point comes from source stepping (finding BR7 of the design review). The sample benches, with one short simulation a run, gained the most. The sizing is now the largest stage after signoff, and it spends most of its time in the final prediction, which solves the nodal model of both stages at about 150 frequencies for every pair of codes at every corner. A later run on an unchanged tree simulates and sizes nothing, because the manifests mark the tables, the kit facts and the sizing up to date, but CI starts from a clean clone and always builds them.

The margin is 5.6 minutes on two cores. The layout of the whole stage, its extraction and the faults of the CS array are still ahead, and each step that adds a stage adds its row here.

The two-core run of this change (3a67516) had cores 0 and 1 while a six-core run of the same commit used cores 2 to 7. It was stopped in its signoff stage to free the cores for the final run, so the signoff, code-step and prediction stages and the whole run were not measured on two cores, and this change's total against the 55 minutes is not known. The sizing fell from 869 to 282 s, because each search process now keeps its linear algebra on one thread. In the six-core run signoff's spec check took 1816 s and its faults 316 s, and in an eight-core run of the same point shared with pytest 1406 and 308 s, against 617 s for the whole signoff stage of b1358ad on eight cores. The offset bench now measures two codes. The short form of the benches that a run over 55 minutes calls for (stb with the load stage at its least-margin code, the full form as a make target) is not built.
