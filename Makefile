# semicap-trim build, tests and sign-off
CONFIG := signoff/semicap_trim.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all build layout test trim signoff results cpu figures crossings range model-trims histogram clean

all: build

# own Python environment from the system interpreter, so nothing depends on HOME
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: build/rtl/trim_ctrl.vvp build/gmid/gmid.csv layout

layout: build/layout/cal_array.gds build/extracted/cal_array.spice

build/layout/cal_array.gds: layout/cal_array.py $(PYTHON)
	$(PYTHON) layout/cal_array.py --out $@

# the drawn array, extracted with capacitance only, which every whole-circuit bench simulates
build/extracted/cal_array.spice: build/layout/cal_array.gds cells/cal_array.spice signoff/cal_array.toml
	signoff extract signoff/cal_array.toml cal_array --to build/extracted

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
	signoff sim $(CONFIG) trim --corner typical --samples 0 --at mismatch_ff=200

# Records outside CI: each block's short benches at the crossings of the ranges, and one whole
# trim fast and hot at 1.08 V; then trims at +/-240 fF at the two named corners. A bench that
# fails stays in the record as a failure.
CROSSINGS := slow_cold_bcs fast_hot_low fast_cold_high fast_hot_wcs
CROSSINGS_NOTE := Corners of runs/crossings.toml, no mismatch. slow_cold_bcs is slow transistors, cold, \
  1.08 V with bcs passives; fast_hot_low is fast, hot, 1.08 V; fast_cold_high is fast, cold, 1.32 V; \
  fast_hot_wcs is fast, hot, 1.32 V with wcs passives.
RUN_NOTE_OF = Run by make $(1) at commit $(shell git rev-parse --short HEAD) on $(shell date -u +%Y-%m-%d), schematic cells with the extracted array.

crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim runs/crossings.toml loop startup steps switches readout --corner $$corner --samples 0 \
	    --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || echo "signoff sim at $$corner ended with $$?"; \
	done
	signoff sim runs/crossings.toml trim --corner fast_hot_low --samples 0 --at mismatch_ff=200 \
	  --out build/crossings/trim > build/crossings/trim.txt 2>&1 || echo "signoff sim of the trim ended with $$?"
	$(PYTHON) scripts/run_table.py $(foreach corner,$(CROSSINGS) trim,--run build/crossings/$(corner)) \
	  --title "Crossings of the ranges" --note "$(CROSSINGS_NOTE) $(call RUN_NOTE_OF,crossings)" --out doc/crossings.rst

range: build
	rm -rf build/range
	mkdir -p build/range
	signoff sim $(CONFIG) trim --corner slow_cold,fast_hot --samples 0 --at mismatch_ff=240,-240 \
	  --out build/range/trim > build/range/trim.txt 2>&1 || echo "signoff sim of the range trims ended with $$?"
	$(PYTHON) scripts/run_table.py --run build/range/trim --title "Trims at the ends of the range" \
	  --note "$(call RUN_NOTE_OF,range)" --out doc/range_runs.rst

# The model's own search at +200 and -150 fF beside a nominal trim on transistors, at three corners;
# the two trims of a corner run side by side, so at most two ngspice runs at a time
MODEL_TRIM_CORNERS := typical slow_cold fast_hot
model-trims: build
	rm -rf build/model_trims
	mkdir -p build/model_trims
	for corner in $(MODEL_TRIM_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model_trims/model_$$corner \
	    > build/model_trims/model_$$corner.txt 2>&1 || echo "signoff sim of the model at $$corner ended with $$?"; \
	done
	for corner in $(MODEL_TRIM_CORNERS); do \
	  for mismatch in 200 -150; do \
	    (signoff sim $(CONFIG) trim --corner $$corner --samples 0 --at mismatch_ff=$$mismatch \
	      --out build/model_trims/trim_$${corner}_$$mismatch > build/model_trims/trim_$${corner}_$$mismatch.txt 2>&1 \
	      || echo "signoff sim of the trim at $$corner, $$mismatch fF ended with $$?") & \
	  done; \
	  wait; \
	done
	$(PYTHON) scripts/model_trims.py $(foreach corner,$(MODEL_TRIM_CORNERS),--model build/model_trims/model_$(corner) \
	  --corner $(corner) --trim build/model_trims/trim_$(corner)_200 --trim build/model_trims/trim_$(corner)_-150) \
	  --title "The model's search beside trims on transistors" --note "$(call RUN_NOTE_OF,model-trims)" \
	  --out doc/model_trims.rst

signoff: build
	signoff run $(CONFIG)

# README results table from the last sign-off run
results: $(PYTHON)
	$(PYTHON) scripts/readme_results.py

# README CPU table from the same run; RUN_NOTE names the run
cpu: $(PYTHON)
	$(PYTHON) scripts/cpu_table.py --note "$(RUN_NOTE)"

# the model's residual over 200 parts, from a model bench run at typical; rewrites the committed figure
MODEL_PARAMETERS := build/model/spec/model/typical/model_parameters.toml

histogram: build
	rm -rf build/model
	signoff sim $(CONFIG) model --corner typical --samples 0 --out build/model
	$(PYTHON) model/histogram.py --parameters $(MODEL_PARAMETERS) --out build/model/histogram \
	  --plot doc/figures/residual_histogram.png --corner typical > build/model/histogram.txt
	cat build/model/histogram.txt

clean:
	rm -rf build

# Datasheet curves from short runs of their own at typical (coarse steps at all three corners),
# about 15 CPU-minutes with two ngspice runs at a time. The duty transfer reads the logs of the
# codes bench in CODES_RUN, by default from the last sign-off run, because that bench takes about
# an hour and runs three passes at once.
.PHONY: curves datasheet
CODES_RUN ?= build/signoff/semicap_trim/spec/codes/typical
CODES_NOTE ?= the codes bench of the last sign-off run (build/signoff/semicap_trim)
curves: build
	$(PYTHON) scripts/curves.py --out build/curves --codes $(CODES_RUN) --codes-note "$(CODES_NOTE)"

# datasheet tables from a sign-off report folder; RUN_NOTE names the run, HISTOGRAM is the saved
# output of make histogram (build/model/histogram.txt)
REPORT ?= build/signoff/semicap_trim
ARRAY_REPORT ?= build/signoff/cal_array
datasheet: $(PYTHON)
	$(PYTHON) scripts/datasheet.py --report $(REPORT) --array $(ARRAY_REPORT) --run-note "$(RUN_NOTE)" \
	  $(if $(HISTOGRAM),--histogram $(HISTOGRAM)) --out doc/datasheet.rst
