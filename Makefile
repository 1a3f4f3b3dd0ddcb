# sokclk: build the measurement tools, run the closed loop at the typical corner, test and sign off.

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all tools loop model test unit signoff plots clean

all: loop

tools:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > $(BUILD).cmake.log
	cmake --build $(BUILD) -j 4

# MAIN JOB
# The settling run and the ten reference cycles on transistors, at one corner.
loop: tools
	CORNER=$(CORNER) bench/mainjob settle cycles

# The loop model alone, with its block runs.
model: tools
	CORNER=$(CORNER) bench/mainjob model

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

# FIGURES FOR THE DATASHEET
plots: tools
	bench/plots

clean:
	rm -rf $(BUILD)
