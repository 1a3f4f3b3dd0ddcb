# sokclk: build the measurement tools, run the closed loop at the typical corner, test and sign off.

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all bench-inputs tools rebuild loop model jitter test unit signoff layout layout-png plots clean rtl-check reset-test logic-check logic-bench logic-fault logic-gates model-tables flow flow-bench flow-gates layout-ctrl-png crossings crossings-clean

all: loop

# Every target that runs a bench needs the measurement tool, the model and the drawn cells, whose
# extracted netlists signoff simulates.
bench-inputs: tools layout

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
loop: bench-inputs
	CORNER=$(CORNER) bench/mainjob settle cycles

# The loop model alone, with its block runs and the noise runs of the jitter estimate.
model: bench-inputs
	CORNER=$(CORNER) SOKBENCH_NOISE=1 bench/mainjob model

# LAYOUT
# Each drawn cell is written by its own klayout.db script.
PYTHON_EXE ?= python3
LAYOUT_CELLS := qdiv lanebuf
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

layout: $(LAYOUT_GDS)

$(BUILD)/layout/%.gds: layout/%.py layout/sky130_layers.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) $< $@

# The figures doc/layout_CELL.png
layout-png: layout
	@for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) bench/layout_png.py $$cell || exit 1; done

# TESTS AND SIGN-OFF
unit: tools
	ctest --test-dir $(BUILD) --output-on-failure

# The configurations run side by side, each with its own log, so that the short clkgen run fills
# cores that the long sokclk run leaves idle near its end. Each log is printed when its run ends.
# signoff starts up to SIGNOFF_JOBS benches at once, so that every corner of the long benches starts at
# once, and the benches share the machine's cores through their own run slots (bench/common.sh).
SIGNOFF_JOBS ?= 16
signoff: tools layout
	@mkdir -p $(BUILD)
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (log in $(BUILD)/signoff_$$name.log)"; \
		signoff run $$config -j $(SIGNOFF_JOBS) > $(BUILD)/signoff_$$name.log 2>&1 & \
		eval "pid_$$name=$$!"; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		eval "wait \$$pid_$$name" || status=1; \
		echo "==== signoff run $$config"; \
		cat $(BUILD)/signoff_$$name.log; \
	done; \
	echo "open items (signoff/pending):"; \
	grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; \
	echo "CPU minutes of every bench, summed over its ngspice runs:"; \
	$(BUILD)/sokmeas cpu $(CONFIGS:signoff/%.toml=$(BUILD)/signoff/%) \
		|| echo "no CPU summary: sokmeas cpu failed on the run folders (the sign-off verdicts above stand)"; \
	exit $$status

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
		tee -o $(LOGIC)/synth.stat stat -liberty $(LIBERTY); \
		opt_clean; write_verilog -noattr -noexpr $(LOGIC)/ctrl_netlist.v"
	@grep -E 'cells$$|Chip area' $(LOGIC)/synth.stat

# The count of unknown output bits is printed for signoff to judge; only a failure to build or run stops here.
reset-test:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/reset_test.vvp -s reset_test tests/logic/reset_test.sv $(RTL)
	vvp -n $(LOGIC)/reset_test.vvp | tee $(LOGIC)/reset_test.log
	@grep -q '^unknown_outputs = [0-9]*$$' $(LOGIC)/reset_test.log

logic-check:
	tests/logic/ctrl_check.sh rtl $(LOGIC)/check

# The netlist of rtl-check with the kit's functional cell models, default parameters only
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_SOURCES := $(LOGIC)/ctrl_netlist.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
GATE_FLAGS := -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=\#0.01

# gate_checks NAME,SOURCES: the reset test and the self-check on a gate netlist, logs under LOGIC/NAME_*
define gate_checks
	mkdir -p $(LOGIC)
	iverilog $(GATE_FLAGS) -o $(LOGIC)/$(1)_reset.vvp -s reset_test tests/logic/reset_test.sv $(2)
	vvp -n $(LOGIC)/$(1)_reset.vvp | tee $(LOGIC)/$(1)_reset.log | tail -2
	grep -q '^unknown_outputs = 0$$' $(LOGIC)/$(1)_reset.log
	iverilog $(GATE_FLAGS) -o $(LOGIC)/$(1)_check.vvp -s ctrl_check tests/logic/ctrl_check.sv $(2)
	vvp -n $(LOGIC)/$(1)_check.vvp > $(LOGIC)/$(1)_check.log
	grep -E '^(FAIL|cold_start_us|checks|failures)' $(LOGIC)/$(1)_check.log
	grep -q '^failures = 0$$' $(LOGIC)/$(1)_check.log
endef

logic-gates: rtl-check
	$(call gate_checks,gate,$(GATE_SOURCES))

