# ----------------------------------------------------------------------------
# pins.tcl   pin sides of the control logic block
# ----------------------------------------------------------------------------

# ---- sides -----------------------------------------------------------------
# The block sits in the macro's south-west corner. Its inputs face the
# macro's south edge, and its enables face the blocks to the north.
set_io_pin_constraint -direction input  -region bottom:*
set_io_pin_constraint -direction output -region top:*
