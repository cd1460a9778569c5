# CI step times

The last measured runs of `.ci/run`, each on a clean clone with an empty HOME, on this machine
(2026-12-19). `.ci/step` measured wall time and the CPU time (user + system) of each step and its
children. The nproc 8 run is of commit 5986c25, with all 8 CPUs; the nproc 2 run is of commit
128a8b3 (the same cells, flow and checks; 5986c25 only moved the cell-table reader into
swante/cells.py and dropped an unused variable of flow/def2gds.py), held to 2 CPUs
by `taskset -c 0,1`, the smallest machine CI may get. Both ended with
SIGNOFF OPEN (11 checks passed; liberty and arcs open, on signoff/pending).

| step | wall, nproc 8 (s) | CPU, nproc 8 (s) | wall, nproc 2 (s) | CPU, nproc 2 (s) | target (core-minutes, architecture section 12) |
|---|---|---|---|---|---|
| install (venv, pinned PyPI packages) | 49.2 | 47.7 | 37.8 | 36.6 | 4 |
| unit tests | 2.6 | 2.5 | 2.0 | 2.0 | 2 |
| cells, LEF, fallback log, template booleans, Verilog | 4.8 | 5.7 | 3.4 | 3.5 | 2 |
| routed block (OpenROAD, KLayout merge) | 7.4 | 13.1 | 6.6 | 8.8 | 8 |
| signoff run (drawn checks, logic, spec benches, rebuilt, lock) | 21.0 | 112.0 | 46.3 | 84.3 | 15 (drawn and models checks) + 4 (study) |
| whole run | about 85 | about 181 | about 96 | about 135 | 120 |

Not yet in these runs: extraction and characterisation, the study benches, the critical-charge
benches and the planted faults (all on signoff/pending). Every measured step is inside its target.
