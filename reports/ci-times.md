# CI step times

These are the step times of `.ci/run` on commit 661896f, each in a clean clone with an empty
HOME, on this machine (2026-12-20). `.ci/step` measures the wall time and the CPU time (user plus
system) of each step and its children. One run used all 8 CPUs. The other was held to 2 CPUs by
`taskset -c 0,1`, the smallest machine CI may get. Both ended with SIGNOFF PASS (13 checks
passed, lock among them; goals and faults had nothing to judge).

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | wall, 2 CPUs (s) | CPU, 2 CPUs (s) | target (core-minutes) |
|---|---|---|---|---|---|
| install (venv, pinned PyPI packages) | 26.5 | 25.2 | 33.1 | 31.7 | 2 |
| unit tests | 6.2 | 7.0 | 6.9 | 7.0 | 2 |
| cells, LEF, fallback log, template booleans, finger test (kit DRC and LVS of the what-if) | 20.5 | 21.9 | 19.0 | 19.1 | 2 |
| routed block (OpenROAD, KLayout merge) | 5.3 | 8.8 | 4.6 | 6.9 | 4 |
| characterise: extract, ngspice at tt and ss, Liberty, Verilog, second simulation of the constraints | 22.4 | 65.1 | 32.0 | 52.3 | 3 (extract) + 30 (arcs) + 4 (falling-input constraints) |
| signoff run (drawn checks, logic, liberty, arcs, spec benches, rebuilt, lock) | 13.4 | 70.0 | 31.6 | 58.0 | 15 (drawn and models checks) + 4 (study) |
| whole run | about 94 | about 198 | about 127 | about 175 | 120 |

The targets are those of the plan's budget (section 12). Every measured step is inside its
target. The runs of 7c42182 took about 101 s and 157 s of wall time. The cells step builds the finger what-if of swante_dom_and2_1 and runs the kit's
run_drc.py and a Magic and Netgen LVS on it, twice for the LVS (the schematic and one with a
swapped gate). The characterise step covers swante_dom_and2_1 alone, in 12 ngspice sessions
(per corner, CLK, A and B arcs, capacitance, leakage and the setup bisection). The other cells,
the study benches, the critical-charge benches and the planted faults are not built yet, so they
are not in these runs (see signoff/pending). `make flexcell-probe` is not part of CI. Its run with
the probe of 661896f, which builds the inverter on both canvases, took 21 s of wall time.

## Commit e132f6a

The placer's zone routing made two steps longer. One clean-clone run on 8 CPUs ended with
SIGNOFF PASS and the same 13 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 47.8 | 46.4 | 2 |
| unit tests | 31.1 | 32.0 | 2 |
| cells, with the finger and routing what-ifs | 69.5 | 71.1 | 2 |
| routed block | 8.1 | 13.3 | 4 |
| characterise | 29.2 | 94.1 | 37 |
| signoff run | 19.2 | 97.1 | 19 |
| whole run | about 205 | about 354 | 120 |

The unit tests now run the zone search to its step limit where it must fail (the 5-site
latch, about 10 s). The cells step adds the cross-coupled what-if through the kit's DRC and two
LVS runs, and the DICE what-if's search, which fails as its listed miss (about 30 s). The
install step downloads the pinned packages and varies with the network. The 2-CPU run was not
repeated for this commit.

## Commit 6e0b535

The zone routing was rewritten (trunks in plan order, a row routed a net at a time with
forward checking). One clean-clone run on 8 CPUs ended with SIGNOFF PASS and the same 13
checks. Three DICE search probes ran on the same machine during this run, so the wall times
of the cells and characterise steps are higher than on an idle machine.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 39.4 | 37.9 | 2 |
| unit tests | 14.3 | 14.8 | 2 |
| cells, with the finger and routing what-ifs | 125.3 | 126.2 | 2 |
| routed block | 7.9 | 14.1 | 4 |
| characterise | 36.1 | 107.4 | 37 |
| signoff run | 20.4 | 93.6 | 19 |
| whole run | about 243 | about 394 | 120 |

The cells step is over its 2 core-minute target. Most of the rise is the DICE what-if's
search, which runs 100 row searches in each of its two passes before it fails as its listed
miss (33.6 s in a pytest run of the kit tests alone). The unit tests are faster because the
5-site latch now fails in about 2 s.

