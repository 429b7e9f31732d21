# ----------------------------------------------------------------------------
# fit.test   pair fit, bandwidth and comparison of the model bench
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl fit.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value/$expected - 1.0) <= $tolerance}]
}

# ---- known responses -------------------------------------------------------
# The closed-loop pair behind the R_Q pole, 100 points a decade as the ac
# sweep takes them
proc channel {zt f0 q omegaQ {sign -1.0}} {
    set pi [expr {acos(-1.0)}]
    set omega0 [expr {2.0*$pi*$f0}]
    set rows {}
    for {set k 0} {$k <= 450} {incr k} {
        set f [expr {1e5*pow(10.0, $k/100.0)}]
        set w [expr {2.0*$pi*$f}]

        # d = (omega0^2 - w^2 + j w omega0/q)(1 + j w/omega_q)
        set ar [expr {$omega0*$omega0 - $w*$w}]
        set ai [expr {$w*$omega0/$q}]
        set br 1.0
        set bi [expr {$w/$omegaQ}]
        set dr [expr {$ar*$br - $ai*$bi}]
        set di [expr {$ar*$bi + $ai*$br}]
        set n  [expr {$sign*$zt*$omega0*$omega0}]
        set d2 [expr {$dr*$dr + $di*$di}]
        lappend rows [list $f [expr {$n*$dr/$d2}] [expr {-$n*$di/$d2}]]
    }
    return $rows
}

# A first-order low pass of corner fc on a grid of 100 points a decade
proc low_pass {gain fc} {
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {1e6*pow(10.0, $k/100.0)}]
        set x [expr {$f/$fc}]
        lappend rows [list $f [expr {$gain/(1.0 + $x*$x)}] [expr {-$gain*$x/(1.0 + $x*$x)}]]
    }
    return $rows
}

# ---- pair ------------------------------------------------------------------
test pair-known {omega0, Q and Zt of a known pair behind the R_Q pole, within 1 %} -body {
    set omegaQ 5.0e10
    set rows [fit::divide_pole [channel 2525.0 140e6 0.68 $omegaQ] $omegaQ]
    set p [fit::pair $rows 1e6 300e6]
    list [near [dict get $p zt] 2525.0 0.01] \
        [near [dict get $p omega0] [expr {2.0*acos(-1.0)*140e6}] 0.01] \
        [near [dict get $p q] 0.68 0.01]
} -result {1 1 1}

test pair-other {a second pair, lower Q and higher omega0} -body {
    set omegaQ 2.0e10
    set rows [fit::divide_pole [channel 1000.0 300e6 0.5 $omegaQ] $omegaQ]
    set p [fit::pair $rows 1e6 600e6]
    list [near [dict get $p zt] 1000.0 0.01] \
        [near [dict get $p omega0] [expr {2.0*acos(-1.0)*300e6}] 0.01] \
        [near [dict get $p q] 0.5 0.01]
} -result {1 1 1}

test pair-pole-left-in {an R_Q pole left in the data is found as the far pole} -body {
    set p [fit::pair [channel 2525.0 140e6 0.68 2.0e9] 1e6 300e6]
    list [near [dict get $p q] 0.68 0.01] [near [dict get $p omega_p] 2.0e9 0.01]
} -result {1 1}

test pair-far-pole {a pair with a far pole of the loop, all within 1 %} -body {
    set omegaP [expr {2.0*acos(-1.0)*800e6}]
    set p [fit::pair [channel 2525.0 160e6 0.65 $omegaP] 1e6 150e6]
    list [near [dict get $p zt] 2525.0 0.01] \
        [near [dict get $p omega0] [expr {2.0*acos(-1.0)*160e6}] 0.01] \
        [near [dict get $p q] 0.65 0.01] \
        [near [dict get $p omega_p] $omegaP 0.01]
} -result {1 1 1 1}

test pair-no-far-pole {a pure pair has no far pole} -body {
    set omegaQ 5.0e10
    set rows [fit::divide_pole [channel 2525.0 140e6 0.68 $omegaQ] $omegaQ]
    dict get [fit::pair $rows 1e6 300e6] omega_p
} -result 0.0

test pair-sign {a response of the opposite sign gives a negative Zt} -body {
    set omegaQ 5.0e10
    set rows [fit::divide_pole [channel 2525.0 140e6 0.68 $omegaQ 1.0] $omegaQ]
    near [dict get [fit::pair $rows 1e6 300e6] zt] -2525.0 0.01
} -result 1

