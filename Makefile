# apaphasedac: sign-off, tests and generated netlists
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup check test signoff netlists gmid clean

all: check

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the generated array netlist must equal its generator's output
netlists:
	$(PYTHON) spice/dac_array.py
	git diff --exit-code -- spice/dac_array.spice

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

gmid: setup
	mkdir -p build/gmid
	PYTHONPATH=python $(PYTHON) -m apaphasedac.gmid --device nfet_01v8 --w 3 --l 20 --csv build/gmid/nfet_01v8_w3_l20_tt.csv --id 39.2e-9
	PYTHONPATH=python $(PYTHON) -m apaphasedac.gmid --device pfet_01v8_lvt --w 2 --l 4 --csv build/gmid/pfet_01v8_lvt_w2_l4_tt.csv --id 1.255e-6

clean:
	rm -rf build spec
