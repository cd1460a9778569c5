# SWANTE

SWANTE is a cell library and shuttle test chip for IHP SG13G2 at 1.2 V. The chip measures how
noise-tolerant domino AND gates and DICE registers trade energy for noise immunity. Every cell is
drawn by our own Python generator on a double-height template (two CoreSite rows, 7.56 um) that
abuts the kit's sg13g2_stdcell cells, and it is placed and routed by OpenROAD in a real block.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| swante_dom_and2_1 | footed domino AND2 with a weak keeper, Y = CLK & A & B | 1.92 x 7.56 | layout, LEF, Liberty (tt, ss), Verilog, routed block |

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
| trunks | nets carried between the rows on Metal2, left to right in the order listed |

A description is either a generator's few lines of Python (swante/layout/domino.py) or a
`plan` table in the cell's table entry, which the build draws directly.

The placer works as follows:

- A device with nf fingers becomes nf gates with alternating source and drain. Each device is
  turned so that it shares a diffusion with its neighbour where the nets allow, and a
  diffusion that only joins two gates keeps no contact.
- Columns are packed left to right at the kit's rules (Gat.b, Cnt.f, Act.b, and Gat.d where a
  gate stands beside a wider Activ). Contacts are then pulled against their gates.
- Every gate pad but an outer one sits between the nMOS and pMOS bands. Where that space
  allows two pad levels, the level and a sideways offset of each pad are chosen to add the
  least width.
- A net with more than one nMOS contact is joined by a Metal1 strap below the band or just
  above it, and a net with contacts in both bands on one column by a Metal1 column between
  them. Two gates of one net with a single diffusion between them, nMOS or pMOS, are joined
  by a poly bridge, so device fingers are too.
- The first trunk, when no gate of its net needs a pad between the bands, lines the rows up
  over its lower row's first nMOS contact and lands on every contact of its net.
- Every other net that these local joins cannot wire is routed between the bands: another
  trunk, a gate net with several poly groups, a net whose nMOS and pMOS contacts are on
  different columns, and a pin net with nothing else to stand on. The space between the
  bands holds evenly spaced Metal1 tracks (five at the least contacted width of 0.30 um).
  The outer tracks stand 0.025 um further in, so that a flat Via1 landing on them keeps
  M1.b to the contact strips.
- Trunks stand left to right in the order the plan lists them, at least 0.42 um apart, on
  their nets' contacts and gates or on a half-pitch grid, cheapest first by the Metal1 they
  need. A row is routed a net at a time. A net takes one track through all its contacts,
  pads and its trunk, or, with a trunk, two tracks at least two apart that meet through
  Via1s on the trunk. A contact under its trunk lands on it with a Via1 on its strip. A gate
  pad may stand on its gate or over the contact on either side, where a poly arm at the
  pad's level joins it to the gate. A pin net also takes a pin on one of its nearest free
  pin tracks. The search takes the net with the fewest wirings left, places one, and drops
  every wiring of the other nets that breaks the kit's Metal1, GatPoly or Via1 spacing to
  it; it backs up when a net has none left. Each trunk position is kept only if both rows
  can still be routed with the trunks placed so far. When the search fails, the row's spare
  width goes into its diffusion breaks and it runs again.
- Metal1 spacing takes M1.e (0.22 um) only beside a line wider than 0.30 um, as the kit's
  deck does.
- Each pin gets its own pin track, at least 0.415 um from any trunk so that the router can
  reach it from Metal2.

A description that cannot be drawn stops the build with an error that names the device, row
or net. Examples are a device wider than its band even at its nf, a row wider than
`width_sites`, or a routing the search cannot find, whose error names the net it stopped at.

