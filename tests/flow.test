# ----------------------------------------------------------------------------
# flow.test   DRC count, routed netlist and layout of the flow bench
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

# The bench's procedures live in a child, away from the other test files.
# Its puts is this interpreter's, so that tcltest sees what it prints.
interp create flow_bench
flow_bench eval [list source [file join $here .. benches flow.tcl]]
flow_bench hide puts
interp alias flow_bench puts {} puts

proc drc {name waived} {
    flow_bench eval [list drc_violations [file join $::cases $name] $waived]
}

# ---- counts ----------------------------------------------------------------
test drc-density {a density marker alone, left out by name, counts nothing} -body {
    drc drc_density.lyrdb {M1.j/k}
} -output "# DRC: 0 violations of 2 rules, 1 density markers left out\n" -result 0

test drc-density-counted {a density rule not left out counts} -body {
    drc drc_density.lyrdb {}
} -match glob -output "*M1.j/k: 1*" -result 1

test drc-spacing {spacing markers count with their multiplicity} -body {
    drc drc_spacing.lyrdb {M1.j/k}
} -match glob -output "*M1.b: 3*" -result 3

# ---- names left out --------------------------------------------------------
test drc-waive-rule {a rule other than density can't be left out} -body {
    drc drc_spacing.lyrdb {M1.j/k M1.b}
} -returnCodes error -result {M1.b is no density rule: Min. Metal1 space or notch = 0.18}

test drc-waive-unknown {a name that the deck lacks is an error} -body {
    drc drc_density.lyrdb {M1.j/k nokit.rule}
} -returnCodes error -result {nokit.rule is not a rule of the DRC deck}

test drc-rule-file {the project's list names fifteen rules} -body {
    llength [flow_bench eval [list read_rule_names [file join $here .. flow density_rules.txt]]]
} -result 15

# ---- reports that can't be read --------------------------------------------
test drc-missing {a missing report is an error} -body {
    drc drc_nothing.lyrdb {M1.j/k}
} -returnCodes error -match glob -result {missing file *drc_nothing.lyrdb}

test drc-truncated {a report cut off is an error} -body {
    drc drc_truncated.lyrdb {M1.j/k}
} -returnCodes error -result {not a whole KLayout report database}

test drc-unlisted {a marker of an unlisted rule is an error} -body {
    drc drc_unlisted.lyrdb {M1.j/k}
} -returnCodes error -result {marker of rule M9.b, which the report database does not list}

test drc-garbled {a marker without its multiplicity is an error} -body {
    drc drc_garbled.lyrdb {M1.j/k}
} -returnCodes error -match glob -result {marker not understood: *}

test drc-empty {an empty report is an error} -body {
    flow_bench eval [list drc_markers ""]
} -returnCodes error -result {not a whole KLayout report database}

# ---- routed netlist against the simulated one ------------------------------
set routed [file join $cases routed_ctrl.cdl]

proc simulated {name text} {
    makeFile $text $name
    return [file join [tcltest::temporaryDirectory] $name]
}

test netlist-same {the CDL of this run under its banner is the simulated netlist} -setup {
    set text [flow_bench eval [list ngspice::read_text $routed]]
    set built [simulated ctrl_same.spice [flow_bench eval [list routed::netlist $text routed_ctrl.cdl]]]
} -body {
    flow_bench eval [list same_netlist $routed $built]
} -output "# 2 cells, the same netlist as [file join [tcltest::temporaryDirectory] ctrl_same.spice]\n"

test netlist-differ {a simulated netlist of another routing is an error} -setup {
    set text [flow_bench eval [list ngspice::read_text $routed]]
    set other [string map {sg13g2_inv_1 sg13g2_inv_2} $text]
    set built [simulated ctrl_other.spice [flow_bench eval [list routed::netlist $other routed_ctrl.cdl]]]
} -body {
    flow_bench eval [list same_netlist $routed $built]
} -returnCodes error -match glob -result {the routed netlist of this run differs from *ctrl_other.spice: run make netlists}

test layout-same {an equal DEF is the same layout} -setup {
    set one [makeFile "DESIGN ctrl ;\nEND DESIGN" one.def]
    set two [makeFile "DESIGN ctrl ;\nEND DESIGN" two.def]
} -body {
    flow_bench eval [list same_layout $one $two]
} -output "# the same layout as [file join [tcltest::temporaryDirectory] two.def]\n"

test layout-differ {a DEF of another placement is an error} -setup {
    set one [makeFile "DESIGN ctrl ;\n- _06_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;" one.def]
    set two [makeFile "DESIGN ctrl ;\n- _06_ sg13g2_inv_1 + PLACED ( 480 0 ) N ;" two.def]
} -body {
    flow_bench eval [list same_layout $one $two]
} -returnCodes error -match glob -result {the routed layout of this run differs from *two.def: run make netlists}

interp delete flow_bench
cleanupTests
