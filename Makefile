# ligain
PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/ligain.toml

.PHONY: all build rtl sizing venv test check function clean

all: function

build: rtl sizing layout

# logic for d_cosim
rtl: build/rtl/ligain_ctrl.vvp

build/rtl/ligain_ctrl.vvp: rtl/ligain_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Python environment for the sizing script and tests
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# maximum-achievable-gain pick
sizing: build/sizing/pick.txt

build/sizing/pick.txt: build/venv/.done $(wildcard sizing/*.py) cells/ligain_ind.spice
	mkdir -p build/sizing
	$(PYTHON) -m sizing --out $@

# whole circuit at tt: trim code and gain
function: build
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test: build
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# drawn blocks and their pictures
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN = $(patsubst layout/%.py,%,$(wildcard layout/ligain_*.py))

.PHONY: layout layout-png

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py layout/metal.py layout/dc_currents.json $(wildcard cells/*.spice)
	$(LAYOUT_PYTHON) layout/$*.py --out $@

layout-png: $(DRAWN:%=doc/%.png)

doc/%.png: layout/%.py layout/devices.py layout/metal.py layout/plot.py $(wildcard cells/*.spice)
	$(LAYOUT_PYTHON) layout/$*.py --out build/layout/$*.gds --png $@

# Records outside CI, each renewing its page in doc/
.PHONY: crossings mismatch failure-modes ground coils dc-currents

crossings: build
	$(PYTHON) records/crossings.py

mismatch: build
	$(PYTHON) records/mismatch.py --samples 50

failure-modes: build
	$(PYTHON) records/failure_modes.py

ground: build
	$(PYTHON) records/package.py ground

coils: build
	$(PYTHON) records/package.py coils

# each drawn device's DC current at code 31 and the fast corner, read only for the sense point's printed drop; run make layout after it
dc-currents: build
	$(PYTHON) records/dc_currents.py

# Routed trim controller, outside signoff
.PHONY: flow

flow:
	python3 flow/run.py --out build/flow

# Datasheet runs: the Touchstone files alone, or the whole record with its plots in doc/plots/
.PHONY: touchstone datasheet-plots

touchstone: build
	$(PYTHON) records/datasheet.py --touchstone-only

datasheet-plots: build
	$(PYTHON) records/datasheet.py

# Fitted model parameters for integrators, one file a corner under rtl/
.PHONY: model-params

model-params: build
	$(PYTHON) benches/model/renew_parameters.py
