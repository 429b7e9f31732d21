#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# records.tcl   long pulse records of the model, checked on transistors
# ----------------------------------------------------------------------------
set root [pwd]
source [file join $root tcl model.tcl]

# ---- settings --------------------------------------------------------------
set trainCount     10000
set trainSeed      1
set trainLow       1.0e-6
set trainHigh      100.0e-6
set trainCompared  3
set rangeLow       1.0e-7
set rangeHigh      5.0e-3
set rangePerDecade {1 2 3 5 7}
set rangeCompared  {1.0e-7 1.0e-5 1.0e-4 1.0e-3 5.0e-3}
set boundPct       2.0
set linearDb       1.0

set usage "usage: tclsh benches/records.tcl pulse_train|dynamic_range"
if {[llength $argv] != 1 || [lindex $argv 0] ni {pulse_train dynamic_range}} {
    puts stderr $usage
    exit 1
}
set record [lindex $argv 0]

# ---- amplitudes ------------------------------------------------------------
if {$record eq "pulse_train"} {
    set amplitudes [model::amplitudes $trainCount $trainSeed $trainLow $trainHigh]
    set compared   [lrange $amplitudes 0 [expr {$trainCompared - 1}]]
} else {
    set amplitudes {}
    set lowest  [expr {int(floor(log10($rangeLow) + 1e-9))}]
    set highest [expr {int(floor(log10($rangeHigh) + 1e-9))}]
    for {set decade $lowest} {$decade <= $highest} {incr decade} {
        foreach mantissa $rangePerDecade {
            set amplitude [expr {$mantissa*pow(10.0, $decade)}]
            if {$amplitude >= $rangeLow*(1.0 - 1e-9) && $amplitude <= $rangeHigh*(1.0 + 1e-9)} {
                lappend amplitudes $amplitude
            }
        }
    }
    set compared $rangeCompared
}

# Each compared amplitude is the model's too, at the same pulse
set comparedIndex {}
foreach amplitude $compared {
    set index -1
    for {set k 0} {$k < [llength $amplitudes]} {incr k} {
        if {abs([lindex $amplitudes $k] - $amplitude) <= 1e-9*$amplitude} {
            set index $k
            break
        }
    }
    if {$index < 0} {
        error "compared amplitude [format %g $amplitude] A is not among the model's"
    }
    lappend comparedIndex $index
}

# ---- fit and model ---------------------------------------------------------
set dir        [ngspice::need SIGNOFF_DIR]
set corner     [ngspice::need SIGNOFF_CORNER]
set fitted     [model::fit $root]
set parameters [dict get $fitted parameters]
set zt         [dict get $parameters ZT]

set modelDir [file join $dir model]
file mkdir $modelDir
set lines {}
foreach amplitude $amplitudes {
    lappend lines [format %.9e $amplitude]
}
ngspice::write [file join $modelDir amplitudes.txt] [join $lines \n]
set sources [list [file join $root rtl ctrl.sv] \
                  [file join $root model rumapdfront.sv] \
                  [file join $root model ${record}_tb.sv]]
set instance [file join $root model pulse_bench.svh]
set missing  [model::unpassed [ngspice::read_text $instance] $parameters]
if {[llength $missing] > 0} {
    error "$instance passes no [join $missing {, }] to the model"
}
set log [model::simulate $modelDir $record $parameters $sources {+amplitudes=amplitudes.txt}]
set pulses [model::read_pulses [file join $modelDir pulses.dat] [llength $amplitudes]]
foreach row $pulses amplitude $amplitudes {
    if {abs([lindex $row 1] - $amplitude) > 1e-6*$amplitude} {
        error "model pulse [lindex $row 0] has [lindex $row 1] A, not $amplitude A"
    }
}

# ---- transistors -----------------------------------------------------------
# The compared pulses alone, in the model's order but one period apart
set header   [ngspice::read_text [ngspice::need SIGNOFF_HEADER]]
set netlist  [ngspice::need SIGNOFF_NETLIST]
set spiceDir [file join $dir pulses]
set deck     [model::pulse_deck $root $corner $header $netlist $compared]
measure::results [ngspice::run $spiceDir $deck] {rdy}
set waveform [fit::read_table [file join $spiceDir pulses.dat] 2]
set measured [model::pulse_heights $waveform [model::pulse_times [llength $compared]]]

set modelHeights {}
set transistorHeights {}
foreach index $comparedIndex entry $measured {
    lappend modelHeights      [lindex $pulses $index 3]
    lappend transistorHeights [lindex $entry 1]
}
set comparison [model::compare $modelHeights $transistorHeights $boundPct]
set compareFailures 0
foreach point $comparison {
    incr compareFailures [lindex $point 1]
}

