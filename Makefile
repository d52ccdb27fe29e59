# LUCOR receive slice
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/lucor.toml

.PHONY: all build unit signoff signoff-layout layout test lane lane-short lanes-ss-hot amp-settle loop-settle offset-mc offset-mc-slow pi-step demux-stimulus plots clean logic-bin logic crossed model wake-sweep offset-split flow

all: test

# Nothing is compiled yet: the lane is SPICE and the measurements are Python.
# The build step byte-compiles the measurement package so that a syntax slip fails early.
build:
	$(PYTHON) -m compileall -q lucor

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build model logic-bin layout
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@echo "--- CPU seconds by bench"
	@$(PYTHON) -m lucor.cpu build/signoff/lucor
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Drawn la_first on its own: DRC, LVS, extraction and its row on the extracted block
signoff-layout: layout
	mkdir -p build
	signoff run signoff/la_first.toml | tee build/signoff-la_first.log
	@tail -n 1 build/signoff-la_first.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff signoff-layout

# Magic exits 0 after a Tcl error in batch, so the GDS is removed first and its presence is the test.
layout:
	mkdir -p build/layout
	rm -f build/layout/la_first.gds
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/la_first.tcl </dev/null
	test -s build/layout/la_first.gds

# Typical long-channel lane: errors, bits and the eye at the slicer inputs
lane: build model logic-bin layout
	signoff sim $(CONFIG) lane_long --corner tt

lane-short: build model logic-bin layout
	signoff sim $(CONFIG) lane_short --corner tt

# Both lanes at ss_hot for their eye plots, about 20 CPU minutes each
lanes-ss-hot: build model logic-bin layout
	signoff sim $(CONFIG) lane_long --corner ss_hot --out build/signoff/lucor.sim.lane_long.ss_hot
	signoff sim $(CONFIG) lane_short --corner ss_hot --out build/signoff/lucor.sim.lane_short.ss_hot

# Offset loop settling on both channels at the typical corner, about 11 CPU minutes
amp-settle: build layout
	signoff sim $(CONFIG) amp_settle --corner tt

# amp_settle's running case with and without the step on the same bits, each corner, outside CI,
# about 18 CPU minutes a corner
loop-settle: build layout
	$(PYTHON) -c 'from lucor import settle; settle.write_config("build/loop-settle", "loop_settle", "python3 -m lucor.settle --loop-settle")'
	status=0; for corner in tt ss_hot ff_cold; do \
	  signoff sim build/loop-settle/loop_settle.toml loop_settle --corner $$corner --out build/loop-settle/$$corner || status=1; \
	done; exit $$status

# Residual offset after the loop over the twelve mismatch samples, both channels
offset-mc: build layout
	signoff sim $(CONFIG) offset_mc --corner tt

# The same twelve samples at ss_hot on the long channel alone, outside CI, about 35 CPU minutes
offset-mc-slow: build layout
	$(PYTHON) -c 'from lucor import settle; settle.write_config("build/offset-mc-slow", "offset_mc_long", "python3 -m lucor.residual long", like="offset_mc")'
	signoff sim build/offset-mc-slow/offset_mc_long.toml offset_mc_long --corner ss_hot --samples 12 --out build/offset-mc-slow/run

# Correction swing after run rises at a wake against the wait, long channel at tt, about 15 CPU minutes
wake-sweep: build
	$(PYTHON) -c 'from lucor import wake; wake.write_config("build/wake")'
	signoff sim build/wake/crossed.toml wake_sweep --corner tt --out build/wake/run

# Residual offset after the loop split by device at tt, from the kit's mismatch sigmas
offset-split: build
	$(PYTHON) -m lucor.offset_split

# Interpolators and demux through code steps 7-8, 15-16, 31-32 and 63-0 at the typical corner, about 10 CPU minutes
pi-step: build
	signoff sim $(CONFIG) pi_step --corner tt

# Rewrites the stand-in slicer stimulus of the demux_timing deck
demux-stimulus:
	$(PYTHON) -m lucor.demux_stimulus benches/demux_timing.sp

