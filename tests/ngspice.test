# ----------------------------------------------------------------------------
# ngspice.test   netlist editing for the decks of the command benches
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl ngspice.tcl]

set netlist {* cells
.subckt tia a b
r1 a b 1k
.ends
.subckt tia_pair a b c
x1 a b tia
c1 c 0 1p
.ends tia_pair
.subckt cgm_bias v
r2 v 0 2k
.ends}

# ---- drop_subckt -----------------------------------------------------------
test drop-one {one definition goes, the others stay whole} -body {
    ngspice::drop_subckt $netlist {tia_pair}
} -result {* cells
.subckt tia a b
r1 a b 1k
.ends
.subckt cgm_bias v
r2 v 0 2k
.ends}

test drop-two {two definitions go, in either order of the list} -body {
    list [ngspice::drop_subckt $netlist {tia tia_pair}] \
        [ngspice::drop_subckt $netlist {tia_pair tia}]
} -result [lrepeat 2 {* cells
.subckt cgm_bias v
r2 v 0 2k
.ends}]

test drop-prefix {a name that only starts like a defined one is not matched} -body {
    ngspice::drop_subckt $netlist {tia_pai}
} -returnCodes error -result {subcircuit tia_pai is not in the netlist}

test drop-missing {a name that is not defined is an error} -body {
    ngspice::drop_subckt $netlist {tia_pair trim_dac}
} -returnCodes error -result {subcircuit trim_dac is not in the netlist}

test drop-open {a definition without .ends is an error} -body {
    ngspice::drop_subckt ".subckt tia a b\nr1 a b 1k" {tia}
} -returnCodes error -result {subcircuit tia has no .ends}

test drop-empty {an empty netlist defines nothing} -body {
    ngspice::drop_subckt "" {tia}
} -returnCodes error -result {subcircuit tia is not in the netlist}

test dark-deck {the deck holds the header, the netlist, the nodeset and the script in order} -body {
    set lines [split [ngspice::dark_deck title /root HEADER NETLIST "op"] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -glob $lines .nodeset*] < [lsearch $lines .control]}] \
        [lrange $lines end-2 end]
} -result {title HEADER {.include NETLIST} 1 {op .endc .end}}

cleanupTests
