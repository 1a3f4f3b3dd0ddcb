# sokclk: build the measurement tools, run the closed loop at the typical corner, test and sign off.

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all tools rebuild loop test unit signoff plots clean rtl-check reset-test logic-check logic-bench logic-fault

all: loop

tools:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > $(BUILD).cmake.log
	cmake --build $(BUILD) -j 4

# A copy of the tree, as a planted fault makes, cannot reuse the CMake cache, which names the
# source folder by its path, so the cache goes and everything is built again.
rebuild:
	rm -rf $(BUILD)/CMakeCache.txt $(BUILD)/CMakeFiles
	$(MAKE) tools

# MAIN JOB
# The settling run and the ten reference cycles on transistors, at one corner.
loop: tools
	signoff sim signoff/sokclk.toml settle --corner $(CORNER)
	signoff sim signoff/sokclk.toml cycles --corner $(CORNER)

# TESTS AND SIGN-OFF
unit: tools
	ctest --test-dir $(BUILD) --output-on-failure

signoff: tools
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

test: unit signoff

# CONTROL LOGIC
RTL := $(wildcard rtl/*.sv)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC := $(BUILD)/logic

# Lint must be silent, and neither the generic netlist nor the mapped one may hold a latch.
# The kit's low-power isolation cells are kept out of the mapping, as the stock flow does.
rtl-check:
	mkdir -p $(LOGIC)
	verilator --lint-only -Wall --top-module ctrl $(RTL)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -p "read_slang $(RTL) --top ctrl; \
		synth -top ctrl; select -assert-none t:\$$*latch* t:\$$_DLATCH*; \
		dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
		abc -liberty $(LIBERTY) -dont_use *lpflow*; \
		select -assert-none t:*__dl* t:*latch*; \
		tee -o $(LOGIC)/synth.stat stat -liberty $(LIBERTY)"
	@grep -E 'cells$$|Chip area' $(LOGIC)/synth.stat

# The count of unknown output bits is printed for signoff to judge; only a failure to build or run stops here.
reset-test:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/reset_test.vvp -s reset_test tests/logic/reset_test.sv $(RTL)
	vvp -n $(LOGIC)/reset_test.vvp | tee $(LOGIC)/reset_test.log
	@grep -q '^unknown_outputs = [0-9]*$$' $(LOGIC)/reset_test.log

logic-check:
	tests/logic/ctrl_check.sh rtl $(LOGIC)/check

logic-fault:
	rm -rf $(LOGIC)/fault
	mkdir -p $(LOGIC)/fault
	cp -r rtl $(LOGIC)/fault/
	cd $(LOGIC)/fault && patch -p1 < $(CURDIR)/tests/faults/watchdog_every_cycle.patch
	tests/logic/ctrl_check.sh $(LOGIC)/fault/rtl $(LOGIC)/fault fault

# The control logic closed around the loop model, and the reset test
logic-bench: tools
	signoff sim signoff/sokclk.toml logic --corner tt

# FIGURES FOR THE DATASHEET
plots: tools
	bench/plots

clean:
	rm -rf $(BUILD)