## Commit 6c155f3

The pMOS-finger what-if became a passing kit DRC test. One clean-clone run on 8 CPUs, with
nothing else on the machine, ended with SIGNOFF PASS and the same 13 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 40.7 | 39.4 | 2 |
| unit tests | 13.4 | 14.3 | 2 |
| cells, with the finger and routing what-ifs | 114.6 | 115.9 | 2 |
| routed block | 6.8 | 13.4 | 4 |
| characterise | 30.2 | 94.3 | 37 |
| signoff run | 19.8 | 96.6 | 19 |
| whole run | about 226 | about 374 | 120 |

The cells step ran 4 kit tests and 1 listed miss. At 115.9 CPU seconds it is just inside its
2 core-minute target, and the DICE what-if's failing search is its largest part.

## Commit a6ec1d5

The row wiring became one CP-SAT model, and the DICE what-if is wired and passes the kit's DRC
and LVS. One clean-clone run on 8 CPUs ended with SIGNOFF PASS and the same 13 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 59.6 | 58.0 | 2 |
| unit tests | 59.4 | 60.4 | 2 |
| cells, with the what-ifs through the kit's DRC and LVS and the hash-seed builds | 151.8 | 161.0 | 2 (cells and their wiring) + 3 (the what-ifs' kit DRC and LVS) |
| routed block | 7.8 | 14.1 | 4 |
| characterise | 28.4 | 94.6 | 37 |
| signoff run | 24.2 | 102.3 | 19 |
| whole run | about 331 | about 490 | 120 |

The cells step is inside its two budget lines, 5 core-minutes together. A pytest run of that
step's tests alone with `--durations` on the same machine split it as follows. The four kit
tests (the finger what-if's DRC and LVS, the pMOS-finger DRC, the cross-coupled and the DICE
what-ifs' DRC and LVS) took 97.6 s, 1.6 core-minutes of their 3. The builds of the library cell
and the three what-ifs under two hash seeds took 47.7 s, most of it the start of eight
Python processes, and with `make cells` and the DICE solve of the kit test the cells and their
wiring come to about 1 core-minute of their 2. The DICE what-if's model solves in 0.89
deterministic units and 2 to 3 s of wall time. The unit tests grew from 13 s to about 60 s,
because the routing tests solve the cross-coupled what-if about twenty times (the cost, core,
tie-break and stub tests) and the DICE what-if three times. They are inside their 2
core-minute target.

## Commit 8bfa7a4

swante_twin_and2_1 and swante_int_and2_1 joined the library, with the INT phase bench and the
VG-contact fault. One clean-clone run on 8 CPUs ended with SIGNOFF PASS and 14 checks, faults
now among them.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 73.4 | 70.0 | 2 |
| unit tests | 68.1 | 68.7 | 2 |
| cells, with the what-ifs through the kit's DRC and LVS and the hash-seed builds | 208.7 | 220.9 | 2 (cells and their wiring) + 3 (the what-ifs' kit DRC and LVS) |
| routed block | 11.1 | 27.8 | 4 |
| characterise | 90.1 | 405.8 | 37 |
| signoff run | 43.8 | 189.3 | 19 + 4 (study) |
| whole run | about 495 | about 982 | 120 |

Every step is inside its target, and the whole run takes about 16 core-minutes of 120. The
cells step grew by about 1 core-minute, most of it the two new cells built under two hash seeds
in four more Python processes. Characterisation covers three cells now, in 36 ngspice sessions,
and sign-off's `faults` check redraws every cell in a copy of the project for the VG-contact
patch, which takes 12.8 s of wall time. The INT phase bench takes a few seconds a corner.

## Commit 8d4bc66

