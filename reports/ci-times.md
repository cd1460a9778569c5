# CI step times

These are the step times of `.ci/run` on commit 7c42182, each in a clean clone with an empty
HOME, on this machine (2026-12-19). `.ci/step` measures the wall time and the CPU time (user plus
system) of each step and its children. One run used all 8 CPUs. The other was held to 2 CPUs by
`taskset -c 0,1`, the smallest machine CI may get. Both ended with SIGNOFF PASS (13 checks
passed, lock among them; goals and faults had nothing to judge).

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | wall, 2 CPUs (s) | CPU, 2 CPUs (s) | target (core-minutes) |
|---|---|---|---|---|---|
| install (venv, pinned PyPI packages) | 32.3 | 31.0 | 35.8 | 34.5 | 2 |
| unit tests | 6.7 | 7.6 | 7.4 | 7.5 | 2 |
| cells, LEF, fallback log, template booleans, finger test (kit DRC and LVS of the what-if) | 22.1 | 23.9 | 23.6 | 23.7 | 2 |
| routed block (OpenROAD, KLayout merge) | 5.0 | 9.4 | 6.5 | 9.3 | 4 |
| characterise: extract, ngspice at tt and ss, Liberty, Verilog, second simulation of the constraints | 23.2 | 71.5 | 46.8 | 76.8 | 3 (extract) + 30 (arcs) + 4 (falling-input constraints) |
| signoff run (drawn checks, logic, liberty, arcs, spec benches, rebuilt, lock) | 12.0 | 74.9 | 36.9 | 71.7 | 15 (drawn and models checks) + 4 (study) |
| whole run | about 101 | about 218 | about 157 | about 224 | 120 |

The targets are those of the plan's budget (section 12). Every measured step is inside its
target. The cells step now builds the finger what-if of swante_dom_and2_1 and runs the kit's
run_drc.py and a Magic and Netgen LVS on it, twice for the LVS (the schematic and one with a
swapped gate). The characterise step covers swante_dom_and2_1 alone: 12 ngspice sessions (per
corner, CLK, A and B arcs, capacitance, leakage and the setup bisection), which took 11 s of wall
time on 8 workers and 33 s on 2. The other cells, the study benches, the critical-charge benches
and the planted faults are not built yet, so they are not in these runs (see signoff/pending).
`make flexcell-probe` is not part of CI. Its one run took 17 s of wall time.
