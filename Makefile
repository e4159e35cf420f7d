CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CPPFLAGS += -Isrc -I.
BIN := build/bin
# the revision that records and plots name, marked when tracked files differ from it
revision := $(shell git rev-parse --short HEAD 2>/dev/null)$(if $(shell git status --porcelain --untracked-files=no 2>/dev/null),-modified)
OBJ := build/obj

measure_sources := src/measure/measure.cpp
bench_sources := $(wildcard src/bench/*.cpp)
range_sources := $(wildcard src/locking_range/*.cpp)
range_netlist_sources := $(filter-out %/main.cpp,$(range_sources))
loop_sources := model/loop.cpp
model_core_sources := $(loop_sources) model/parameters.cpp model/analog.cpp model/small_signal.cpp model/phase_noise.cpp
model_core_sources += model/spur.cpp
model_logic_sources := model/logic.cpp model/loop_model.cpp model/scenario.cpp model/figures.cpp model/bench.cpp \
	model/main.cpp
rtl_sources := $(sort $(wildcard rtl/*.sv))
rtl_tests := $(sort $(wildcard tests/rtl/*.sh))

objects = $(patsubst src/%.cpp,$(OBJ)/%.o,$(1))
model_objects = $(patsubst model/%.cpp,$(OBJ)/model/%.o,$(1))

programs := $(BIN)/lentick-bench $(BIN)/measure-test $(BIN)/loop-test $(BIN)/model-test $(BIN)/lentick-model
ifneq ($(range_sources),)
programs += $(BIN)/locking-range
range_test := $(BIN)/locking-range-test
endif

.PHONY: all test check isf-check noise-check lock lock-full locking-range tuning model logic model-case cml-table clean gnuplot
all: $(programs)

$(OBJ)/%.o: src/%.cpp $(wildcard src/*/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ)/tests/%.o: tests/%.cpp $(wildcard src/*/*.hpp) $(wildcard model/*.hpp) $(wildcard tests/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(BIN)/lentick-bench: $(call objects,$(bench_sources) $(measure_sources)) $(call model_objects,$(model_core_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/measure-test: $(OBJ)/tests/measure_test.o $(call objects,$(measure_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/loop-test: $(OBJ)/tests/loop_test.o $(call model_objects,$(loop_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/locking-range: $(call objects,$(range_sources) $(measure_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/locking-range-test: $(OBJ)/tests/locking_range_test.o $(call objects,$(range_netlist_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

# loop model around the Verilated logic; the generated code is built with Verilator's own flags, without -Werror
VERILATED := build/verilated
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
verilated_tops := lentick_ctrl trim_probe
verilated_libraries := $(foreach top,$(verilated_tops),$(VERILATED)/$(top)/libV$(top).a) \
	$(VERILATED)/lentick_ctrl/libverilated.a

$(VERILATED)/%/built: $(rtl_sources) $(wildcard model/*.sv) $(wildcard model/*.vlt)
	@test -n "$(VERILATOR_ROOT)" || { echo "error: verilator is not on PATH"; exit 1; }
	rm -rf $(VERILATED)/$* && mkdir -p $(VERILATED)/$*
	verilator --cc --top-module $* -Mdir $(VERILATED)/$* $(rtl_sources) $(wildcard model/$*.sv) $(wildcard model/$*.vlt)
	env -u MAKEFLAGS -u MFLAGS -u CXXFLAGS -u CPPFLAGS $(MAKE) -C $(VERILATED)/$* -f V$*.mk \
		OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 > $(VERILATED)/$*.log || { cat $(VERILATED)/$*.log; exit 1; }
	touch $@

# model/ is built without -Isrc, because it must not include the bench code that uses it
$(OBJ)/model/%.o: model/%.cpp $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(filter-out -Isrc,$(CPPFLAGS)) $(CXXFLAGS) -c $< -o $@

$(call model_objects,$(model_logic_sources)): $(foreach top,$(verilated_tops),$(VERILATED)/$(top)/built)
$(call model_objects,$(model_logic_sources)): CPPFLAGS += $(foreach top,$(verilated_tops),-isystem $(VERILATED)/$(top)) \
	-isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

$(BIN)/lentick-model: $(call model_objects,$(model_logic_sources) $(model_core_sources)) \
		$(foreach top,$(verilated_tops),$(VERILATED)/$(top)/built)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(verilated_libraries) -pthread -o $@

$(BIN)/model-test: $(OBJ)/tests/model_test.o $(call model_objects,$(model_core_sources)) $(call objects,$(measure_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

model: $(BIN)/lentick-model $(BIN)/model-test

# the logic bench on the committed parameter cases, as signoff runs it
logic: $(BIN)/lentick-model
	rm -rf build/logic && mkdir -p build/logic
	bash -o pipefail -c "$(BIN)/lentick-model logic tests/cases/model build/logic | tee build/logic/command.log"

# the model's parameter cases from model bench runs at tt (25 C, -40 C and 125 C), and the two cases derived from
# the 25 C one
model-case: $(BIN)/lentick-model layout
	@# signoff sim exits non-zero while a model row is unmet or unmeasured; only the parameter file counts here
	@mkdir -p build/model-case; for entry in "tt|" "tt_cold|--at temp=-40" "tt_hot|--at temp=125"; do \
		name=$${entry%%|*}; options=$${entry#*|}; out=build/model-case/$$name; rm -rf $$out; \
		echo "signoff sim signoff/lentick.toml model --corner tt $$options --out $$out"; \
		signoff sim signoff/lentick.toml model --corner tt $$options --out $$out > $$out.log 2>&1 & \
	done; wait
	@set -e; for entry in "tt|" "tt_cold|--at temp=-40" "tt_hot|--at temp=125"; do \
		name=$${entry%%|*}; options=$${entry#*|}; out=build/model-case/$$name; \
		set -- $$out/spec/model/*/params.txt; test $$# = 1 -a -s "$$1" || \
			{ echo "error: $$out holds no single parameter file, see $$out.log"; exit 1; }; \
		{ echo "# fixed test input: the model bench's parameters from signoff sim ... model --corner tt$${options:+ $$options}" \
			"($$out, revision $(revision)), copied by make model-case"; \
			cat "$$1"; } > tests/cases/model/$$name.params; \
	done
	$(BIN)/lentick-model derive tests/cases/model/tt.params tests/cases/model

# the vco bench at the three corners side by side, for make tuning and make cml-table
.PHONY: vco-runs
vco-runs: $(BIN)/lentick-bench layout
	@for corner in tt slow fast; do \
		out=build/tuning-$$corner; rm -rf $$out; \
		echo "signoff sim signoff/lentick.toml vco --corner $$corner --out $$out"; \
		signoff sim signoff/lentick.toml vco --corner $$corner --out $$out > $$out.log 2>&1 & \
	done; wait
	@for corner in tt slow fast; do \
		test -s build/tuning-$$corner/spec/vco/$$corner/tuning.dat || \
			{ echo "error: build/tuning-$$corner holds no tuning curves, see build/tuning-$$corner.log"; exit 1; }; \
	done

# the ring's reach for the drawn divider's own configuration: bands 0 and 7 of the loop configuration's vco bench at
# every corner, frequency and vreg against vctrl, and the tails' reference current of the bias block; rerun whenever
# the ring, its buffer, the bands, the regulator or the bias changes
cml-table: vco-runs
	@mkdir -p tests/cases/cml_table; set -e; for corner in tt slow fast; do \
		out=build/tuning-$$corner; curves=$$out/spec/vco/$$corner/tuning.dat; \
		{ echo "# fixed test input: bands 0 and 7 of signoff sim signoff/lentick.toml vco --corner $$corner" \
			"($$out, revision $(revision)), written by make cml-table"; \
		  echo "# band vctrl_v frequency_hz vreg_v"; \
		  awk '$$1 == 0 || $$1 == 7 { print $$1, $$2, $$3, $$4 }' $$curves; \
		  echo "# the bias block's nbias reference current in A, from the same bench's first run"; \
		  cat $$out/spec/vco/$$corner/reference.txt; } > tests/cases/cml_table/$$corner.txt; \
		test $$(grep -c '^[07] ' tests/cases/cml_table/$$corner.txt) -ge 10 || \
			{ echo "error: $$curves gave too few points of bands 0 and 7"; exit 1; }; \
		test $$(grep -c '^reference [0-9]' tests/cases/cml_table/$$corner.txt) = 1 || \
			{ echo "error: $$out gave no reference current"; exit 1; }; \
	done

# unit tests and the RTL's tests, the drawn cells, then every check of each sign-off configuration
test: $(BIN)/measure-test $(BIN)/loop-test $(BIN)/model-test $(range_test)
	$(BIN)/measure-test tests/cases/measure
	$(if $(range_test),$(range_test) tests/cases/locking_range)
	$(BIN)/loop-test
	$(BIN)/model-test
	sh crossings/test.sh
	@# each script fails on its own when Icarus or Yosys is missing
	for script in $(rtl_tests); do echo "$$script"; bash $$script || exit 1; done

check: test all layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# gnuplot for the plotting targets, from the distribution when it is missing
# it is a prerequisite rather than a recipe line, so a failed install stops the target before its simulation
gnuplot:
	@command -v gnuplot > /dev/null || { echo "gnuplot is not on PATH, installing gnuplot-nox"; \
		export DEBIAN_FRONTEND=noninteractive; apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

# the lock run at the typical corner, with its transient plot
lock: gnuplot all layout
	signoff sim signoff/lentick.toml lock --corner tt --out build/lock-tt
	gnuplot -e "run='build/lock-tt/spec/lock/tt'" -e "revision='$(revision)'" doc/lock_transient.gp

# the whole transistor loop at tt from the lock run's start, outside signoff because it runs for hours; it stops
# once the lock definition holds or after LOCK_FULL_CYCLES reference cycles
LOCK_FULL_CYCLES ?= 200
lock-full: gnuplot all layout
	rm -rf build/lock-full && mkdir -p build/lock-full/run
	@# the prepare step prints no figures, so signoff sim reports its rows unmeasured; only the environment counts
	signoff sim signoff/lentick.toml lock --corner tt -D lock_run=prepare --out build/lock-full/prepare \
		> build/lock-full/prepare.log 2>&1 || true
	test -f build/lock-full/prepare/spec/lock/tt/environment.sh || { cat build/lock-full/prepare.log; exit 1; }
	bash -o pipefail -c '. build/lock-full/prepare/spec/lock/tt/environment.sh && \
		SIGNOFF_DIR=$(CURDIR)/build/lock-full/run $(BIN)/lentick-bench lock-full $(LOCK_FULL_CYCLES) | \
		tee build/lock-full/run/command.log'
	gnuplot -e "run='build/lock-full/run'" -e "revision='$(revision)'" doc/lock_full.gp

locking-range: gnuplot all layout
	signoff sim signoff/lentick.toml vco --corner tt --out build/header-tt > /dev/null || true
	$(BIN)/locking-range --header build/header-tt/spec/vco/tt/header.spice --netlist build/header-tt/spec/vco/tt/cells.spice --work build/locking-range
	gnuplot -e "revision='$(revision)'" doc/locking_range.gp

# the jitter runs outside CI at tt, on the lock point of the committed tt parameter case: the impulse sensitivity's
# linearity in the kick and its shift between ring nodes, and the noise runs alone
isf-check noise-check: all layout
	rm -rf build/$@
	@# the checks print no row's figure, so signoff sim reports the model rows unmeasured; the log says what ran
	signoff sim signoff/lentick.toml model --corner tt -D model_run=$@ --out build/$@ > build/$@.log 2>&1 || true
	cat build/$@/spec/model/tt/command.log
	! grep -q '^error:' build/$@/spec/model/tt/command.log

# tuning curves of every band at the three corners, from the vco bench
tuning: gnuplot vco-runs
	gnuplot -e "revision='$(revision)'" doc/tuning.gp

# each block's shortest bench once at every corner of crossings/lentick.toml, and the ripple bench for the
# regulator's rejection, CROSSING_JOBS runs at a time, recorded in doc/crossings.rst; the record is written even
# where a run misses a row or fails, and the target then fails
crossing_benches := vco cml preset divider detector ripple
CROSSING_JOBS ?= 2
.PHONY: crossings
crossings: $(BIN)/lentick-bench layout
	sh crossings/test.sh
	JOBS=$(CROSSING_JOBS) sh crossings/run.sh crossings/lentick.toml build/crossings $(crossing_benches)
	@sh crossings/report.sh crossings/lentick.toml build/crossings $(crossing_benches) > build/crossings/crossings.rst; \
		status=$$?; \
		if test $$status -le 1; then cp build/crossings/crossings.rst doc/crossings.rst; fi; \
		if test $$status = 1; then echo "error: some runs missed a row or failed, as doc/crossings.rst records"; fi; \
		exit $$status

clean:
	rm -rf build

# drawn cells under build/gds, which both sign-off configurations read, so every target that runs signoff sim
# draws them first
drawn_cells := cml_div2 cml2cmos ring_buffer
.PHONY: layout
layout: $(foreach cell,$(drawn_cells),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

# picture of the drawn cells for the docs, side by side as in the plan
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) layout/plot.py doc/layout.png build/gds/cml_div2.gds build/gds/cml2cmos.gds build/gds/ring_buffer.gds

# wire rule fitted to the extracted capacitance of the drawn cells, recorded in doc/parasitics.rst
.PHONY: wire-fit
wire-fit: layout
	signoff extract signoff/cml_div2.toml $(drawn_cells)
	@mkdir -p build/wire-fit
	bash -o pipefail -c "$(PYTHON_EXE) layout/wire_fit.py build/gds cells build/extracted $(drawn_cells) | tee build/wire-fit/fit.txt"