# index, amplitude, model and transistor heights, then their baselines
set table {}
foreach index $comparedIndex amplitude $compared m $modelHeights t $transistorHeights \
        entry $measured {
    lappend table [format "%d %.9e %.9e %.9e %.9e %.9e" [expr {$index + 1}] $amplitude \
        $m $t [lindex $pulses $index 2] [lindex $entry 0]]
}
ngspice::write [file join $dir compare.dat] [join $table \n]

# ---- model figures ---------------------------------------------------------
puts "zt_dbohm = [format %.4f [expr {20.0*log10($zt)}]]"
puts "swing_v = [format %.5f [dict get $parameters VSWING]]"
if {$record eq "pulse_train"} {
    set found [measure::results $log {bounds train failures}]
    lassign [lindex [dict get $found bounds] 0] baselineBound ratioBound
    lassign [lindex [dict get $found train] 0] count baseLeast baseGreatest ratioLeast ratioGreatest
    lassign [lindex [dict get $found failures] 0] modelFailures baselineFailures ratioFailures
    if {$count != $trainCount} {
        error "the testbench ran $count pulses, $trainCount expected"
    }
    puts "pulses = $count"
    puts "baseline_spread_mv = [format %.6f [expr {1e3*($baseGreatest - $baseLeast)}]]"
    puts "ratio_spread_pct = [format %.4f [expr {100.0*($ratioGreatest - $ratioLeast)}]]"
    puts "ratio_least_pct = [format %.4f [expr {100.0*($ratioLeast - 1.0)}]]"
    puts "ratio_greatest_pct = [format %.4f [expr {100.0*($ratioGreatest - 1.0)}]]"
    puts "baseline_failures = $baselineFailures"
    puts "ratio_failures = $ratioFailures"
    puts "model_failures = $modelFailures"
} else {
    set found [measure::results $log {sweep failures}]
    lassign [lindex [dict get $found sweep] 0] count largest
    set modelFailures [lindex [dict get $found failures] 0 0]
    if {$count != [llength $amplitudes]} {
        error "the testbench ran $count pulses, [llength $amplitudes] expected"
    }
    set points {}
    foreach row $pulses {
        lappend points [list [lindex $row 1] [lindex $row 3]]
    }
    puts "points = $count"
    puts "largest_height_mv = [format %.3f [expr {1e3*$largest}]]"
    set knee [model::compression_point $points $zt [expr {pow(10.0, -$linearDb/20.0)}]]
    puts "compression_1db_ua = [format %.3f [expr {1e6*$knee}]]"
    puts "model_failures = $modelFailures"
}
puts "compare_failures = $compareFailures"
puts "failures = [expr {$modelFailures + $compareFailures}]"

# ---- tables ----------------------------------------------------------------
puts ""
if {$record eq "pulse_train"} {
    puts "Bounds of the model's train: every baseline within\
        [format %g [expr {1e3*$baselineBound}]] mV of the first pulse's, and every\
        height/amplitude within [format %g [expr {100.0*$ratioBound}]] % of the\
        fitted Zt of [format %.1f $zt] ohm."
} else {
    puts "Model pulse heights, code 0, fitted Zt [format %.1f $zt] ohm,\
        swing limit [format %.4f [dict get $parameters VSWING]] V."
    puts ""
    puts [format "%-6s %14s %14s %12s" pulse amplitude_ua height_mv of_zt_pct]
    foreach row $pulses {
        lassign $row index amplitude baseline height
        puts [format "%-6d %14.4f %14.5f %12.3f" $index [expr {1e6*$amplitude}] \
            [expr {1e3*$height}] [expr {100.0*$height/($zt*$amplitude)}]]
    }
}
puts ""
puts "Model against the transistors at the same amplitudes, bound\
    [format %g $boundPct] % of the transistors' height."
puts ""
puts "A point is linear where the model's height per amplitude lies within\
    [format %g $linearDb] dB of Zt, and limited beyond."
puts ""
puts [format "%-6s %14s %12s %14s %14s %8s %8s" pulse amplitude_ua model_mv transistor_mv \
    difference_pct region status]
set linear [expr {pow(10.0, -$linearDb/20.0)}]
foreach index $comparedIndex amplitude $compared m $modelHeights t $transistorHeights point $comparison {
    puts [format "%-6d %14.4f %12.5f %14.5f %14.3f %8s %8s" [expr {$index + 1}] \
        [expr {1e6*$amplitude}] [expr {1e3*$m}] [expr {1e3*$t}] [lindex $point 0] \
        [expr {$m >= $linear*$zt*$amplitude ? "linear" : "limited"}] \
        [expr {[lindex $point 1] ? "missed" : "met"}]]
}
