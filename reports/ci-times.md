# CI step times

The last measured runs of `.ci/run`, each on a clean clone of commit 128a8b3 with an empty HOME,
on this machine (2026-12-19). `.ci/step` measured wall time and the CPU time (user + system) of
each step and its children. The first run could use all 8 CPUs (`nproc` 8); the second was held
to 2 by `taskset -c 0,1` (`nproc` 2), the smallest machine CI may get. Both ended with
SIGNOFF OPEN (11 checks passed; liberty and arcs open, on signoff/pending).

| step | wall, nproc 8 (s) | CPU, nproc 8 (s) | wall, nproc 2 (s) | CPU, nproc 2 (s) | target (core-minutes, architecture section 12) |
|---|---|---|---|---|---|
| install (venv, pinned PyPI packages) | 51.2 | 49.7 | 37.8 | 36.6 | 4 |
| unit tests | 2.3 | 2.3 | 2.0 | 2.0 | 2 |
| cells, LEF, fallback log, template booleans, Verilog | 6.8 | 7.7 | 3.4 | 3.5 | 2 |
| routed block (OpenROAD, KLayout merge) | 7.4 | 12.4 | 6.6 | 8.8 | 8 |
| signoff run (drawn checks, logic, spec benches, rebuilt, lock) | 22.2 | 106.5 | 46.3 | 84.3 | 15 (drawn and models checks) + 4 (study) |
| whole run | about 90 | about 179 | about 96 | about 135 | 120 |

Not yet in these runs: extraction and characterisation, the study benches, the critical-charge
benches and the planted faults (all on signoff/pending). Every measured step is inside its target.
