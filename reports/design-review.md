# SWANTE design review table

One row for each finding R1 to R15 of the plan's design review ("Design review of the plan
(architecture.md), round 1"), with the test or run that shows it fixed, or the part that is not
built yet. Rows are updated by the issue that builds the part.

| # | finding (short) | status | shown by |
|---|---|---|---|
| R1 | domino chains: launch and capture on CLK's falling edge | not built yet: the chip's domino chains (plan:chip:structures) | |
| R2 | ring oscillators: 31 inversions | not built yet: the chip's ring oscillators (plan:chip:structures) | |
| R3 | AWGN: Ps = VDD^2 / 2, the same sigma on every data input | not built yet: the AWGN workload (plan:study:awgn) | |
| R4 | censored results printed as a number plus a `_censored = 1` flag | not built yet: NIC / ANTE and critical charge (plan:study:nic_ante, plan:study:qcrit_single) | |
| R5 | signoff/ntsweep.toml as a kind-cells configuration for extraction only | not built yet: the NT sweep (plan:study:nt_sweep) | |
| R6 | the block is routed after every cell, with every row cell | shown for the one row cell built: swante_dom_and2_1 | `make check` builds the cells, then the block (flow/block_netlist.py reads the cell list from cells/cells.toml); sign-off `routed` in the CI run named in reports/ci-times.md |
| R7 | AWGN at tt, 50 ps samples, segments over workers, early stops | not built yet: the AWGN workload and NT sweep (plan:study:awgn, plan:study:nt_sweep) | |
| R8 | constraint runs from saved states, seeded brackets, 30 core-minute target | not built yet: the characteriser (plan:study:characterisation) | |
| R9 | critical charge split into single (gate) and pair (stretch); 200 fC tried first | not built yet: critical charge (plan:study:qcrit_single, plan:study:qcrit_pair) | |
| R10 | `[routed]` stays the every-row-cell block until the chip is costed | held: `[routed]` in signoff/swante.toml is build/block/ | signoff/swante.toml; plan:chip:signoff in signoff/pending |
| R11 | the flip-flop's RESET_B->Q_N arc | not built yet: swante_dice_dfrbp_1 (plan:cell:swante_dice_dfrbp_1) | |
| R12 | datasheets are build outputs made after sign-off | not built yet: datasheets (plan:study:datasheets) | |
| R13 | energy per evaluation includes the clock and input pins' charge | not built yet: energy per evaluation (plan:study:energy) | |
| R14 | NIC pulses end 0.5 ns before the evaluation window | not built yet: NIC (plan:study:nic_ante) | |
| R15 | NT sweep k in {1, 2, 4, 8, 16, 32} with a censored flag past 32 | not built yet: the NT sweep (plan:study:nt_sweep) | |
