# SWANTE

Noise-tolerant domino AND gates and DICE registers for IHP SG13G2 at 1.2 V, and the shuttle test
chip that measures how they trade energy for noise immunity. Each cell is drawn by our own Python
generator through PDKMaster (c4m-pdk-ihpsg13g2), on a double-height template that abuts the
kit's sg13g2_stdcell cells, and is placed and routed by OpenROAD in a real block.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

    make          # builds the cells (GDS, LEF, fallback log), their views and the routed block
    make check    # the tests: unit tests, then the build in CI order, then signoff run

`make` creates the venv `.venv` with the pinned PyPI packages of `.ci/requirements.txt`
(pdkmaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, numpy, pytest) on first use.
`make update` copies the rebuilt committed views (lef/, verilog/, reports/fallbacks.md) out of
build/ after a change; sign-off's `rebuilt` check compares them.

Tools the project needs from the machine: python3 (3.11), GNU make, OpenROAD, KLayout, Magic,
Netgen, ngspice, Yosys, rsync, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, the
OpenROAD-flow-scripts platform under `$FLOW_HOME`, and **`signoff`**, the project's sign-off.
`make check` ends with `signoff run signoff/swante.toml`; only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on the list of
open items, `signoff/pending`, which CI prints.

CI runs `.ci/run` from a clean clone: it installs the venv, calls `make check`, and prints each
step's wall and CPU time and `signoff/pending`. The lock (`signoff/swante.limits.toml`) is an
equal copy of the specification's locked file, which `signoff run` compares.

## Layout of the repository

    swante/template.py        the double-height template: every constant (architecture, section 3)
    swante/layout/            generators: canvas.py (PDKMaster canvas), common.py, domino.py, build.py
    swante/fallback.py        the only place that draws with klayout.db; every call logs a row
    swante/lef.py             LEF writer (SIZE, SITE, pins from labelled Metal1, OBS)
    swante/verilog.py         Verilog writer
    cells/cells.toml          the cell table: devices, W, L, fingers, keeper
    cells/netlists/CELL.cdl   schematics, written from the cell table
    flow/                     the routed block: block_netlist.py, block.tcl (OpenROAD), def2gds.py
    signoff/                  swante.toml, the locked swante.limits.toml, pending
    tests/                    pytest; cases/ (own inputs), fixtures/ (files from elsewhere), faults/
    lef/ verilog/ reports/    committed views and short reports

Cells built so far: swante_dom_and2_1, the footed domino AND2 with a weak keeper
(Y = CLK & A & B; precharge while CLK = 0).
