#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# headroom.tcl   saturation margin of the tia units, on the schematic
# ----------------------------------------------------------------------------
set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl ngspice.tcl]

# ---- deck ------------------------------------------------------------------
# The capacitance-only extraction leaves the operating point as it is, but
# renumbers the devices, so the pair is put back as its schematic here.
set units 8
set pair  @n.xtb.xdut.xcore.xpair

proc probe {side kind unit quantity} {
    return "$::pair.$side.x$kind$unit.nsg13_lv_nmos\[$quantity\]"
}

set script "op
let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v < v(vdd)/2
  echo \"error: rdy is low, the channel is held\"
  quit 1
end
let outp_v = v(outp)
let outn_v = v(outn)
let rf = $pair.xmain.xrf.nr1\[r_dc\]
echo \"result out \$&outp_v \$&outn_v\"
echo \"result rf \$&rf\"
"
foreach side {xmain xrepl} {
    foreach kind {min mcasc} {
        for {set unit 1} {$unit <= $units} {incr unit} {
            append script "let margin = [probe $side $kind $unit vds] - [probe $side $kind $unit vdss]\n"
            append script "echo \"result margin_$kind \$&margin\"\n"
        }
    }
    append script "let gm = [probe $side min 1 gm]\necho \"result gm \$&gm\"\n"
}

# The extracted pair is flat, so only a schematic netlist defines tia.
set netlist [ngspice::read_text [ngspice::need SIGNOFF_NETLIST]]
set names   {tia_pair}
if {[regexp -nocase -line {^\s*\.subckt\s+tia\s} $netlist]} {
    lappend names tia
}
set netlist [ngspice::drop_subckt $netlist $names]
set deck "headroom on the tia schematic
[ngspice::read_text [ngspice::need SIGNOFF_HEADER]]
$netlist
[ngspice::read_text [file join $root build cells tia_pair.spice]]
[ngspice::dark_channel $root]

.control
$script
.endc
.end"

# ---- run -------------------------------------------------------------------
set found [measure::results [ngspice::run [file join [ngspice::need SIGNOFF_DIR] op] $deck] \
    {out rf margin_min margin_mcasc gm}]
set least {}
foreach kind {margin_min margin_mcasc} {
    set values [concat {*}[dict get $found $kind]]
    if {[llength $values] != 2*$units} {
        error "$kind: [llength $values] units read, [expr {2*$units}] expected"
    }
    set worst [tcl::mathfunc::min {*}$values]
    puts "${kind}_mv = [format %.2f [expr {$worst*1e3}]]"
    lappend least $worst
}
lassign [lindex [dict get $found out] 0] outp outn
set rf [dict get $found rf]
puts "out_v = [format %.4f $outp]"
puts "gm_rf = [format %.3f [expr {$units*[lindex [dict get $found gm] 0]*$rf}]]"
puts "margin_mv = [format %.2f [expr {[tcl::mathfunc::min {*}$least]*1e3}]]"
