# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME.

| Stage | 8 cores (s) | 2 cores (s) | Content |
|---|---|---|---|
| setup | 2 | 3 | pip install of requirements.txt, already satisfied |
| spec | 1 | 1 | limits and design read, single-pole rule |
| tables | 156 | 521 | 126 ngspice runs (2 devices, 7 corners, 10 or 8 lengths), 4530 bias points each with .noise, and the kit facts (9 runs) |
| table-check | 15 | 45 | 14 direct simulations against the tables |
| sizing | 552 | 868 | 96 candidates at 7 corners, CS code by code, and the chosen point predicted at 25 code pairs and 7 corners |
| op-check | 15 | 19 | the operating point of the written netlist at 7 corners |
| views | 6 | 9 | GDS, SPICE and LEF of the two group cells, and the netlist of pga2 |
| guard-rings | 1 | 0 | our guard-ring check on both cells |
| tests | 134 | 184 | pytest, 921 tests and 6 listed misses (919 on 2 cores, before two offset tests were added) |
| signoff | 507 | 1481 | signoff run: lock, rebuilt, drc, lvs, pex, lef, the eight benches (below), and three faults (the RS fault rebuilds the views and runs the ac bench at 7 corners) |
| code-steps | 1 | 1 | our check of the op bench's code-step transient at 7 corners |
| prediction | 23 | 22 | the model at 3 corners and 25 code pairs against the ac and noise logs, and its offset against the 40 samples |
| whole run | 1413 | 3154 | |

The 8-core column is `.ci/run` on the machine that CI runs on, which had 8 cores, at commit f44bda3 ("Pending rows and bench notes with the figures of the CI run of 7b787a7"). The 2-core column is the same run at commit 7b787a7 held to two cores with `taskset -c 0,1`. The two commits have the same benches and netlist, and 7b787a7 lacks two offset tests and the offset folder search of `mosaic-gain compare`. The whole run took 53 of its 60 minutes on two cores.

The same stages ran slower on this machine than when they were last timed at commit b136970 (tables 156 against 87 s and sizing 552 against 218 s on 8 cores), with no change to the tables or the sizing. We take the slower figures as the budget.

Signoff's spec check took 418 s on 8 cores and 1324 s on 2, and its faults 88 and 157 s. The benches share the cores, so the time each run of a bench took on 2 cores is close to its cost in CPU:

| Bench | Runs | 2 cores, all runs (s) | Content |
|---|---|---|---|
| stb | 7 | 861 | 150 AC runs a corner, each after an operating point |
| hd3 | 7 | 803 | 5 codes, three transient runs each |
| op | 7 | 335 | 8 operating points and the code-step transient |
| psrr | 40 | 236 | 5 codes, two AC points each, at tt_27 |
| ac | 7 | 146 | 25 code pairs |
| hd3_max_gain | 7 | 141 | the 18 dB code, three transient runs |
| offset | 40 | 85 | three operating points at tt_27 |
| noise | 7 | 27 | 5 load codes |

The hd3, hd3_max_gain, psrr and offset benches added about 630 s to the 2-core run. The sizing and the tables still take most of the time. Each table run spends about 3.5 s loading the kit's combined library, and the sizing spends most of its time in the final prediction, which solves the nodal model of both stages at about 150 frequencies for every pair of codes at every corner. A later run on an unchanged tree simulates and sizes nothing, because the manifests mark the tables, the kit facts and the sizing up to date, but CI starts from a clean clone and always builds them.

The margin is 7 minutes on two cores. The layout of the whole stage, its extraction and the faults of the CS array are still ahead, and each step that adds a stage adds its row here.
