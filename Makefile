# ==============================================================================
# Makefile    Build, tests and sign-off of ORODIC
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/orodic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
X      ?= 0.5

.PHONY: all setup rtl layout unit signoff test chain flow crossings records accuracy clean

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

# The controller through the kit's OpenROAD flow, output in build/flow
flow: setup
	$(PYTHON) -m orodic.flow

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

# ------------------------------------------------------------------------------
# Chain deck against its tight reference, outside CI
# ------------------------------------------------------------------------------
# doc/accuracy.md is written whatever the verdicts, and the target fails when
# the run leaves no table or a point is not accepted.
ACCURACY_RUN := the last make accuracy in this tree

accuracy: all
	rm -rf build/signoff/accuracy
	signoff run accuracy/accuracy.toml > build/accuracy.log 2>&1; \
	    verdict=$$(tail -n 1 build/accuracy.log); \
	    $(PYTHON) -m orodic.accuracy build/signoff/accuracy/spec/values.csv doc/accuracy.md \
	        --verdict "$$verdict" --run "$(ACCURACY_RUN)"

# ------------------------------------------------------------------------------
# Long records on the model and the chain, outside CI
# ------------------------------------------------------------------------------
# The model takes the offsets' sigmas of the last sign-off run, whose block
# benches ran 30 fixed seeds, so make signoff must have run first (or give
# SIGNOFF_VALUES, and SIGNOFF_RUN to name that run). The chain
# runs ten fixed mismatch seeds at x = -0.5 (row mismatch_spread_low).
# doc/records.md is written whatever the verdicts, and a run that leaves no
# figures fails the target.
SIGNOFF_VALUES := build/signoff/orodic/spec/values.csv
SIGNOFF_RUN    := the last make signoff in this tree

records: all
	rm -rf build/records
	mkdir -p build/records
	$(PYTHON) records/sigma.py $(SIGNOFF_VALUES) build/records/sigma.json
	cp $(SIGNOFF_VALUES) build/records/signoff_values.csv
	echo "$(SIGNOFF_RUN)" > build/records/signoff_run.txt
	signoff sim records/records.toml records --corner tt --samples 0 \
	    --out build/records/model > build/records/model.log 2>&1; \
	signoff sim records/records.toml chain --corner tt --at x=-0.5 --samples 10 \
	    --out build/records/chain > build/records/chain.log 2>&1; \
	    $(PYTHON) records/record.py build/records
	tail -n 3 build/records/model.log build/records/chain.log

clean:
	rm -rf build
