# ==============================================================================
# Makefile  build of the converter logic for d_cosim
# ==============================================================================
BUILD   := build
NGSPICE := $(shell command -v ngspice)
IVLNG   := $(abspath $(dir $(NGSPICE))../lib/ngspice/ivlng.so)

.PHONY: logic

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------
# d_cosim loads ivlng.so and ivlng.vpi from the ngspice installation, which
# carries its own libvvp. Only the .vvp image is built here, from the one
# module, so that a testbench beside it in logic/ never becomes a second root.
logic: $(BUILD)/logic/alecs_logic.vvp
	@test -f $(IVLNG) || { echo "ngspice has no $(IVLNG); d_cosim cannot run Icarus"; exit 1; }

$(BUILD)/logic/alecs_logic.vvp: logic/alecs_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s alecs_logic -o $@ $<
