# otter-lint build and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

# Prefer python3.11, the oldest Python that pyproject.toml allows, over whatever python3 is
PYTHON ?= $(shell command -v python3.11 2>/dev/null || echo python3)
PY = .venv/bin/python
STAGE = $(PY) -m otter_lint.stage
VENV = .venv/.stamp

# The venv and clean stages time themselves with the system Python, because
# .venv may not exist yet. The timer needs nothing outside the standard library.
BOOT = $(PYTHON) -m otter_lint.stage

PIP = $(PY) -m pip --disable-pip-version-check install --progress-bar off

.PHONY: all test venv layout views qa unit block block-sim extract characterise signoff pending clean

# Keep the steps in order under -j
.NOTPARALLEL: all test

all: venv layout qa block kit-extract characterise kit-characterise study-hd signoff signoff-kit kit-comparison pending

test: venv unit layout qa block kit-extract characterise kit-characterise study-hd signoff signoff-kit kit-comparison pending

# Python environment
venv: $(VENV)

$(VENV): requirements.txt pyproject.toml
	$(BOOT) venv -- bash -euc '$(PYTHON) -m venv --clear .venv; $(PIP) -r requirements.txt; $(PIP) -e . --no-deps; touch $@'

# Cells and site
layout: $(VENV)
	$(STAGE) layout -- bash -euc '$(PY) -m otter_lint layout; $(PY) -m otter_lint site-lef'

# otter-lint's own checks on otter_ncl, and pin access compared with OpenROAD's
qa: $(VENV)
	$(STAGE) qa -- $(PY) -m otter_lint check
	$(STAGE) qa-openroad -- $(PY) -m otter_lint openroad-access

# Timing and power views: the cells extracted by signoff, one ngspice session a gate and corner,
# one Liberty a corner, and Verilog timing models whose delays come from the tt Liberty
JOBS ?= $(shell nproc)
TIMING_LIB = build/lib/otter_ncl__tt_025C_1v80.lib

extract: layout
	$(STAGE) extract -- signoff extract -j $(JOBS) signoff/otter_ncl.toml

characterise: extract
	$(STAGE) characterise -- $(PY) -m otter_lint characterise --jobs $(JOBS)
	$(STAGE) verilog -- $(PY) -m otter_lint.characterise.verilog --lib $(TIMING_LIB) --out build/verilog

# Kit counterparts of the gates, characterised like the gates on the netlists that signoff extracts,
# at the locked tt corner that signoff/kit_models.toml holds to the kit's tables and at ss for the report
KIT_CONFIG = signoff/kit_models.toml
KIT_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_CORNERS = --corner tt_025C_1v80 --corner ss_100C_1v60

.PHONY: kit-extract kit-characterise signoff-kit kit-comparison
kit-extract: $(VENV)
	$(STAGE) kit-extract -- signoff extract -j $(JOBS) $(KIT_CONFIG)

kit-characterise: kit-extract
	$(STAGE) kit-characterise -- $(PY) -m otter_lint characterise --config $(KIT_CONFIG) $(KIT_CORNERS) \
	    --jobs $(JOBS) --lef $(KIT_LEF) --out build/kit/characterise --lib build/kit/lib

# The gates beside their kit counterparts, from both Liberty files of each corner
KIT_REPORT ?= build/report/kit_comparison.md
RUN ?= make at commit $(shell git describe --always --dirty 2>/dev/null || echo outside git) on $(shell date -u +%F)

kit-comparison: $(VENV)
	$(STAGE) kit-comparison -- $(PY) -m otter_lint.report.kit_comparison --out $(KIT_REPORT) \
	    --signoff-report build/signoff/kit_models/report.json --run "$(RUN)"

# Committed views
views: layout characterise kit-characterise
	$(STAGE) views -- bash -euc 'mkdir -p views/lef views/lib views/verilog views/kit; \
	    cp build/lef/*.lef views/lef/; cp build/lib/*.lib views/lib/; cp build/verilog/*.v views/verilog/; \
	    cp build/kit/lib/*.lib views/kit/'

