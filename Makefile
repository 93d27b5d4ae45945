# apaphasedac: sign-off, tests and generated netlists
# Everything Python runs in a virtual environment under build/, so a system Python that refuses
# pip installs (externally managed) is never touched.
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup check test signoff netlists layout layout-plot plots crossings gmid model records runtimes clean

all: check

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv $(VENV)

$(VENV)/installed: requirements.txt | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/installed

# the generated netlists must equal their generators' output
netlists: setup
	$(PYTHON) spice/dac_array.py
	$(PYTHON) spice/dac_trim.py
	git diff --exit-code -- spice/dac_array.spice spice/dac_trim.spice

test: setup
	$(PYTHON) -m pytest -q tests

# the drawn array, written under build/ and never committed
layout: setup
	$(PYTHON) layout/dac_array.py --gds build/layout/dac_array.gds

# the committed picture of the array; KLayout's Python module draws it
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py --gds build/layout/dac_array.gds --png doc/dac_array_layout.png

# the datasheet's plots from a sign-off run folder (default build/signoff/apaphasedac); for the
# committed ones: make plots PLOTS_ARGS='--run DIR --label "sign-off run at COMMIT"'
plots: setup
	PYTHONPATH=python $(PYTHON) doc/plots.py $(PLOTS_ARGS)

# the Verilog-A model, compiled under build/ and never committed
model: build/model/apaphasedac.osdi

build/model/apaphasedac.osdi: model/apaphasedac.va
	mkdir -p build/model
	openvaf $< -o $@

# The configurations run one after the other: side by side, 16 ngspice runs on the extracted
# array ran this 23 GB machine out of memory and the kernel killed them.
signoff: setup netlists layout model
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run -j $(JOBS) $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup netlists layout
	$(PYTHON) crossings/run.py -j $(JOBS)

# gm/ID tables of the devices as sized: DEVICE:W:L:ID
GMID_POINTS := nfet_01v8:4:20:39.2e-9 nfet_01v8:1:4:39.2e-9 nfet_01v8:1:4:125e-9 nfet_01v8:8:0.5:1.255e-6 \
  pfet_01v8_lvt:10:20:1.255e-6 pfet_01v8_lvt:2:1:251e-9 pfet_01v8_lvt:2:2:125e-9 pfet_01v8_lvt:16:2:250e-9

gmid: setup
	mkdir -p build/gmid
	@for point in $(GMID_POINTS); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  for corner in tt ss ff; do \
	    PYTHONPATH=python $(PYTHON) -m apaphasedac.gmid --device $$1 --w $$2 --l $$3 --id $$4 --corner $$corner \
	      --csv build/gmid/$$1_w$$2_l$$3_$$corner.csv || exit 1; \
	  done; \
	done

# long records on the model, outside CI; the calibration record reads make crossings' trim records
records: setup netlists layout model
	PYTHONPATH=python $(PYTHON) -m apaphasedac.records --jobs $(JOBS)

# each bench's time in the last sign-off runs, summed over its single-thread runs
runtimes: setup
	PYTHONPATH=python $(PYTHON) -m apaphasedac.runtimes $(wildcard build/signoff/*/spec)

clean:
	rm -rf build spec
