# ----------------------------------------------------------------------------
# pdn.tcl   Metal1 rail grid of the control logic block
# ----------------------------------------------------------------------------

# ---- supplies --------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- rails -----------------------------------------------------------------
# The rails run out to the die edge and are the block's supply pins, so the
# macro joins them from the side without a ring or TopMetal.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_boundary
