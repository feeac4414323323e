# CI budget

CI must end within 60 minutes on a 2-core machine. We time every stage of `.ci/run`, which prints the seconds of each, on a clean clone with an empty HOME.

| Stage | 8 cores (s) | 2 cores (s) | Content |
|---|---|---|---|
| setup | 2 | 0 | pip install of requirements.txt, already satisfied |
| views | 1 | 0 | GDS, SPICE and LEF of pga2_input_pair and pga2_mirror |
| guard-rings | 0 | 1 | our guard-ring check on both cells |
| tests | 1 | 1 | pytest |
| signoff | 7 | 6 | signoff run: lock, drc, lvs, pex, lef, spec (no bench yet) and two faults |
| whole run | 10 | 9 | |

The 8-core column is `.ci/run` on the machine that CI runs on, which had 8 cores. The 2-core column is the same run held to two cores with `taskset -c 0,1`. On a machine without the Python packages, their installation (gdstk, klayout, numpy, pytest, about 200 MB) took 7 s more on the 8-core machine.

Most of the 45 minutes estimated in "PGA2 and its sizing tool" (section CI budget) is still ahead: gm/ID tables (5 minutes), the benches at seven corners with 40 mismatch samples (10 to 15 minutes), and the faults that re-simulate (10 minutes). Each step that adds a stage adds its row here.
