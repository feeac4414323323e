# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME.

| Stage | 8 cores (s) | 2 cores (s) | Content |
|---|---|---|---|
| setup | 2 | 2 | pip install of requirements.txt, already satisfied |
| spec | 0 | 0 | limits and design read, single-pole rule |
| tables | 87 | 400 | 126 ngspice runs (2 devices, 7 corners, 10 or 8 lengths), 4530 bias points each with .noise |
| table-check | 9 | 33 | 14 direct simulations against the tables |
| views | 1 | 1 | GDS, SPICE and LEF of pga2_input_pair and pga2_mirror |
| guard-rings | 0 | 0 | our guard-ring check on both cells |
| tests | 3 | 3 | pytest, 443 tests and 2 listed misses |
| signoff | 7 | 7 | signoff run: lock, drc, lvs, pex, lef, spec (no bench yet) and two faults |
| whole run | 109 | 446 | |

The 8-core column is `.ci/run` on the machine that CI runs on, which had 8 cores, at commit "Device facts from the gm/ID tables". The 2-core column is the same run held to two cores with `taskset -c 0,1`. On a machine without the Python packages, their installation from requirements.txt into a new virtual environment took 10 s more on the 8-core machine.

The tables take most of the time. Each run spends about 3.5 s loading the kit's combined library and about 1.5 s on the sweep and the 4530 noise points. At 400 s on two cores they stay under the 10 minutes that we allow them, so the grid is not thinned. A later run on an unchanged tree simulates nothing, because the manifest marks every table up to date, but CI starts from a clean clone and always builds them.

Most of the 45 minutes estimated in "PGA2 and its sizing tool" (section CI budget) is still ahead: the benches at seven corners with 40 mismatch samples (10 to 15 minutes) and the faults that re-simulate (10 minutes). Each step that adds a stage adds its row here.
