# otter-lint build and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

PYTHON ?= python3
PY = .venv/bin/python
STAGE = $(PY) -m otter_lint.stage
VENV = .venv/.stamp

# The venv and clean stages time themselves with the system Python, because
# .venv may not exist yet. The timer needs nothing outside the standard library.
BOOT = $(PYTHON) -m otter_lint.stage

PIP = $(PY) -m pip --disable-pip-version-check install --progress-bar off

.PHONY: all test venv layout views unit signoff pending clean

# Keep the steps in order under -j
.NOTPARALLEL: all test

all: venv layout signoff pending

test: venv unit layout signoff pending

# Python environment
venv: $(VENV)

$(VENV): requirements.txt pyproject.toml
	$(BOOT) venv -- bash -euc '$(PYTHON) -m venv .venv; $(PIP) -r requirements.txt; $(PIP) -e . --no-deps; touch $@'

# Cells and site
layout: $(VENV)
	$(STAGE) layout -- bash -euc '$(PY) -m otter_lint layout; $(PY) -m otter_lint site-lef'

# Committed views
views: layout
	$(STAGE) views -- bash -euc 'mkdir -p views/lef; cp build/lef/*.lef views/lef/'

# Unit tests
unit: $(VENV)
	$(STAGE) unit -- $(PY) -m pytest -q tests

# Sign-off; the open items are printed even when it fails
signoff: $(VENV)
	$(STAGE) signoff -- signoff run signoff/otter_ncl.toml || { $(MAKE) --no-print-directory pending; exit 1; }

# Open items
pending: $(VENV)
	$(STAGE) pending -- bash -euc 'echo "Open items (signoff/pending):"; cat signoff/pending'

clean:
	$(BOOT) clean -- rm -rf build
