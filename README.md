# SWANTE

SWANTE is a cell library and shuttle test chip for IHP SG13G2 at 1.2 V. The chip measures how
noise-tolerant domino AND gates and DICE registers trade energy for noise immunity. Every cell is
drawn by our own Python generator on a double-height template (two CoreSite rows, 7.56 um) that
abuts the kit's sg13g2_stdcell cells, and it is placed and routed by OpenROAD in a real block.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| swante_dom_and2_1 | footed domino AND2 with a weak keeper, Y = CLK & A & B | 2.40 x 7.56 | layout, LEF, Liberty (tt, ss), Verilog, routed block |
| swante_twin_and2_1 | swante_dom_and2_1 with a twin nMOS for MN_B and MN_A | 4.80 x 7.56 | layout, LEF, Liberty (tt, ss), Verilog, routed block |
| swante_int_and2_1 | swante_dom_and2_1 with the INT paper's MNT1 to MNT4 and a CLKB inverter | 4.80 x 7.56 | layout, LEF, Liberty (tt, ss), Verilog, routed block, phase bench |
| swante_dice_dlhq_1 | DICE latch, transparent while GATE = 1, Q = D | 9.60 x 7.56 | layout, LEF, Liberty (tt, ss), Verilog, routed block |

The domino cells precharge while CLK = 0 (Y = 0) and evaluate while CLK = 1. A data input may
rise during evaluation but must not fall once the function was true, because the dynamic node
cannot recharge before the next precharge. The Verilog model drives Y to x in that case.

| pin | direction | use |
|---|---|---|
| A, B | input | data, monotonic rising in evaluation |
| CLK | input | precharge at 0, evaluate at 1 |
| Y | output | static output inverter |
| VDD | inout | rail at y = 3.78 um |
| VSS | inout | rails at y = 0 and 7.56 um, one port |

The cells still to be built, with the study and the chip, are listed in signoff/pending.

### Noise-tolerant AND2 cells

The two noise-tolerant cells keep the stack, keeper and output inverter of swante_dom_and2_1 at
the same sizes, so that the study compares techniques and not sizing. Their added nMOS follow
the words of "A New Noise-Tolerant Dynamic Circuit Design with Enhanced PDP Performance under Low
SNR Environment". Its figures are not in the text we have, so each CDL header gives our reading
of every added connection with the paper's sentence for it. The NT devices (MT_A, MT_B and
MNT1) are nt_k = 3 units of 0.15 um wide, the INT paper's NT size for its own gate at 3.2 dB.

| device | cell | drain | gate | source | W (um) | role |
|---|---|---|---|---|---|---|
| MT_B, MT_A | twin | B, A | X | N1, N2 | 0.45 | carry noise on the input to the source of MN_B, MN_A while X is high |
| MNT1 | INT | B | VG | VS | 0.45 | carries noise on B to VS, the source of MN_B |
| MNT2 | INT | CLKB | CLKB | VG | 0.30 | precharges VG to VDD less its threshold while CLK = 0 |
| MNT3 | INT | VG | Y | VSS | 0.30 | empties VG once Y rises |
| MNT4 | INT | VG | VG | X | 0.30 | holds VG within a threshold of X, so an input edge in precharge cannot lift it far |
| MN_CKB, MP_CKB | INT | CLKB | CLK | VSS, VDD | 0.30, 0.45 | the internal CLKB inverter |

In the INT cell B takes the place of the paper's single buffer input, because B is the upper
input of the stack and the one the study's worst-case pattern (A = 1, B = 0, noise on B) puts
noise on. With A = 1, VS joins the foot's drain through MN_A. MNT2 takes its drain from CLKB
and MNT4 reaches X rather than VDD, because the placer draws no VDD contact on an nMOS diffusion
and ties no gate to VDD. CLKB is at VDD whenever MNT2 conducts, and X is at VDD while VG is
isolated.

Note that the twin cell has a static path from A to B through MT_A, MN_A and MT_B while X is
high and A differs from B, and one from A through MT_A and the foot to VSS in evaluation.
Each data input of a twin cell therefore needs its own driver. One sg13g2_buf_1 drives one twin
input; with two twin cells on one sg13g2_buf_1 the cell fails to evaluate. The static current
shows in the cell's Liberty leakage (about 30 uW averaged over the input states at tt), and it
will show in the study's energy figures.

The INT phase bench (benches/int_phases.py, a `[[bench]]` command) runs the extracted
swante_int_and2_1 at both corners over three cycles of 1 ns precharge and 5 ns evaluation with
A = 1. Cycle 1 evaluates with B = 1 and empties VG. B falls in the next precharge, and cycle 2
evaluates with B = 0 under a 0.6 V, 0.5 ns pulse that starts 100 ps after CLK rises. B rises
200 ps into the third precharge, as a flip-flop on CLK's falling edge sends it, and cycle 3
evaluates with B = 1. The same bench runs the extracted netlist less MNT4 (the nMOS with gate
and one terminal on VG and the other on X) and prints its peaks beside. A figure that ngspice
did not give stops the bench with an error.

The figures below are those of `signoff run` on the extracted cell with the issue that added
the bench (its spec/int_phases logs).

| spec row | figure | limit | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|
| int_vg_precharged | VG at the end of the second precharge over VDD | at least 0.5 | 0.576 | 0.527 |
| int_vg_held | VG at the end of cycle 2 over VG after precharge | at least 0.75 | 0.902 | 0.891 |
| int_vg_discharged | VG at the end of cycle 3 over VDD | at most 0.1 | 5.8e-9 | 2.2e-9 |
| int_vg_peak | VDD + 0.1 V less the VG peak from the second precharge on (V) | at least 0 | 0.310 | 0.336 |
| printed | VG after precharge (V) | | 0.692 | 0.569 |
| printed | VG peak, without MNT4 (V) | | 0.990, 1.004 | 0.844, 0.857 |
| printed | VG peak in the third precharge, after B's rise, without MNT4 (V) | | 0.825, 0.834 | 0.685, 0.693 |

The peak is taken from the second precharge on, because the first evaluation starts from the
operating point, where VG sits near VDD. On the extracted cell the peak comes as CLK rises into
the third evaluation, and MNT4 lowers it by about 14 mV. VG carries 3.0 fF of wiring
capacitance there, 1.3 fF of it to X, which the schematic lacks. On the schematic, B's rise in
the third precharge lifts VG through the gate of MNT1 to 1.168 V, and to 1.307 V without MNT4,
past VDD + 0.1 V (the characterised test in tests/test_int_phases.py prints and checks both).
MNT4 therefore shows its effect on the schematic, not on the extracted cell at this pulse.

VG after precharge is checked against a hand calculation in tests/test_int_phases.py. MNT2 is an
nMOS from CLKB, at VDD in precharge, so VG = VDD - Vth(VSB = VG). The threshold comes from a
one-device DC run at 100 nA x W / L and 50 mV, iterated twice from 0.6 V, which gives 0.661 V.
The bench on the schematic gives 0.726 V at tt, and the test allows 0.1 V.

### DICE latch

swante_dice_dlhq_1 stores its bit on four nodes X1 to X4 in a ring. Each node is pulled up by a
pMOS gated by the node before it and pulled down by an nMOS gated by the node after it, so that
X1 = X3 and X2 = X4 = !X1. A strike on one node turns on a device that the node's two
neighbours hold against, and the node recovers. X1 with X3 and X2 with X4 hold one level each,
so a strike on both nodes of such a pair flips the latch. Adjacent nodes struck together flip it
too, in one stored state each: X1 with X2 and X3 with X4 while it holds 0, X2 with X3 and X4
with X1 while it holds 1. The layout keeps only X1 with X3 and X2 with X4 apart.

