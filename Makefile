# ------------------------------------------------------------------------------
# Makefile  stork-delta targets
# ------------------------------------------------------------------------------
CONFIG  := signoff/stork_delta.toml
CORNER  ?= tt
PYTHON  ?= python3
RUNS    := build/signoff/stork_delta

CROSSINGS        := benches/dev/crossings.toml
TARRIVAL         := benches/dev/tarrival.toml
TARRIVAL_CORNERS := tt,slow_hot,slow_cold,fast_cold
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_cold_fast_rc,fast_hot_slow_rc
SUPPLY_CORNERS   := typical_cold_low,typical_cold_high,typical_hot_low,typical_hot_high,slow_cold_high
GLITCH_CORNERS   := $(CROSSING_CORNERS),$(SUPPLY_CORNERS),slow_hot_high,fast_cold_low,fast_hot_high
SCRATCH          ?= /tmp/stork-delta-values

SETUP   := build/.requirements

.PHONY: all setup build tables gds layout-plot test tone bench signoff dc-seeds loop crossings glitch-crossings \
        stability-follow encoder-vectors tarrival flow plots clean

all: build test

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: tables gds

gds: $(SETUP)
	$(PYTHON) layout/dac_main.py

layout-plot: gds
	$(PYTHON) layout/plot_layout.py build/gds/dac_main.gds doc/dac_main_layout.png 155 -0.5 203 21

tables: $(SETUP)
	$(PYTHON) sizing/gmid.py --out build/tables
	$(PYTHON) sizing/delay.py --out build/tables

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test: $(SETUP)
	$(PYTHON) -m pytest -q tests

tone: $(SETUP) gds
	@echo "tone: the whole modulator on transistors with the extracted dac_main, tt, 300 clock"
	@echo "tone: cycles on one core; about 10 minutes, then doc/spectrum_tone.png"
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) -m measure.plot_spectrum $(RUNS).sim.tone/spec/tone/tt doc/spectrum_tone.png \
	    "Extracted dac_main in the loop, tt, -6 dBFS at 2.5 MHz"

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: gds
	signoff run $(CONFIG)
	signoff run signoff/dac_main.toml

# Six whole-modulator runs of about 15 minutes each, three at a time.
dc-seeds: gds
	signoff sim benches/dev/dcseeds.toml dc --corner tt -j 3

# Every testbench runs even when an earlier one fails, and the target fails after.
crossings: gds
	status=0; \
	signoff sim $(CROSSINGS) dc --corner $(CROSSING_CORNERS) --at dc_fs=-0.5,0.5 -j 3 || status=1; \
	signoff sim $(CROSSINGS) stability filter_ota compliance startup_slow dac_start dacmatch \
	    --corner $(CROSSING_CORNERS) -j 3 || status=1; \
	signoff sim $(CROSSINGS) settle --corner $(CROSSING_CORNERS) -j 3 || status=1; \
	signoff sim $(CROSSINGS) glitch --corner $(GLITCH_CORNERS) -j 3 || status=1; \
	exit $$status

# The glitch testbench alone at every crossing of supply, temperature and device corner.
glitch-crossings: gds
	signoff sim $(CROSSINGS) glitch --corner $(GLITCH_CORNERS) -j 3

# A scratch copy with C1 and R_F changed must move a stability figure.
stability-follow:
	rm -rf $(SCRATCH) && mkdir -p $(SCRATCH)
	rsync -a --exclude build ./ $(SCRATCH)/
	cd $(SCRATCH) && signoff sim $(CONFIG) stability --corner tt --schematic
	cp $(SCRATCH)/$(RUNS).sim.stability/spec/values.csv $(SCRATCH)/before.csv
	sed -i 's/^\.param c1 .*/.param c1    = 200f/' $(SCRATCH)/circuits/loop_filter.sp
	sed -i 's/^\.param r_f .*/.param r_f    = 3.00k/' $(SCRATCH)/circuits/summer.sp
	grep -q '^\.param c1    = 200f' $(SCRATCH)/circuits/loop_filter.sp
	grep -q '^\.param r_f    = 3.00k' $(SCRATCH)/circuits/summer.sp
	cd $(SCRATCH) && signoff sim $(CONFIG) stability --corner tt --schematic
	! diff $(SCRATCH)/before.csv $(SCRATCH)/$(RUNS).sim.stability/spec/values.csv

loop:
	$(PYTHON) model/loop.py --alpha 0.22 --alphas 0.15 0.2 0.29 --rcs 0.8 1.0 1.235 --summer-gain 0.784

# ------------------------------------------------------------------------------
# Output encoder
# ------------------------------------------------------------------------------
encoder-vectors: $(SETUP)
	$(PYTHON) model/encoder_vectors.py --out tests/cases/encoder_vectors.txt

# The stock OpenROAD flow on the encoder, built in build/flow.
flow:
	$(PYTHON) -m measure.flow

# Arrival of t after clk over the corners, for the input delays of flow/encoder.sdc.
tarrival:
	signoff sim $(TARRIVAL) tarrival --corner $(TARRIVAL_CORNERS) -j 2

# ------------------------------------------------------------------------------
# Datasheet curves, from the run folders of a whole sign-off run
# ------------------------------------------------------------------------------
SPEC    := $(RUNS)/spec
CORNERS := tt slow_hot slow_cold fast_cold

plots: layout-plot
	$(PYTHON) -m measure.plot_spectrum $(SPEC)/swing/tt doc/spectrum_tone.png \
	    "Extracted dac_main in the loop, tt, -6 dBFS at 2.5 MHz"
	$(PYTHON) -m model.plot_sweep doc/model_sweep.png \
	    $(foreach corner,$(CORNERS),$(corner)=$(SPEC)/model/$(corner)/parameters.json)
	$(PYTHON) -m measure.plot_dac settle doc/dac_settling.png \
	    "Extracted dac_main driven by the schematic quantizer" \
	    $(foreach corner,$(CORNERS),$(corner)=$(SPEC)/settle/$(corner))
	$(PYTHON) -m measure.plot_dac glitch doc/dac_glitch.png \
	    "Extracted dac_main, full-scale and smaller code steps" fast_cold=$(SPEC)/glitch/fast_cold

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# The model's block simulations at every corner, two corners at a time, about
# a minute of CPU each.
.PHONY: model-params
model-params: gds
	signoff sim $(CONFIG) model --corner tt,slow_hot,slow_cold,fast_cold -j 2
