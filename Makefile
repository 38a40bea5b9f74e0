# ==============================================================================
# Makefile : builds, conversion at typical, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/liaripple.toml
export PYTHONPATH := $(CURDIR)/python

COSIM   := build/cosim/liaripple_cosim.vvp
SNDR_TT := build/signoff/liaripple.sim.sndr/spec/sndr/tt

.PHONY: all deps cosim convert plots tables pytest signoff test clean

all: convert plots

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

# ------------------------------------------------------------------------------
# Logic for the transistor runs
# ------------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): rtl/liaripple_logic.sv benches/cosim/liaripple_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Conversion at typical
# ------------------------------------------------------------------------------

convert: deps cosim
	$(SIGNOFF) sim $(CONFIG) sndr --corner tt --samples 0

plots: deps
	$(PYTHON) -m liaripple.plots spectrum $(SNDR_TT)/phase.txt doc/plots/spectrum_tt.png

tables: deps
	$(PYTHON) -m liaripple.tables
	$(PYTHON) -m liaripple.tables --corner ss --temp -40
	$(PYTHON) -m liaripple.tables --corner ff --temp 105
	$(PYTHON) -m liaripple.delay_table

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