The what-ifs left the cells step for a `whatif` step of their own, where sign-off judges them
(signoff/whatif.toml, `--only drc,lvs,lef,original`), and the project's own DRC and LVS runs
were removed. One clean-clone run on 8 CPUs, beside the specification's lock, ended with SIGNOFF
PASS and 14 checks, lock and faults among them. The `whatif` step's sign-off ended SIGNOFF
PARTIAL with drc, lvs, lef and original passed for the four what-ifs.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 51.4 | 49.9 | 2 |
| unit tests | 58.0 | 61.6 | 2 |
| cells: the library cells, LEF, fallback log, template booleans, the library cells under hash seed 1 | 21.9 | 26.6 | 3 |
| whatif: the four what-ifs, their drain distances and hash-seed builds, the what-if sign-off | 58.7 | 82.7 | 3 |
| routed block | 9.3 | 27.7 | 4 |
| characterise | 64.2 | 289.6 | 37 |
| signoff run | 33.7 | 115.7 | 19 + 4 (study) |
| whole run | about 297 | about 654 | 120 |

Before this change the cells step held the what-ifs too. Run alone on the same machine in a
worktree of 51a6c38 (`make cells test-built` with its kit tests), it took 207.1 s of wall time
and 209.5 s of CPU. The cells and whatif steps now take 109.3 s of CPU together, and the
what-if sign-off itself about 11 s of wall time. An earlier clean-clone run of the same commit,
outside the lock's folder, took 34.6 s of CPU in the cells step and 103.3 s in the whatif step.

## Commit 9f35a06

The routed block now uses the platform's power grid and holds the stripe sweep, 18 fixed
cells under two VDD stripes, and runs flow/pdn_clear.tcl before detailed routing. The block
step also runs the `block` test. Sign-off has a second planted fault, the block without the
step, which `faults` rebuilds with `make block` in a copy and judges with `routed`. One
clean-clone run on 8 CPUs, beside the specification's lock, ended with SIGNOFF PASS and 14
checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 67.5 | 65.7 | 2 |
| unit tests, with the power-grid via cases (12 OpenROAD runs) | 75.2 | 82.9 | 2 |
| cells | 26.2 | 30.7 | 3 |
| whatif | 72.7 | 102.1 | 3 |
| routed block, with the step and the `block` test | 18.1 | 54.8 | 4 |
| characterise | 91.3 | 417.0 | 37 |
| signoff run, with two planted faults | 89.1 | 256.6 | 19 + 4 (study) + 6 (faults) |
| whole run | about 440 | about 1010 | 120 |

The routed block takes 0.9 core-minutes of its 4. In the same run sign-off's `faults` check
took 58.3 s of wall time for both faults. The run of 4f675a6, whose code differs from
9f35a06 only in comments, the README and the case runner's time limit, ran beside a probe of
a dense block on the same machine and measured 55.7 s of CPU for the block step and 257.5 s
for sign-off.

## Commit a6607c5

The DICE latch swante_dice_dlhq_1 joined the library. The cells step builds it, the whatif
step builds a fifth what-if (the latch with two-finger writes, whose `drc` and `lvs` items are
open in signoff/pending), and the routed block holds the latch with five stripe-sweep cells.
The characterise step adds the latch's arcs at both corners and its setup, hold and pulse-width
searches: 422 ngspice sessions of 2,022 runs, four constraint rows one after another, each
row's searches advancing together one trial a round. The whole characterisation ran 474
sessions of 3,476 runs in 129.7 s of wall time. Sign-off judges the latch in every drawn and
models check. One clean-clone run on 8 CPUs, beside the specification's lock, ended with
SIGNOFF PASS and 14 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 51.0 | 49.5 | 2 |
| unit tests | 60.5 | 67.6 | 2 |
| cells | 33.5 | 38.2 | 3 |
| whatif | 76.5 | 103.6 | 3 |
| routed block | 22.6 | 67.4 | 4 |
| characterise, with the latch | 163.6 | 873.6 | 37 |
| signoff run | 121.7 | 332.8 | 19 + 4 (study) + 6 (faults) |
| whole run | about 529 | about 1533 | 120 |

The characterise step takes 14.6 core-minutes of its 37. The run of bee08f4, which had the
latch but not the fifth what-if nor the shared edge measure, took 760.1 s of CPU for it and
242.8 s for sign-off. Both runs characterised the same netlists with the same decks, and
their characterise steps differ by 15 % in CPU time.

## Commit 7c99d74

