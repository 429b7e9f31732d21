# ----------------------------------------------------------------------------
# config.mk   stock ORFS settings for the control logic
# ----------------------------------------------------------------------------
FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT     := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = ctrl
export DESIGN_NICKNAME    = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/ctrl.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- timing corners --------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan -------------------------------------------------------------
# The stock power ring and TopMetal stripes need a core of about 100 um.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.3

# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- run -------------------------------------------------------------------
export NUM_CORES          = 2
export OR_SEED            = 7
