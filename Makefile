# ==============================================================================
# Makefile    Build, tests and sign-off of ORODIC
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/orodic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
X      ?= 0.5

.PHONY: all setup rtl layout unit signoff test chain crossings clean

all: setup rtl layout

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
setup: build/.setup

build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
rtl: build/rtl/orodic_ctrl.vvp

build/rtl/orodic_ctrl.vvp: rtl/orodic_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Layout of the C/V converter, with KLayout's Python
# ------------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/cv.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
unit: all
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and any failure fails the target
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# One conversion at tt, x = 0.5 unless X is given
chain: all
	signoff sim $(CONFIG) chain --corner tt --at x=$(X) --samples 0

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
# The table is written whatever the verdict, and a run that leaves no table
# fails the target.
crossings: all
	signoff run crossings/crossings.toml > build/crossings.log 2>&1; \
	    verdict=$$(tail -n 1 build/crossings.log); \
	    $(PYTHON) crossings/record.py "$$verdict"
	tail -n 1 build/crossings.log

clean:
	rm -rf build
