# SWANTE

SWANTE is a cell library and shuttle test chip for IHP SG13G2 at 1.2 V. The chip measures how
noise-tolerant domino AND gates and DICE registers trade energy for noise immunity. Every cell is
drawn by our own Python generator on a double-height template (two CoreSite rows, 7.56 um) that
abuts the kit's sg13g2_stdcell cells, and it is placed and routed by OpenROAD in a real block.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| swante_dom_and2_1 | footed domino AND2 with a weak keeper, Y = CLK & A & B | 2.88 x 7.56 | layout, LEF, Verilog, routed block |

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

The cells still to be built, with the characterisation, study and chip, are listed in
signoff/pending.

## Build and test

    make          # cells (GDS, LEF, fallback log), Verilog views and the routed block
    make check    # unit tests, then the build in CI order, then signoff run

`make` creates the venv `.venv` from the pinned packages of `.ci/requirements.txt` on first use.
After a change to a generator, `make update` copies the rebuilt LEF, Verilog and fallback log
from build/ into lef/, verilog/ and reports/, where they are committed. Sign-off's `rebuilt`
check compares the two.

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
| c4m-flexcell | 0.4.7 | installed with the kit package, but draws none of our cells |

c4m-flexcell's canvas for this kit is 5.31 um tall on a 0.80 um grid, so its cells neither
abut the kit's 3.78 um cells nor sit on the 0.48 um CoreSite. Moved to the kit's row height and
grid, it still generates cells, but the kit's DRC flags them. We therefore place every device
ourselves with PDKMaster's layouter, on our own template.

`make flexcell-probe` (not part of CI) shows this. It builds c4m-flexcell's inverter (inv_x1)
from the kit package's stock canvas with three values changed, runs the kit's KLayout DRC
(run_drc.py, one thread, density off) on it, and prints every rule that fires.

| canvas value | stock | probe |
|---|---|---|
| cell_height | 5.31 um | 3.78 um |
| cell_horplacement_grid | 0.80 um | 0.48 um |
| well_edge_height | 2.66 um | 1.89 um (half the height, as in the stock canvas) |

The well edge has to move as well, because at 2.66 um the canvas has no room for a pMOS under
the VDD rail. The run of `make flexcell-probe` for the commit that added it (17 s) gave a
1.44 x 3.78 um inverter and these rules:

| rule | markers | what it asks |
|---|---|---|
| Gat.d | 2 | GatPoly to Activ spacing of at least 0.07 um |
| NW.d | 5 | NWell to N+ Activ spacing of at least 0.31 um |

The stock 5.31 um inverter passes the same deck. Note that the plan names CntB.h1 for this
inverter, which this run did not find. That difference is open on signoff/pending.

## Repository

| path | contents |
|---|---|
| swante/template.py | every constant of the double-height template |
| swante/layout/ | generators: canvas.py (PDKMaster canvas), common.py, domino.py, build.py |
| swante/fallback.py | the only place that draws with klayout.db, each shape logged |
| swante/lef.py, swante/verilog.py | LEF and Verilog writers |
| cells/cells.toml | the cell table: devices, W, L, fingers, keeper |
| cells/netlists/ | schematics (CDL), written from the cell table |
| flow/ | the routed block (block_netlist.py, block.tcl, def2gds.py) and the flexcell probe |
| benches/ | SPICE benches of the sign-off spec rows |
| signoff/ | swante.toml, the locked swante.limits.toml, pending |
| tests/ | pytest, with cases/ (own inputs), fixtures/ (files from elsewhere) and faults/ |
| doc/design_review.rst | the design review table |
| lef/, verilog/, reports/ | committed views and short reports |
