Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (an issue of its own) that held for the plan, each in
short, with what was run and where it stands. The first review's findings R1 to R15 are in
reports/design-review.md.

1. The chip cannot measure noise immunity or energy of the domino variants
---------------------------------------------------------------------------

The plan's chip (architecture, section 10) has rings, chains and shift registers only. In every
domino chain B is tied high and A comes from the previous stage, so the study's worst case
(A = 1, B = 0, noise on B) cannot be applied, no pad injects noise, and no variant has its own
supply or clock gate, so its energy cannot be told apart. The returned silicon could not rank the
variants on either axis. Held by reading the plan; nothing is built yet.

Rule for the chip when it is built: per domino variant, a stage array with A = 1 and B driven
from a shared noise pad, Y captured; a clock enable per variant; the arrays on a separately
metered core supply. Open as ``plan:chip:noise_structures`` in signoff/pending.

2. A domino input that falls during evaluation
----------------------------------------------

Once X has discharged, the silicon holds Y = 1 until precharge whatever the inputs do, while
the function CLK & A & B returns to 0. Shown on the extracted swante_dom_and2_1 in ngspice at
tt: with A = B = 1, CLK rising at 1 ns and A falling at 2 ns, Y was 1.2 V at 1.9 ns and still
1.2 V at 5.9 ns, and fell only in precharge.

Fixed in the Verilog model (swante/verilog.py): for a domino cell, an input that falls while
CLK = 1 after the function was true drives Y to x until CLK falls; tests/test_verilog.py runs
it in Icarus, with the same input falling 10 ps after CLK fell (no x) as the case just past the
limit. The silicon side is kept as the binding row ``domino_output_holds`` of
signoff/swante.toml (bench benches/dom_hold.sp, at tt and ss). Liberty's non-sequential
data-to-CLK constraints (setup to CLK rise, hold to CLK fall) and the matching Verilog timing
checks come with the characteriser: open as ``plan:view:domino_constraints``.

3. AWGN drawn as PWL has two thirds of the stated noise power
-------------------------------------------------------------

ngspice joins PWL points with straight lines. Between two independent samples of variance
sigma^2 the line's mean square is sigma^2 ((1 - t)^2 + t^2) averaged over t, which is 2/3
sigma^2, so every SNR would be 1.76 dB easier than stated (3.2 dB becomes about 4.96 dB). A test
of the generated samples' sigma cannot see it. Held by this calculation; nothing is built yet.

Rule for the AWGN workload when it is built: each sample is held for its period with short
edges (or the samples are scaled by sqrt(3/2)), and the unit test integrates the power of the
PWL waveform as ngspice applies it, not the samples. Open as ``plan:study:awgn`` in
signoff/pending.