# Logic bench around the lane model (Verilator) and the reset test (Icarus)
LOGIC_SOURCES := rtl/lucor_pkg.sv $(filter-out rtl/lucor_pkg.sv,$(wildcard rtl/*.sv))
LOGIC_MODEL := $(shell cat model/files.f)

# The DFE cases run a second build of the bench with the DFE lane, and cold_dfe reads the model's h1 sweep.
logic-bin: build/tb/Vlucor_tb build/tb_dfe/Vlucor_tb build/model/lucor_dfe_eye_tb/Vlucor_dfe_eye_tb

build/tb/Vlucor_tb: $(LOGIC_SOURCES) model/files.f $(LOGIC_MODEL) tb/lucor_tb.sv tb/lint.vlt
	mkdir -p build/tb
	verilator --binary --timing -j 2 --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O2 \
	  tb/lint.vlt $(LOGIC_SOURCES) -f model/files.f tb/lucor_tb.sv --top-module lucor_tb -Mdir build/tb -o Vlucor_tb

build/tb_dfe/Vlucor_tb: $(LOGIC_SOURCES) model/files.f $(LOGIC_MODEL) tb/lucor_tb.sv tb/lint.vlt
	mkdir -p build/tb_dfe
	verilator --binary --timing -j 2 --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O2 \
	  tb/lint.vlt $(LOGIC_SOURCES) -f model/files.f tb/lucor_tb.sv --top-module lucor_tb -GDfeLane=1 \
	  -Mdir build/tb_dfe -o Vlucor_tb

logic: build logic-bin
	$(PYTHON) -m lucor.logic

# The logic through the kit's stock OpenROAD flow under build/flow, then timed at each corner, about 10 minutes on 8 cores
flow: build
	$(PYTHON) -m lucor.flow

# Block benches at the crossings of process, supply, temperature and passives, outside CI
crossed: build
	$(PYTHON) -m lucor.crossed 2

# Real-number model harnesses under build/model/, each its own top
MODEL_SOURCES := $(shell cat model/files.f)
MODEL_BINARIES := $(foreach top,lucor_settle_tb lucor_sweep_tb lucor_check_tb lucor_eye_tb lucor_dfe_eye_tb,build/model/$(top)/V$(top))

model: $(MODEL_BINARIES)

$(MODEL_BINARIES): model/files.f $(MODEL_SOURCES) $(wildcard model/lucor_*_tb.sv)
	mkdir -p $(@D)
	verilator --binary --timing --timescale 1ps/1fs -O3 -Wno-fatal -fno-inline --build-jobs 2 \
		--top-module $(notdir $(@D)) -Mdir $(@D) -o $(@F) -f model/files.f model/$(notdir $(@D)).sv

# The eye plots name the checkout's commit, so draw them from lane runs of that checkout
# (make lane, make lanes-ss-hot).
COMMIT = $(shell git rev-parse --short HEAD)

plots: logic-bin layout model
	$(PYTHON) doc/plot_channels.py
	mkdir -p build/plots
	for channel in short long; do \
	  build/tb/Vlucor_tb +case=cold_$$channel +params=model/default.params +seed=1 +trace=build/plots/training_$$channel.txt || exit 1; \
	done
	$(PYTHON) doc/plot_training.py doc/training_trace.png build/plots/training_short.txt build/plots/training_long.txt
	$(PYTHON) -m lucor.dfe --channel dfe --h1 6 --t 20 --sweep --eye build/plots/dfe_eye.txt --out build/plots/dfe \
	  > build/plots/dfe_sweep.log
	build/tb_dfe/Vlucor_tb +case=cold_dfe +params=model/default.params +seed=1 \
	  +h1_best=$$(sed -n 's/^best_h1_code = //p' build/plots/dfe_sweep.log) +trace=build/plots/training_dfe.txt
	$(PYTHON) doc/plot_dfe.py build/plots/training_dfe.txt build/plots/dfe_eye.txt doc/dfe_adaptation.png doc/dfe_eyes.png
	$(PYTHON) doc/plot_eye.py build/signoff/lucor.sim.lane_long/spec/lane_long/tt/eye.txt doc/eye_long_tt.png
	$(PYTHON) doc/plot_eye.py build/signoff/lucor.sim.lane_long.ss_hot/spec/lane_long/ss_hot/eye.txt doc/eye_long_ss_hot.png \
	  "Slicer inputs, lane_long at ss_hot, la_first extracted, commit $(COMMIT)"
	$(PYTHON) doc/plot_eye.py build/signoff/lucor.sim.lane_short.ss_hot/spec/lane_short/ss_hot/eye.txt doc/eye_short_ss_hot.png \
	  "Slicer inputs, lane_short at ss_hot, la_first extracted, commit $(COMMIT)"
	$(PYTHON) -m lucor.bathtub --out build/plots
	$(PYTHON) doc/plot_bathtub.py doc/bathtub.png build/plots $(COMMIT)
	$(PYTHON_EXE) doc/plot_layout.py build/layout/la_first.gds doc/la_first_layout.png

clean:
	rm -rf build
