# Tousar build, benches and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/tousar.toml
CHARACTERISE := benches/characterise.toml
CROSSINGS := benches/crossings.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RESULTS := build/characterise

export TMPDIR ?= /tmp

.PHONY: all main check build test signoff pending clean layout layout-picture cdac-check plots pin-table
.PHONY: characterise switch-resistance dac-settling hold-droop comparator-decision comparator-energy kickback testmode-null
.PHONY: convert-between
.PHONY: crossings crossings-convert

all: main

include logic/logic.mk
include flow/flow.mk

# nine DC inputs at typical, codes printed
main: build
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

build: logic cdac-check layout

# drawn blocks, one klayout.db script each
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/tousar_*.py))

layout: $(LAYOUTS) build/layout/tousar.gds build/layout/tousar.lef

build/layout/%.gds: layout/%.py layout/kit.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) $< $@

# the analog core places the drawn blocks, and the macro the core and the routed logic
build/layout/tousar_analog.gds: $(filter-out build/layout/tousar_analog.gds,$(LAYOUTS))

build/layout/tousar.gds: layout/tousar.py layout/kit.py build/layout/tousar_analog.gds $(FLOW_DONE)
	$(KLAYOUT_PYTHON) layout/tousar.py $@ --core build/layout/tousar_analog.gds --logic $(FLOW_RESULTS)/6_final.gds

# the macro's LEF abstract, written from its GDS
build/layout/tousar.lef: build/layout/tousar.gds layout/write_lef.py
	$(KLAYOUT_PYTHON) layout/write_lef.py $< $@

# the datasheet's pin table, printed from the LEF
pin-table: build/layout/tousar.lef
	@$(PYTHON) layout/pin_table.py $<

# the picture in doc/, redrawn only on request
layout-picture: $(LAYOUTS) build/layout/tousar.gds
	$(KLAYOUT_PYTHON) layout/plot_cdac.py build/layout/tousar_cdac.gds doc/layout_cdac.png
	$(KLAYOUT_PYTHON) layout/plot_cdac.py build/layout/tousar.gds doc/layout_macro.png --width 1400 --height 440
	$(KLAYOUT_PYTHON) layout/plot_blocks.py build/layout doc/layout_blocks.png

# the datasheet's curves, redrawn only on request: the model and convert benches at
# typical, then model/plots.py (needs matplotlib)
PLOTS := build/plots

plots: build
	rm -rf $(PLOTS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(PLOTS)/model
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --out $(PLOTS)/convert
	$(PYTHON) -m model.plots $(PLOTS)/model/spec/model/tt $(PLOTS)/convert/spec/convert/tt doc

# the array netlist is generated, so the committed copy must equal a fresh one
cdac-check:
	mkdir -p build/analog
	$(PYTHON) analog/gen_cdac.py > build/analog/tousar_cdac.spice
	cmp build/analog/tousar_cdac.spice analog/tousar_cdac.spice

# the netlist test reads the built logic netlist too, so build first
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build test signoff pending

# characterisation outside CI, results recorded in doc/
characterise: switch-resistance dac-settling hold-droop comparator-decision comparator-energy kickback

CHARACTERISE_TARGETS := switch-resistance dac-settling hold-droop comparator-decision comparator-energy kickback testmode-null
CHARACTERISE_TARGETS += convert-between

$(CHARACTERISE_TARGETS): SHELL := /bin/bash
$(CHARACTERISE_TARGETS): build
	mkdir -p $(RESULTS)
	@set -eo pipefail; for corner in $(CORNERS_$@); do \
		$(SIGNOFF) sim $(CHARACTERISE) $(subst -,_,$@) --corner $$corner | tee $(RESULTS)/$@.$$corner.txt; \
	done

CORNERS_switch-resistance := tt ss_cold ff_hot
CORNERS_dac-settling := tt ss_cold
CORNERS_hold-droop := tt ss_cold ff_hot
CORNERS_comparator-decision := tt ss_cold ff_hot
CORNERS_comparator-energy := ff_hot
CORNERS_kickback := tt ss_cold ff_hot

# T(512), T(256) and a test frame across the rails, outside CI
CORNERS_testmode-null := tt ss_cold ff_hot

# the model's DC transfer between the nine inputs, outside CI
CORNERS_convert-between := tt ss_cold ff_hot

# Shortest bench of each analog block at the crossings of the supply and
# temperature ranges, outside CI. One run at a time, each in its own folder,
# with every figure of its log copied under its summary. A bench that fails
# is reported and the rest still run.
CROSSINGS_BENCHES ?= switch_resistance hold_droop dac_settling comparator_decision comparator_noise kickback
CROSSINGS_CORNERS ?= ss_cold ff_hot_low_supply ss_cold_low_rc ff_hot_high_rc

# the whole converter where the sampling error and the kickback moved most
crossings-convert:
	$(MAKE) crossings CROSSINGS_BENCHES=convert CROSSINGS_CORNERS="ss_cold_low_rc ff_hot_low_supply"

crossings: SHELL := /bin/bash
crossings: build
	mkdir -p build/crossings
	@status=0; TIMEFORMAT='cpu_user_s = %3U, cpu_sys_s = %3S'; \
	for bench in $(CROSSINGS_BENCHES); do \
		for corner in $(CROSSINGS_CORNERS); do \
			out=build/crossings/$$bench.$$corner; \
			{ time $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out $$out; } 2>&1 \
				| tee $$out.txt; \
			[ $${PIPESTATUS[0]} -eq 0 ] || { echo "$$bench $$corner failed" | tee -a $$out.txt; status=1; }; \
			grep -hiE '^[a-z][a-z0-9_]* *= |error|not measured' $$out/spec/$$bench/$$corner/run.log >> $$out.txt || true; \
		done; \
	done; exit $$status

clean:
	rm -rf build
