# isletclk
PYTHON ?= python3
CORNER ?= tt_27C_1v80
CONFIG := signoff/isletclk.toml
SIM := signoff sim $(CONFIG)
LONG := signoff sim signoff/long.toml
export TMPDIR := /tmp

.PHONY: all loop loop-866 loop-full loop-800 x-start r1 build cosim layout pytest logic-bench model model-channels cp-sizing plots test crossings clean

all: loop

# Closed loop at one corner, as CI runs it: settling run with oscillator and divider stand-ins,
# then ten reference cycles on transistors alone
loop: build
	$(SIM) loop --corner $(CORNER) --out build/make/loop_$(CORNER)

# Closed loop in its CI form at 866.67 MHz (NINT 8, FRAC 2/3)
loop-866: build
	LOOP_NINT=8 LOOP_FRAC=0.66666667 $(SIM) loop --corner $(CORNER) --out build/make/loop_866_$(CORNER)

# Whole transistor loop at one corner
loop-full: build
	LOOP_FORM=full $(LONG) loop --corner $(CORNER) --out build/make/loop_full_$(CORNER)

# Whole transistor loop at 800 MHz, integer with dither
loop-800: build
	LOOP_FORM=full LOOP_NINT=8 LOOP_FRAC=0 $(LONG) loop --corner $(CORNER) --out build/make/loop_800_$(CORNER)

# Whole transistor loop with x starting at 0.8 of its optimum
x-start: build
	LOOP_FORM=full LOOP_X_START=0.8 $(LONG) loop --corner $(CORNER) --out build/make/x_start_$(CORNER)

# Loop with the converter held at mid-code, for the cancellation comparison
r1: build
	LOOP_CANCEL=0 $(SIM) loop --corner $(CORNER) --out build/make/loop_$(CORNER)_nocancel

# Block figures and the model at one corner
model: layout
	$(SIM) model --corner $(CORNER) --out build/make/model_$(CORNER)

# The model at one corner with 1 ms windows after cal_done over every channel of the sweep,
# near-integer ones included
model-channels: layout
	MODEL_WINDOWS=long $(SIM) model --corner $(CORNER) --out build/make/model_channels_$(CORNER)

# Pump sizing table at one corner
cp-sizing: layout
	$(SIM) cp_sizing --corner $(CORNER) --out build/make/cp_sizing_$(CORNER)

build: cosim layout

cosim:
	bash scripts/build_cosim.sh

# Converter layout, build/gds/dtc.gds
layout:
	$(PYTHON) layout/dtc.py

pytest:
	$(PYTHON) -m pytest -q tests

logic-bench:
	LOGIC_DIR=$${SIGNOFF_DIR:-$(CURDIR)/build/logic} bash tb/run.sh --figures

plots: build
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_loop.py --run build/make/loop_tt_27C_1v80
	$(PYTHON) scripts/plot_jitter.py build/make/model_tt_27C_1v80

# Everything CI runs, the drawn converter's own configuration after the whole block's
# Two model workers a corner, so that the duty-cycle mismatch runs, which signoff starts ahead of
# the loop bench, share the cores with fewer threads and the loop starts sooner
test: build pytest
	MODEL_WORKERS=2 signoff run $(CONFIG); status=$$?; \
	signoff run signoff/dtc.toml; dtc_status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$dtc_status

# Shortest bench of every block at the four crossings, outside CI
crossings: layout
	signoff run signoff/crossings.toml

clean:
	rm -rf build
