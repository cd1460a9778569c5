SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

export TMPDIR ?= /tmp
PYTHON_VENV := .venv/bin/python
PY := $(PYTHON_VENV)
STEP := python3 .ci/step

.PHONY: all venv cells whatif-cells whatif extract lib views block test test-built test-whatif \
	test-characterised test-block check signoff update clean flexcell-probe kit-comparison \
	orfs test-orfs

all: cells block views

# VENV
venv: .venv/installed
.venv/installed: .ci/requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r .ci/requirements.txt
	touch $@

# CELLS AND VIEWS
# Hash seed 0 here and in whatif, so that the hash-seed test builds seed 1 only.
cells: venv
	PYTHONHASHSEED=0 $(PY) -m swante.layout.build --out build/gds --lef build/lef \
		--log build/reports/fallbacks.md

# template booleans on the built GDS and the library cells under a second hash seed
test-built: venv
	$(PY) -m pytest -q -m "built or wiring"

# WHAT-IF CELLS
# Each table is built on its own. A refused one leaves build/whatif/NAME.refused and no GDS,
# so that sign-off fails its items instead of the step stopping before it runs.
WHATIF_TABLES := $(sort $(wildcard tests/cases/whatif_*.toml))

whatif-cells: venv
	$(PY) -m swante.layout.whatif --out build/whatif $(WHATIF_TABLES)

# PARTIAL by design: only these four checks apply to a cell outside the library
whatif: whatif-cells
	signoff run signoff/whatif.toml --only drc,lvs,lef,original

# drain distances of the DICE what-if and the what-ifs under a second hash seed
test-whatif: venv
	$(PY) -m pytest -q -m whatif

# EXTRACTION AND CHARACTERISATION
# Read once, on first use, because loading the table checks it against the kit. A table that
# fails to load stops make rather than leaving an empty list.
CELLS = $(eval CELLS := $$(or $$(shell $(PY) -m swante.cells),$$(error the cell table lists no cells)))$(CELLS)

extract: venv
	signoff extract signoff/swante.toml $(CELLS)

lib: extract
	$(PY) -m swante.charz --out build/charz --runs build/charz/runs $(CELLS)
	$(PY) -m swante.liberty --out build/lib $(CELLS)

views: lib
	$(PY) -m swante.verilog --out build/verilog --lib build/lib/swante_typ_1p20V_25C.lib

kit-comparison: venv
	$(PY) -m swante.kit_comparison --out reports/kit-comparison.md

# ROUTED BLOCK
# The block reads the LEF just built, so that it holds every row cell as drawn now.
BLOCK_LEF_DIR := build/lef
include flow/Makefile.inc

# ORFS DEMO
# The demo runs through ORFS's own Makefile with flow/orfs/swante.mk, as a user's design would.
# ORFS's stage targets do not depend on our LEFs or hooks, so its work folder starts empty.
ORFS_WORK := $(CURDIR)/build/orfs
ORFS_RESULTS := $(ORFS_WORK)/results/ihp-sg13g2/swante_demo/base
ORFS_LOGS := $(ORFS_WORK)/logs/ihp-sg13g2/swante_demo/base

orfs: venv
	rm -rf $(ORFS_WORK)
	mkdir -p $(ORFS_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/orfs/config.mk \
	  WORK_HOME=$(ORFS_WORK) > $(ORFS_WORK)/flow.log 2>&1 \
	  || { tail -n 40 $(ORFS_WORK)/flow.log; echo "orfs: the flow failed, see $(ORFS_WORK)/flow.log"; exit 1; }
	grep -h '^swante:\|^pdn_clear:' $(ORFS_LOGS)/*.log
	$(PY) flow/orfs/masters.py $(ORFS_RESULTS)/1_2_yosys.v $(ORFS_RESULTS)/6_final.v
	signoff run signoff/orfs.toml --only placement,grid,routing,drc,lvs

# hooks kept or refused by swante.mk, through ORFS's Makefile
test-orfs: venv
	$(PY) -m pytest -q -m orfs

# TESTS AND SIGN-OFF
test: venv
	$(PY) -m pytest -q -m "not built and not characterised and not wiring and not whatif and not block \
	  and not orfs"

# the step's removals in the routed block against the clash test's table
test-block: venv
	$(PY) -m pytest -q -m block

# second simulation of the constraints, on the Liberty just written
test-characterised: views
	$(PY) -m pytest -q -m characterised

signoff:
	signoff run signoff/swante.toml

# CI order: unit tests, every cell, the what-ifs, the block after the last cell,
# characterisation, sign-off
check: venv
	rm -f build/ci-times.tsv
	$(STEP) unit-tests -- $(MAKE) --no-print-directory test
	$(STEP) cells -- $(MAKE) --no-print-directory cells test-built
	$(STEP) whatif -- $(MAKE) --no-print-directory whatif-cells test-whatif whatif
	$(STEP) block -- $(MAKE) --no-print-directory block test-block
	$(STEP) orfs -- $(MAKE) --no-print-directory test-orfs orfs
	$(STEP) characterise -- $(MAKE) --no-print-directory views test-characterised
	$(STEP) signoff -- $(MAKE) --no-print-directory signoff

# committed views from build/
update: cells views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/reports/fallbacks.md reports/fallbacks.md

# C4M-FLEXCELL PROBE
# Not in CI. Builds c4m-flexcell's inverter on its stock canvas and on the kit's 3.78 um row,
# and prints the rules that sign-off's drc fires on each. Its verdict is FAIL by design, so only
# an exit past 1 (a configuration sign-off cannot read) stops here.
flexcell-probe: venv
	$(PY) flow/flexcell_probe.py --out build/flexcell
	rm -f build/signoff/flexcell/report.json
	signoff run signoff/flexcell.toml --only drc || test $$? -le 1
	$(PY) flow/flexcell_probe.py --report build/signoff/flexcell/report.json

clean:
	rm -rf build
