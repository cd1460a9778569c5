# CI step times

These are the step times of `.ci/run` on commit a9c458b, each in a clean clone with an empty
HOME, on this machine (2026-12-19). `.ci/step` measures the wall time and the CPU time (user plus
system) of each step and its children. One run used all 8 CPUs. The other was held to 2 CPUs by
`taskset -c 0,1`, the smallest machine CI may get. Both ended with SIGNOFF OPEN (11 checks
passed, liberty and arcs open on signoff/pending).

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | wall, 2 CPUs (s) | CPU, 2 CPUs (s) | target (core-minutes) |
|---|---|---|---|---|---|
| install (venv, pinned PyPI packages) | 34.6 | 32.9 | 37.0 | 35.0 | 2 |
| unit tests | 2.3 | 2.2 | 2.0 | 2.0 | 2 |
| cells, LEF, fallback log, template booleans, Verilog | 3.7 | 4.7 | 4.1 | 4.2 | 2 |
| routed block (OpenROAD, KLayout merge) | 6.7 | 11.5 | 7.2 | 9.4 | 4 |
| signoff run (drawn checks, logic, spec benches, rebuilt, lock) | 17.3 | 84.8 | 41.1 | 74.0 | 15 (drawn and models checks) + 4 (study) |
| whole run | about 65 | about 136 | about 92 | about 125 | 120 |

The targets are those of the plan's budget (section 12). Every measured step is inside its
target. Extraction, characterisation, the study benches, the critical-charge benches and the
planted faults are not built yet, so they are not in these runs (see signoff/pending).
`make flexcell-probe` is not part of CI. Its one run took 17 s of wall time.
