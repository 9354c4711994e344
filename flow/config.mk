# ==============================================================================
# config.mk  ORFS configuration of alecs_logic on sky130hd
# ==============================================================================
# DESIGN_CONFIG must be given as an absolute path, because the sources are
# found from its folder.
FLOW_DIR    := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = alecs_logic
export DESIGN_NICKNAME    = alecs_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/logic/alecs_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5.52 5.44 74.52 74.80
export PLACE_DENSITY = 0.50