| pin | direction | use |
|---|---|---|
| D | input | data, drives only the gates of the DI and DN inverters |
| GATE | input | transparent at 1, holds at 0; drives the four write nMOS |
| Q | output | inverted from X4 (Q = D) |
| VDD, VSS | inout | rails as in the domino cells |

While GATE = 1, nMOS pass devices write DB = D into X1 and X3 and DN = !D into X2 and X4. The
nodes written low lead, because a pass nMOS carries a 0 at full strength against the node's
0.30 um pMOS, and the ring then raises the other two. D is buffered inside the cell: one
inverter gives DN, and two (D -> DI -> DB) give DB. The write current therefore flows through
the cell's own inverters, never through the cell that drives D. DI drives nothing but the DB
inverter, because a write source that also fed the next inverter would be held back by the
ring. The write nMOS are 0.60 um (two fingers), the DN and DB inverters 0.60 um nMOS and
pMOS, and DI 0.30 um nMOS and 0.60 um pMOS, all in fingers of 0.30 um. A wider finger widens
its band and narrows the zone between the bands, and the placer then found no wiring. The ring
devices stay at 0.30 um and Q's inverter at 0.60 um.

The cell is 20 sites wide. X1 and X2 with MW1, MW2 and the DI and DN inverters are placed in the
lower row, X3, X4, MW3, MW4 and the DB and Q inverters in the upper row. The pMOS drains of X1
and X3, and those of X2 and X4, sit at opposite ends of the cell. The nearest drain Activ of X1
and X3 are 5.432 um apart and those of X2 and X4 5.276 um, against the 3.78 um aim (the `built`
test in tests/test_routing.py on the GDS of `make cells`, clean-clone CI run of f2eb485). The
critical-charge benches that measure the pairs are still in signoff/pending.

tests/test_latch_driven.py drives the extracted cell through sg13g2_buf_1 on D and GATE from a
0.1 ns source edge, with 1 fF on Q, and compares with the Liberty at the pins' measured slews.
With straight ramps on the pins the same bench gives the Liberty's delays and setup within 2 ps.
The figures below are from a work-tree run of the test at d9eb7c7, on the cell and Liberty as
committed.

| figure, sg13g2_buf_1 on D and GATE | tt: run, Liberty | ss: run, Liberty |
|---|---|---|
| setup, D rise (ps) | 207.5, 201.2 | 350.2, 343.2 |
| setup, D fall (ps) | 205.7, 200.5 | 344.3, 336.7 |
| D->Q rise, fall (ps) | 226.4, 217.6; 311.2, 303.0 | 386.9, 373.4; 535.2, 521.7 |
| GATE->Q rise, fall (ps) | 179.1, 168.8; 252.3, 239.5 | 303.5, 287.6; 437.6, 416.8 |

The setup and D->Q lie within 5 % of the Liberty. GATE->Q runs 5.0 to 6.1 % over it, past the
5 % at three of the four points, and signoff/pending lists it. GATE drives the write nMOS
directly, because a GATE buffer would gate all four writes and one strike on it would flip the
latch. The writes wait for the top of GATE's edge, which a driver reaches later than a ramp of
the same slew. In a probe at tt, GATE from sg13g2_buf_1 reached 90 % of VDD 43.9 ps after its
50 % point against 29.3 ps for the ramp, and Q came 11.1 ps later (at ss 64.7 against 44.7 ps,
and Q 16.8 ps later).

### Planted fault

tests/faults/int_and2_no_vg_contact.patch is a `[[fault]]` of signoff/swante.toml with
`fails = "lvs"`. Applied to a copy, it leaves out the Cont of VG's pad on MNT1's gate in the
lower row, and `make cells` redraws the cells. Sign-off's `faults` check passes only when the
kit's LVS of that copy then fails. Note that VG has four contacts in the clean layout, not one:
the pad on MNT1's gate in the lower row, and in the upper row the pad on MNT4's gate and the
contact columns of the MNT3-MNT4 and MNT2 diffusions. The patch removes the lower row's
only one, which alone joins MNT1's gate to VG.

### Cell table

cells/cells.toml holds every cell's ports, pins and devices. What-if tables under tests/cases
have the same form. Loading a table (swante/cells.py) checks every device, the ports and the
NT unit width against the rules below. It stops at the first break with a ValueError that names
the table, the cell, the device, the field, its value and the limit. The least sizes are read
from the kit's PDKMaster technology (`computed.min_w` and `computed.min_l` of sg13g2_lv_nmos
and sg13g2_lv_pmos), and a unit test compares them with Act.a, Gat.a1 and Gat.a2 of the kit's
rule deck.

| field | rule |
|---|---|
| kind | nmos or pmos |
| w | a number, at least 0.15 um |
| l | a number, at least 0.13 um |
| nf | a whole number, at least 1 (1 when left out) |
| w / nf | at least 0.15 um, the width of each finger |
| d, g, s, b | a net name, a letter followed by letters, digits or `_` |
| b | VSS for nmos, VDD for pmos |
| ports | every port but VDD and VSS is a net of some device |
| nt_unit_w_um | a number, at least 0.15 um (the kit's least lv nMOS width) |
| nt = true | an NT device: w is left out and taken as the cell's nt_k times nt_unit_w_um |
| nt_k | a whole number, at least 1, in a cell with an NT device |
| keeper | w and l equal to those of the cell's MP_KEEP |

The build stops on the first such error before it draws anything. The Makefile lists the
cells from the table once per make run and stops when the table does not load.

## Layout

Each cell is described as columns in its two rows and drawn by one placer,
swante/layout/placer.py, on PDKMaster's layouter and our template. The description names
devices and nets only. Sizes and finger counts come from cells/cells.toml.

| field | meaning |
|---|---|
| nmos, pmos | the row's devices from left to right; `|` starts a new diffusion, `~` does too and its gap takes a share of the row's spare width |
| shared | (nMOS, pMOS) pairs on one gate column |
| stacked | nets whose first nMOS and first pMOS contacts share one column |
| outer | gate nets whose pad sits in the free part of the nMOS band, reached by poly below the band |
| pins | nets that get a Metal1 pin on a pin track in this row |
| trunks | nets carried between the rows on Metal2; the wiring model chooses their x |
| land | the first trunk is lined up over its lower row's first nMOS contact even where gates of its net are padded; the wiring model then wires its contacts and pads to that x |

A description is either a generator's few lines of Python (swante/layout/domino.py) or a
`plan` table in the cell's table entry, which the build draws directly.

The placer works as follows:

- A device with nf fingers becomes nf gates with alternating source and drain. Each device is
  turned so that it shares a diffusion with its neighbour where the nets allow, and a
  diffusion that only joins two gates keeps no contact.
- Columns are packed left to right at the kit's rules (Gat.b, Cnt.f, Act.b, and Gat.d where a
  gate stands beside a wider Activ). Contacts are then pulled against their gates. Where
  columns of the other band hold a gate further from its contact than that, the contact's
  Activ is drawn out to the gate's.
- Every gate pad but an outer one sits between the nMOS and pMOS bands. Before the wiring
  model runs, the columns are spread where neighbouring gate groups could not otherwise both
  take a pad at some level and offset, with the least added width. The model then chooses
  each pad.
- An nMOS-only net with more than one contact and no gate in the row is joined by a Metal1
  strap below the band or just above it. Two gates of one net with a single diffusion between
  them, nMOS or pMOS, are joined by a poly bridge, so device fingers are too.
