Design review
=============

We keep one row here for every finding of the plan's design review ("Design review of the plan",
rounds 1 to 9). R1 to R15 are the first round's findings and C1 to C3 are the cases of the second
round. S1 to S5 are the third round's findings, T1 to T5 the fourth's, from the review of the
study and core-cell work, and W1 to W5 the fifth's, from the review of the row wiring change.
V1 to V5 come from the sixth round, the review of the what-if sign-off, and X1 to X3 from the
seventh, the review of the power-grid via step. G1 is the defect behind the seventh round:
trunks shorted to VDD by the platform grid's via stacks. The eighth round's findings, Y1 to Y4
from the review of the DICE rework, have no rows yet. Z1 to Z4 come from the ninth, the review
of the recipe for OpenROAD-flow-scripts. The
fix itself is carried by the plan ("SWANTE: noise-tolerant domino and DICE cells for IHP SG13G2,
and their test chip"). A row names the test or sign-off item that shows the fix in the project,
and a part that is not built yet names its row in signoff/pending. The issue that builds a part
fills in its rows.

Severity is high when the failing case would give a wrong study result, a structure that cannot
measure, or a CI run that cannot finish. It is medium when a check or a view would fail in a way
that is seen at once, and low when the error stays at one point of a figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Domino chains launch and capture on CLK's rising edge. The capture stores 0 for every
       pattern, and a launch inside evaluation sends a false 1 down the chain.
     - high
     - Launch and capture on CLK's falling edge through sg13g2_inv_1. Capture hold is timed
       against the last stage's precharge fall.
     - not built: ``plan:chip:structures``
   * - R2
     - Ring oscillators of 31 inverters plus a NAND enable have 32 inversions, so every ring
       latches.
     - high
     - 30 inverters plus the NAND, 31 inversions, in every ring.
     - not built: ``plan:chip:structures``
   * - R3
     - AWGN power taken from each input's own waveform is 0 for B held at 0, so B gets no noise
       and the sweep reports k = 1 everywhere.
     - high
     - Ps = VDD^2 / 2 at the corner's VDD, and the same sigma on every data input.
     - not built: ``plan:study:awgn``
   * - R4
     - Censored results printed as ``> 200`` are not ``name = number``. A healthy DICE fails its
       Qcrit gate and the cut-coupling fault cannot turn a pass into a fail.
     - high
     - The bound is printed as a number with a ``_censored = 1`` flag. A censored NIC point makes
       ANTE a flagged lower bound.
     - not built: ``plan:study:nic_ante``, ``plan:study:qcrit_single``
   * - R5
     - signoff/ntsweep.toml as kind analog is refused by ``signoff validate`` and clashes with
       the locked kind.
     - medium
     - A kind-cells configuration used only by ``signoff extract``. The sweep benches are rows
       of signoff/swante.toml at tt.
     - not built: ``plan:study:nt_sweep``
   * - R6
     - The routed block was built before the remaining cells, so ``routed`` fails on every full
       run.
     - medium
     - The block is routed after the last cell and holds every row cell of the cell table.
     - tests/test_block_netlist.py; sign-off ``routed`` in every CI run, with the three row
       cells built so far (swante_dom_and2_1, swante_twin_and2_1, swante_int_and2_1)
   * - R7
     - AWGN at 20 ps samples with whole runs for every k costs over 500 core-minutes against
       120.
     - high
     - AWGN at tt only, 50 ps samples with one 20 ps comparison, 100 independent evaluations
       over the workers, early stops.
     - not built: ``plan:study:awgn``, ``plan:study:nt_sweep``
   * - R8
     - Characterising the 7 x 7 grids with 12-step constraint bisections costs about 54
       core-minutes at tt and ss.
     - medium
     - Constraint runs start from a saved state with seeded brackets, and the target is 30
       core-minutes. The grid is kept. The domino arcs need no bisection, one transient per
       grid point.
     - characterise step in reports/ci-times.md (the three domino AND2 cells and
       swante_dice_dlhq_1, full 7 x 7 grid at tt and ss, the latch's setup, hold and pulse
       width by 12-step bisection from GATE = 1 with seeded brackets); tests/test_latch.py;
       the flip-flop's constraints are not built: ``plan:cell:swante_dice_dfrbp_1``
   * - R9
     - Critical charge at 100 bisections per corner costs about 23 core-minutes, and the
       cut-coupling fault re-runs all of it.
     - medium
     - Single-node bench as the gate (tt, ss), pair bench as stretch rows (tt), 200 fC tried
       first. The fault re-runs the single-node bench only.
     - not built: ``plan:study:qcrit_single``, ``plan:study:qcrit_pair``
   * - R10
     - Making the chip the ``[routed]`` block puts the DRC and LVS of a 1.2 mm die inside
       sign-off without a cost.
     - medium
     - ``[routed]`` stays the every-row-cell block until the chip's checks are measured on 2
       cores.
     - ``[routed]`` in signoff/swante.toml is build/block/; ``plan:chip:signoff``
   * - R11
     - The flip-flop's arc list lacked RESET_B->Q_N, which sg13g2_dfrbp_1 has.
     - medium
     - The arc is added, with Q_N as IQN under ``clear : "!RESET_B"``.
     - not built: ``plan:cell:swante_dice_dfrbp_1``
   * - R12
     - Datasheets compared by ``[[rebuilt]]`` were made from study files that only the later
       sign-off run writes.
     - medium
     - Datasheets are build outputs made after sign-off. Each figure names its run.
     - not built: ``plan:study:datasheets``
   * - R13
     - Energy per evaluation counted VDD only, so the clock and input pins' charge (INT's CLKb
       inverter) was left out of the comparison.
     - high
     - Inputs are driven by kit buffers on their own measured supply. Cell and total energy are
       both printed.
     - not built: ``plan:study:energy``
   * - R14
     - A 5 ns NIC pulse started 100 ps into the 5 ns evaluation runs into precharge.
     - low
     - The duration list ends at 4 ns, and every pulse ends 0.5 ns before the window closes.
     - not built: ``plan:study:nic_ante``
   * - R15
     - k up to 6 stops below the INT paper's 23X and 39X, so twin and mirror have no least
       error-free k.
     - medium
     - k in {1, 2, 4, 8, 16, 32}, with a censored flag past 32.
     - not built: ``plan:study:nt_sweep``
   * - C1
     - The chip has no structure that applies the worst case (A = 1, B = 0, noise on B) or
       meters one variant's energy, so silicon cannot rank the variants.
     - high
     - Noise arrays per variant on a shared NOISE pad, each with its own clock enable, in a
       separately metered domain.
     - not built: ``plan:chip:noise_structures``
   * - C2
     - A domino input that falls during evaluation leaves Y at 1 while ``CLK & A & B`` returns
       to 0, and neither Verilog nor Liberty said so.
     - medium
     - The Verilog model drives Y to x until CLK falls. Liberty has a falling-input
       ``non_seq_setup_rising`` and ``non_seq_hold_falling`` on A and B against CLK, and its
       arcs from A and B are rise-only (``combinational_rise``). The Verilog model has no
       ``$setup`` or ``$hold``, because a window check cannot say "not while CLK = 1" and the
       setup is negative. Its x stands in for them.
     - tests/test_verilog.py (Icarus, falls 10 ps before and 10 ps after CLK falls); spec row
       ``domino_output_holds`` (bench dom_hold, tt and ss); tests/test_constraints.py
   * - C3
     - AWGN drawn as straight lines between samples carries 2/3 of the stated power, so every
       SNR is 1.76 dB easier.
     - high
     - Held samples with scaled amplitude, as refined by S5.
     - not built: ``plan:study:awgn``
   * - S1
     - sg13g2_IOPadVdd is the core VDD ring, and arrays beside kit cells join supplies through
       rails and NWell, so the VDD_NOISE meter reads the whole core.
     - high
     - VDD_NOISE through sg13g2_IOPadAnalog ``pad`` pins, in its own voltage domain with its own
       grid and a five-site NWell-free blockage on each side.
     - not built: ``plan:chip:noise_structures``
   * - S2
     - NOISE through ``padres`` (about 0.6 kOhm into 0.3 pF) reaches the gates at 15 to 24% of
       a 50 ps pulse, so the chip's short-pulse NIC is not the study's.
     - medium
     - NOISE on the ``pad`` pin and wide upper metal, a far-end NOISE_SENSE pad, and the
       shortest Tnoise with 90% at the far gates stated.
     - not built: ``plan:chip:noise_structures``
   * - S3
     - Falling-input constraints as 4 x 4 tables are about 13,000 runs (22 to 54 core-minutes),
       and sign-off does not re-simulate them.
     - medium
     - Falling edges only. The setup is a 4 x 4 table on the kit's constraint grid at 1 fF,
       where Y rises soonest, in place of the plan's scalar (section 7), because STA applies
       it at every slew and load. It takes 12 bisection steps from the input low before CLK
       starts to the input starting to fall as Y crosses 50 %, with a wrong Y above 10 % VDD,
       and 2,736 runs at both corners. The hold is not bisected. Y falls with CLK wherever the input's fall lies, so the hold is the
       function's, 0 at the 50 % points.
     - tests/test_constraints.py: second simulation of the setup at the fastest slews for A
       and B of every domino cell at tt and ss, 5 % or 2 ps either side and at 0.3 pF, at
       0.3294 ns against STA's interpolation, at one unequal pair of slews, and A falling
       from 2 ns before to 0.3 ns after CLK's fall moves Y's fall by less than 20 ps;
       tests/test_charz.py
   * - S4
     - With A tied high, the INT (A+B)*C gate computes C, so its noise array never fails and its
       chain with B high cannot pass the 1 / 0 test.
     - high
     - Its array ties C high with A and B on NOISE, and its chain ties B low and C high.
     - not built: ``plan:cell:swante_int_oa21_1``, ``plan:chip:noise_structures``
   * - S5
     - A held waveform with edge te carries (1 - te / 3T) of the samples' power, so a 2% test
       against sigma^2 fails at 20 ps and for about a third of seeds at 50 ps.
     - medium
     - Edges te = T / 5 with samples scaled by 1 / sqrt(1 - te / 3T). The test compares the
       integral with the samples' mean square within 1%.
     - not built: ``plan:study:awgn``
   * - T1
     - A noise or energy bench that hard-codes A = 1, B = 0 and "Y high is wrong" runs
       swante_int_oa21_1 as Y = C. It counts 100 of 100 evaluations wrong with C = 1 and none
       with C = 0, whatever the cell's immunity, and the energy bench's second pattern is wrong
       for that cell too.
     - high
     - Each domino cell's pattern (the static level of each data input and which inputs are
       noisy) is one entry of cells/cells.toml, read by every noise and energy bench and by the
       noise arrays. An evaluation is wrong when Y differs from the cell's function at those
       levels. The table has no pattern entry yet, and no noise or energy bench exists.
     - not built: ``plan:study:nic_ante``, ``plan:study:awgn``, ``plan:study:energy``,
       ``plan:cell:swante_int_oa21_1``, ``plan:chip:noise_structures``
   * - T2
     - DICE node pairs split across the two rows are only about 1.2 um apart, because the rows'
       pMOS Activ face each other across the VDD rail (y = 3.195 and 4.365 um in one NWell). The
       spacing figure would report that for every split pair.
     - high
     - X1 with X3 and X2 with X4, which hold one level each, are split across the rows with
       their pMOS drains at opposite ends of the cell in x. The aim is 3.78 um between every
       drain Activ of the two nodes, and a pair below it is listed with its reason. Adjacent
       pairs also flip the latch, each in one stored state, and are not yet kept apart.
     - swante_dice_dlhq_1: tests/test_routing.py
       ``test_dice_latch_pairs_are_split_across_rows_and_ends`` and
       ``test_dice_latch_pairs_keep_a_row_pitch_between_their_drains`` on the GDS of
       ``make cells`` (X1 and X3 5.432 um, X2 and X4 5.276 um); not built:
       ``plan:cell:swante_dice_dfrbp_1``, the figure itself ``plan:study:node_spacing``
   * - T3
     - The pull-up cells' DC-level hand check takes each device's resistance as Vds/Id at the
       cell's own operating point, so the divider returns that operating point and the check
       cannot fail. Taken as 1/gds, it cannot pass.
     - medium
     - Each resistance comes from its own one-device DC run at a stated bias, and the divider is
       compared with the cell's operating point.
     - not built: ``plan:cell:swante_ppu_and2_1``, ``plan:cell:swante_npu_and2_1``
   * - T4
     - The NT sweep's least error-free k for a pull-up technique can be a gate that no longer
       evaluates. A source raise that holds off 2.5 sigma of noise (about 1.5 V at 3.2 dB) also
       stops the evaluation, and a dead gate gives no false 1.
     - high
     - Every noise run starts with one noiseless evaluation with the function true, in which Y
       must pass 0.9 VDD before the window ends. A library cell that fails it fails the bench,
       and a sweep point prints ``_dead = 1`` and ends its technique's search as censored.
     - not built: ``plan:study:nt_sweep``, ``plan:study:nic_ante``, ``plan:study:awgn``
   * - T5
     - Sign-off runs a command bench at every corner, and a ``[[bench]]`` has no corner list, so
       the tt-only study benches repeat at the slow corner. That is about 42 more core-minutes,
       past the 120. The cut-coupling fault would also re-run the kit flip-flop's critical
       charge inside ``qcrit_single``.
     - high
     - A tt-only bench reads ``$SIGNOFF_CORNER`` and at any other corner exits 0 at once with a
       line saying that it ran nothing. Its spec rows carry ``corners = ["typ_1p20V_25C"]`` with
       the reason, and ``signoff run --only spec`` must show the slow pass empty. The kit cell's
       critical charge is its own bench, ``qcrit_kit``. The benches built so far, dom_hold,
       dom_chain and int_phases, hold at tt and ss by design. int_phases runs at both corners,
       as the issue that built it asks, where the plan lists the phases among the tt-only
       benches; its two ngspice runs take a few seconds a corner.
     - not built: ``plan:study:nic_ante``, ``plan:study:awgn``,
       ``plan:study:energy``, ``plan:study:nt_sweep``, ``plan:study:qcrit_pair``,
       ``plan:study:qcrit_kit``; the study's step times will go in reports/ci-times.md
   * - W1
     - A spacing check of Metal1, GatPoly and Via1 only passes a stub 0.21 um right of another
       net's trunk, whose Metal2 then touches it: a short that LVS catches, and at 0.30 um an
       M2.b fault.
     - high
     - Every layer a wiring draws has its slots, Metal2 with M2.b and its 0.24 um wide case, and
       trunks keep 0.42 um in both rows. Each stub is at least 0.686 um long for M2.d.
     - tests/test_routing.py: ``test_stub_beside_another_nets_trunk`` (0.21 um refused, 0.42 um
       drawn), ``test_metal2_space_and_its_wide_case``,
       ``test_stub_and_trunk_share_a_slot_only_when_too_close``,
       ``test_stub_is_long_enough_for_its_area``
   * - W2
     - A stub across the pin band leaves a pin 0.40 um away with no legal Via1, while no kit
       rule fires, so only the block would show a pin without access.
     - medium
     - A pin and every Metal2 beside it over its y span share a slot 0.415 um either side of the
       pin's centre, for pins in the model and those placed after it. The README counts free
       pin tracks per cell.
     - tests/test_routing.py: ``test_pin_beside_a_stub``, ``test_pin_access_slot`` (0.41 and
       0.415 um), ``test_pins_keep_clear_of_metal2_beside_them``; the routed block for
       swante_dom_and2_1
   * - W3
     - The row's nets came from a Python set and equal-cost wirings exist, so two CI runs of one
       commit could draw different GDS and LEF, and ``rebuilt`` would fail.
     - high
     - The model is built in one order (nets by name, candidates by position), CP-SAT runs on one
       worker with a fixed seed and a deterministic limit, ortools is pinned, and only a proven
       optimum is drawn. A tie-break by rank orders equal-cost wirings.
     - tests/test_routing.py: ``test_library_gds_does_not_depend_on_the_hash_seed`` and
       ``test_what_if_gds_does_not_depend_on_the_hash_seed`` (each cell and what-if built under
       hash seed 1, GDS XOR empty against the seed-0 builds of ``make cells`` and
       ``make whatif-cells``), ``test_tie_break_leaves_one_optimum``
       (no other drawing reaches the optimum of the cross-coupled and DICE what-ifs, while
       without the tie-break one does)
   * - W4
     - With the cost in the model, CP-SAT returns every assumption as the core, so the error
       would name all seven nets of a row.
     - medium
     - An infeasible model is solved again without the cost, with one assumption per net, and
       each net of the core is dropped in turn while the rest stay infeasible.
     - tests/test_routing.py: ``test_clashing_trunks_are_named`` (X1 and GATE 0.21 um apart,
       X2 free: the error names GATE and X1)
   * - W5
     - One Boolean per whole wiring of a net gives about 19,000 candidates for D and GATE each in
       the latch's lower row and 7 x 10^8 pair checks, hours against a cells step of 2
       core-minutes.
     - high
     - Factored Booleans (trunk x, landing, pad, pin, track use, segment), spacing as
       at-most-one constraints per slot from one sweep, and a limit of 30 deterministic units.
       The DICE what-if's model has 10,256 Booleans and 50,355 constraints and solves in 0.89
       units.
     - ``test_model_size_and_work`` prints each model's size and work; CI step times in
       reports/ci-times.md
   * - V1
     - The DICE what-if was drawn as swante_dice_dlhq_1 and the finger what-if as
       swante_dom_and2_1, the names of central cell 4 and of a library cell. Once the latch
       lands, two layouts and two schematics would share a name.
     - medium
     - Every what-if is swante_whatif_NAME in tests/cases/whatif_NAME.toml and .cdl. The build of
       the what-ifs stops on a name that is a library cell or a ``plan:cell`` row of
       signoff/pending.
     - tests/test_whatif.py: ``test_no_what_if_takes_a_library_or_planned_name``,
       ``test_a_taken_name_is_refused`` (a library name and a planned name),
       ``test_table_and_cell_name_must_agree``
   * - V2
     - A what-if refused by the placer stopped ``make`` before sign-off ran, so no what-if was
       judged and no pending row could hold the refusal.
     - medium
     - ``make whatif-cells`` builds each table in its own process after deleting its old GDS
       and LEF, writes a refusal to build/whatif/NAME.refused and goes on. ``make whatif`` then
       runs sign-off, which fails the refused cell's items. Any other failure of a build stops
       the step.
     - tests/test_whatif.py: ``test_a_refused_table_leaves_its_message_and_the_rest_are_built``
       (the finger what-if at 8 sites beside the pMOS-finger one),
       ``test_a_build_that_fails_otherwise_stops_the_step``
   * - V3
     - Removing the kit tests would have removed the only check of the DICE pairs' drain
       distance, and a row drawn inside a test would get no DRC or LVS at all.
     - medium
     - The distance stays a test over the GDS of the whatif step. Every what-if is a table under
       tests/cases/ (the pMOS-finger row that a test drew from an edited table is now
       whatif_pmos_fingers.toml), and signoff/whatif.toml lists each with its ports.
     - tests/test_routing.py: ``test_dice_pairs_keep_a_row_pitch_between_their_drains``
       (3.918 and 3.807 um); tests/test_whatif.py: ``test_configuration_lists_every_table``,
       ``test_configuration_takes_ports_and_schematic_from_each_table``
   * - V4
     - The flexcell probe's inverters have no LEF and are row cells by default, so ``drc``
       failed them before the deck ran and printed no rule.
     - low
     - signoff/flexcell.toml gives each inverter ``row = false`` and is run with
       ``--only drc``. The target reads report.json and fails on an error item or on a cell with
       neither a pass item nor a rule item.
     - ``make flexcell-probe`` (Gat.d 2 and NW.d 5 on the moved inverter, none on the stock
       one); tests/test_flexcell_probe.py
   * - V5
     - The cells step took 220.9 s of CPU at 8bfa7a4, over its 2 core-minutes once the
       flip-flop's solve and the hash-seed builds are added, and a ``whatif`` prerequisite of
       ``check`` would be timed by no step.
     - low
     - ``whatif`` is a step of its own, after ``cells``. ``make cells`` and
       ``make whatif-cells`` build under hash seed 0, and the hash-seed tests build seed 1 only.
       The plan gives the cells step 3 core-minutes and the whatif step 3.
     - CI step times in reports/ci-times.md, with the flip-flop what-if's wiring model before
       and after the local joins moved into the model
   * - G1
     - In a block built with the platform's power grid, a VDD stripe over one of our Metal2
       trunks drops a via stack whose Metal2 pad shorts the trunk's net to VDD, and a stripe
       beside a trunk breaks M2.b. The kit's DRC reports the gap but not the short.
     - high
     - flow/pdn_clear.tcl removes every stack whose pads or cuts touch a swante cell's shapes
       above Metal1 or come within the layer's spacing, and fails if a rail keeps no stack. The
       routed block uses the platform's pdn.tcl and holds a stripe sweep of 18 fixed cells.
       A removed stack goes with its DRCFILL patch (the platform's Metal5 patch), unless a
       kept stack holds the patch too.
     - sign-off's ``routed`` (12 of 116 stacks removed, 6 short and 6 spacing); the planted
       fault tests/faults/pdn_clear_left_out.patch, under which ``routed`` fails on LVS and
       M2.b; tests/test_pdn_clear.py (``test_removed_stack_takes_its_patch`` and
       ``test_patch_held_by_a_kept_stack_stays`` for the patch)
   * - X1
     - Hooked after detailed placement, the power-grid via step runs before CTS and global-route
       repair, which can resize a twin into a footed domino and clone it under a kept pad.
     - high
     - The step runs after global routing and before detailed routing (PRE_DETAIL_ROUTE_TCL in
       OpenROAD-flow-scripts). flow/block.tcl sets dont_touch on every swante instance and
       stops if the flag does not take. For ORFS users flow/orfs/swante.mk sets the hook,
       DONT_USE_CELLS and dont_touch, lifted only around the grid's global_connect and CTS.
     - block.log (``21 swante instances set dont_touch`` and the step's counts); the ``orfs``
       step (flow/orfs/masters.py: every swante instance keeps its synthesised master)
   * - X2
     - Trimming a via stack to the cuts that keep clear can leave a lone cut or a pair, whose
       pads break Mn.d.
     - medium
     - The step never trims. It removes the whole stack, and the rail keeps its other stacks.
     - tests/test_pdn_clear.py: ``test_stripe_right_of_int_removes_the_stack`` (swante_int_and2_1
       with the stripe centred 3.88 um right of its origin: short on Metal2, no via left)
   * - X3
     - A sweep in R0 and MX under one stripe sees one stripe phase and misses MY, R180 and the
       second phase, one of which alone gives swante_int_and2_1's 0.195 um gap.
     - medium
     - The clash rule is tested on every cell, orientation, phase and offset from the LEFs, and
       the routed block places each kind of case in R0 and MY under two adjacent stripes.
     - tests/test_pdn_clear.py: ``test_sweep_covers_every_cell_orientation_and_phase``,
       ``test_sweep_against_hand_calculation``, ``test_block_removes_what_the_sweep_predicts``;
       sign-off's ``routed``
   * - Z1
     - The ORFS demo (52 instances at a 124 um die) took 2.3 core-minutes in ORFS and 3.5 in
       the kit's DRC, 5.8 before LVS, against a line of 6 with the spare cut to 0.
     - medium
     - The demo's core is the platform grid's least, 54.24 x 60.48 um in an 89.76 x 98.28 um
       die, and its design fills it at 81 %. ``make orfs`` is a CI step of its own.
     - the ``orfs`` step's time in reports/ci-times.md
   * - Z2
     - At CORE_UTILIZATION 50 a 52-instance design stops in the power grid (PDN-0185, 52.92 um
       too narrow for the TopMetal2 straps), and so does a user's first small design.
     - medium
     - The straps take 53.6 um past the first site and the first rail, so the least core is
       113 sites by 16 rows. The demo's config.mk sets CORE_AREA and DIE_AREA to it, and the
       README states it.
     - flow/orfs/config.mk; the README (Using the cells in OpenROAD-flow-scripts); the
       ``orfs`` step's sign-off (``placement``, ``grid``)
   * - Z3
     - ORFS's stage targets do not depend on ADDITIONAL_LEFS or the hook scripts, so a rerun
       after a LEF or pdn_clear change would route new cells on old placement, and WORK_HOME
       defaults to the root-owned ORFS install.
     - medium
     - ``make orfs`` sets WORK_HOME to build/orfs and empties it before each run.
     - the ``orfs`` target in the Makefile
   * - Z4
     - ORFS reads one variable per hook. A config.mk that sets PRE_DETAIL_ROUTE_TCL would lose
       ours or its own, whichever make reads first, with no message, and a lost pdn_clear
       leaves the shorts for LVS.
     - high
     - swante.mk keeps a hook that the design set before the include and sources it from ours
       ahead of our step. A hook set after the include stops make with an error that names it,
       because every recipe's environment expands a check of the six hooks.
     - tests/test_orfs.py: ``test_hook_set_before_the_include_is_kept``,
       ``test_hook_set_after_the_include_stops_make`` (variants of the demo's config.mk);
       tests/test_pdn_clear.py: ``test_orfs_hook_sources_the_design_hook_first``