test pair-band {too few points in the band is an error} -body {
    fit::pair [channel 2525.0 140e6 0.68 5.0e10] 1.01e6 1.04e6
} -returnCodes error -match glob -result {* points between *}

test pair-flat {a flat response is no damped pair} -body {
    set rows {}
    foreach f {1e6 1e7 1e8 2e8} {
        lappend rows [list $f -1000.0 0.0]
    }
    fit::pair $rows 1e6 1e9
} -returnCodes error -match glob -result {*not a damped*}

# ---- bandwidth -------------------------------------------------------------
test bandwidth-low-pass {the -3 dB corner of a first-order low pass} -body {
    near [fit::bandwidth [fit::magnitude [low_pass 1000.0 120e6]] 1e6] 120e6 0.001
} -result 1

test bandwidth-pair {a pair of Q 1/sqrt(2) has its -3 dB point at f0} -body {
    set rows [channel 2000.0 150e6 [expr {1.0/sqrt(2.0)}] 1e15]
    near [fit::bandwidth [fit::magnitude $rows] 1e6] 150e6 0.002
} -result 1

test bandwidth-factor {the reference is the gain at the reference frequency} -body {
    set points {{1e6 1000.0} {1e7 1000.0} {2e7 700.0} {3e7 500.0}}
    near [fit::bandwidth $points 1e6] [expr {1e7 + (1000.0/sqrt(2.0) - 1000.0)/(700.0 - 1000.0)*1e7}] 1e-9
} -result 1

test bandwidth-last {the last fall counts, after a dip and a recovery} -body {
    set points {{1e6 1.0} {2e6 0.6} {3e6 0.9} {4e6 0.8} {5e6 0.5}}
    format %.4f [expr {[fit::bandwidth $points 1e6]/1e6}]
} -result 4.3096

test bandwidth-none {a response that never falls far enough is an error} -body {
    fit::bandwidth {{1e6 1.0} {1e7 0.9} {1e8 0.8}} 1e6
} -returnCodes error -match glob -result {*never falls*}

test bandwidth-outside {a reference outside the sweep is an error} -body {
    fit::bandwidth {{1e7 1.0} {1e8 0.5}} 1e6
} -returnCodes error -match glob -result {*outside the sweep}

test value-between {a value between two points is interpolated in each column} -body {
    fit::value_at {{1e6 -2.0 4.0} {2e6 -4.0 8.0}} 1.5e6
} -result {-3.0 6.0}

test value-order {frequencies that do not rise are an error} -body {
    fit::value_at {{2e6 1.0} {1e6 2.0}} 1.5e6
} -returnCodes error -match glob -result {frequencies do not rise*}

# ---- compare ---------------------------------------------------------------
test compare-equal {equal gains pass} -body {
    fit::compare {-2525.0 27.0} {-2525.0 27.0} 0.1
} -result 1.0

