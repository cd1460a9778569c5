# CI step times

These are the step times of `.ci/run` on commit 0274c03, each in a clean clone with an empty
HOME, on this machine (2026-12-19). `.ci/step` measures the wall time and the CPU time (user plus
system) of each step and its children. One run used all 8 CPUs. The other was held to 2 CPUs by
`taskset -c 0,1`, the smallest machine CI may get. Both ended with SIGNOFF PASS (13 checks
passed, lock among them; goals and faults had nothing to judge).

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | wall, 2 CPUs (s) | CPU, 2 CPUs (s) | target (core-minutes) |
|---|---|---|---|---|---|
| install (venv, pinned PyPI packages) | 46.8 | 45.4 | 45.2 | 43.6 | 2 |
| unit tests | 5.0 | 4.9 | 6.1 | 6.0 | 2 |
| cells, LEF, fallback log, template booleans | 5.3 | 6.2 | 5.0 | 5.1 | 2 |
| routed block (OpenROAD, KLayout merge) | 7.1 | 12.6 | 10.8 | 14.6 | 4 |
| characterise: extract, ngspice at tt and ss, Liberty, Verilog, second simulation of the constraints | 28.9 | 99.2 | 62.5 | 107.3 | 3 (extract) + 30 (arcs) + 4 (falling-input constraints) |
| signoff run (drawn checks, logic, liberty, arcs, spec benches, rebuilt, lock) | 23.3 | 110.8 | 56.7 | 109.6 | 15 (drawn and models checks) + 4 (study) |
| whole run | about 116 | about 289 | about 186 | about 286 | 120 |

The targets are those of the plan's budget (section 12). Every measured step is inside its
target. The characterise step covers swante_dom_and2_1 alone: 12 ngspice sessions (per corner,
CLK, A and B arcs, capacitance, leakage and the setup bisection), which took 16 s of wall time on
8 workers and 49 s on 2. The other cells, the study benches, the critical-charge benches and the
planted faults are not built yet, so they are not in these runs (see signoff/pending).
`make flexcell-probe` is not part of CI. Its one run took 17 s of wall time.