- The first trunk, when no gate of its net needs a pad between the bands, lines the rows up
  over its lower row's first nMOS contact, and the wiring model joins its contacts to it at
  that fixed x. With `land` it lines the rows up there even where gates of its net need pads.
  An outer pad needs this trunk, so the twin and INT cells, whose lower rows have gates on X,
  use `land`. Where that contact stands too near the left side for the trunk's
  Metal2, both rows move right until the trunk keeps the side keep-out, and on to where it
  blocks only one pin track.
- Every other net of a row but the rails is wired by the row wiring model: its contacts,
  gate pads, pin and trunk, so that a pad whose straight join to its own contact column is
  blocked by another net's pad is wired another way. Only a net with one terminal in the row
  and neither trunk nor pin stays out, having nothing to join. The space between the bands
  holds evenly spaced Metal1 tracks (five at the least contacted width of 0.30 um).
  The outer tracks stand 0.025 um further in, so that a flat Via1 landing on them keeps
  M1.b to the contact strips.
- Metal1 spacing takes M1.e (0.22 um) only beside a line wider than 0.30 um, as the kit's
  deck does.
- Each pin stands on a pin track of its own, at least 0.415 um from any trunk or stub whose
  Metal2 reaches beside the pin, so that the router can drop a Via1 on it.
- Every Metal2 shape keeps 0.25 um from the cell's left and right sides, and every Metal1
  shape of a pin net 0.105 um. The router may centre a Via1 (0.19 um) on the edge of a
  neighbour's pin, and the least distance of a signal pin from the side of a kit cell is
  0.105 um (pin A of sg13g2_and2_1). The via's Metal2, which may reach 0.05 um past the cut,
  then comes 0.095 + 0.05 - 0.105 = 0.04 um into our cell, and our Metal2 keeps M2.b (0.21
  um) from it. The constants are in swante/template.py, and a test over every cell's LEF holds
  them. Before this keep-out, two abutting swante_int_and2_1 in the ORFS demo at
  PLACE_DENSITY 0.88 left one router violation, M2.b between a trunk 0.135 um inside one
  cell's side and the via on pin A of the other.

### Row wiring model

The routed nets of both rows are wired by one OR-Tools CP-SAT model (swante/layout/route.py).
Its Booleans are factored:

| Boolean | choice |
|---|---|
| trunk | a trunk net's x, on one of its contacts, on a pin track or as near a side as the Metal2 keep-out allows (one per net) |
| landing | each contact: a Via1 on its strip under its own trunk, a Metal1 jog across the band at the strip's middle to a Via1 on its trunk beside it, a Metal1 stub up to a track, or a Metal2 stub from a Via1 on its strip to a Via1 on a track |
| pad | each gate group: the track, the gate column and the pad's offset (on the gate, or on a poly arm over the contact on either side) |
| pin | each pin net in the row: the pin track and the track, with the strip centred on an inner track and centred or flush with either edge of the bottom and top tracks |
| track use | a trunk net joins each track it uses through a Via1 on its trunk; any other net uses one track |
| segment | the track wire between two neighbouring x's of a net, drawn where the net lands on the track on both sides |

Spacing is written as at-most-one constraints. Every candidate shape is grown by half the kit's
space on its layer (M1.b, Gat.b, V1.b, M2.b with its 0.24 um case beside a line wider than
0.39 um), and one sweep over x at every bottom edge finds the sets of shapes that crowd one
slot. At most one net may own each set. Trunks keep 0.42 um between themselves in both rows. A
pin and every Metal2 beside it over its y span (trunks from their lowest Via1 in the row,
stubs, Via1 landings) keep 0.415 um between their centre lines, because each has an access slot
0.2075 um either side of its centre line. Shapes of one net that neither merge nor keep their
space would leave a notch, and they are refused in pairs. Two shapes on one track merge through
the track's wire, so only their parts off the track are compared. A stub is at least 0.686 um
long for M2.d, and a pad stands at least 0.30 um in x from its own trunk and from its net's
stubs on its track, so that a pad and a Via1 alone on a track never make a Metal1 island short
of M1.d.

The cost is Metal1 length, 0.2 um per Via1 and 3 um per stub, then a tie-break by each choice's
rank (track from the bottom, x from the left), so that equal wirings are ordered. A stub costs
3 um because its Metal2 takes one or two pin tracks from the router. At 1 um the model gave
swante_dom_and2_1's output Y a stub from its pMOS contact where a Metal1 column reaches, and
the upper row kept one free pin track of three. A test shows that no other drawing of the
cross-coupled or the DICE what-if reaches its optimum, while without the tie-break one does.
The model is built in one order (nets by name, candidates by position) whatever the hash seed,
and CP-SAT runs on one worker with seed 1 and a limit of 30 units of deterministic time. LP
relaxation and presolve are switched off, because they cost more than they save on these
models.

The model gives one of three answers:

- a proven optimum, which is drawn;
- infeasible, which raises RoutingError naming the nets of a small core (the model is solved
  again without the cost, with one assumption per net, and each net of the core is dropped
  in turn while the rest stay infeasible);
- undecided at the limit, or feasible without a proof of optimum, which raises
  UndecidedError and is never drawn.

A description that cannot be drawn stops the build with an error that names the device, row
or net. Examples are a device wider than its band even at its nf, a row wider than
`width_sites`, or a row wiring with no answer, whose error names the nets of its core.

