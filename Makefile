# TIARA-BIOZ build and checks

PYTHON ?= python3
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG = signoff/tiara_bioz.toml

.PHONY: all setup test signoff main-tt sim plots layout merged wiring antenna layout-png crossings crossings-gain80 logic flow area corner-figures model-records long-spectrum clean

all: build/counter.spice build/gds/input_core.gds build/merged/input_core.spice

# Python packages that the benches and tests import
setup: build/.setup
build/.setup:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir numpy scipy pytest matplotlib
	@touch $@

build/counter_syn.v: logic/counter.sv logic/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c logic/synth.tcl

build/counter.spice: build/counter_syn.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py build/counter_syn.v $(KIT_SPICE) -o $@

test: setup all wiring antenna
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run $(CONFIG)

main-tt: setup all
	signoff sim $(CONFIG) main --corner tt

# Run one bench at one corner, for example: make sim BENCH=ac CORNER=ss_cold
BENCH ?= ac
CORNER ?= tt
sim: setup all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Counter bench and reset test in Icarus
logic:
	$(PYTHON) scripts/logic_bench.py

# Counter through the OpenROAD flow at the slow and fast corners
flow:
	$(PYTHON) scripts/counter_flow.py

# Input core layout, drawn with the kit's Magic device generators
layout: build/gds/input_core.gds
build/gds/input_core.gds: scripts/draw_core.py
	$(PYTHON) scripts/draw_core.py

# Extracted core with its parallel fingers merged, the netlist that the benches simulate
merged: build/merged/input_core.spice
build/merged/input_core.spice: build/gds/input_core.gds cells/input_core.spice scripts/merge_fingers.py
	signoff extract signoff/input_core.toml input_core
	@mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/input_core.spice -o $@

# Wiring in series with R1 and R2, at most 0.5 and 10 Ohm
wiring: setup build/gds/input_core.gds
	$(PYTHON) scripts/resistor_wiring.py build/gds/input_core.gds

# The kit's antenna rules on the input core, in Magic
antenna: build/gds/input_core.gds
	$(PYTHON) scripts/antenna_check.py build/gds/input_core.gds

# Picture of the input core layout into doc/
layout-png: build/gds/input_core.gds
	$(PYTHON) scripts/layout_png.py build/gds/input_core.gds doc/input_core_layout.png

# Plot the gain curves of the last sign-off run into doc/
plots: setup
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir matplotlib
	$(PYTHON) scripts/plot_gain.py

# Sweep rejection and noise at the five corners, then plot them and write doc/curves.md
CURVE_BENCHES = cmrr_sweep psrr_sweep noise_sweep
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
CURVES = build/curves
SWEEPS = $(addprefix sweep-,$(CURVE_BENCHES))
.PHONY: curves $(SWEEPS)

curves: $(SWEEPS)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir matplotlib
	$(PYTHON) scripts/plot_curves.py --runs $(CURVES)

# Copy each run out of signoff's folder, because its next corner replaces it
$(SWEEPS): sweep-%: setup all
	@set -e; for corner in $(CORNERS); do \
	  run=build/signoff/tiara_bioz.sim.$*/spec/$*/$$corner; kept=$(CURVES)/$*/$$corner; \
	  rm -rf $$kept; start=$$(date +%s); \
	  signoff sim $(CONFIG) $* --corner $$corner; \
	  mkdir -p $$kept; cp $$run/$*.txt $$run/run.log $$kept/; \
	  echo $$(( $$(date +%s) - start )) > $$kept/seconds; \
	  git describe --always --dirty --abbrev=7 > $$kept/commit; \
	done

# Estimate the amplifier's area and write doc/area.md
area: build/gds/input_core.gds
	$(PYTHON) scripts/area.py --gds build/gds/input_core.gds

# Model records at the five corners into doc/model.md and doc/model_gain.png
MODEL_RUNS = build/model
model-records: setup all
	@commit=$$(git describe --always --dirty); \
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model_records --corner $$corner || exit 1; \
	    mkdir -p $(MODEL_RUNS)/$$corner; \
	    cp build/signoff/tiara_bioz.sim.model_records/spec/model_records/$$corner/model.json $(MODEL_RUNS)/$$corner/ || exit 1; \
	done; \
	$(PYTHON) model/records.py $(MODEL_RUNS) --source "runs at $$commit"

# Long spectrum of the whole circuit with the counter at tt, a 640 us window.
# It takes hours; LONG_FLAGS = --schematic simulates the core's schematic in about half the time.
LONG_FLAGS ?=
LONG_RUN = build/signoff/tiara_bioz.sim.main_long/spec/main_long/tt
long-spectrum: setup all
	signoff sim $(CONFIG) main_long --corner tt $(LONG_FLAGS)
	$(PYTHON) scripts/plot_spectrum.py $(LONG_RUN)/long_wave.txt --out doc/long_spectrum.png

# Sweep the output swing with the thd bench at the five corners and write doc/output_range.md
.PHONY: output-range
RANGE_JOBS ?= 2
output-range: setup all
	$(PYTHON) scripts/output_range.py --jobs $(RANGE_JOBS)
	$(PYTHON) scripts/output_range.py --jobs $(RANGE_JOBS) --gain-hi 1 --folder build/output_range_gain80 --document doc/output_range_gain80.md

# Run the short benches at the crossing corners and write doc/crossings.md
JOBS ?= 3
crossings:
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# The rows at gain 80 at the same corners, into doc/crossings_gain80.md
crossings-gain80:
	$(PYTHON) scripts/crossings.py --gain 80 --jobs $(JOBS)

# Run the short benches at the five corners, two at a time, and write doc/corner_figures.md
corner-figures: setup all
	$(PYTHON) scripts/corner_figures.py
	$(PYTHON) scripts/corner_figures.py --at gain_hi=1 --folder build/corner_figures_gain80 --document doc/corner_figures_gain80.md

clean:
	rm -rf build
