# ==============================================================================
# Makefile : builds, conversion at typical, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/liaripple.toml
export PYTHONPATH := $(CURDIR)/python

COSIM   := build/cosim/liaripple_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RING    := build/gds/ring.gds
GM      := build/gds/transconductor.gds
SNDR_TT := build/signoff/liaripple.sim.sndr/spec/sndr/tt
RECORD  := $(SNDR_TT)/phase.txt
SPECTRUM       := build/plots/spectrum_tt.png
SPECTRUM_TITLE := sndr bench at tt, extracted core
SNDR_PYTHON    := $(addprefix python/liaripple/,sndr_bench.py sndr.py model_bench.py model.py \
                    tuning.py noise.py decision.py records.py runlog.py)
IMPORTS := import numpy, scipy, matplotlib, pytest
# The product's cells; the revision's (diff_*, liaripple_diff) are not in its record
PRODUCT_CELLS  := $(filter-out cells/diff_% cells/liaripple_diff.spice,$(wildcard cells/*.spice))

# The layout scripts need the klayout module of the EDA image's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# Runs outside CI, each with its own configuration outside signoff/
OVERLOAD  := benches/overload.toml
POWER_UP  := benches/power_up.toml
RECORDS   := benches/long_records.toml
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := input noise tuning decision
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_bcs fast_wcs
CROSSING_JOBS    ?= 4
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner)/status))

.PHONY: all deps cosim layout layout-deps layout-plot convert plots doc-plots tables pytest signoff test overload power-up crossings long-records flow flow-plot differential clean
.DELETE_ON_ERROR:

all: convert plots

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

# Only the import check is quiet. A failed install stops make with pip's own
# message, and the check is repeated after it.
deps:
	@$(PYTHON) -c "$(IMPORTS)" 2>/dev/null || \
	  { $(PYTHON) -m pip install --no-cache-dir numpy scipy matplotlib pytest && \
	    $(PYTHON) -c "$(IMPORTS)"; }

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

convert: $(RECORD)

# The sndr bench at tt runs the block decks and the model beside the SNDR deck
$(RECORD): $(COSIM) $(CONFIG) benches/sndr.sp benches/noise.sp benches/decision.sp \
           $(wildcard benches/model/*.sp) $(PRODUCT_CELLS) $(wildcard layout/*.py) \
           $(wildcard model/*.sv) $(SNDR_PYTHON) | deps layout
	$(SIGNOFF) sim $(CONFIG) sndr --corner tt --samples 0

plots: $(RECORD) | deps
	$(PYTHON) -m liaripple.plots spectrum $(RECORD) $(SPECTRUM) --title "$(SPECTRUM_TITLE)"

# The committed plot is renewed only on request, so that make leaves the tree clean
doc-plots: plots
	cp $(SPECTRUM) doc/plots/spectrum_tt.png

tables: deps
	$(PYTHON) -m liaripple.tables
	$(PYTHON) -m liaripple.tables --corner ss --temp -40
	$(PYTHON) -m liaripple.tables --corner ff --temp 105
	$(PYTHON) -m liaripple.delay_table
	$(PYTHON) -m liaripple.delay_table --cell diff_ring --wire-ff 0 --ifloor 1.1 \
	  --ictl 2.5 5 7.5 10 12.5 15 20 --jobs 4 --out doc/sizing/diff_ring_delay.csv

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: deps cosim
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is signed off whole. They run side by side
# on more jobs than cores, because the drawn cells' runs end early and the
# converter's runs would otherwise leave cores idle in their last wave. Each
# log is printed once all have ended.
signoff: deps cosim layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in liaripple) cores=8;; transconductor) cores=3;; *) cores=1;; esac; \
	  ( $(SIGNOFF) run $$config -j $$cores > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# The ring at zero control current for 20 us, five mismatch seeds at the
# slow and fast corners, two runs at once. A ring that stops fails the run.
overload: deps layout
	$(SIGNOFF) sim $(OVERLOAD) overload -j 2 --out build/overload

# The input's settling after en in the three ramp orders, at the three
# corners at once. The datasheet's power-up section quotes it.
power-up: deps layout
	$(SIGNOFF) sim $(POWER_UP) settle -j 3 --out build/power_up

# Each block's shortest bench once at every crossing, four runs at once. The
# report is written even when a run fails, and make then fails after it.
crossings: deps layout
	@rm -rf build/crossings
	$(MAKE) -j$(CROSSING_JOBS) -k $(CROSSING_RUNS); \
	  $(PYTHON) -m liaripple.crossings build/crossings doc/crossings.rst \
	    "make crossings" $(CROSSING_BENCHES)

build/crossings/%/status:
	@mkdir -p $(dir $@)
	$(SIGNOFF) sim $(CROSSINGS) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	  -j 1 --out $(dir $@)run > $(dir $@)sim.out 2>&1; echo $$? > $@

# The model over 4096 clocks at each corner, with its block decks, three
# corners at once. The report is written from the three runs.
long-records: deps layout
	@rm -rf build/long_records
	@for corner in tt slow fast; do \
	  ( $(SIGNOFF) sim $(RECORDS) records --corner $$corner -j 1 --out build/long_records/$$corner \
	    > build/long_records.$$corner.out 2>&1 ) & \
	done; wait
	$(PYTHON) -m liaripple.long_records report build/long_records doc/long_records.rst doc/plots

# The flow bench runs the same script in its own folder under sign-off.
FLOW_GDS := build/flow/results/ihp-sg13g2/liaripple_logic/base/6_final.gds

flow:
	flow/run.sh build/flow

flow-plot: flow
	klayout -zz -r layout/picture.py -rd gds=$(FLOW_GDS) -rd png=doc/plots/logic_routed.png -rd style=routed

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Revision with two rings, outside CI
# ------------------------------------------------------------------------------

# Every bench of the revision at every corner and seed, eight runs at once.
# differential-rows and differential-records run the benches of the rows and
# the 6 mVpp and speed-lever records on their own while working; make
# differential runs all of them in one sim, so that the long records share
# the cores' waves. The report is written even when a run fails, and make
# then fails after it.
DIFF_CONFIG  := benches/differential.toml
DIFF_COSIM   := build/cosim/liaripple_diff_cosim.vvp
DIFF_BENCHES_rows    := sndr tuning startup input noise decision
DIFF_BENCHES_records := sndr_small sndr_levers
DIFF_BENCHES_all     := sndr sndr_small sndr_levers tuning startup input noise decision
# reruns of one bench, with the arguments of their sim
DIFF_BENCHES_seeds   := sndr
DIFF_ARGS_seeds      := --corner tt
DIFF_BENCHES_tuning  := tuning
DIFF_BENCHES_levers  := sndr_levers
DIFF_JOBS    ?= 8
DIFF_PARTS   ?= all
DIFF_REPORT  ?= doc/differential.rst

.PHONY: differential-rows differential-records differential-all differential-seeds differential-tuning differential-levers differential-report

$(DIFF_COSIM): rtl/liaripple_logic.sv rtl/liaripple_diff_logic.sv benches/cosim/liaripple_diff_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

differential-rows differential-records differential-all differential-seeds differential-tuning differential-levers: differential-%: deps $(DIFF_COSIM)
	@mkdir -p build
	$(PYTHON) -m liaripple.diff_report --label > build/differential.$*.revision
	$(SIGNOFF) sim $(DIFF_CONFIG) $(DIFF_BENCHES_$*) $(DIFF_ARGS_$*) -j $(DIFF_JOBS) \
	  --out build/differential/$* > build/differential.$*.log 2>&1; echo $$? > build/differential.$*.status
	cat build/differential.$*.log

# from the parts named in DIFF_PARTS (rows records, or all); a part rerun on
# its own may be written to its own file through DIFF_REPORT
differential-report: deps
	$(PYTHON) -m liaripple.diff_report $(DIFF_REPORT) "make differential" \
	  $(foreach part,$(DIFF_PARTS),build/differential/$(part)/spec) \
	  --revision $(foreach part,$(DIFF_PARTS),build/differential.$(part).revision)
	@for part in $(DIFF_PARTS); do [ "$$(cat build/differential.$$part.status 2>/dev/null)" = 0 ] || exit 1; done

differential:
	$(MAKE) differential-all
	$(MAKE) differential-report DIFF_PARTS=all

# ------------------------------------------------------------------------------
# Start states, outside CI
# ------------------------------------------------------------------------------

# The converter in five runs at tt and five at ss, 1.14 V, 105 C, the lowest
# record of each held to its row. The run's table is in build/signoff.
STATES := benches/start_states.toml
STATES_JOBS ?= 10

.PHONY: start-states
start-states: deps cosim layout
	$(SIGNOFF) run $(STATES) -j $(STATES_JOBS)
