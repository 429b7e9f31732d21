# ----------------------------------------------------------------------------
# measure.test   result parsing and trim-code choice
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]

proc case {name} {
    set f [open [file join $::here cases $name]]
    set text [read $f]
    close $f
    return $text
}

# ---- results ---------------------------------------------------------------
test results-known {every result line is read, in order} -body {
    set log "Circuit: trim\nresult offset -1 -2.5e-03\nv(outp) = 0.5\nresult offset 1 1.5e-03\nresult rdy 1.2"
    set found [measure::results $log {offset rdy}]
    list [dict get $found offset] [dict get $found rdy]
} -result {{{-1 -2.5e-03} {1 1.5e-03}} 1.2}

test results-missing {a required name that never appears voids the run} -body {
    measure::results "result rdy 1.2" {offset rdy}
} -returnCodes error -result {result offset missing}

test results-garbled {a value that is not a number voids the run} -body {
    measure::results "result offset 3 vdiff" {offset}
} -returnCodes error -result {result offset is not a number: vdiff}

test results-nan {nan from a failed solve voids the run} -body {
    measure::results "result offset 3 nan" {offset}
} -returnCodes error -match glob -result {*not a number*}

test results-short {a result line without a value voids the run} -body {
    measure::results "result offset" {offset}
} -returnCodes error -match glob -result {garbled result line*}

test results-empty {an empty log voids the run} -body {
    measure::results "" {rdy}
} -returnCodes error -result {result rdy missing}

# ---- best_code -------------------------------------------------------------
test best-known {the smallest magnitude wins, whatever its sign} -body {
    measure::best_code {-2 0.0021 -1 0.0011 0 0.0002 1 -0.0004 2 -0.0013}
} -result 0

test best-sign {a negative offset is judged by its magnitude} -body {
    measure::best_code {3 -0.0001 4 0.0009}
} -result 3

test best-order-a {unequal values, one order} -body {
    measure::best_code {5 0.0030 6 -0.0002}
} -result 6

test best-order-b {unequal values, the other order} -body {
    measure::best_code {6 -0.0002 5 0.0030}
} -result 6

test best-tie {an exact tie goes to the smaller code magnitude} -body {
    list [measure::best_code {-3 0.0005 -2 -0.0005}] [measure::best_code {-2 -0.0005 -3 0.0005}]
} -result {-2 -2}

test best-empty {no offsets is an error} -body {
    measure::best_code {}
} -returnCodes error -result {no offsets to choose from}

test best-garbled {a code that is not an integer is an error} -body {
    measure::best_code {x 0.1}
} -returnCodes error -match glob -result {bad offset entry*}

# ---- corner ----------------------------------------------------------------
test corner-tt {the tt corner of a limits file} -body {
    measure::corner [case limits_corners.toml] tt
} -result {mos tt dio tt temp 27 param {vdd 1.2 vcm 0.6} res typ cap typ hbt typ}

test corner-slow {a corner with its own passive sections and a comment} -body {
    set c [measure::corner [case limits_corners.toml] ss_hot]
    list [dict get $c mos] [dict get $c res] [dict get $c temp] [dict get $c param]
} -result {ss wcs 85 {vdd 1.08 vcm 0.54}}

test corner-missing {an unknown corner is an error} -body {
    measure::corner [case limits_corners.toml] nokit_corner
} -returnCodes error -result {no corner named nokit_corner}

test corner-garbled {a parameter that does not parse is an error} -body {
    measure::corner "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nparams = {vcm = half}\n" tt
} -returnCodes error -match glob -result {*cannot read parameter*}

test corner-incomplete {a corner without a temperature is an error} -body {
    measure::corner "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n" tt
} -returnCodes error -result {corner tt has no temp}

# ---- tt_header -------------------------------------------------------------
test header-tt {a slow mismatch header becomes tt with the same seed} -body {
    set tt [measure::corner [case limits_corners.toml] tt]
    set lines [split [measure::tt_header [case header_ss_hot.spice] $tt] \n]
    list [lindex [lindex $lines 1] 2] [lindex [lindex $lines 3] 2] [lindex [lindex $lines 6] 2] \
        [lindex $lines 8] [lindex $lines 9] [lindex $lines 10] [lindex $lines 11]
} -result {mos_tt_mismatch res_typ_mismatch dio_tt {.option seed=4 method=gear reltol=1e-4} {.temp 27} {.param vdd=1.2} {.param vcm=0.6}}

test header-notemp {a header without .temp is an error} -body {
    set tt [measure::corner [case limits_corners.toml] tt]
    measure::tt_header [string map {".temp 85" ""} [case header_ss_hot.spice]] $tt
} -returnCodes error -result {header has no temp line}

test header-unknown {an unknown model section is an error} -body {
    set tt [measure::corner [case limits_corners.toml] tt]
    measure::tt_header ".lib x.lib nokit\n.temp 1\n.param vdd=1" $tt
} -returnCodes error -result {unknown model section: nokit}

# ---- check_alive -----------------------------------------------------------
test alive-ok {rdy high and summing nodes within 10 % of the diode} -body {
    measure::check_alive 1.19 1.2 {main 0.392 replica 0.371} 0.380 0.1
} -result 1

test alive-rdy {rdy low fails} -body {
    measure::check_alive 0.01 1.2 {main 0.380 replica 0.380} 0.380 0.1
} -returnCodes error -match glob -result {rdy is low*}

test alive-held-main {a main amplifier held at vcm fails} -body {
    measure::check_alive 1.08 1.08 {main 0.540 replica 0.440} 0.440 0.1
} -returnCodes error -match glob -result {main is at 0.54,*}

test alive-dead-replica {a dead replica fails, in the other position} -body {
    measure::check_alive 1.2 1.2 {main 0.380 replica 0.002} 0.380 0.1
} -returnCodes error -match glob -result {replica is at 0.002,*}

test alive-double {twice the nominal level fails} -body {
    measure::check_alive 1.2 1.2 {main 0.760 replica 0.380} 0.380 0.1
} -returnCodes error -match glob -result {main is at 0.76,*}

# ---- check_range -----------------------------------------------------------
test range-known {each range reads its own rail} -body {
    list [measure::check_range 1.19 1.2 1] [measure::check_range 0.004 1.08 0]
} -result {1 1}

test range-main-in-low {range_low low in a low-range run fails} -body {
    measure::check_range 0.002 1.2 1
} -returnCodes error -result {range_low is at 0.002 V at vdd 1.200 V in the low range}

test range-low-in-main {range_low high in a main-range run fails} -body {
    measure::check_range 1.318 1.32 0
} -returnCodes error -result {range_low is at 1.318 V at vdd 1.320 V in the main range}

test range-halfway {a level halfway between the rails fails in either range} -body {
    list [catch {measure::check_range 0.6 1.2 1}] [catch {measure::check_range 0.6 1.2 0}]
} -result {1 1}

test range-garbled {a missing or garbled input fails} -body {
    set messages {}
    foreach arguments {{{} 1.2 1} {1.2 nan 1} {nan 1.2 0} {1.2 1.2 maybe}} {
        catch {measure::check_range {*}$arguments} message
        lappend messages [string match {bad range check*} $message]
    }
    set messages
} -result {1 1 1 1}

cleanupTests
