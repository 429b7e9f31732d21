#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fit_low.tcl   closed-loop pair of the low range fitted
# ----------------------------------------------------------------------------
set root [pwd]
source [file join $root tcl model.tcl]

# ---- fit -------------------------------------------------------------------
# The same fit as the model's, with lg high. No model is run: the model
# covers the main range only.
set fitted     [model::fit $root low]
set parameters [dict get $fitted parameters]
set omega0     [dict get $parameters OMEGA0]
set q          [dict get $parameters Q]

# ---- figures ---------------------------------------------------------------
puts "rq_ratio = [format %.4f [model::pole_ratio $fitted]]"
puts "omega0 = [format %.6g $omega0]"
puts "q = [format %.5f $q]"
puts "zt_dbohm = [format %.4f [expr {20.0*log10([dict get $parameters ZT])}]]"
puts "bw_mhz = [format %.4f [expr {[dict get $fitted bandwidth]/1e6}]]"
puts "trim_step_mv = [format %.5f [expr {[dict get $parameters TRIM_STEP]*1e3}]]"
