# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME.

| Stage | 8 cores (s) | 2 cores (s) | Content |
|---|---|---|---|
| setup | 1 | 1 | pip install of requirements.txt, already satisfied |
| spec | 1 | 1 | limits and design read, single-pole rule |
| tables | 87 | 444 | 126 ngspice runs (2 devices, 7 corners, 10 or 8 lengths), 4530 bias points each with .noise, and the kit facts (9 runs) |
| table-check | 9 | 42 | 14 direct simulations against the tables |
| sizing | 218 | 396 | 96 candidates at 7 corners, CS code by code, and the chosen point predicted at 25 code pairs and 7 corners |
| op-check | 9 | 8 | the operating point of the written netlist at 7 corners |
| views | 5 | 4 | GDS, SPICE and LEF of the two group cells, and the netlist of pga2 |
| guard-rings | 0 | 0 | our guard-ring check on both cells |
| tests | 62 | 79 | pytest, 846 tests and 5 listed misses |
| signoff | 146 | 433 | signoff run: lock, rebuilt, drc, lvs, pex, lef, the ac, stb, noise and op benches at 7 corners, and three faults (the RS fault rebuilds the views and runs the ac bench at 7 corners) |
| code-steps | 1 | 1 | our check of the op bench's code-step transient at 7 corners |
| prediction | 14 | 17 | the model at 3 corners and 25 code pairs against the ac and noise logs |
| whole run | 553 | 1426 | |

The 8-core column is `.ci/run` on the machine that CI runs on, which had 8 cores, at commit "Schematic benches of PGA2 in signoff (ac, stb, noise, op) at every corner, ..." (b136970). The 2-core column is the same run at the same commit held to two cores with `taskset -c 0,1`. Signoff ran the seven corners of each bench at once there, so the benches shared the two cores. The whole run took 24 of its 60 minutes there. On a machine without the Python packages, their installation from requirements.txt into a new virtual environment took 10 s more on the 8-core machine, measured at commit "Device facts from the gm/ID tables" with the same requirements.

The tables and the sizing take most of the time. Each table run spends about 3.5 s loading the kit's combined library and about 1.5 s on the sweep and the 4530 noise points. The sizing spends most of its time in the final prediction, which solves the nodal model of both stages at about 150 frequencies for every pair of codes at every corner, four times over for the gain and the three return ratios. Both stay under the 10 minutes that we allow a stage, so neither grid is thinned. A later run on an unchanged tree simulates and sizes nothing, because the manifests mark the tables, the kit facts and the sizing up to date, but CI starts from a clean clone and always builds them.

Of the signoff stage the stb bench takes the longest, 55 to 70 s a corner on one core, because ngspice finds an operating point before each of its 150 AC runs. The offset bench with 40 mismatch samples and the HD3 benches are still ahead, as are the faults of the CS array. Each step that adds a stage adds its row here.
