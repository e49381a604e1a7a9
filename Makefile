# ------------------------------------------------------------------------------
# Makefile  stork-delta targets
# ------------------------------------------------------------------------------
CONFIG  := signoff/stork_delta.toml
CORNER  ?= tt
PYTHON  ?= python3
RUNS    := build/signoff/stork_delta

.PHONY: all build tables test tone bench signoff loop crossings clean

all: build test

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: tables

tables:
	$(PYTHON) sizing/gmid.py --out build/tables
	$(PYTHON) sizing/delay.py --out build/tables

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

tone:
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) -m measure.plot_spectrum $(RUNS).sim.tone/spec/tone/tt doc/spectrum_tone.png \
	    "Schematic, tt, 1.2 V, 27 C"

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

loop:
	$(PYTHON) model/loop.py --alpha 0.22 --alphas 0.15 0.2 0.29 --rcs 0.8 1.0 1.235 --summer-gain 0.784

clean:
	rm -rf build