test compare-double {a model gain twice the transistors' is an error} -body {
    fit::compare {-5050.0 54.0} {-2525.0 27.0} 0.1
} -returnCodes error -match glob -result {*2 times the transistors'}

test compare-half {a model gain half the transistors' is an error} -body {
    fit::compare {-2525.0 27.0} {-5050.0 54.0} 0.1
} -returnCodes error -match glob -result {*0.5 times the transistors'}

test compare-sign-model {a model of the swapped sign is an error} -body {
    fit::compare {2525.0 -27.0} {-2525.0 27.0} 0.1
} -returnCodes error -match glob -result {*opposite sign*}

test compare-sign-transistor {swapped the other way round, also an error} -body {
    fit::compare {-2525.0 27.0} {2525.0 -27.0} 0.1
} -returnCodes error -match glob -result {*opposite sign*}

test compare-slack {a gain just inside the slack passes} -body {
    format %.3f [fit::compare {-2700.0 0.0} {-2500.0 0.0} 0.1]
} -result 1.080

# ---- R_Q and swing ---------------------------------------------------------
test quench-known {R_Q is the slope between the two solves} -body {
    format %.3f [fit::quench {{2e-05 3.98916698e-04} {6e-05 1.19827438e-03}}]
} -result 19.984

test quench-order {the solves in either order give the same R_Q} -body {
    format %.3f [fit::quench {{6e-05 1.19827438e-03} {2e-05 3.98916698e-04}}]
} -result 19.984

test quench-one {one solve is an error} -body {
    fit::quench {{2e-05 3.98916698e-04}}
} -returnCodes error -match glob -result {1 DC solves*}

test quench-same {two solves at one current are an error} -body {
    fit::quench {{2e-05 3.9e-04} {2e-05 4.0e-04}}
} -returnCodes error -match glob -result {*same current}

test swing-known {the swing of a sweep made by the limiter itself} -body {
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set i [expr {$k*10e-6}]
        lappend rows [list $i [expr {0.01 + [fit::limited [expr {-2500.0*$i}] 0.45]}]]
    }
    near [fit::swing $rows 2500.0] 0.45 0.001
} -result 1

test swing-start {a sweep that does not start at zero current is an error} -body {
    fit::swing {{1e-5 0.0} {2e-5 -0.1} {3e-5 -0.2}} 2500.0
} -returnCodes error -match glob -result {*not at zero}

test swing-still {an output that never moves is an error} -body {
    fit::swing {{0 0.1} {1e-3 0.1} {2e-3 0.1}} 2500.0
} -returnCodes error -match glob -result {*never moves*}

# ---- tables ----------------------------------------------------------------
test table-good {a table of three columns} -body {
    set rows [fit::read_table [case fit_ac.dat] 3]
    list [llength $rows] [lindex $rows 1 1]
} -result {3 -2.52457000e+03}

test table-missing-column {a line short of a column is an error} -body {
    fit::read_table [case fit_missing_column.dat] 3
} -returnCodes error -match glob -result {*line 2: 2 columns, 3 expected}

test table-garbled {a word that is not a number is an error} -body {
    fit::read_table [case fit_garbled.dat] 3
} -returnCodes error -match glob -result {*line 2: not a number: -2.5245e+03x}

test table-nan {nan is not a number} -body {
    fit::read_table [case fit_nan.dat] 3
} -returnCodes error -match glob -result {*line 2: not a number: nan}

test table-empty {an empty file is an error} -body {
    fit::read_table [case fit_empty.dat] 3
} -returnCodes error -match glob -result {*holds no data}

test table-absent {a file that is not there is an error} -body {
    fit::read_table [case fit_absent.dat] 3
} -returnCodes error -match glob -result {*no such file*}

# ---- command file ----------------------------------------------------------
test defines-exponent {exponents carry no plus sign} -body {
    fit::defines {ZT 2525.3 OMEGA0 8.8177e+08 STEP 1e-11}
} -result "+define+ZT=2525.3\n+define+OMEGA0=881770000\n+define+STEP=1e-11"

test defines-large {a large value keeps its exponent without a plus sign} -body {
    fit::defines {OMEGA0 1.066630942e+09}
} -result "+define+OMEGA0=1.06663094e09"

test defines-garbled {a parameter that is not a number is an error} -body {
    fit::defines {ZT x}
} -returnCodes error -result {parameter ZT is not a number: x}

# ---- model against its equations -------------------------------------------
set parameters [dict create ZT 2525.0 OMEGA0 1.0e9 Q 0.65 OMEGA_P 5.0e9 RQ 20.0 CPD 1.0e-12]

proc sampled {parameters delay} {
    set rows {}
    foreach f {1e6 1e7 1e8 3e8 1e9} {
        lappend rows [concat $f [fit::transfer $parameters $f $delay]]
    }
    return $rows
}

test shape-own {a response that follows the equations has no shape error} -body {
    expr {[fit::shape_error [sampled $parameters 1e-11] $parameters 1e-11] < 1e-9}
} -result 1

test shape-midband {the transfer function is -ZT at low frequency} -body {
    lassign [fit::transfer $parameters 1e3 0.0] re im
    list [near $re -2525.0 1e-6] [expr {abs($im/$re) < 1e-4}]
} -result {1 1}

test shape-rq-missing {a response without the R_Q pole is more than 5 % off} -body {
    set without [dict replace $parameters RQ 0.0]
    expr {[fit::shape_error [sampled $without 0.0] $parameters 0.0] > 0.05}
} -result 1

test shape-empty {no simulated response is an error} -body {
    fit::shape_error {} $parameters 0.0
} -returnCodes error -result {no simulated response to compare}

cleanupTests
