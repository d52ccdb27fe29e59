# LUCOR receive slice
PYTHON ?= python3
CONFIG := signoff/lucor.toml

.PHONY: all build unit signoff test lane lane-short plots clean

all: test

# Nothing is compiled yet: the lane is SPICE and the measurements are Python.
# The build step byte-compiles the measurement package so that a syntax slip fails early.
build:
	$(PYTHON) -m compileall -q lucor

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@echo "--- CPU seconds by bench"
	@$(PYTHON) -m lucor.cpu build/signoff/lucor
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

# Typical long-channel lane: errors, bits and the eye at the slicer inputs
lane: build
	signoff sim $(CONFIG) lane_long --corner tt

lane-short: build
	signoff sim $(CONFIG) lane_short --corner tt

plots:
	$(PYTHON) doc/plot_channels.py
	$(PYTHON) doc/plot_eye.py build/signoff/lucor.sim.lane_long/spec/lane_long/tt/eye.txt doc/eye_long_tt.png

clean:
	rm -rf build
