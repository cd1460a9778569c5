# SWANTE: noise-tolerant domino and DICE cells for IHP SG13G2.
#   make        builds the cells, their views and the routed block (into build/)
#   make check  unit tests, then the build in CI order, then `signoff run signoff/swante.toml`
#   make update copies the rebuilt committed views (LEF, Verilog, fallback log) out of build/
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

export TMPDIR ?= /tmp
PYTHON_VENV := .venv/bin/python
PY := $(PYTHON_VENV)
STEP := python3 .ci/step

.PHONY: all venv cells views block test test-built check signoff update clean

all: cells views block

venv: .venv/installed
.venv/installed: .ci/requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r .ci/requirements.txt
	touch $@

# Cells: GDS, LEF and the fallback log, then the template booleans on the built GDS.
cells: venv
	$(PY) -m swante.layout.build --out build/gds --lef build/lef --log build/reports/fallbacks.md

test-built: venv
	$(PY) -m pytest -q -m built

views: venv
	$(PY) -m swante.verilog --out build/verilog

# The block uses the LEF just built, so that it holds every row cell as drawn now.
BLOCK_LEF_DIR := build/lef
include flow/Makefile.inc

test: venv
	$(PY) -m pytest -q -m "not built"

signoff:
	signoff run signoff/swante.toml

# CI order (architecture, section 6): unit tests; every cell; the routed block after the last
# cell; sign-off. A step that fails stops the run.
check: venv
	rm -f build/ci-times.tsv
	$(STEP) unit-tests -- $(MAKE) --no-print-directory test
	$(STEP) cells -- $(MAKE) --no-print-directory cells views test-built
	$(STEP) block -- $(MAKE) --no-print-directory block
	$(STEP) signoff -- $(MAKE) --no-print-directory signoff

update: cells views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/reports/fallbacks.md reports/fallbacks.md

clean:
	rm -rf build
