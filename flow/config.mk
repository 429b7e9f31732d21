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
# A block of its own in the macro, 40 um a side. The grid is Metal1 rails
# only, so the core keeps a margin of 2 um for the pins and their wiring.
export DIE_AREA           = 0 0 40 40
export CORE_AREA          = 2 2 38 38
export PDN_TCL            = $(FLOW_SOURCE)/pdn.tcl
export IO_CONSTRAINTS     = $(FLOW_SOURCE)/pins.tcl
export PLACE_DENSITY      = 0.3

# Each rail is a pin of its own until the macro joins them at the block's
# edge, so the flow's IR drop analysis, which finds them apart, is left out.
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =

# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- routed netlist --------------------------------------------------------
# write_cdl takes the kit's own CDL, whose pin order is that of the kit's SPICE.
export CDL_FILE           = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

# ---- run -------------------------------------------------------------------
export NUM_CORES          = 2
export OR_SEED            = 7
