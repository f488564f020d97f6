# isletclk
PYTHON ?= python3
CORNER ?= tt_27C_1v80
CONFIG := signoff/isletclk.toml
SIM := signoff sim $(CONFIG)
export TMPDIR := /tmp

.PHONY: all loop r1 build cosim pytest logic-bench model plots test clean

all: loop

# Closed loop at one corner
loop: build
	$(SIM) loop --corner $(CORNER) --out build/make/loop_$(CORNER)

# Loop with the converter held at mid-code, for the cancellation comparison
r1: build
	LOOP_CANCEL=0 $(SIM) loop --corner $(CORNER) --out build/make/loop_$(CORNER)_nocancel

# Block figures and the model at one corner
model:
	$(SIM) model --corner $(CORNER) --out build/make/model_$(CORNER)

build: cosim

cosim:
	bash scripts/build_cosim.sh

pytest:
	$(PYTHON) -m pytest -q tests

logic-bench:
	LOGIC_DIR=$${SIGNOFF_DIR:-$(CURDIR)/build/logic} bash tb/run.sh --figures

plots: build
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_loop.py --run build/make/loop_tt_27C_1v80

# Everything CI runs
test: build pytest
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
