# ikaria: build, run and sign off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the kit's PCells run in a Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := build/layout/bridge.gds build/layout/limiter.gds

.PHONY: all deps demo test unit layout signoff crossings datasheet clean

all: demo

# Python packages the measurement scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout matplotlib

# whole circuit at typical, 0 dBm: VRECT, VREG and the reset state
# signoff sim also judges rows of other levels against this run's figures, so
# its exit status and row lines are left out; a run without figures fails.
DEMO := build/demo
demo: deps layout extract logic
	@rm -rf $(DEMO); mkdir -p $(DEMO)
	@echo "the rf bench at 0 dBm, typical: a few minutes"
	@signoff sim signoff/ikaria.toml rf --corner tt --at pin_dbm=0 --samples 0 -j 1 --out $(DEMO)/run > $(DEMO)/sim.log 2>&1 || true
	@grep -q "^rf tt pin_dbm=0" $(DEMO)/sim.log || { cat $(DEMO)/sim.log; echo "demo: the run printed no figures"; exit 1; }
	@grep "^rf tt pin_dbm=0" $(DEMO)/sim.log | tr ',' '\n' | sed 's/^rf tt pin_dbm=0.0: //; s/^ *//'
	@echo "waveforms (time, vrect, vreg, rfa, rfb, xa, xb, rst_n): $$(ls $(DEMO)/run/spec/rf/*/rf.dat)"
	@echo "deck and ngspice log: $$(ls -d $(DEMO)/run/spec/rf/*)"

# drawn blocks, from their scripts in layout/
layout: $(LAYOUTS)

# IHP's PCell library writes its preprocessed code to TMPDIR under fixed names, so two
# builds at once (planted faults run in parallel copies) need a folder each.
build/layout/%.gds: layout/%.py
	mkdir -p build/layout/pcells-$*
	TMPDIR=$(abspath build/layout/pcells-$*) $(LAYOUT_PYTHON) $< $@

# Magic's extraction of the drawn blocks, with each device's fingers merged
# (layout/merge_fingers.py says why that is exact). The signoff configuration
# names the merged netlists, so Magic's own comes from a copy of it without them.
MERGED := build/merged/bridge.spice build/merged/limiter.spice
.PHONY: extract
extract: $(MERGED)
.SECONDARY: $(MERGED:build/merged/%=build/magic/%)

build/magic/ikaria.toml: signoff/ikaria.toml
	mkdir -p build/magic
	sed '/^extracted = /d' $< > $@

build/magic/%.spice: build/layout/%.gds circuit/%.spice build/magic/ikaria.toml
	signoff extract build/magic/ikaria.toml $* --to build/magic

build/merged/%.spice: build/magic/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	$(PYTHON) -m layout.merge_fingers $< $@

# test-mode decode in the kit's cells, simulated in every deck
.PHONY: logic flow
logic: build/logic/testmode.spice

build/logic/testmode.spice: rtl/testmode.sv rtl/netlist.py
	$(PYTHON) -m rtl.netlist rtl/testmode.sv testmode $@

# the kit's stock OpenROAD flow on the decode, as signoff runs it
flow:
	$(PYTHON) -m flow.run

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration whole; SIGNOFF OPEN (all misses pending) passes
signoff: deps layout extract logic
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending

test: unit signoff

# each block's shortest bench once at the crossings of the ranges, and the whole
# circuit at -6 dBm, outside CI; then the clamp at +10 dBm and its loop at the
# fast crossings, fast and cold among them, where the limiter once rang. The
# RF benches' start rows are picked by temperature, so fast_cold runs rf only
# at +10 dBm, whose row is the same at every temperature.
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow
CROSSING_BENCHES := startup por iq readback limiter_loop ldo_loop rf_step
CLAMP_CORNERS := fast_cold,fast_passives_slow
crossings: deps layout extract logic
	@rm -rf build/crossings; mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/ikaria.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
		grep -v "^row " build/crossings/$$bench.log; \
	done; \
	signoff sim crossings/ikaria.toml rf --at pin_dbm=-6 --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
		--out build/crossings/rf > build/crossings/rf.log 2>&1 || status=1; \
	grep -v "^row " build/crossings/rf.log; \
	signoff sim crossings/ikaria.toml rf --at pin_dbm=10 --corner $(CLAMP_CORNERS) --samples 0 -j 2 \
		--out build/crossings/rf_clamp > build/crossings/rf_clamp.log 2>&1 || status=1; \
	grep -v "^row " build/crossings/rf_clamp.log; \
	signoff sim crossings/ikaria.toml limiter_loop --corner fast_cold --samples 0 -j 2 \
		--out build/crossings/limiter_loop_cold > build/crossings/limiter_loop_cold.log 2>&1 || status=1; \
	grep -v "^row " build/crossings/limiter_loop_cold.log; \
	exit $$status

# datasheet curves at typical, outside CI: the model over the power sweep,
# efficiency and rf on transistors over the same sweep, the reset ramp and both
# loops at each corner, then the plots in doc/plots, the drawn blocks among them
# The model sweep's levels are DATASHEET_DBM, set in model/bench.py.
DATASHEET_DBM := -10,-8,-6,-4,-2,0,2,4,6,8,10
DATASHEET_JOBS ?= 2
DATASHEET_MODEL ?= build/datasheet/model/spec/model_sweep/tt/model_sweep.txt
datasheet: deps layout extract logic model
	@rm -rf build/datasheet; mkdir -p build/datasheet
	@git describe --always --dirty > build/datasheet/tree.txt 2>/dev/null || echo "not a git checkout" > build/datasheet/tree.txt
	@status=0; \
	signoff sim signoff/ikaria.toml model_sweep --corner tt --samples 0 \
		--out build/datasheet/model > build/datasheet/model.log 2>&1 || status=1; \
	grep -v "^row " build/datasheet/model.log; \
	signoff sim signoff/ikaria.toml por ldo_loop limiter_loop --corner tt,slow_cold,fast_hot --samples 0 \
		-j $(DATASHEET_JOBS) --out build/datasheet/blocks > build/datasheet/blocks.log 2>&1 || status=1; \
	grep -v "^row " build/datasheet/blocks.log; \
	signoff sim signoff/ikaria.toml efficiency rf --corner tt --samples 0 --at pin_dbm=$(DATASHEET_DBM) \
		-j $(DATASHEET_JOBS) --out build/datasheet/power > build/datasheet/power.log 2>&1 || status=1; \
	grep -v "^row " build/datasheet/power.log; \
	$(PYTHON) doc/plots.py build/datasheet doc/plots --model $(DATASHEET_MODEL) || status=1; \
	$(PYTHON) doc/layout_plots.py build/layout doc/plots || status=1; \
	exit $$status

clean:
	rm -rf build

# Verilog-A model, compiled for ngspice before the model benches run
.PHONY: model
model: build/model/ikaria.osdi
signoff: model

build/model/ikaria.osdi: model/ikaria.va
	mkdir -p build/model
	openvaf $< -o $@
