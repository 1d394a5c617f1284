# Slitone build
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/slitone.toml
SIZING = $(wildcard sizing/size_*.py)

.PHONY: all setup tables sizes sim check test signoff clean curves

all: tables sizes cosim

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test]"

build/header/tt.spice: sizing/corners.py signoff/slitone.limits.toml
	$(PYTHON) sizing/corners.py

build/tables/tt_nfet_0.15.csv: sizing/tables.py build/header/tt.spice
	$(PYTHON) sizing/tables.py

build/tables/delay_tspc.csv: sizing/delay_tables.py build/header/tt.spice
	$(PYTHON) sizing/delay_tables.py

tables: build/tables/tt_nfet_0.15.csv build/tables/delay_tspc.csv

build/sizing/%.txt: sizing/%.py tables
	@mkdir -p build/sizing
	$(PYTHON) $< > $@.part && mv $@.part $@
	@echo "sizes: wrote $@"

sizes: $(patsubst sizing/%.py,build/sizing/%.txt,$(SIZING))

include mk/cosim.mk

sim: all
	$(SIGNOFF) sim $(CONFIG) selftest --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build

# Tuning curves for the datasheet, a longer sweep that CI does not run
curves: all
	$(SIGNOFF) sim benches/curves.toml curves --corner tt
