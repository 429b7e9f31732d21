# ----------------------------------------------------------------------------
# model.test   pulse amplitudes, heights and comparison of the records
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value/$expected - 1.0) <= $tolerance}]
}

# ---- pole ratio ------------------------------------------------------------
test pole-ratio-critical {pole at ten times the pair's real part} -body {
    model::pole_ratio {omega_q 1e10 parameters {OMEGA0 1e9 Q 0.5}}
} -result 10.0

test pole-ratio-q {the real part is omega0/(2 Q)} -body {
    format %.4f [model::pole_ratio {omega_q 1e10 parameters {OMEGA0 1e9 Q 0.65}}]
} -result 13.0000

test pole-ratio-no-pair {a fit without a pair fails} -body {
    model::pole_ratio {omega_q 1e10 parameters {OMEGA0 0.0 Q 0.65}}
} -returnCodes error -match glob -result {no closed-loop pair*}

test pole-ratio-missing {a fit without its pole fails} -body {
    model::pole_ratio {parameters {OMEGA0 1e9 Q 0.65}}
} -returnCodes error -match glob -result *omega_q*

# ---- testbench parameters --------------------------------------------------
test unpassed-none {every parameter's define is used} -body {
    model::unpassed {.ZT (`ZT), .Q (`Q), real vcm = `VCM;} {ZT 1 Q 2 VCM 3}
} -result {}

test unpassed-missing {a parameter without its define is named} -body {
    model::unpassed {.ZT (`ZT), .OMEGA0 (`OMEGA0)} {ZT 1 OMEGA0 2 OMEGA_P 3 Q 4}
} -result {OMEGA_P Q}

test unpassed-prefix {a define that only begins with the name does not count} -body {
    model::unpassed {.OMEGA_P (`OMEGA_P)} {OMEGA 1}
} -result OMEGA

# ---- amplitudes ------------------------------------------------------------
# The minimal standard generator from seed 1 reaches 1043618065 at its
# 10,000th draw.
test amplitudes-first {the first draws from seed 1} -body {
    set a [model::amplitudes 2 1 1e-6 100e-6]
    list [near [lindex $a 0] [expr {1e-6*pow(100.0, 16807/2147483647.0)}] 1e-12] \
        [near [lindex $a 1] [expr {1e-6*pow(100.0, 282475249/2147483647.0)}] 1e-12]
} -result {1 1}

test amplitudes-ten-thousand {the 10,000th draw of the minimal standard} -body {
    set a [lindex [model::amplitudes 10000 1 1e-6 100e-6] end]
    near $a [expr {1e-6*pow(100.0, 1043618065/2147483647.0)}] 1e-12
} -result 1

test amplitudes-range {draws stay in the range, about half below the geometric mean} -body {
    set below 0
    set outside 0
    foreach a [model::amplitudes 1000 7 1e-6 100e-6] {
        incr outside [expr {$a < 1e-6 || $a > 100e-6}]
        incr below [expr {$a < 10e-6}]
    }
    list $outside [expr {$below > 400 && $below < 600}]
} -result {0 1}

test amplitudes-seed {the same seed repeats, another seed does not} -body {
    list [expr {[model::amplitudes 5 3 1e-6 1e-4] eq [model::amplitudes 5 3 1e-6 1e-4]}] \
        [expr {[model::amplitudes 5 3 1e-6 1e-4] eq [model::amplitudes 5 4 1e-6 1e-4]}]
} -result {1 0}

test amplitudes-zero-seed {seed 0 would draw zeros and is an error} -body {
    model::amplitudes 5 0 1e-6 1e-4
} -returnCodes error -match glob -result {seed must lie between *}

test amplitudes-order {a high below the low is an error} -body {
    model::amplitudes 5 1 1e-4 1e-6
} -returnCodes error -match glob -result {amplitudes need 0 < low < high*}

# ---- pulse source ----------------------------------------------------------
test source-one {one pulse: 1 ns edges, 20 ns between the middles of its edges} -body {
    model::pulse_source {1e-5}
} -result {pwl(0 0 1.5e-06 0 1.501e-06 1e-05 1.52e-06 1e-05 1.521e-06 0)}

test source-period {the second pulse starts one period later} -body {
    lrange [string trim [model::pulse_source {1e-5 2e-5}] "pwl()"] 10 13
} -result {2.5e-06 0 2.501e-06 2e-05}

test source-garbled {an amplitude that is not a number is an error} -body {
    model::pulse_source {1e-5 x}
} -returnCodes error -result {pulse amplitude is not a number: x}

test source-empty {no amplitude is an error} -body {
    model::pulse_source {}
} -returnCodes error -result {no pulse amplitudes}

test deck-stop {the run ends 50 ns after the last pulse starts and needs rdy high} -body {
    set deck [model::pulse_deck /root nokit {* header} cells.spice {1e-6 2e-6 3e-6}]
    list [regexp {\ntran 0.2n 3.55e-06 } $deck] [regexp {if rdy_end < vdd_end/2\n[^\n]*\n  quit 1} $deck]
} -result {1 1}

# ---- window average --------------------------------------------------------
proc ramp {} {
    set rows {}
    for {set t 0} {$t <= 10} {incr t} {
        lappend rows [list [expr {double($t)}] [expr {double($t)}]]
    }
    return $rows
}

test average-ramp {a ramp's mean between samples is its middle value} -body {
    model::window_average [ramp] 2.5 4.5
} -result 3.5

test average-uneven {unequal steps weigh by their length} -body {
    model::window_average {{0 0.0} {1 0.0} {1.5 2.0} {4 2.0}} 0 4
} -result 1.375