swante_dom_and2_1's generator is now the 10-line description in swante/layout/domino.py
(24 lines in all), where it was 113 lines of coordinates (143 in all) before. The placer
reaches the 4-site goal. The lower row needs 1.65 um and the upper row 1.70 um of the 1.92 um,
so the cell is 14.52 um2 (1.60 times the kit's sg13g2_and2_1), down from 6 sites and
21.77 um2. In the lower row the stack runs from X on the left to the foot, whose gate column
carries the precharge pMOS. X leaves on a Metal2 trunk above its nMOS contact. In the upper row
the keeper shares VDD with the output inverter, and the inverter's X pad sits below the nMOS
band, under the trunk, so that the keeper's Y wire can pass between the bands.

Inside a cell, Metal2 is only vertical trunks across the VDD rail, and horizontal wiring
stays on Metal1. The trunk cannot sit on the flow's Metal2 tracks for every placement, because
those are 0.42 um apart from the die origin and the sites 0.48 um, so it is an obstruction in
the LEF like any other. Pins are Metal1 shapes that the router reaches from Metal2. Sign-off's
`routed` check passes on the block in every CI run, which shows both.

| cell | Metal2 obstructions in its LEF |
|---|---|
| swante_dom_and2_1 | 1 (trunk X) |

The finger test (tests/test_fingers.py) builds the what-if table tests/cases/fingers.toml.
It is swante_dom_and2_1 with MN_FOOT, MN_A and MN_B at nf = 2. The placer folds the stack as
N1 B X B N1 A N2 A N1 and VSS CLK N2 CLK VSS, joins N1 below the band and N2 above it, and
needs 9 sites. The test runs the kit's run_drc.py on it, and an LVS by Magic with the kit's
magicrc and Netgen with the kit's set-up against tests/cases/fingers.cdl. Both must pass.
Other tests check that a device too wide for its band at the table's nf, and a row wider
than its sites, fail with an error naming them. With MP_OUT at nf = 2 and 9 sites, the two
pMOS fingers are bridged, and the cell passes the kit's DRC (LVS is not run on this variant).
Every pin strip is kept clear of a notch to its net's own wires, and one on a contact column
may stand level with one of them.

The routing test (tests/test_routing.py) builds tests/cases/cross_latch.toml, two inverters
cross-coupled through trunks X1 and X2, one per row, with nMOS writes gated by GATE in both
rows. It needs every new part of the placer but a jog: gates on trunks in both rows, three
trunks, GATE's pads in two rows, and pins on trunk nets and on D, which has only one nMOS
diffusion. At 6 sites it passes the kit's DRC with no rule fired and matches its schematic
in LVS, and the copy with GATE and X2 swapped between two gates does not match. At 5 sites
the search fails and names the net.

The DICE what-if latch (tests/cases/dice_latch.toml, 16 devices at 0.30 um, 12 sites, seven
trunks) is not drawn yet, and its test is a listed miss. Its rows are compact: X1 and X2 in
the lower row, X4 and X3 in the upper one, each node's nMOS and pMOS contacts stacked, and
the DN and Q inverters at the row ends. With the trunks over the node contacts, the upper row
routes and the lower row does not (two tests in tests/test_routing.py, the second a listed
miss). The search finds no wiring of D, GATE and X1 to X4 together in the lower row. Between
the X1 and X2 contacts those nets need all five tracks at the two gate columns, where the
nMOS and the pMOS pad of one column must stand two tracks apart. Arrangements with the node
groups spread apart by spreading breaks did not route either. A crossing inside a row by a
short Metal2 jumper and a second outer pad track are not built. signoff/pending lists the
what-if.

The placer was 949 lines in swante/layout/placer.py before the zone routing. It is now
1,125 lines there and 637 in swante/layout/route.py. swante_dom_and2_1 and the finger
what-if come out of it unchanged: their GDS XOR to nothing against the ones built before the
change.

c4m-flexcell's ActiveColumnsCell has the same idea, but it cannot be driven on our canvas.
It is a StdCellT, which draws its own single-row rails, wells, taps and `vdd`/`vss` nets
when its width is set, and it places its columns in that one row. Our cells have two rows,
the upper one mirrored, with the template's continuous taps and a Metal2 trunk between them.
We therefore wrote the placer on PDKMaster's layouter.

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
| pin capacitance | charge over swing, the largest over the states of the other inputs; a data input falls only in precharge |
| leakage | operating point in each input state, with the dynamic node at the level that precharge and evaluation leave; the power of VDD and of every input held at VDD |
| falling-input setup | latest fall of A or B before CLK rises that keeps Y below 10 % VDD, by 8 bisection steps at slew 0.3294 ns and load 0.0648 pF |
| falling-input hold | 0 at the 50 % points: Y falls with CLK wherever the input's fall lies, so an input falling before CLK is only wrong by the function |

The corners are the locked typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V,
125 C). These figures of swante_dom_and2_1 are read from lib/ as committed, at 0.0966 ns input
slew and 0.0234 pF load, the point that the Verilog specify delays use.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CLK->Y rise, fall (ps) | 206.1, 152.3 | 317.3, 222.4 |
| A->Y, B->Y rise (ps) | 204.3, 200.0 | 311.3, 300.8 |
| internal energy, CLK rise plus fall (fJ) | 20.0 | 16.1 |
| capacitance A, B, CLK (fF) | 1.79, 1.63, 2.74 | 1.73, 1.57, 2.63 |
| leakage, mean of 8 states (pW) | 121 | 553 |
| setup of A, B falling to CLK rising (ps) | -310, -332 | -397, -416 |

