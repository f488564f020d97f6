# isletclk
PYTHON ?= python3
CORNER ?= tt_27C_1v80
export TMPDIR := /tmp

.PHONY: all loop r1 build cosim pytest logic-bench model plots test clean

all: loop

# Closed loop at one corner
loop: build
	$(PYTHON) scripts/bench_loop.py --corner $(CORNER)

# Loop with the converter held at mid-code, for the cancellation comparison
r1: build
	$(PYTHON) scripts/bench_loop.py --corner $(CORNER) --no-cancel --out build/loop/$(CORNER)_nocancel

# Block figures at one corner
model: build
	$(PYTHON) scripts/bench_model.py --corner $(CORNER)

build: cosim

cosim:
	bash scripts/build_cosim.sh

pytest:
	$(PYTHON) -m pytest -q tests

logic-bench:
	LOGIC_DIR=$${SIGNOFF_DIR:-$(CURDIR)/build/logic} bash tb/run.sh --figures

plots: build
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_loop.py --run build/loop/tt_27C_1v80

# Everything CI runs
test: build pytest
	signoff run signoff/isletclk.toml; status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
