# ==============================================================================
# Makefile  build and test targets of the converter
# ==============================================================================
BUILD := build

.PHONY: all logic test clean

all: logic

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------
logic: $(BUILD)/logic/alecs_logic.vvp

$(BUILD)/logic/alecs_logic.vvp: $(wildcard logic/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

clean:
	rm -rf $(BUILD)
