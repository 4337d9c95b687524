# semicap-trim build, tests and sign-off
CONFIG := signoff/semicap_trim.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all build test trim signoff results cpu figures clean

all: build

# own Python environment from the system interpreter, so nothing depends on HOME
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: build/rtl/trim_ctrl.vvp build/gmid/gmid.csv

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv

build/gmid/gmid.csv: scripts/gmid.py signoff/semicap_trim.limits.toml $(PYTHON)
	$(PYTHON) scripts/gmid.py --out build/gmid

benches/steps.sp: scripts/steps_deck.py
	$(PYTHON) scripts/steps_deck.py

# committed plot, remade on request
figures: $(PYTHON)
	$(PYTHON) scripts/gmid.py --out build/gmid --plot doc/figures/gmid.png

test: build
	$(PYTHON) -m pytest -q tests

# whole-circuit trim at typical: prints code, duty, residual and scale factor
trim: build
	signoff sim $(CONFIG) trim --corner typical --at mismatch_ff=200

signoff: build
	signoff run $(CONFIG)

# README results table from the last sign-off run
results: $(PYTHON)
	$(PYTHON) scripts/readme_results.py

# README CPU table from the same run; RUN_NOTE names the run
cpu: $(PYTHON)
	$(PYTHON) scripts/cpu_table.py --note "$(RUN_NOTE)"

clean:
	rm -rf build
