CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CPPFLAGS += -Isrc
BIN := build/bin
OBJ := build/obj

measure_sources := src/measure/measure.cpp
loop_sources := src/loop/loop.cpp
bench_sources := $(wildcard src/bench/*.cpp)
range_sources := $(wildcard src/locking_range/*.cpp)

objects = $(patsubst src/%.cpp,$(OBJ)/%.o,$(1))

programs := $(BIN)/lentick-bench $(BIN)/measure-test $(BIN)/loop-test
ifneq ($(range_sources),)
programs += $(BIN)/locking-range
endif

.PHONY: all test check lock lock-full locking-range tuning swap clean
all: $(programs)

$(OBJ)/%.o: src/%.cpp $(wildcard src/*/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ)/tests/%.o: tests/%.cpp $(wildcard src/*/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(BIN)/lentick-bench: $(call objects,$(bench_sources) $(measure_sources) $(loop_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/measure-test: $(OBJ)/tests/measure_test.o $(call objects,$(measure_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/loop-test: $(OBJ)/tests/loop_test.o $(call objects,$(loop_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/locking-range: $(call objects,$(range_sources) $(measure_sources))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

# unit tests, then every check of the sign-off configuration
test: $(BIN)/measure-test $(BIN)/loop-test
	$(BIN)/measure-test tests/cases/measure
	$(BIN)/loop-test

check: test all
	signoff run signoff/lentick.toml

# the lock run at the typical corner, with its transient plot
lock: all
	signoff sim signoff/lentick.toml lock --corner tt --out build/lock-tt
	gnuplot -e "run='build/lock-tt/spec/lock/tt'" doc/lock_transient.gp

# the whole transistor loop at tt from the lock run's start, outside signoff because it runs for hours; it stops
# once the lock definition holds or after LOCK_FULL_CYCLES reference cycles
LOCK_FULL_CYCLES ?= 200
lock-full: all
	rm -rf build/lock-full && mkdir -p build/lock-full/run
	@# the prepare step prints no figures, so signoff sim reports its rows unmeasured; only the environment counts
	signoff sim signoff/lentick.toml lock --corner tt -D lock_run=prepare --out build/lock-full/prepare \
		> build/lock-full/prepare.log 2>&1 || true
	test -f build/lock-full/prepare/spec/lock/tt/environment.sh || { cat build/lock-full/prepare.log; exit 1; }
	bash -o pipefail -c '. build/lock-full/prepare/spec/lock/tt/environment.sh && \
		SIGNOFF_DIR=$(CURDIR)/build/lock-full/run $(BIN)/lentick-bench lock-full $(LOCK_FULL_CYCLES) | \
		tee build/lock-full/run/command.log'
	gnuplot -e "run='build/lock-full/run'" doc/lock_full.gp

locking-range: all
	signoff sim signoff/lentick.toml vco --corner tt --out build/header-tt > /dev/null || true
	$(BIN)/locking-range --header build/header-tt/spec/vco/tt/header.spice --netlist build/header-tt/spec/vco/tt/cells.spice --work build/locking-range
	gnuplot doc/locking_range.gp

# tuning curves of every band at the three corners, from the vco bench
tuning: all
	for corner in tt slow fast; do signoff sim signoff/lentick.toml vco --corner $$corner --out build/tuning-$$corner || exit 1; done
	gnuplot doc/tuning.gp

# the lock run with behavioural stand-ins swapped for transistor cells one group at a time
swap: all
	benches/behavioural/swap.sh

clean:
	rm -rf build
