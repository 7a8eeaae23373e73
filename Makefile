# ==============================================================================
# Makefile    Build, tests and sign-off of ORODIC
# ==============================================================================

PYTHON ?= python3
CONFIG := signoff/orodic.toml

.PHONY: all rtl test signoff chain clean

all: rtl

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
rtl: build/rtl/orodic_ctrl.vvp

build/rtl/orodic_ctrl.vvp: rtl/orodic_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# One conversion at tt, x = 0.5
chain: all
	signoff sim $(CONFIG) chain --corner tt --at x=0.5

clean:
	rm -rf build
