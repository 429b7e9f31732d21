# ----------------------------------------------------------------------------
# seed.test   one seed draws one mismatch at every corner
# ----------------------------------------------------------------------------
# The trim bench chooses a code at tt and holds it at another corner, which is
# sound only if the sample's seed draws the same device mismatch under both
# corners' model sections. These cases simulate the tia schematic.
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl measure.tcl]
source [file join $root tcl ngspice.tcl]

set netlist [file join $root build cells tia.spice]
set limits  [ngspice::read_text [file join $root signoff rumapdfront.limits.toml]]
set slow    [string map [list PDK_ROOT $::env(PDK_ROOT)] \
                 [ngspice::read_text [file join $here cases header_ss_hot.spice]]]

# MOS devices of the tia, as "name model" pairs
proc devices {} {
    set found {}
    foreach line [split [ngspice::read_text $::netlist] \n] {
        if {[regexp -nocase {^(xm\S+)\s.*\s(sg13_lv_[np]mos)\s} $line -> name model]} {
            lappend found [string tolower $name] $model
        }
    }
    return $found
}

# Threshold shifts drawn for every tia device under one header
proc draws {header tag} {
    set lines {}
    set names {}
    foreach {name model} [devices] {
        lappend lines "echo \"result delvto_$name \$&@n.x1.$name.n$model\[delvto\]\""
        lappend names delvto_$name
    }
    set deck "seed test
$header
.include $::netlist
vdd vdd 0 {vdd}
vbias bias 0 {vdd/2}
x1 bias bias bias bias bias bias 0 vdd 0 vdd bias vdd 0 tia
.control
op
[join $lines \n]
.endc
.end"
    set results [measure::results [ngspice::run [file join $::root build tests seed $tag] $deck] $names]
    set values {}
    foreach name $names {
        lappend values $name [lindex [dict get $results $name] 0 0]
    }
    return $values
}

test seed-devices {the tia netlist holds its input and load units} -body {
    expr {[llength [devices]]/2 >= 16}
} -result 1

test seed-same-draw {seed 4 draws the same mismatch at ss_hot and at tt} -body {
    set atSlow [draws $slow ss_hot_seed4]
    set atTypical [draws [measure::tt_header $slow [measure::corner $limits tt]] tt_seed4]
    set differ 0
    set nonzero 0
    foreach {name value} $atSlow {
        if {$value != [dict get $atTypical $name]} {
            incr differ
        }
        if {$value != 0} {
            incr nonzero
        }
    }
    list [expr {[llength $atSlow]/2 == [llength [devices]]/2}] $differ [expr {$nonzero > 0}]
} -result {1 0 1}

test seed-other-draw {another seed draws another mismatch} -body {
    set atFour [draws $slow ss_hot_seed4b]
    set atFive [draws [string map {seed=4 seed=5} $slow] ss_hot_seed5]
    set same 0
    foreach {name value} $atFour {
        if {$value == [dict get $atFive $name]} {
            incr same
        }
    }
    set same
} -result 0

cleanupTests