reports/kit-comparison.md sets the delays and energy against the kit's sg13g2_and2_1 at the same
grid points.

## Build and test

    make          # cells (GDS, LEF, fallback log), the routed block, Liberty and Verilog
    make lib      # signoff extract, then characterisation and Liberty at both corners
    make check    # unit tests, then the build in CI order, then signoff run

`make` creates the venv `.venv` from the pinned packages of `.ci/requirements.txt` on first use.
After a change to a generator or the characteriser, `make update` copies the rebuilt LEF,
Liberty, Verilog and fallback log from build/ into lef/, lib/, verilog/ and reports/, where they
are committed. Sign-off's `rebuilt` check compares the two. The cells step of `make check` also
runs the tests marked `built` (template booleans on build/gds) and `kit` (the finger test, which
needs KLayout, Magic and Netgen, and `$PYTHON_EXE` or python3 with klayout for run_drc.py).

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

The generators are built on three packages from PyPI, pinned in `.ci/requirements.txt`.

| package | version | what it does here |
|---|---|---|
| PDKMaster | 0.12.1 | circuit and layouter: every device, contact and wire is placed through `Cell.new_circuitlayouter`, and `pdkmaster.io.klayout` writes the GDS |
| c4m-pdk-ihpsg13g2 | 0.1.3 | the kit as a PDKMaster technology: primitives (Activ, GatPoly, Cont, Metal1, sg13g2_lv_nmos, ...), their rules, and the GDS layer map |
| c4m-flexcell | 0.4.7 | installed with the kit package, but draws none of our cells (see Layout) |

c4m-flexcell's canvas for this kit is 5.31 um tall on a 0.80 um grid, so its cells neither
abut the kit's 3.78 um cells nor sit on the 0.48 um CoreSite. Moved to the kit's row height and
grid, it still draws an inverter, but the kit's DRC flags it. We therefore place every
device ourselves with PDKMaster's layouter, on our own template.

`make flexcell-probe` (not part of CI) shows this. It builds c4m-flexcell's inverter (inv_x1)
twice, on the kit package's stock canvas and on a copy with three values changed. It runs the
kit's KLayout DRC (run_drc.py, one thread, density off) on each and prints every rule that
fires.

| canvas value | stock | probe |
|---|---|---|
| cell_height | 5.31 um | 3.78 um |
| cell_horplacement_grid | 0.80 um | 0.48 um |
| well_edge_height | 2.66 um | 1.89 um (half the height, as in the stock canvas) |

The well edge has to move as well, because at 2.66 um the canvas has no room for a pMOS under
the VDD rail. The run of `make flexcell-probe` with the probe of commit 661896f, which added the
stock canvas (21 s), gave these rules. The probe inverter is 1.44 x 3.78 um and the stock one 1.60 x 5.31 um
(the GDS extent less the 0.31 um of NWell past each side).

| canvas | rule | markers | what it asks |
|---|---|---|---|
| stock | none | 0 | |
| probe | Gat.d | 2 | GatPoly to Activ spacing of at least 0.07 um |
| probe | NW.d | 5 | NWell to N+ Activ spacing of at least 0.31 um |

The probe builds the inverter only, so c4m-flexcell's flip-flops were not checked on the moved
canvas.

## Repository

| path | contents |
|---|---|
| swante/template.py | every constant of the double-height template |
| swante/layout/ | placer.py (column placer), route.py (zone routing), canvas.py (PDKMaster canvas), common.py, domino.py (descriptions), build.py |
| swante/kit_checks.py | the kit's DRC (run_drc.py) and a Magic and Netgen LVS, for what-if cells and the flexcell probe |
| swante/fallback.py | the only place that draws with klayout.db, each shape logged |
| swante/lef.py, swante/verilog.py | LEF and Verilog writers |
| swante/spice/ | bench writer: decks, run folders and parallel ngspice sessions |
| swante/charz/ | characteriser (domino.py for the domino cells) |
| swante/liberty.py, swante/liberty_reader.py | Liberty writer and reader |
| swante/kit_comparison.py | reports/kit-comparison.md |
| cells/cells.toml | the cell table: devices, W, L, fingers, keeper |
| cells/netlists/ | schematics (CDL), written from the cell table |
| flow/ | the routed block (block_netlist.py, block.tcl, def2gds.py) and the flexcell probe |
| benches/ | SPICE benches of the sign-off spec rows |
| signoff/ | swante.toml, the locked swante.limits.toml, pending |
| tests/ | pytest, with cases/ (own inputs), fixtures/ (files from elsewhere) and faults/ |
| doc/design_review.rst | the design review table |
| lef/, lib/, verilog/, reports/ | committed views and short reports |
