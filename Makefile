# Slitone build
PYTHON ?= python3
SIGNOFF ?= signoff
# One ngspice run a core that this process may use, so that each run's seconds are its CPU seconds
JOBS ?= $(shell nproc)
CONFIG = signoff/slitone.toml
SIZING = $(wildcard sizing/size_*.py)

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT = build/gds/vco_core.gds build/gds/vco_bank.gds build/gds/divider.gds
# The 5 GHz cells, drawn and checked outside sign-off, which still simulates their schematics
LAYOUT_10G = build/gds/vco_core_10g.gds build/gds/vco_bank_10g.gds
DRAWN_10G = $(patsubst build/gds/%.gds,build/drawn/%.spice,$(LAYOUT_10G))
MERGED_10G = $(patsubst build/gds/%.gds,build/merged/%.spice,$(LAYOUT_10G))
MERGED = $(patsubst build/gds/%.gds,build/merged/%.spice,$(LAYOUT))

# Run each configuration in $(1), naming it after $(2), and fail after the last if any failed
run_configs = status=0; for config in $(1); do \
	  echo "$(2): $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

.PHONY: all setup tables sizes idle layout drawn_10g flow sim check test signoff clean plots crossings powerup cost

all: tables sizes cosim idle layout

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test,layout]"

build/header/tt.spice: sizing/corners.py signoff/slitone.limits.toml
	$(PYTHON) sizing/corners.py

build/tables/tt_nfet_0.15.csv: sizing/tables.py build/header/tt.spice
	$(PYTHON) sizing/tables.py

build/tables/delay_tspc.csv: sizing/delay_tables.py build/header/tt.spice
	$(PYTHON) sizing/delay_tables.py

tables: build/tables/tt_nfet_0.15.csv build/tables/delay_tspc.csv

# Each script may import the others, so any of them rebuilds every size
build/sizing/%.txt: sizing/%.py $(wildcard sizing/*.py) tables
	@mkdir -p build/sizing
	$(PYTHON) $< > $@.part && mv $@.part $@
	@echo "sizes: wrote $@"

# The core and bank scripts also size the 5 GHz cells
build/sizing/%_10g.txt: sizing/%.py $(wildcard sizing/*.py) tables
	@mkdir -p build/sizing
	$(PYTHON) $< 10g > $@.part && mv $@.part $@
	@echo "sizes: wrote $@"

sizes: $(patsubst sizing/%.py,build/sizing/%.txt,$(SIZING)) build/sizing/size_core_10g.txt build/sizing/size_bank_10g.txt

include mk/cosim.mk

# Schematic copy of the 2.5 GHz bank, which the 5 GHz benches hold while it idles
build/benches/vco_bank_idle.spice: slitone/idle.py spice/vco_bank.spice
	$(PYTHON) -m slitone.idle

idle: build/benches/vco_bank_idle.spice

# Each core and bank script draws either band's cell, named on its command line
build/gds/vco_core.gds build/gds/vco_core_10g.gds: build/gds/%.gds: layout/draw_core.py layout/devices.py
	$(PYTHON) layout/draw_core.py $*

build/gds/vco_bank.gds build/gds/vco_bank_10g.gds: build/gds/%.gds: layout/draw_bank.py layout/devices.py
	$(PYTHON) layout/draw_bank.py $*

build/gds/divider.gds: layout/draw_divider.py layout/devices.py
	$(PYTHON) layout/draw_divider.py

# Magic's netlist of each drawn cell with parallel fingers merged, which the benches simulate
build/merged/%.spice: build/gds/%.gds spice/%.spice slitone/merge.py mk/merge.tcl
	$(PYTHON) -m slitone.merge $*

layout: $(LAYOUT) $(MERGED)

# The 5 GHz cells' schematics without their wire estimates, which LVS refuses and the extraction replaces
$(DRAWN_10G): build/drawn/%.spice: spice/%.spice
	@mkdir -p build/drawn
	sed -e '/^\* wire estimates$$/d' -e '/^cw_/d' $< > $@

$(MERGED_10G): build/merged/%.spice: build/gds/%.gds build/drawn/%.spice slitone/merge.py mk/merge.tcl
	$(PYTHON) -m slitone.merge $* build/drawn/$*.spice

# Draw, extract and check the 5 GHz cells, each in its own configuration, outside CI
drawn_10g: all $(LAYOUT_10G) $(MERGED_10G)
	@$(call run_configs,$(patsubst build/gds/%.gds,benches/%.toml,$(LAYOUT_10G)),drawn_10g)

# Self-test logic through the stock OpenROAD flow, in build/flow/orfs
flow:
	$(PYTHON) flow/run.py

sim: all
	$(SIGNOFF) sim $(CONFIG) selftest --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# Run every configuration, and fail after the last if any failed
signoff: all
	@$(call run_configs,$(CONFIGS),signoff)

check: test signoff

clean:
	rm -rf build

# Datasheet plots from the model bench's fits in the last sign-off run, and the layout pictures
plots: layout $(LAYOUT_10G)
	$(PYTHON) doc/plot_model.py
	for cell in $(patsubst build/gds/%.gds,%,$(LAYOUT) $(LAYOUT_10G)); do $(PYTHON) doc/plot_layout.py $$cell || exit 1; done

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: all
	$(SIGNOFF) sim benches/crossings.toml startup divide tuning startup_10g divide_10g tuning_10g -j 2 \
	  --out build/crossings --corner slow_cold_high,fast_hot_low,slow_hot,slow_passives_low,fast_passives_high

# Power-up runs outside CI: 10 us from the ramp against the operating point, a 1 us ramp, and the
# start-up at every crossing at code 1 and at the weakest start (code 3, Vtune 1.6 V), both bands,
# and at the top of code 0 (Vtune 0.2 V) in the 2.5 GHz band
CROSSINGS = slow_cold_high,fast_hot_low,slow_hot,slow_passives_low,fast_passives_high
powerup: all
	$(SIGNOFF) sim benches/powerup.toml startup_10us startup_10us_10g -j 3 --out build/powerup/long --corner tt,slow,fast
	$(SIGNOFF) sim benches/powerup.toml startup_1us startup_1us_10g -j 2 --out build/powerup/ramp --corner slow,fast
	$(SIGNOFF) sim benches/crossings.toml startup startup_10g -j 2 --out build/powerup/code1 --corner $(CROSSINGS)
	$(SIGNOFF) sim benches/crossings.toml startup startup_10g -j 2 --out build/powerup/weakest --corner $(CROSSINGS) \
	  --at band1_set=1 --at band0_set=1 --at vtune_set=1.6
	$(SIGNOFF) sim benches/crossings.toml startup -j 2 --out build/powerup/top --corner $(CROSSINGS) \
	  --at band1_set=0 --at band0_set=0 --at vtune_set=0.2

# Seconds and MOS instances of every bench in the last sign-off run
cost:
	$(PYTHON) doc/cost_table.py