swante_dom_and2_1's generator is the 10-line description in swante/layout/domino.py, where it
was 113 lines of coordinates before. The placer
needs 5 sites. The lower row needs 2.045 um and the upper row 2.095 um of the 2.40 um, so the
cell is 18.14 um2 (2.00 times the kit's sg13g2_and2_1), down from 6 sites and 21.77 um2. It
was 4 sites before the side keep-out. In the lower row the stack runs from X on the left to the
foot, whose gate column carries the precharge pMOS. X leaves on a Metal2 trunk above its nMOS
contact, which stands at 0.655 um, so that the trunk keeps 0.25 um from the side and leaves
the pin track at 0.24 um to B. In the upper row
the keeper shares VDD with the output inverter, and the inverter's X pad sits below the nMOS
band, under the trunk, so that the keeper's Y wire can pass between the bands.

The twin and INT cells have five and four gates in the lower row's nMOS band, where
swante_dom_and2_1 has three, and each gate but the foot needs a pad between the bands next to
the A, B and CLK pins. At the stack's 0.74 um and the precharge pMOS's 0.84 um, that space holds
three tracks, and no order of the lower row's devices could be wired. We therefore draw the
precharge pMOS as two fingers of 0.42 um (still 0.84 um), which gives a fourth track, and stack
X's nMOS and pMOS contacts on one column under the trunk. The INT cell also draws MP_OUT as two
fingers of 0.56 um, so that the upper row has room for the pads of X, Y and VG beside the Y
pin. In the twin's lower row the foot comes first, then MT_A beside N2, MN_A, MN_B and MT_B
beside N1, and X at the right end under the trunk. In the INT cell the lower row holds the
stack and MNT1, and the upper row the output inverter, MNT3, MNT4 on VG, MNT2 and the CLKB
inverter, with VG and CLK on trunks of their own. Both cells pass the kit's DRC with no rule
fired and match their schematics in LVS (sign-off's `drc` and `lvs`). Neither fits one site
less: the twin at 9 sites has no wiring for A, B, CLK and X, and the INT at 9 sites has none
for CLK, CLKB, VG, X and Y since the side keep-out.

Inside a cell, Metal2 is only vertical: trunks across the VDD rail, and short stubs inside a
row where a contact must reach a track past other nets' wires. Horizontal wiring stays on
Metal1. No trunk or stub can sit on the flow's Metal2 tracks for every placement, because
those are 0.42 um apart from the die origin and the sites 0.48 um, so each is an obstruction
in the LEF like any other. Pins are Metal1 shapes that the router reaches from Metal2.
Sign-off's `routed` check passes on the block in every CI run, which shows both for
swante_dom_and2_1. A free pin track below has no pin on it and no Metal2 within 0.415 um
over the pin band, so the router can still drop a Via1 there. The figures are those printed
by `python -m swante.layout.build` for each table, as the cells and whatif steps of CI run it.

| cell | sites | trunks | stubs | free pin tracks (lower, upper) | wiring model: Booleans, constraints, deterministic time |
|---|---|---|---|---|---|
| swante_dom_and2_1 | 5 | X (landing) | 0 | 1, 3 | 434, 1,340, 0.00 |
| swante_twin_and2_1 | 10 | X (land) | 0 | 6, 7 | 1,539, 6,013, 0.05 |
| swante_int_and2_1 | 10 | X (land), VG, CLK | 3 | 3, 2 | 3,473, 14,951, 0.10 |
| swante_dice_dlhq_1 | 20 | DB, DI, DN, GATE, X1 to X4 | 10 | 3, 0 | 21,510, 104,631, 13.77 |
| swante_whatif_fingers | 9 | X (landing) | 0 | 5, 7 | 448, 1,522, 0.01 |
| swante_whatif_pmos_fingers | 9 | X (landing) | 0 | 5, 7 | 862, 2,902, 0.02 |
| swante_whatif_cross_latch | 6 | X1, GATE, X2 | 0 | 2, 2 | 3,168, 17,043, 0.46 |
| swante_whatif_pad_detour | 6 | none | 0 | 3, 6 | 1,266, 5,251, 0.06 |
| swante_whatif_dice_latch | 12 | D, DN, GATE, X1 to X4 | 1 | 1, 2 | 11,188, 56,990, 1.75 |
| swante_whatif_dice_wide_writes | 15 | D, DN, GATE, X1 to X4 | 4 | 4, 2 | 14,812, 74,862, 7.88 |
| swante_whatif_dice_dff | 29 | refused: no wiring for DB, DN, M1 to M4, RESET_B, RST, S1 and S4 | | | 48,260, 213,046, infeasible after 5.24 |

### What-if cells

A what-if is a cell that tries the placer on a case the library does not have yet. Each is a
table under tests/cases/ (whatif_NAME.toml, with its plan) and a schematic beside it
(whatif_NAME.cdl), and its cell is swante_whatif_NAME. No what-if takes the name of a library
cell or of a `plan:cell` row in signoff/pending, and `make whatif` stops if one does. When a
what-if becomes a library cell, its plan moves to cells/cells.toml.

`make whatif-cells` builds each table in a process of its own, under hash seed 0, into
build/whatif/, after deleting that table's old GDS and LEF. A table that the placer refuses
(an infeasible or undecided row, a pad that cannot reach its net) leaves its message in
build/whatif/NAME.refused and no GDS, and the other tables are still built. Any other failure
stops the step. `make whatif` then runs

    signoff run signoff/whatif.toml --only drc,lvs,lef,original

and exits with its status. Only these four checks apply to a cell outside the library, so the
verdict is SIGNOFF PARTIAL by design, with exit 0. A failed check gives SIGNOFF FAIL and
exit 1, and a refused what-if fails its items there. signoff/whatif.toml lists every table's
cell with its schematic, `ports` and `joined`, and a unit test keeps the two sets equal.
Without `ports`, `lvs` fails the cell on its port order, since the LEF's pins come in another
order.

| what-if | what it tries |
|---|---|
| swante_whatif_fingers | swante_dom_and2_1 with MN_FOOT, MN_A and MN_B at nf = 2. The placer folds the stack as N1 B X B N1 A N2 A N1 and VSS CLK N2 CLK VSS, joins N1 below the band and N2 above it, and needs 9 sites. |
| swante_whatif_pmos_fingers | swante_dom_and2_1 with MP_OUT at nf = 2 at 9 sites. The two pMOS fingers are bridged. |
| swante_whatif_cross_latch | two inverters cross-coupled through trunks X1 and X2, one per row, with nMOS writes gated by GATE in both rows. It has gates on trunks in both rows, three trunks, GATE's pads in two rows, and pins on trunk nets and on D, which has only one nMOS diffusion. |
| swante_whatif_pad_detour | a NAND2 with an inverted input, 6 devices in the lower row and none in the upper. N's pad cannot join N's contacts on a straight wire, because A_N's pad stands in the way on the lowest track, so the model moves N's pad onto a poly arm two tracks up. The placer refused it before the local joins were in the model. |
| swante_whatif_dice_latch | a DICE latch of 16 devices at 0.30 um, with seven trunks and one stub at 12 sites |
| swante_whatif_dice_dff | the DICE flip-flop with reset of the plan, 42 devices: master and slave DICE latches, writes of DB and DN = !(D & RESET_B), nMOS clears on M1, M3, S1 and S3, a clock inverter, a reset inverter and Q and Q_N inverters. The placer refuses it at 29 sites and at 40 (see below). |
| swante_whatif_dice_wide_writes | the DICE latch with D unbuffered (D writing X1 and X3 directly) and MW1 to MW4 at nf = 2, at 15 sites, with only X1 stacked in the lower row. MP3's gate stands 1.275 um from its X3 contact, which the stacked X3 column holds, and the drawing failed `lvs` (an upper-row pMOS source/drain off its storage net) and `drc` (Act.d at (4.39, 4.515)) until a contact's Activ was drawn out to the gate beside it. |

In the run of `make whatif` with the issue that added the configuration, every what-if
passed `drc` (no rule fired), `lvs`, `lef` and `original`, in 11 s of wall time for the
sign-off run.

The placer's own tests stay unit tests: the model, its slots, pin access, hash seeds, cores
and the undecided limit. The finger tests check that a device too wide for its band at the
table's nf, and a row wider than its sites, fail with an error naming them. The cross-coupled
latch is also wired at 5 and 4 sites, and at 3 sites the lower row does not fit and the error
names it. A routing test finds every contact that stands further from a gate beside it than
their two Activ pieces reach, as placed and as drawn. It finds one such contact, as placed, in
swante_whatif_dice_wide_writes and in a variant of the detour what-if without its pMOS break,
none as drawn, and none in the library cells.

In the DICE what-if the node pairs that hold one level each, X1 with X3 and X2 with X4, are
split across the rows with their pMOS drains at opposite ends:

| row | left | middle | right |
|---|---|---|---|
| lower | X1 (MN1, MP1) | MW1, the DN inverter, MW2 | X2 (MN2, MP2) |
| upper | X4 (MN4, MP4) | MW4 | X3 (MW3, MN3, MP3), the Q inverter |

Each write device stands in the middle with a contact of its own on its node, which the
node's wire to the far end of the row passes anyway. GATE, D and DN then stay short.
Sign-off does not measure how far apart two nodes are, so a `whatif` test over the GDS in
build/whatif does. It takes the least distance between the source/drain Activ under the two
nodes' contacts: 3.918 um for X1 and X3, and 3.807 um for X2 and X4, both above the 3.78 um
aim. After the side keep-out the model found no wiring at 12 sites. With every net in the
model, and with the jogs and the side trunk positions below, it is wired at 12 sites again;
which of these changes made the difference was not isolated. The `whatif` test gives the
same two distances as before the keep-out. The earlier arrangement,
with X1 and X2 side by side in the lower row and the write devices beside their nodes, was
infeasible at 12 sites with D, GATE and X1 to X4 in its core.

The flip-flop what-if, swante_whatif_dice_dff, has the circuit of the planned DICE flip-flop
with reset. The master (M1 to M4) is transparent while CLK = 0 and the slave (S1 to S4) while
CLK = 1. nMOS pass devices write the master from DB and DN = !(D & RESET_B) and the slave from
the master's nodes. RESET_B = 0 forces DN high and DB low and pulls M1, M3, S1 and S3 low, so
that every node clears and Q = 0. The CDL header lists the sixteen flipping drain pairs. The
plan puts the master in the left half and the slave in the right, each arranged as the DICE
latch above, with the D, clock and reset inverters between them.

The placer refuses it at 29 sites, the aim of 2.0 times sg13g2_dfrbp_1's 52.62 um2, and at 40.
At 29 sites the model has 48,260 Booleans and 213,046 constraints and is infeasible after 5.24
units of deterministic time, with DB, DN, M1 to M4, RESET_B, RST, S1 and S4 in its core. The
build takes about 95 s of CPU, most of it in the solves that shrink the core. Each row has five
Metal1 tracks. In a DICE latch on this template the gates of each node stand at the other end
of the latch from its drains, so each ring node needs a track across most of its half, and
with the clock, reset and data nets beside them the rows run out of tracks. Before the local
joins were in the model, the same table also reached the model, which then had 39,240
Booleans and 166,118 constraints and was infeasible after 1.34 units with S1 alone in its
core. Other arrangements were refused at 29 sites as well, among them one of cross-coupled
pairs (the nMOS of node i beside the pMOS of node i + 1, which it gates), which keeps most of
each node's gates beside its drains but needs a pMOS gate aligned over an nMOS gate of another
net, which a plan cannot yet ask for. None of them is committed. signoff/pending lists the flip-flop's four what-if items, and its drain-distance
and hash-seed tests are expected failures.

Before this model the placer was 1,125 lines in swante/layout/placer.py and 637 in
swante/layout/route.py, a depth-first search with step, search and restart counts. The model
first wired only the nets that the local joins could not, and the placer was then 968 lines in
placer.py, 304 in swante/layout/rows.py (the row plan, its rules and gate poly, read by both)
and 812 in route.py. With every net in the model, and pad choice, pad joins and pin wires gone
from placer.py, it is 810 lines in placer.py, 294 in rows.py and 851 in route.py.

c4m-flexcell's ActiveColumnsCell has the same idea, but it cannot be driven on our canvas.
It is a StdCellT, which draws its own single-row rails, wells, taps and `vdd`/`vss` nets
when its width is set, and it places its columns in that one row. Our cells have two rows,
the upper one mirrored, with the template's continuous taps and a Metal2 trunk between them.
We therefore wrote the placer on PDKMaster's layouter.

## Routed block

flow/block.tcl places and routes every row cell of cells/cells.toml in one block with
OpenROAD, between sg13g2_dfrbp_1 flip-flops that launch its inputs and capture its output. The
row cells sit in fixed columns on the swante_dh rows whose lower half is an R0 CoreSite row,
and the kit cells are placed around them. The block uses the platform's own power grid
(`$FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl`, unchanged): Metal1 rails, 2.2 um TopMetal1 and
TopMetal2 stripes every 75.6 um and a core ring. flow/def2gds.py merges the routed DEF with
the cells' GDS, and sign-off's `routed` check runs the kit's DRC and LVS on the result.

### Power-grid vias

Wherever a stripe crosses a rail, pdngen drops a via stack from Metal1 to TopMetal1. Under a
2.2 um stripe its Metal2 pad is 1.84 um long and 0.29 um tall, centred on the rail. pdngen
does not see a cell's Metal2, and neither placement nor detailed routing reports a clash
between two fixed shapes. Kit cells keep Metal2 clear of their rails, but our trunks cross the
VDD rail on Metal2, so a stripe over a trunk shorts that net to VDD and a stripe beside one
breaks M2.b. The kit's DRC reports the gap but not the short, which only LVS of the block finds.

flow/pdn_clear.tcl removes every such stack. For each placed swante_* instance it takes the
master's shapes above Metal1 (Metal2 and up, and the cuts from Via1 up) in the instance's
orientation, and compares them with each stack's pads and cuts on the same layer. A stack is
removed when a pad touches a cell shape or comes within the layer's spacing, which is read
from the tech LEF's table for the wider shape and the run the two share (Metal2 0.21 um, or
0.24 um beside a shape wider than 0.39 um over more than 1 um). The step never trims a stack
to fewer cuts. A trimmed stack keeps Mn.d only with a run of three cuts or more, and the grid
keeps the rail's other stacks. The step fails if a rail keeps no stack, if a stack's Metal1
pad lies off its rail, if a swante instance is unplaced, or if its master is in none of the
LEFs it is given (SWANTE_LEFS, or else ADDITIONAL_LEFS). It prints each stack it removes and a
count.

A stack goes whole, with its patches. pdngen puts a DRCFILL patch on Metal5 over each of the
platform's stacks for minimum area, and left alone after its vias go it is an unconnected VDD
shape, which OpenROAD's connectivity check in the final report rejects (PSM-0069). The step
removes every DRCFILL shape of the stack's net that overlaps one of its vias, unless a kept
stack's via overlaps it too, and counts the patches it removes.

The step runs after global routing and before detailed routing, when no later step resizes,
clones or moves a cell. The block sets dont_touch on every swante instance, because the three
AND2 cells share one function and a timing repair could swap one for another.

The block also holds a stripe sweep: under each of the first two VDD stripes, whose centres
fall 0.04 and 0.28 um past a site edge, fixed cells of each row cell in R0 and MY, one for each
kind of case (short, spacing, clean). A kind that one phase lacks goes under the other stripe.
The sweep cells' inputs are tied low by one sg13g2_tielo. In the routed block of the
clean-clone CI run of 4f675a6, the step removed 12 of 116 stacks (6 short, 6 spacing) and
every one of the 23 rails kept a via. With the step left out (the planted fault
tests/faults/pdn_clear_left_out.patch) the routed check fails. In that CI run sign-off's
`faults` check caught it in LVS, which found trunk nets joined to VDD, and `signoff run
--only routed` on a copy without the step also had the kit's DRC report the six spacing cases
as M2.b. In the clean-clone run of 09e4e05, with the cells as drawn since every net joined the
wiring model, the step removed 16 of 144 stacks (8 short, 8 spacing).

The clash rule is tested against every cell's LEF (tests/pdn_cases.tcl, case `sweep`), at
each site offset where the cell comes within the widest spacing of a stack, in all four
orientations and at both stripe phases. MX gives the same kinds as R0 and R180 the same as
MY, because the pad and the cell's frame are both symmetric about the VDD rail. Counts are
given as short, spacing and clean placements:

| cell | orientation | phase 0.04 um | phase 0.28 um |
|---|---|---|---|
| swante_dom_and2_1 | R0, MX | 4, 1, 7 | 4, 1, 6 |
| swante_dom_and2_1 | MY, R180 | 4, 2, 6 | 5, 0, 6 |
| swante_twin_and2_1 | R0, MX | 4, 1, 12 | 4, 1, 11 |
| swante_twin_and2_1 | MY, R180 | 5, 0, 12 | 4, 2, 10 |
| swante_int_and2_1 | R0, MX | 9, 0, 8 | 9, 1, 6 |
| swante_int_and2_1 | MY, R180 | 8, 2, 7 | 9, 0, 7 |
| swante_dice_dlhq_1 | R0, MX | 18, 2, 7 | 19, 1, 6 |
| swante_dice_dlhq_1 | MY, R180 | 19, 2, 6 | 19, 2, 5 |

The table is from the case run on the LEF of 09e4e05, and the latch's rows from a work-tree
run on its 20-site LEF. Every cell has each kind in each
orientation at one phase at least, so the block places six sweep cells of each.

For swante_dom_and2_1 and swante_twin_and2_1, which have one trunk each, a unit test works out
every offset's kind from the trunk's x in the LEF and the pad's 1.84 um, and gets the same
table. The test of the block (marker `block`) looks up each sweep cell's placement in this
table and checks that the step removed exactly the stacks of the short and spacing cases.

### Using the cells in OpenROAD-flow-scripts

A design that places our cells with OpenROAD-flow-scripts (ORFS) sets one variable and includes
one file in its config.mk, after its own settings:

    export PLATFORM = ihp-sg13g2
    export SWANTE_HOME = /path/to/swante
    include $(SWANTE_HOME)/flow/orfs/swante.mk

SWANTE_HOME is the project's root as an absolute path, because ORFS runs make in $FLOW_HOME.
The cells' GDS is a build output, so `make cells` must have run in SWANTE_HOME first.
swante.mk stops with an error that names a missing root, GDS or LEF, a relative path or another
platform. It sets the platform's own variables:

| variable | what swante.mk adds |
|---|---|
| ADDITIONAL_LEFS | lef/swante_site.lef and the LEF of every cell in lef/ |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | lib/swante_typ_1p20V_25C.lib, lib/swante_slow_1p08V_125C.lib |
| ADDITIONAL_GDS | build/gds/CELL.gds of every cell in lef/ |
| ADDITIONAL_SITES | swante_dh, so that the floorplan has double-height rows |
| DONT_USE_CELLS | swante_*, so that synthesis and repair never choose a domino cell for a static gate |

We have no Liberty at the fast corner, so a flow whose CORNERS include it lacks our cells there.

Our instances are set dont_touch, because the three AND2 cells share one function and a timing
repair could swap one for another. A dont_touch instance is skipped by global_connect, and CTS
stops when it must move the CLK pin of one (ODB-0370). swante.mk therefore sets these hooks,
each to the file of its name in flow/orfs/ (PRE_FLOORPLAN.tcl and so on):

| hook | what it does |
|---|---|
| PRE_FLOORPLAN_TCL | sets dont_touch on every swante instance before the floorplan stage's first timing repair |
| PRE_PDN_TCL, POST_PDN_TCL | lifts dont_touch while the platform's pdn.tcl connects the supply pins, then sets it again |
| PRE_CTS_TCL, POST_CTS_TCL | lifts it for CTS, then sets it again. CTS's own repair keeps off our masters through DONT_USE_CELLS |
| PRE_DETAIL_ROUTE_TCL | runs flow/pdn_clear.tcl (see Power-grid vias), then lifts dont_touch for good, since nothing resizes after it and the final report runs global_connect |

A hook that the design's config.mk set before the include is kept. swante.mk moves it to
SWANTE_USER_HOOK_TCL (SWANTE_USER_PRE_DETAIL_ROUTE_TCL, for example), and our hook sources it
before its own step. ORFS reads one file per hook, so a hook set after the include would
replace ours with no message. make then stops with an error that names the hook.

The platform's grid needs a core of at least 113 sites by 16 rows (54.24 x 60.48 um). Its
TopMetal1 and TopMetal2 straps take 53.6 um past the first site and the first rail, and a
narrower core stops pdngen with PDN-0185. A small design sized by CORE_UTILIZATION gets a
smaller core, so it needs CORE_AREA and DIE_AREA, with the platform's margin of about 17.5 um
for the core ring. The kit's DRC time follows the die's area.

### ORFS demo

flow/orfs/ holds a design of ours that runs through ORFS's Makefile with swante.mk, exactly as
a user's design does. swante_demo.v places every row cell among kit flip-flops and logic: eight
swante_dom_and2_1, four swante_twin_and2_1, a chain of four swante_int_and2_1 (each Y drives
the next stage's A) and two swante_dice_dlhq_1. Their inputs are launched on CLK's falling
edge, in precharge, and their outputs are captured on it, at the end of evaluation. The clock
period is 10 ns. config.mk sets the platform grid's least core, pins on the top and bottom
edges only (at the sides the core ring drops a via stack to every rail, and a Metal3 pin level
with a rail met one there), and fill cells without decaps, which break M1.b.

`make orfs` empties build/orfs, runs

    make -C $FLOW_HOME DESIGN_CONFIG=flow/orfs/config.mk WORK_HOME=build/orfs

and then checks that every swante instance of the synthesised netlist (1_2_yosys.v) has the
same master in the final one (6_final.v), with flow/orfs/masters.py. Sign-off's equivalence
would pass after a swap among the three AND2 cells, so this check is our own. It ends with

    signoff run signoff/orfs.toml --only placement,grid,routing,drc,lvs

and exits with its status (SIGNOFF PARTIAL, exit 0, when all five pass). signoff/orfs.toml is a
block configuration whose [platform] lists the platform's copy of the kit's tech LEF, cell LEF,
GDS and CDL, which the flow read, with our LEFs, GDS and CDL added. Sign-off also asks for a
design.json, and flow/orfs/design.json names the top, its Verilog, the clock and the reset.
None of the five checks reads more of it. `grid` is the check that every supply pin is
connected.

ORFS's stage targets do not depend on ADDITIONAL_LEFS or the hook scripts, so a run in an old
work folder would route new cells on old placement while the GDS merge runs again. That is why
`make orfs` always starts from an empty build/orfs.

These are the figures of two runs of `make orfs` with the issue that added the demo, one at
the platform's PLACE_DENSITY of 0.65 and one at 0.88 (gcd's), with NUM_CORES=4 on this
machine. The placed instances count the flow's buffers and clock tree, not its fill cells. At 0.88 two pairs of
swante_int_and2_1 abut (one pair in R0, one in MX), the case of the side keep-out.

| figure | PLACE_DENSITY 0.65 | PLACE_DENSITY 0.88 |
|---|---|---|
| die, core (um) | 89.76 x 98.28, 54.24 x 60.48 | the same |
| placed instances, cell area over the core | 178, 81 % | 178, 81 % |
| swante instances kept dont_touch and with their synthesised masters | 18 of 18 | 18 of 18 |
| power-grid stacks removed by pdn_clear, with their Metal5 patches | 1 of 69 (a short with swante_dice_dlhq_1), 1 patch | 0 of 69 |
| router violations | 0 | 0 |
| signal wire length (um), vias | 4,028, 888 | 4,533, 951 |
| sign-off: placement, grid, routing, drc, lvs | all passed | all passed |
| CPU time of the ORFS stages (s) | 243.5 | 222.3 |
| wall and CPU time of the whole `make orfs` (s) | 186, 352 | 189, 341 |

In the clean-clone CI run of 09e4e05, with the cells as drawn since every net joined the wiring
model, pdn_clear removed 2 of 69 stacks in the demo (2 short), and sign-off's five checks
passed.

The same design with the cells as drawn before the side keep-out, at PLACE_DENSITY 0.88,
placed one pair of swante_int_and2_1 side by side, and detailed routing kept one M2.b
violation (Metal2 Spacing at (52.665, 62.39) to (52.82, 62.52)) through ten stubborn-tile
iterations before the run was stopped.

## Characterisation

We characterise each cell with our own ngspice runs on the netlist that `signoff extract`
writes (build/extracted), with the kit's PSP103 models and its `.spiceinit`. The work of a corner
is split by cell and arc into fixed parts. Each part is one ngspice session with one thread and
its own run folder under build/charz/runs, and its `.control` block loops over every
measurement of the part, so the models load once. Up to `nproc` sessions run at a time. A failed
run, an unparsed line or a missing measurement stops the build.

| figure | how it is measured |
|---|---|
| delay, slew | 50 % delays and 20-80 % slews on the kit's 7 x 7 grid (slews 0.0186 to 2.5074 ns, loads 0.001 to 0.3 pF), driven by a straight ramp; the slowest side state at each point |
| arcs | CLK->Y rise (A = B = 1) and fall (precharge); A->Y and B->Y rise with CLK = 1 and the other input high, as `combinational_rise` |
| internal energy | energy from VDD over the edge's window, less leakage and, on a rise, the charge the load took |
| pin capacitance | charge over swing during the input's ramp, the largest over the states of the other inputs; a data input falls only in precharge. The ramp alone is taken because the twin cell's inputs keep drawing current through their twins after the edge |
| leakage | operating point in each input state, with the dynamic node at the level that precharge and evaluation leave; the power of VDD and of every input held at VDD |
| falling-input setup | latest fall of A or B before CLK rises that keeps Y below 10 % VDD, on the kit's 4 x 4 constraint grid (A or B slew by CLK slew, 0.0186 to 2.5074 ns) at the least load, 1 fF, where Y rises soonest; 12 bisection steps between the input low before CLK starts and the input starting to fall as Y crosses 50 % |
| falling-input hold | 0 at the 50 % points: Y falls with CLK wherever the input's fall lies, so an input falling before CLK is only wrong by the function |

The corners are the locked typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V,
125 C). These figures are read from the Liberty in lib/ as regenerated when the falling-input
setup became a table. Delays, energy and capacitance are at 0.0966 ns input slew and 0.0234 pF
load, the point that the Verilog specify delays use, and the setup at the fastest slews.