The ORFS demo (flow/orfs/) runs as the `orfs` step: the `orfs` tests, the flow through ORFS's
own Makefile in an empty build/orfs, the masters check and sign-off's placement, grid,
routing, drc and lvs on the demo. The cells step builds swante_dom_and2_1 at 5 sites and
swante_int_and2_1 at 10, with the side keep-out, and the whatif step finds the DICE what-if
refused at 12 sites (its items open in signoff/pending). One clean-clone run on 8 CPUs, beside
the specification's lock, with an empty HOME, ended with SIGNOFF PASS and 14 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 50.1 | 48.6 | 2 |
| unit tests | 70.9 | 81.5 | 2 |
| cells | 36.8 | 40.3 | 3 |
| whatif | 90.8 | 120.2 | 3 |
| routed block | 21.2 | 70.9 | 3 |
| orfs | 200.1 | 404.9 | 6 |
| characterise | 152.2 | 823.2 | 30 + 4 |
| signoff run | 118.7 | 304.5 | 11 + 4 (study) + 6 (faults) |
| whole run | about 741 | about 1894 | 120 |

The `orfs` step takes 6.7 core-minutes, over its line of 6, which the plan re-sets from this
first measured run. The ORFS stages account for 274.6 s of the step's CPU by their own logs,
168.8 s of it in detailed routing (eight threads) and 79.9 s in global routing with its
repair. The other 130.3 s, found by difference, are the `orfs` tests, the masters check and
sign-off's five checks, whose drc took 17 s and lvs 10 s of wall time. Two runs of `make orfs`
in the work tree with NUM_CORES=4 took 352 s (at PLACE_DENSITY 0.65) and 341 s (at 0.88) of
CPU for the whole target.

## Commit c875bdc

Every net of a row but the rails is now in the row wiring model. Before the change, the DICE
flip-flop what-if (swante_whatif_dice_dff at 29 sites, as committed) was built with the placer
of 66ba229, and after it with this one, each alone in one process on this machine. Neither
wires it.

| placer | Booleans | constraints | answer | deterministic time | CPU for model, solve, core (s) |
|---|---|---|---|---|---|
| 66ba229 | 39,240 | 166,118 | infeasible, core S1 | 1.34 | 7.1, 3.1, 30.2 |
| c875bdc | 48,260 | 213,046 | infeasible, core DB, DN, M1 to M4, RESET_B, RST, S1, S4 | 5.24 | 8.3, 13.5, 72.5 |

The refusal costs the whatif step about 95 s of CPU. The cells and whatif steps each have a
line of 3 core-minutes. One clean-clone run of c875bdc on 8 CPUs, beside the specification's
lock, with an empty HOME, ended with SIGNOFF PASS and 14 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 61.5 | 59.9 | 2 |
| unit tests | 116.4 | 126.6 | 2 |
| cells | 67.9 | 71.9 | 3 |
| whatif | 239.1 | 271.4 | 3 |
| routed block | 27.7 | 81.6 | 3 |
| orfs | 226.7 | 444.0 | 6 |
| characterise | 161.9 | 891.3 | 30 + 4 |
| signoff run | 134.9 | 375.4 | 11 + 4 (study) + 6 (faults) |
| whole run | about 1037 | about 2222 | 120 |

Three steps are over their lines, and signoff/pending lists each. The unit tests take 2.1
core-minutes, where 7c99d74's took 1.4. The whatif step takes 4.5 core-minutes, of which the
refused flip-flop takes about 1.6. The orfs step takes 7.4 core-minutes, where 7c99d74's took
6.7. A work-tree run of the unit tests beside this
CI run took 108 s, 21 s of it wiring swante_dice_dlhq_1 for its fixture and 19 s refusing the
DICE latch what-if at 10 sites.

## Commit 111cda3

One clean-clone run on 8 CPUs, with nothing else of ours on the machine, ended with SIGNOFF
PASS and 14 checks.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 59.9 | 58.1 | 2 |
| unit tests | 101.9 | 112.8 | 2 |
| cells | 65.6 | 70.2 | 3 |
| whatif | 233.7 | 266.5 | 3 |
| routed block | 23.6 | 75.0 | 3 |
| orfs | 204.4 | 418.2 | 6 |
| characterise | 146.0 | 788.5 | 30 + 4 |
| signoff run | 115.2 | 333.1 | 11 + 4 (study) + 6 (faults) |
| whole run | about 950 | about 2122 | 120 |

