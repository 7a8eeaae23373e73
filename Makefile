# ==============================================================================
# Makefile    Build, tests and sign-off of ORODIC
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/orodic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
X      ?= 0.5

.PHONY: all setup rtl frame layout extract unit signoff test chain flow crossings records accuracy fold-check spread-check runtime clean

all: setup rtl extract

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
# Frame counts for the benches, from the controller's localparams
# ------------------------------------------------------------------------------
# benches/frame.spice and benches/logic/orodic_frame.svh are committed, and a
# unit test fails while either differs from what this writes.
frame:
	$(PYTHON) -m orodic.frame

# ------------------------------------------------------------------------------
# Layout of the C/V converter, with KLayout's Python
# ------------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/cv.py

# ------------------------------------------------------------------------------
# Extraction of the drawn blocks, folded to their schematics' devices
# ------------------------------------------------------------------------------
# Every bench and every layout fault simulates build/folded/CELL.spice, so a
# fault's build must come through here to reach the patched layout. With
# folded empty the block's configuration names no netlist of its own, and
# signoff extract writes Magic's.
DRAWN := cv

extract: layout
	for cell in $(DRAWN); do \
	    signoff extract -D folded= signoff/$$cell.toml $$cell && \
	    $(PYTHON) -m orodic.fold build/extracted/$$cell.spice build/folded/$$cell.spice || exit 1; \
	done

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
# Folded C/V extraction against Magic's netlist, outside CI
# ------------------------------------------------------------------------------
# Both runs go side by side. doc/fold.md is written whatever the verdicts, and
# the target fails when a run leaves no table or a point is not accepted.
FOLD_RUN := the last make fold-check in this tree

fold-check: all
	for netlist in extracted folded; do \
	    signoff run fold/fold.toml -D netlist=$$netlist -j 3 > build/fold-$$netlist.log 2>&1 & \
	done; wait
	$(PYTHON) -m orodic.fold_check build/signoff/fold-extracted/spec/values.csv \
	    build/signoff/fold-folded/spec/values.csv build/folded/cv.spice doc/fold.md \
	    --verdicts "$$(tail -n 1 build/fold-extracted.log)" "$$(tail -n 1 build/fold-folded.log)" \
	    --run "$(FOLD_RUN)"

# ------------------------------------------------------------------------------
# Offset spread benches against the full benches, outside CI
# ------------------------------------------------------------------------------
# doc/spreads.md is written whatever the verdict, and the target fails when the
# run leaves no figures or a block is not accepted.
SPREAD_RUN := the last make spread-check in this tree

spread-check: all
	signoff run spreads/spreads.toml > build/spreads.log 2>&1; \
	    verdict=$$(tail -n 1 build/spreads.log); \
	    $(PYTHON) -m orodic.spread_check build/signoff/spreads doc/spreads.md \
	        --verdict "$$verdict" --run "$(SPREAD_RUN)"

# ------------------------------------------------------------------------------
# Run time of the last sign-off run in this tree
# ------------------------------------------------------------------------------
# Each run's minutes are the time from its command file to its log, so make
# signoff (or .ci/run) must have run first. RUNTIME_RUN names that run.
RUNTIME_RUN := the last make signoff in this tree

runtime: setup
	$(PYTHON) -m orodic.runtime build/signoff/orodic build/signoff/cv \
	    --folded $(DRAWN:%=build/folded/%.spice) > build/runtime.md
	{ echo "# Run time of the sign-off"; echo; \
	  echo "This file is generated by \`make runtime\` (orodic/runtime.py) from $(RUNTIME_RUN)."; \
	  echo "Each run's minutes are the time from its command file to its log. A run of"; \
	  echo "one ngspice process on one thread spends that time on one core; the model"; \
	  echo "benches run a few processes at once and the flow several threads."; echo; \
	  cat build/runtime.md; } > doc/runtime.md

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