| figure | dom, tt | twin, tt | INT, tt | dom, ss | twin, ss | INT, ss |
|---|---|---|---|---|---|---|
| CLK->Y rise, fall (ps) | 206.7, 152.6 | 257.1, 169.2 | 238.8, 172.8 | 318.3, 222.9 | 400.2, 249.8 | 373.6, 255.7 |
| A->Y, B->Y rise (ps) | 204.9, 201.0 | 260.9, 266.1 | 237.0, 242.6 | 312.2, 302.5 | 400.0, 403.1 | 368.3, 367.9 |
| internal energy, CLK rise plus fall (fJ) | 20.1 | 23.8 | 34.4 | 16.2 | 19.3 | 27.6 |
| capacitance A, B, CLK (fF) | 1.43, 1.27, 2.42 | 14.87, 6.69, 2.99 | 1.50, 6.66, 5.93 | 1.37, 1.15, 2.25 | 9.65, 4.84, 2.74 | 1.44, 4.64, 5.44 |
| leakage, mean of 8 states (pW) | 121 | 2.98e7 | 164 | 553 | 1.44e7 | 719 |
| setup of A, B falling to CLK rising, slews 0.0186 ns (ps) | -64.0, -68.7 | -96.4, -101.9 | -80.8, -86.6 | -99.2, -105.5 | -153.9, -161.4 | -128.7, -136.9 |
| setup of A, B, slews 2.5074 ns (ps) | -1476, -1552 | -1869, -2119 | -1514, -1679 | -1758, -1824 | -2116, -2305 | -1814, -1946 |

