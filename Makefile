PYTHON ?= /usr/bin/python3
BUILD ?= build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all model test sizing signoff clean cosim

all: model

model:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j4

test: model lint
	ctest --test-dir $(BUILD)/model --output-on-failure
	cd bench && $(PYTHON) -m unittest discover -p 'test_*.py'
	sh tb/reset.sh

# ctrl for d_cosim in the loop bench. vlnggen names its library after the first .v source, and these are
# .sv, so the library comes out as .so and is renamed.
COSIM_SOURCES ?= rtl/ctrl_cosim.sv rtl/ctrl.sv

cosim: $(BUILD)/cosim/ctrl_cosim.so

$(BUILD)/cosim/ctrl_cosim.so: $(COSIM_SOURCES)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ctrl_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	mv $(BUILD)/cosim/.so $@

sizing:
	$(PYTHON) sizing/sweep.py --out $(BUILD)/sizing

signoff: model cosim extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  $(PYTHON) bench/benchtime.py $(BUILD)/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)

.PHONY: lint reset logic

lint:
	verilator --lint-only -Wall rtl/ctrl_cosim.sv rtl/ctrl.sv
	yosys -q -p 'read_verilog -sv rtl/ctrl.sv; synth -top ctrl; check -assert; select -assert-none t:$$_DLATCH_* t:$$dlatch'

reset:
	sh tb/reset.sh

logic:
	cmake -S tb -B $(BUILD)/tb -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/tb --target logic_bench -j2
	$(BUILD)/tb/logic_bench

.PHONY: crossings

crossings: model extracted
	$(PYTHON) bench/crossings.py $(CROSSINGS_FLAGS)

# the ring's layout, drawn from the kit's layers by klayout.db, and its extracted netlist with the parallel
# fingers joined for the loop benches
PYTHON_EXE ?= python3

.PHONY: layout extracted

layout: $(BUILD)/layout/vco.gds

$(BUILD)/layout/vco.gds: layout/vco.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/vco.py $@

extracted: layout
	signoff extract signoff/vco.toml vco
	$(PYTHON) layout/merge.py $(BUILD)/extracted/vco.spice $(BUILD)/extracted/vco_joined.spice

# the settling run's +100 ps step on the whole loop on transistors, from a finished loop bench run; outside CI,
# about 20 minutes of one core at tt
WHOLE_FROM ?= $(BUILD)/signoff/txclk.sim.loop/spec/loop/tt_27C_1v80

.PHONY: whole

whole: model cosim
	$(PYTHON) bench/whole.py $(WHOLE_FROM) --out $(BUILD)/whole/$(notdir $(WHOLE_FROM)) $(WHOLE_FLAGS)
