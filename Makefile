# KILAR
PYTHON ?= python3
CONFIG = signoff/kilar.toml
LAYOUT_CONFIG = signoff/front_end.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN = build/signoff/kilar.sim.receiver/spec/receiver/typical

.PHONY: sim corners test pytest signoff stimuli layout guards model

# Receiver at typical, decoded bits against the sent ones
sim: layout guards
	signoff sim $(CONFIG) receiver --corner typical
	$(PYTHON) -m kilar.bits $(RUN)/receiver.dat tests/cases/prbs7_103.bits

# Every bench at every corner, with the mismatch run of the front end
corners: signoff

# Python model over 10^6 bits at typical, with the edge-margin histogram
model:
	$(PYTHON) -m model ber --parameters model/typical.json --bits 1000000 --plot doc/model_edge_margin.png

# Regenerate the committed stimuli
stimuli:
	$(PYTHON) -m kilar.stimulus

# Measurement tests, then the sign-off of the receiver and of the drawn core
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout guards
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

# Reset test and cocotb cases of the test checker, failing on any missed case
.PHONY: testmode
testmode:
	$(PYTHON) benches/test_mode.py --out build/testmode --require-pass

# Compile the benches' step guard
guards: build/osdi/step_guard.osdi

build/osdi/step_guard.osdi: benches/step_guard.va
	mkdir -p build/osdi
	openvaf $< -o $@

# Test checker through the stock OpenROAD flow, timed at slow and fast
.PHONY: flow
flow:
	$(PYTHON) -m kilar.flow

# Draw the front-end core
layout:
	$(KLAYOUT_PYTHON) layout/front_end.py build/gds

# Shortest bench of every block at the supply crossings, outside CI
CROSSINGS = crossings/kilar.toml
CROSSING_CORNERS = slow_cold_high slow_cold_high_crossed fast_hot_low fast_hot_low_crossed \
                   slow_cold_crossed fast_hot_crossed
CROSSING_BENCHES = delay_line buffer lowpass averager comparator front_end
CROSSING_RUNS = $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing.$(bench).$(corner)))
bench_of = $(word 1,$(subst ., ,$(1)))
corner_of = $(word 2,$(subst ., ,$(1)))

.PHONY: crossings
crossings: $(CROSSING_RUNS)

# Run one bench at one corner into build/crossings/BENCH/CORNER, without mismatch samples
crossing.%: layout guards
	@echo "crossings: $(call bench_of,$*) at $(call corner_of,$*)"
	signoff sim $(CROSSINGS) $(call bench_of,$*) --corner $(call corner_of,$*) --samples 0 \
	  --out build/crossings/$(call bench_of,$*)/$(call corner_of,$*)

# Datasheet table and curves from the last sign-off run in build/signoff
RUN_NAME ?= the last sign-off run
.PHONY: datasheet
datasheet:
	$(PYTHON) -m kilar.datasheet doc/datasheet.rst "$(RUN_NAME)" \
	  build/signoff/kilar/spec/values.csv build/signoff/front_end/spec/values.csv
	$(PYTHON) -m kilar.plots build/signoff/kilar/spec doc
	$(PYTHON) -m model sweep --parameters model/typical.json --plot doc/model_ber_index.png
