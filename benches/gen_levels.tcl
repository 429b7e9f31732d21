#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gen_levels.tcl   bias levels of the drawn generator against its schematic
# ----------------------------------------------------------------------------
set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl ngspice.tcl]

# ---- deck ------------------------------------------------------------------
# The generator alone starts from a supply ramp in the main range and moves
# to the low range at 3 us. The levels and the supply current are averaged
# over 0.2 us before each change, once the ready timer has run out. The same
# deck runs on the extracted netlist and on the schematic.
proc deck {netlist} {
    return "cgm_bias levels after start-up
[ngspice::read_text [ngspice::need SIGNOFF_HEADER]]
[ngspice::read_text $netlist]

vsup   vdd     0   pwl(0 0 10n 0 110n \{vdd\})
ven    bias_en vdd 0
vrange range_low_b 0   pwl(0 0 10n 0 110n \{vdd\} 3u \{vdd\} 3.01u 0)
xbias  vdd 0 bias_en range_low_b vbp vbc vbtp vbtn rdy cgm_bias

.control
tran 2n 4u uic
let isup = -i(vsup)
foreach node vbp vbc vbtp vbtn rdy vdd
  let level = -1
  meas tran level avg v(\$node) from=2.8u to=3u
  echo \"result \$node \$&level\"
end
let current = -1
meas tran current avg isup from=2.8u to=3u
echo \"result supply \$&current\"
let level = -1
meas tran level avg v(vbc) from=3.8u to=4u
echo \"result vbc_low \$&level\"
.endc
.end"
}

# ---- runs ------------------------------------------------------------------
set wanted {vbp vbc vbtp vbtn rdy vdd supply vbc_low}
set folder [ngspice::need SIGNOFF_DIR]
set found [dict create]
foreach {name netlist} [list extracted [ngspice::need SIGNOFF_NETLIST] \
        schematic [file join $root build cells cgm_bias.spice]] {
    dict set found $name [measure::results [ngspice::run [file join $folder $name] \
        [deck $netlist]] $wanted]
}

proc value {found name node} {
    return [lindex [dict get $found $name $node] 0 0]
}

# ---- figures ---------------------------------------------------------------
# A generator that has not started (rdy low) gives no figures.
foreach name {extracted schematic} {
    if {[value $found $name rdy] < 0.9 * [value $found $name vdd]} {
        puts stderr "error: rdy of the $name generator is low at 3 us"
        exit 1
    }
}
set worst 0.0
foreach node {vbp vbc vbtp vbtn vbc_low} {
    set level [value $found extracted $node]
    set error [expr {abs($level - [value $found schematic $node])}]
    set worst [expr {max($worst, $error)}]
    puts "${node}_v = [format %.4f $level]"
}
set current [value $found extracted supply]
set reference [value $found schematic supply]
puts "supply_ua = [format %.3f [expr {$current * 1e6}]]"
puts "level_error_mv = [format %.4f [expr {$worst * 1e3}]]"
puts "supply_error_pct = [format %.4f [expr {100 * abs($current - $reference) / $reference}]]"