The twin's large input capacitance and leakage come from its twins. An input that rises while
X is still high drives current through its twin into the stack until X falls, and what flows
during the ramp is counted. The INT cell's B carries MNT1's drain, and its CLK the CLKB
inverter.

A negative setup lets the input fall after CLK's 50 % point. The fall may come later with slower
edges, because a slow input starts to fall earlier for the same 50 % point, and a slow CLK
delays the evaluation. Each table's largest value is at its fastest slews. Sign-off does not
re-simulate non-sequential constraints, so tests/test_constraints.py checks the tables by a
second simulation. It runs every domino cell and pin at both corners at the fastest slews and
at 0.3294 ns, between the table's points, and swante_dom_and2_1 at one unequal pair of slews.

reports/kit-comparison.md sets the delays and energy against the kit's sg13g2_and2_1 at the same
grid points.

### DICE latch

swante/charz/latch.py characterises swante_dice_dlhq_1 with the same bench writer, grids and
largest time step. A characterised test runs Q's transitions again at the slowest input slew
and 1 fF with a 1 ps step, at both corners, against the Liberty.

| figure | how it is measured |
|---|---|
| D->Q | GATE = 1 throughout, D rises and then falls; `combinational`, positive unate |
| GATE->Q | the latch holds the other value with GATE = 0 (`.nodeset` on X1 to X4, Q's start checked) and D already at the new one, GATE rises; `rising_edge`, non-unate |
| setup, hold | D against GATE's falling 50 % point, both D edges, on the kit's 4 x 4 constraint grid (D slew by GATE slew, 0.0186 to 2.5074 ns), load 1 fF |
| minimum pulse width | the least GATE high pulse, 50 % to 50 %, that writes the other value, at each of the 4 GATE slews; a pulse shorter than its ramp turns back before VDD |
| pin capacitance | charge over swing during the pin's ramp at 0.0966 ns, the largest over the other pin's level and the stored value |
| leakage | operating point in each of the six states of the kit's sg13g2_dlhq_1, the stored value held by `.nodeset` and checked |

Setup, hold and pulse width are found by bisection with 12 steps (swante/charz/bisect.py). A
search checks both ends of its bracket first and stops with an error when they agree. The
searches of one D slew row advance together, one trial each per round, and each round is one
ngspice session per part. Each setup or hold run starts at GATE = 1, where the latch is
transparent and its operating point is unique, puts the first edge 30 ps later and stops 1.5
ns after the later ramp. The first row's brackets are wide. Each later row is seeded from the
row before it, widened by the change in ramp, and may widen up to three times before the search
fails. A setup trial passes when Q ends at the new D and does not cross 50 % back after GATE
closes, and a hold trial when Q never crosses 50 % towards the new D. Next to the threshold Q
can stay undecided for nanoseconds at ss, so such a trial is run again with a window four times
as long, at most twice, and the build stops after that. A unit test drives the bisection with a
synthetic pass function, bracket given either way round, and a characterised test runs the last
failing setup value of the tt search at the fastest slews in ngspice and shows Q wrong there and
right at the passing value. Sign-off's `arcs` check simulates the cell at each constraint and
30 % short of it.

These figures are read from lib/ as committed, at 0.0966 ns slew and 0.0234 pF load for delays
and at the smallest and the second constraint index for the constraints.

| figure | tt | ss |
|---|---|---|
| D->Q rise, fall (ps) | 382.7, 438.6 | 617.4, 718.7 |
| GATE->Q rise, fall (ps) | 325.3, 363.6 | 519.1, 597.0 |
| internal energy, D and GATE rise plus fall (fJ) | 105.9, 69.5 | 85.0, 53.4 |
| setup, D rise and fall, slews 0.0186 ns (ps) | 189.3, 190.8 | 313.7, 309.6 |
| hold, D rise and fall, slews 0.0186 ns (ps) | -181.0, -190.3 | -299.7, -309.1 |
| setup, D rise and fall, slews 0.51636 ns (ps) | 647.7, 609.8 | 793.8, 784.1 |
| hold, D rise and fall, slews 0.51636 ns (ps) | -646.8, -609.3 | -789.2, -783.6 |
| minimum GATE pulse at its 4 slews (ps) | 132, 567, 1113, 1962 | 216, 697, 1327, 2281 |
| capacitance D rise, fall and GATE rise, fall (fF) | 5.37, 4.97, 8.51, 8.24 | 4.67, 4.44, 8.21, 8.07 |
| leakage, mean of 6 states (pW) | 208.0 | 955.7 |

Setup and hold are close to each other's negative. A write is a contest between a pass nMOS
and a ring pMOS, and it is decided only while GATE is still high, so the setup grows with GATE's
slew (1.2 ns at 2.5 ns) where the kit's latch stays near 0.1 ns. reports/kit-comparison.md
sets the cell beside sg13g2_dlhq_1.

## Build and test

    make          # cells (GDS, LEF, fallback log), the routed block, Liberty and Verilog
    make whatif   # the what-if cells, then signoff run signoff/whatif.toml on them
    make lib      # signoff extract, then characterisation and Liberty at both corners
    make orfs     # the ORFS demo through ORFS's Makefile, then signoff run signoff/orfs.toml on it
    make check    # unit tests, then the build in CI order, then signoff run

`make` creates the venv `.venv` from the pinned packages of `.ci/requirements.txt` on first use.
After a change to a generator or the characteriser, `make update` copies the rebuilt LEF,
Liberty, Verilog and fallback log from build/ into lef/, lib/, verilog/ and reports/, where they
are committed. Sign-off's `rebuilt` check compares the two.

`make cells` and `make whatif-cells` build under hash seed 0. The steps of `make check` are:

| step | make targets | tests |
|---|---|---|
| unit-tests | test | every test without a marker |
| cells | cells, test-built | `built` (template booleans on build/gds, the DICE latch's drain distances) and `wiring` (each library cell built again under hash seed 1, whose GDS must XOR to nothing against build/gds) |
| whatif | whatif-cells, test-whatif, whatif | `whatif` (the DICE what-if pairs' drain distance, and each what-if built again under hash seed 1 against build/whatif), then the what-if sign-off |
| block | block, test-block | `block` (the power-grid via step's removals in the routed block against the clash test) |
| orfs | test-orfs, orfs | `orfs` (swante.mk read through ORFS's Makefile: views, a hook kept, a hook set too late), then the ORFS demo and its sign-off |
| characterise | views, test-characterised | `characterised` (the second simulation of the falling-input setup tables, the latch's last failing setup value run again, and the latch driven through sg13g2_buf_1) |
| signoff | signoff | |

The machine must provide python3 (3.11), GNU make, OpenROAD, KLayout, Magic, Netgen, ngspice,
Yosys, rsync, the kit under `$PDK_ROOT/ihp-sg13g2` and the OpenROAD-flow-scripts platform under
`$FLOW_HOME`. It must also provide `signoff`, the sign-off tool this project needs.
`make check` ends with `signoff run signoff/swante.toml`, and only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending,
the list of open items.

CI runs `.ci/run` in a clean clone with an empty HOME. It installs the venv, calls `make check`,
and prints each step's wall and CPU time and signoff/pending. The lock file
`signoff/swante.limits.toml` is an unchanged copy of the specification's locked limits, and
`signoff run` compares it.

## Packages

The generators are built on four packages from PyPI, pinned in `.ci/requirements.txt`.

| package | version | what it does here |
|---|---|---|
| PDKMaster | 0.12.1 | circuit and layouter: every device, contact and wire is placed through `Cell.new_circuitlayouter`, and `pdkmaster.io.klayout` writes the GDS |
| c4m-pdk-ihpsg13g2 | 0.1.3 | the kit as a PDKMaster technology: primitives (Activ, GatPoly, Cont, Metal1, sg13g2_lv_nmos, ...), their rules, and the GDS layer map |
| c4m-flexcell | 0.4.7 | installed with the kit package, but draws none of our cells (see Layout) |
| ortools | 9.15.6755 | CP-SAT, which solves the row wiring model (see Row wiring model) |

c4m-flexcell's canvas for this kit is 5.31 um tall on a 0.80 um grid, so its cells neither
abut the kit's 3.78 um cells nor sit on the 0.48 um CoreSite. Moved to the kit's row height and
grid, it still draws an inverter, but the kit's DRC flags it. We therefore place every
device ourselves with PDKMaster's layouter, on our own template.

`make flexcell-probe` (not part of CI) shows this. flow/flexcell_probe.py builds
c4m-flexcell's inverter twice, on the kit package's stock canvas (flexcell_inv_x1_stock) and
on a copy with three values changed (flexcell_inv_x1_moved). Sign-off's `drc` then judges both
through signoff/flexcell.toml, where each cell has `row = false` because the probe writes no
LEF, and the run is `--only drc`. Its verdict is SIGNOFF FAIL by design. The target then reads
build/signoff/flexcell/report.json and prints each `CELL/RULE` item with its markers. It fails
on a missing or unread report, on an error item, and on a cell with neither a pass item nor a
rule item.

| canvas value | stock | moved |
|---|---|---|
| cell_height | 5.31 um | 3.78 um |
| cell_horplacement_grid | 0.80 um | 0.48 um |
| well_edge_height | 2.66 um | 1.89 um (half the height, as in the stock canvas) |

The well edge has to move as well, because at 2.66 um the canvas has no room for a pMOS under
the VDD rail. The moved inverter is 1.44 x 3.78 um and the stock one 1.60 x 5.31 um (the GDS
extent less the 0.31 um of NWell past each side). The run of `make flexcell-probe` with the
issue that moved the probe to sign-off (25 s of wall time) gave these rules.

| cell | rule | markers | what it asks |
|---|---|---|---|
| flexcell_inv_x1_stock | none | 0 | |
| flexcell_inv_x1_moved | Gat.d | 2 | GatPoly to Activ spacing of at least 0.07 um |
| flexcell_inv_x1_moved | NW.d | 5 | NWell to N+ Activ spacing of at least 0.31 um |

The probe builds the inverter only, so c4m-flexcell's flip-flops were not checked on the moved
canvas.

## Repository

| path | contents |
|---|---|
| swante/template.py | every constant of the double-height template |
| swante/layout/ | placer.py (column placer), rows.py (row plan and its rules), route.py (row wiring model), canvas.py (PDKMaster canvas), common.py, domino.py and dice.py (descriptions), build.py, whatif.py (builds each what-if table on its own) |
| swante/fallback.py | the only place that draws with klayout.db, each shape logged |
| swante/lef.py, swante/verilog.py | LEF and Verilog writers |
| swante/spice/ | bench writer: decks, run folders and parallel ngspice sessions |
| swante/charz/ | characteriser (domino.py for the domino cells, latch.py for the DICE latch, bisect.py for the constraint searches) |
| swante/liberty.py, swante/liberty_reader.py | Liberty writer and reader |
| swante/kit_comparison.py | reports/kit-comparison.md |
| cells/cells.toml | the cell table: devices, W, L, fingers, keeper |
| cells/netlists/ | schematics (CDL), written from the cell table |
| flow/ | the routed block (block_netlist.py, block.tcl, def2gds.py), the power-grid via step (pdn_clear.tcl, with its rule in pdn_rule.tcl), rows.tcl (the double-height rows with VSS at the bottom), the flexcell probe, and orfs/ (swante.mk with its hooks for ORFS users, the ORFS demo and masters.py) |
| benches/ | SPICE benches of the sign-off spec rows, and int_phases.py, the INT phase bench |
| signoff/ | swante.toml, the locked swante.limits.toml, pending, whatif.toml (the what-if cells), flexcell.toml (the flexcell probe), orfs.toml (the ORFS demo) |
| tests/ | pytest, with cases/ (own inputs, the what-if tables among them), fixtures/ (files from elsewhere) and faults/ |
| doc/design_review.rst | the design review table |
| lef/, lib/, verilog/, reports/ | committed views and short reports |