# Routed block: one OpenROAD script a stage, then the GDS and the testbench
# Each stage reads the database of the one before, so `make block-route` reruns
# only the routing.
BLOCK = build/block/fa
BLOCK_STAGES = floorplan tapcell pdn place fill route final
OPENROAD = openroad -no_init -no_splash -exit

.PHONY: $(addprefix block-,$(BLOCK_STAGES)) block-planted block-stream

block: layout
	for stage in $(BLOCK_STAGES) planted stream sim; do $(MAKE) --no-print-directory block-$$stage; done

$(addprefix block-,$(BLOCK_STAGES)): block-%:
	mkdir -p $(BLOCK)
	$(STAGE) $@ -- bash -euo pipefail -c '$(OPENROAD) $(wildcard block/fa/flow/*_$*.tcl) 2>&1 | tee $(BLOCK)/$*.log'

# The two-row cell moved onto a VPWR edge must stop the flow
block-planted:
	$(STAGE) $@ -- bash -euc '\
	    if $(OPENROAD) tests/cases/fa_two_row_on_vpwr.tcl > $(BLOCK)/planted.log 2>&1; then \
	        echo "block-planted: FAILED: the flow passed a two-row cell on a VPWR edge"; exit 1; fi; \
	    grep -q "flow: FAILED: check_power_grid -net VPWR" $(BLOCK)/planted.log || { \
	        echo "block-planted: FAILED: the case stopped without the VPWR check, see $(BLOCK)/planted.log"; exit 1; }; \
	    echo "block-planted: a two-row cell on a VPWR edge stopped the flow at check_power_grid"'

block-stream: $(VENV)
	$(STAGE) $@ -- $(PY) block/fa/stream.py

block-sim: $(VENV)
	$(STAGE) $@ -- $(PY) -m otter_lint block-sim $(BLOCK)/7_final.v

# Unit tests
unit: $(VENV)
	$(STAGE) unit -- $(PY) -m pytest -q tests

# Study of sky130_fd_sc_hd: every otter-lint check on every kit cell, and signoff's drawn
# checks on the cells of signoff/hd.toml. Findings never fail it.
HD_REPORT ?= build/study/hd/hd_findings.md

.PHONY: study-hd
study-hd: $(VENV)
	$(STAGE) study-hd -- $(PY) -m otter_lint study --report $(HD_REPORT)

# One-core time of otter-lint's checks on every kit cell, outside `make test`
.PHONY: bench-qa
bench-qa: $(VENV)
	taskset -c 0 $(PY) -m otter_lint.qa.bench

# NULL leakage study of the gates beside their kit counterparts, outside `make test`
STUDY_CELLS = otter_ncl__th22_1 otter_ncl__th23_1 otter_ncl__th34w2_1
STUDY_KIT_CELLS = sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__maj3_1
STUDY_JOBS ?= 4

.PHONY: study-leakage
study-leakage: layout
	$(STAGE) study-extract -- signoff extract -j $(STUDY_JOBS) signoff/otter_ncl.toml $(STUDY_CELLS) $(STUDY_KIT_CELLS)
	$(STAGE) study-leakage -- $(PY) -m otter_lint study-leakage $(STUDY_CELLS) --jobs $(STUDY_JOBS)

# Sign-off; the open items are printed even when it fails
signoff: $(VENV)
	$(STAGE) signoff -- signoff run signoff/otter_ncl.toml -v || { $(MAKE) --no-print-directory pending; exit 1; }
	@echo "Bench figures at each corner (build/signoff/otter_ncl/spec/values.csv):"
	@cat build/signoff/otter_ncl/spec/values.csv
	@echo "NULL-DATA-NULL runs (build/signoff/otter_ncl/spec/ndn_*/CORNER/command.log):"
	@grep -h "^ndn .*: done, " build/signoff/otter_ncl/spec/ndn_*/*/command.log

signoff-kit: $(VENV)
	$(STAGE) signoff-kit -- signoff run $(KIT_CONFIG) -v || { $(MAKE) --no-print-directory pending; exit 1; }

# Open items
pending: $(VENV)
	$(STAGE) pending -- bash -euc 'echo "Open items (signoff/pending):"; cat signoff/pending'

clean:
	$(BOOT) clean -- rm -rf build
