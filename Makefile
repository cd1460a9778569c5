SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

export TMPDIR ?= /tmp
PYTHON_VENV := .venv/bin/python
PY := $(PYTHON_VENV)
STEP := python3 .ci/step

.PHONY: all venv cells extract lib views block test test-built test-characterised check signoff \
	update clean flexcell-probe kit-comparison

all: cells block views

# VENV
venv: .venv/installed
.venv/installed: .ci/requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r .ci/requirements.txt
	touch $@

# CELLS AND VIEWS
cells: venv
	$(PY) -m swante.layout.build --out build/gds --lef build/lef --log build/reports/fallbacks.md

# template booleans on the built GDS, the what-ifs through the kit's DRC and LVS, and the
# builds under two hash seeds
test-built: venv
	$(PY) -m pytest -q -m "built or kit or wiring"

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

# TESTS AND SIGN-OFF
test: venv
	$(PY) -m pytest -q -m "not built and not characterised and not kit and not wiring"

# second simulation of the constraints, on the Liberty just written
test-characterised: views
	$(PY) -m pytest -q -m characterised

signoff:
	signoff run signoff/swante.toml

# CI order: unit tests, every cell, the block after the last cell, characterisation, sign-off
check: venv
	rm -f build/ci-times.tsv
	$(STEP) unit-tests -- $(MAKE) --no-print-directory test
	$(STEP) cells -- $(MAKE) --no-print-directory cells test-built
	$(STEP) block -- $(MAKE) --no-print-directory block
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
# and prints the DRC rules that fire on each.
flexcell-probe: venv
	$(PY) flow/flexcell_probe.py --out build/flexcell

clean:
	rm -rf build