The unit tests are inside their line here (1.9 core-minutes). The whatif step (4.4
core-minutes) and the orfs step (7.0) are over their lines.

## Commit 53ef5d1

One clean-clone run on 8 CPUs, again with nothing else of ours on the machine, ended with
SIGNOFF PASS and 14 checks. Every step took more CPU than in the run of 111cda3, the unit tests
135.3 s (2.3 core-minutes), so their line is met in some runs and not in others, and
signoff/pending keeps listing them with the whatif and orfs steps.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 67.8 | 66.2 | 2 |
| unit tests | 123.3 | 135.3 | 2 |
| cells | 70.6 | 75.2 | 3 |
| whatif | 263.3 | 293.1 | 3 |
| routed block | 31.5 | 86.9 | 3 |
| orfs | 226.6 | 449.2 | 6 |
| characterise | 162.3 | 879.1 | 30 + 4 |
| signoff run | 142.9 | 381.6 | 11 + 4 (study) + 6 (faults) |
| whole run | about 1088 | about 2367 | 120 |

## Commit e09d38a

One clean-clone run on 8 CPUs ended with SIGNOFF PASS and 14 checks. The characterise step
now takes the domino falling-input setup as 4 x 4 tables (48 ngspice sessions, 2,736 runs at
both corners) and their second simulation, 31 characterised tests. It took 1086.2 s of CPU,
18.1 of its 34 core-minutes. In a work-tree run on 8 workers the setup sessions alone took
198 s of CPU, inside their 4 core-minutes.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 55.8 | 54.2 | 2 |
| unit tests | 101.8 | 112.3 | 2 |
| cells | 67.5 | 71.9 | 3 |
| whatif | 227.0 | 259.2 | 3 |
| routed block | 25.0 | 78.4 | 3 |
| orfs | 213.8 | 423.5 | 6 |
| characterise | 240.3 | 1086.2 | 30 + 4 |
| signoff run | 126.6 | 359.3 | 11 + 4 (study) + 6 (faults) |
| whole run | about 1058 | about 2445 | 120 |

## Commit d363001

One clean-clone run on 8 CPUs ended with SIGNOFF PASS and 14 checks. swante_dice_dlhq_1 is now
buffered on D at 20 sites, its arcs run at the domino's time step, and the characterise step
adds tests/test_latch_driven.py. That step took 2157.7 s of CPU, 36.0 core-minutes against its
34. The latch's characterisation alone took 849 s of CPU in a work-tree run on 8 workers. The
next commit halves the driven tests' window and doubles their largest step outside the
transition test: in work-tree runs their user CPU time fell from 565 s to 314 s with every printed
figure the same to 0.1 ps.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 72.2 | 68.4 | 2 |
| unit tests | 152.5 | 161.9 | 2 |
| cells | 114.8 | 117.3 | 3 |
| whatif | 304.8 | 335.0 | 3 |
| routed block | 28.3 | 77.9 | 3 |
| orfs | 267.5 | 493.6 | 6 |
| characterise | 638.9 | 2157.7 | 30 + 4 |
| signoff run | 147.8 | 422.7 | 11 + 4 (study) + 6 (faults) |
| whole run | about 1727 | about 3835 | 120 |

## Commit 7d3a542

One clean-clone run on 8 CPUs ended with SIGNOFF PASS and 14 checks. With the driven latch tests
at a 1.5 ns window and a 2 ps largest step the characterise step took 1744.1 s of CPU, 29.1 of
its 34 core-minutes. The unit tests, whatif and orfs steps stay over their lines, as
signoff/pending lists.

| step | wall, 8 CPUs (s) | CPU, 8 CPUs (s) | target (core-minutes) |
|---|---|---|---|
| install | 74.0 | 71.5 | 2 |
| unit tests | 154.5 | 165.1 | 2 |
| cells | 110.0 | 113.0 | 3 |
| whatif | 254.9 | 287.8 | 3 |
| routed block | 28.4 | 74.5 | 3 |
| orfs | 244.2 | 467.4 | 6 |
| characterise | 457.2 | 1744.1 | 30 + 4 |
| signoff run | 127.8 | 372.6 | 11 + 4 (study) + 6 (faults) |
| whole run | about 1451 | about 3296 | 120 |
