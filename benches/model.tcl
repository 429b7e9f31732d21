#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl   model fitted at this corner, checked against transistors
# ----------------------------------------------------------------------------
set root [pwd]
source [file join $root tcl model.tcl]

# ---- settings --------------------------------------------------------------
set gainSlack  0.02
set shapeSlack 0.05
set sources    [list [file join $root rtl ctrl.sv] \
                     [file join $root model rumapdfront.sv] \
                     [file join $root model bandwidth_tb.sv]]

# ---- fit and model ---------------------------------------------------------
set fitted       [model::fit $root]
set parameters   [dict get $fitted parameters]
set ac           [dict get $fitted ac]
set bwTransistor [dict get $fitted bandwidth]
set vcm          [dict get $parameters VCM]
set offset       [dict get $parameters OFFSET]
set midband      $model::midband

set modelDir  [file join [ngspice::need SIGNOFF_DIR] model]
set log       [model::simulate $modelDir bandwidth $parameters $sources]
set simulated [measure::results $log {held dark step response done}]

# held outputs sit at vcm, the dark output at the transistors' level
foreach level [lindex [dict get $simulated held] 0] {
    if {abs($level - $vcm) > 1e-6} {
        error "the held model's output is at $level V, not at vcm $vcm V"
    }
}
lassign [lindex [dict get $simulated dark] 0] darkP darkN
if {abs($darkP - $darkN - $offset) > 0.1e-3} {
    error "the model's dark vdiff is [format %.4g [expr {$darkP - $darkN}]] V,\
        the transistors' [format %.4g $offset] V"
}

set response [dict get $simulated response]
if {[lindex $response 0 0] != $midband} {
    error "the model's first frequency is [lindex $response 0 0] Hz, not the midband"
}
set modelMidband      [lrange [lindex $response 0] 1 2]
set transistorMidband [fit::value_at $ac $midband]
set gainRatio         [fit::compare $modelMidband $transistorMidband $gainSlack]
set bwModel           [fit::bandwidth [fit::magnitude $response] $midband]

# overshoot of a 10 uA step, as the step bench measures it
lassign [lindex [dict get $simulated step] 0] base final lowest
if {$base - $final <= 0.0} {
    error "the model's step moved vdiff the wrong way"
}
set overshoot [expr {max(0.0, ($final - $lowest)/($base - $final)*100.0)}]

# The model's response against its own equations. Its output changes once a
# step, so it lags them by half a step on the average.
set shape [fit::shape_error $response $parameters [expr {[dict get $parameters STEP]/2.0}]]
if {$shape > $shapeSlack} {
    error "the model's response is [format %.1f [expr {100.0*$shape}]] % off its own equations"
}

# ---- figures ---------------------------------------------------------------
set omega0   [dict get $parameters OMEGA0]
set q        [dict get $parameters Q]
set zt       [dict get $parameters ZT]
set rq       [dict get $parameters RQ]
set swing    [dict get $parameters VSWING]
set trimStep [dict get $parameters TRIM_STEP]
set vout     [dict get $parameters VOUT]
puts "bw_err_pct = [format %.4f [expr {100.0*abs($bwModel - $bwTransistor)/$bwTransistor}]]"
puts "rq_ratio = [format %.4f [model::pole_ratio $fitted]]"
puts "omega0 = [format %.6g $omega0]"
puts "q = [format %.5f $q]"
puts "far_pole_mhz = [format %.2f [expr {[dict get $parameters OMEGA_P]/(2.0*acos(-1.0))/1e6}]]"
puts "zt_dbohm = [format %.4f [expr {20.0*log10($zt)}]]"
puts "rq_ohm = [format %.4f $rq]"
puts "swing_v = [format %.5f $swing]"
puts "trim_step_mv = [format %.5f [expr {$trimStep*1e3}]]"
puts "vout_v = [format %.5f $vout]"
puts "bw_model_mhz = [format %.4f [expr {$bwModel/1e6}]]"
puts "bw_transistor_mhz = [format %.4f [expr {$bwTransistor/1e6}]]"
puts "gain_ratio = [format %.5f $gainRatio]"
puts "shape_err_pct = [format %.3f [expr {100.0*$shape}]]"
puts "overshoot_model_pct = [format %.3f $overshoot]"
