# ==============================================================================
# Makefile : builds, conversion at typical, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/liaripple.toml
export PYTHONPATH := $(CURDIR)/python

COSIM   := build/cosim/liaripple_cosim.vvp
RING    := build/gds/ring.gds
GM      := build/gds/transconductor.gds
SNDR_TT := build/signoff/liaripple.sim.sndr/spec/sndr/tt

# The layout scripts need the klayout module of the EDA image's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps cosim layout layout-deps layout-plot convert plots tables pytest signoff test clean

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
# Layout
# ------------------------------------------------------------------------------

layout-deps:
	@$(LAYOUT_PYTHON) -c "import gdstk, klayout.db" 2>/dev/null || \
	  $(LAYOUT_PYTHON) -m pip install --quiet --no-cache-dir gdstk

layout: layout-deps
	$(LAYOUT_PYTHON) layout/core.py
	$(LAYOUT_PYTHON) layout/transconductor.py

layout-plot: layout
	klayout -zz -r layout/picture.py -rd gds=$(RING) -rd png=doc/plots/ring_layout.png
	klayout -zz -r layout/picture.py -rd gds=$(GM) -rd png=doc/plots/transconductor_layout.png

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

signoff: deps cosim layout
	$(SIGNOFF) run signoff/ring.toml
	$(SIGNOFF) run signoff/transconductor.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