test average-outside {a window past the waveform is an error} -body {
    model::window_average [ramp] 8 12
} -returnCodes error -match glob -result {*lies outside the waveform}

test average-empty {a window of no length is an error} -body {
    model::window_average [ramp] 4 4
} -returnCodes error -match glob -result {empty window*}

test average-order {a time that does not rise is an error} -body {
    model::window_average {{0 1.0} {2 1.0} {1 1.0} {3 1.0}} 0 3
} -returnCodes error -match glob -result {time does not rise*}

# ---- pulse heights ---------------------------------------------------------
# vdiff at base with a drop of height from 2 to 20 ns after each start
proc train {base heights} {
    set starts [model::pulse_times [llength $heights]]
    set rows [list [list 0.0 $base]]
    foreach start $starts height $heights {
        foreach {dt v} [list 0 $base 2e-9 [expr {$base - $height}] \
                20e-9 [expr {$base - $height}] 22e-9 $base] {
            lappend rows [list [expr {$start + $dt}] $v]
        }
    }
    lappend rows [list [expr {[lindex $starts end] + 100e-9}] $base]
    return $rows
}

test heights-known {baseline and height of two unequal pulses} -body {
    set found [model::pulse_heights [train 1e-4 {0.025 0.0025}] [model::pulse_times 2]]
    list [near [lindex $found 0 0] 1e-4 1e-9] [near [lindex $found 0 1] 0.025 1e-9] \
        [near [lindex $found 1 1] 0.0025 1e-9]
} -result {1 1 1}

test heights-sign {a pulse that drives vdiff up has a negative height} -body {
    set found [model::pulse_heights [train 0.0 {-0.01}] [model::pulse_times 1]]
    expr {[lindex $found 0 1] < 0.0}
} -result 1

test heights-late {a window that the top misses reads the baseline} -body {
    set rows [train 0.0 {0.01}]
    set found [model::pulse_heights $rows [list [expr {[lindex [model::pulse_times 1] 0] - 40e-9}]]]
    lindex $found 0 1
} -result 0.0

# ---- model pulse table -----------------------------------------------------
test pulses-good {three pulses in order} -body {
    set rows [model::read_pulses [case model_pulses.dat] 3]
    list [llength $rows] [lindex $rows 2 3]
} -result {3 8.210202200e-02}

test pulses-count {a table short of the expected count is an error} -body {
    model::read_pulses [case model_pulses.dat] 4
} -returnCodes error -match glob -result {*holds 3 pulses, 4 expected}

test pulses-order {a pulse out of its place is an error} -body {
    set text [string map {"\n2 " "\n3 "} [::ngspice::read_text [case model_pulses.dat]]]
    model::read_pulses [makeFile $text pulses_edited.dat] 3
} -returnCodes error -match glob -result {*pulse 3 where 2 belongs}

test pulses-garbled {a height that is not a number is an error} -body {
    set text [string map {8.210202200e-02 nan} [::ngspice::read_text [case model_pulses.dat]]]
    model::read_pulses [makeFile $text pulses_edited.dat] 3
} -returnCodes error -match glob -result {*not a number: nan}

# ---- comparison ------------------------------------------------------------
test compare-known {model above and below the transistors, against a 2 % bound} -body {
    set out {}
    foreach point [model::compare {0.103 0.099} {0.1 0.1} 2.0] {
        lappend out [format %.6f [lindex $point 0]] [lindex $point 1]
    }
    set out
} -result {3.000000 1 -1.000000 0}

test compare-swapped {the difference is relative to the transistors' height} -body {
    lindex [model::compare {0.1} {0.103} 2.0] 0 1
} -result 1

test compare-dead {a transistor height that is not positive is an error} -body {
    model::compare {0.1 0.1} {0.1 0.0} 2.0
} -returnCodes error -match glob -result {*light must drive vdiff down}

test compare-count {unequal lists are an error} -body {
    model::compare {0.1 0.1} {0.1} 2.0
} -returnCodes error -result {2 model heights against 1 transistor heights}

test spread-known {largest less least, in either order} -body {
    list [model::spread {3.0 1.0 2.0}] [model::spread {1.0 3.0 2.0}]
} -result {2.0 2.0}

test spread-empty {no values is an error} -body {
    model::spread {}
} -returnCodes error -result {no values to spread}

# ---- compression -----------------------------------------------------------
# The limiter falls 1 dB where its drive is (10^0.3 - 1)^(1/6) of the swing.
test compression-limiter {the 1 dB point of the model's limiter} -body {
    set points {}
    for {set k 0} {$k <= 60} {incr k} {
        set a [expr {1e-5*pow(10.0, $k/20.0)}]
        lappend points [list $a [expr {-[fit::limited [expr {-2500.0*$a}] 0.45]}]]
    }
    set expected [expr {pow(pow(10.0, 0.3) - 1.0, 1.0/6.0)*0.45/2500.0}]
    near [model::compression_point $points 2500.0 [expr {pow(10.0, -0.05)}]] $expected 0.01
} -result 1

test compression-none {a curve that never falls 1 dB is an error} -body {
    model::compression_point {{1e-6 2.5e-3} {1e-5 2.5e-2}} 2500.0 [expr {pow(10.0, -0.05)}]
} -returnCodes error -match glob -result {*never falls*}

test compression-order {amplitudes that do not rise are an error} -body {
    model::compression_point {{1e-5 2.5e-2} {1e-6 2.5e-3}} 2500.0 0.9
} -returnCodes error -match glob -result {amplitudes do not rise*}

cleanupTests