logic-fault:
	rm -rf $(LOGIC)/fault
	mkdir -p $(LOGIC)/fault
	cp -r rtl $(LOGIC)/fault/
	cd $(LOGIC)/fault && patch -p1 < $(CURDIR)/tests/faults/watchdog_every_cycle.patch
	tests/logic/ctrl_check.sh $(LOGIC)/fault/rtl $(LOGIC)/fault fault

# The control logic closed around the loop model, and the reset test
logic-bench: bench-inputs
	signoff sim signoff/sokclk.toml logic --corner tt

# STOCK FLOW
# The control logic through OpenROAD-flow-scripts on sky130hd, into build/flow
FLOW_RUN := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_RUN)/results/sky130hd/ctrl/base

flow:
	flow/run.sh $(FLOW_RUN)

$(FLOW_RESULTS)/6_final.odb: $(RTL) flow/config.mk flow/ctrl.sdc
	flow/run.sh $(FLOW_RUN)

flow-bench: bench-inputs
	signoff sim signoff/sokclk.toml flow --corner tt

# The reset test and the self-check on the routed netlist of FLOW_RUN, as logic-gates runs them
FLOW_GATES := $(FLOW_RESULTS)/6_final.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

flow-gates: | $(FLOW_RESULTS)/6_final.odb
	$(call gate_checks,flow,$(FLOW_GATES))

# The figure doc/layout_ctrl.png of the last routed run in FLOW_RUN (make flow, or the flow bench's
# run folder), drawn by OpenROAD's viewer without a display
layout-ctrl-png: | $(FLOW_RESULTS)/6_final.odb
	QT_QPA_PLATFORM=offscreen FLOW_RESULTS=$(FLOW_RESULTS) PNG=doc/layout_ctrl.png \
		openroad -no_init -exit flow/layout_png.tcl

# CORNER TABLES FOR THE MODEL
# The model bench at each corner, its tables copied into tests/cases/model/CORNER/ for the model's
# and the logic's tests. Each signoff sim empties its run folder, so every corner is copied at once.
# signoff sim exits non-zero while the jitter row has no figure, so the bench's own last figure
# tells whether it ran through.
MODEL_RUNS := $(BUILD)/signoff/sokclk.sim.model/spec/model
MODEL_CORNERS ?= tt ss ff
model-tables: bench-inputs
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/sokclk.toml model --corner $$corner; \
		grep -q '^cold_lock_us = ' $(MODEL_RUNS)/$$corner/command.log \
			|| { echo "the model bench did not run through at $$corner"; exit 1; }; \
		mkdir -p tests/cases/model/$$corner; \
		for table in tuning pump loop; do \
			{ echo "# generated by make model-tables from the model bench at $$corner (schematic)"; \
			  cat $(MODEL_RUNS)/$$corner/tables/$$table.txt; } > tests/cases/model/$$corner/$$table.txt; \
		done; \
	done

# JITTER ESTIMATE AT EVERY CORNER
# CI runs the noise runs of the model bench at ss only, where the specification gives the jitter.
# This target runs the model bench with them at each corner of JITTER_CORNERS, outside CI, into
# build/jitter/CORNER, and prints the estimate by source.
JITTER_CORNERS ?= tt ss ff
jitter: bench-inputs
	@status=0; \
	for corner in $(JITTER_CORNERS); do \
		SOKBENCH_NOISE=1 signoff sim signoff/sokclk.toml model --corner $$corner --out $(BUILD)/jitter/$$corner \
			> $(BUILD)/jitter_$$corner.log 2>&1 & \
	done; \
	wait; \
	for corner in $(JITTER_CORNERS); do \
		figures=$(BUILD)/jitter/$$corner/spec/model/$$corner/jitter.txt; \
		echo "== jitter estimate at $$corner (model on schematic noise runs, qdiv and lanebuf extracted)"; \
		cat $$figures || { echo "no estimate at $$corner, see $(BUILD)/jitter_$$corner.log"; status=1; }; \
	done; \
	exit $$status

# CROSSINGS
# The shortest bench of each block at the four crossings of bench/crossings_corners.toml, outside CI,
# two runs at a time (about 120 CPU minutes). A bench already run at a crossing is kept, so a second
# make crossings only renews doc/crossings.md; crossings-clean drops the runs.
crossings: bench-inputs
	@status=0; bench/crossings || status=$$?; \
	$(PYTHON_EXE) bench/crossings_report.py > doc/crossings.md || status=1; \
	echo "doc/crossings.md written"; exit $$status

crossings-clean:
	rm -rf $(BUILD)/crossings

# FIGURES FOR THE DATASHEET
plots: bench-inputs
	bench/plots
	bench/phase_noise_plot

clean:
	rm -rf $(BUILD)
