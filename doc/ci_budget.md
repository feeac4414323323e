# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME.

| Stage | 8 cores (s) | 2 cores (s) | Content |
|---|---|---|---|
| setup | 3 | 1 | pip install of requirements.txt, already satisfied |
| spec | 0 | 1 | limits and design read, single-pole rule |
| tables | 95 | 428 | 126 ngspice runs (2 devices, 7 corners, 10 or 8 lengths), 4530 bias points each with .noise, and the kit facts (9 runs) |
| table-check | 10 | 31 | 14 direct simulations against the tables |
| sizing | 241 | 365 | 96 candidates at 7 corners, CS code by code, and the chosen point predicted at 25 code pairs and 7 corners |
| op-check | 8 | 7 | the operating point of the written netlist at 7 corners |
| views | 3 | 4 | GDS, SPICE and LEF of the two group cells, and the netlist of pga2 |
| guard-rings | 1 | 0 | our guard-ring check on both cells |
| tests | 53 | 66 | pytest, 718 tests and 3 listed misses |
| signoff | 10 | 14 | signoff run: lock, rebuilt, drc, lvs, pex, lef, spec (no bench yet) and two faults |
| whole run | 424 | 917 | |

The 8-core column is `.ci/run` on the machine that CI runs on, which had 8 cores, at commit "Sizing notes and pending rows with the corrected HD3 bound" (3327e1c). The 2-core column is the same run at the same commit held to two cores with `taskset -c 0,1`; the sizing there ran eight processes on the two cores, and a sizing outside CI ran on the other six cores at the same time. On a machine without the Python packages, their installation from requirements.txt into a new virtual environment took 10 s more on the 8-core machine, measured at commit "Device facts from the gm/ID tables" with the same requirements.

The tables and the sizing take most of the time. Each table run spends about 3.5 s loading the kit's combined library and about 1.5 s on the sweep and the 4530 noise points. The sizing spends most of its time in the final prediction, which solves the nodal model of both stages at about 150 frequencies for every pair of codes at every corner, four times over for the gain and the three return ratios. Both stay under the 10 minutes that we allow a stage, so neither grid is thinned. A later run on an unchanged tree simulates and sizes nothing, because the manifests mark the tables, the kit facts and the sizing up to date, but CI starts from a clean clone and always builds them.

The benches at seven corners with 40 mismatch samples (10 to 15 minutes in "PGA2 and its sizing tool", section CI budget) and the faults that re-simulate (10 minutes) are still ahead. Each step that adds a stage adds its row here.
