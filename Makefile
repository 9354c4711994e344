# ==============================================================================
# Makefile  logic build, converter run and tests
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

# ------------------------------------------------------------------------------
# Drawn front end
# ------------------------------------------------------------------------------
# Each script in layout/ draws one block with the kit's device generators and
# writes build/layout/CELL.gds. Magic runs in the build folder, so that what
# it leaves beside the GDS stays out of the tree.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := capshare opamp1

.PHONY: layout

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(dir $@)$*.log; echo "no $@ written"; exit 1; }

# ------------------------------------------------------------------------------
# Converter run and tests
# ------------------------------------------------------------------------------
# signoff run ends with SIGNOFF OPEN and exit 0 while every miss is on the
# pending list, so the test target fails only on a miss that is not listed.
PYTHON  := python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sine test unit signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sine: setup logic
	signoff sim signoff/alecs.toml adc_sine --corner tt

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff
