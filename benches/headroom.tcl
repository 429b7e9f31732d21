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

# One operating point a range; lg = 1 selects the low range. The low
# range's feedback resistance is Rf in parallel with Rlow and its switch.
proc range_script {range} {
    global pair units
    set text "let rdy_v = v(xtb.xdut.xcore.rdy)
if rdy_v < v(vdd)/2
  echo \"error: rdy is low, the channel is held\"
  quit 1
end
let outp_v = v(outp)
let outn_v = v(outn)
let rf = $pair.xmain.xrf.nr1\[r_dc\]
"
    if {$range eq "low"} {
        append text "let rf = 1/(1/rf + 1/($pair.xmain.xrlow.nr1\[r_dc\] + 1/$pair.xmain.xmlow.nsg13_lv_nmos\[gds\]))\n"
    }
    append text "echo \"result out_$range \$&outp_v \$&outn_v\"
echo \"result rf_$range \$&rf\"
"
    foreach side {xmain xrepl} {
        foreach kind {min mcasc} {
            for {set unit 1} {$unit <= $units} {incr unit} {
                append text "let margin = [probe $side $kind $unit vds] - [probe $side $kind $unit vdss]\n"
                append text "echo \"result margin_${kind}_$range \$&margin\"\n"
            }
        }
        append text "let gm = [probe $side min 1 gm]\necho \"result gm_$range \$&gm\"\n"
    }
    return $text
}

set script "op
[range_script main]
alterparam lg = 1
reset
op
[range_script low]"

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
set wanted {}
foreach range {main low} {
    lappend wanted out_$range rf_$range margin_min_$range margin_mcasc_$range gm_$range
}
set found [measure::results [ngspice::run [file join [ngspice::need SIGNOFF_DIR] op] $deck] \
    $wanted]

# Figures of the main range keep their names; the low range's end in _low.
foreach range {main low} {
    set suffix [expr {$range eq "main" ? "" : "_low"}]
    set least {}
    foreach kind {margin_min margin_mcasc} {
        set values [concat {*}[dict get $found ${kind}_$range]]
        if {[llength $values] != 2*$units} {
            error "${kind}_$range: [llength $values] units read, [expr {2*$units}] expected"
        }
        set worst [tcl::mathfunc::min {*}$values]
        puts "${kind}${suffix}_mv = [format %.2f [expr {$worst*1e3}]]"
        lappend least $worst
    }
    lassign [lindex [dict get $found out_$range] 0] outp outn
    set rf [dict get $found rf_$range]
    puts "out${suffix}_v = [format %.4f $outp]"
    puts "gm_rf${suffix} = [format %.3f [expr {$units*[lindex [dict get $found gm_$range] 0]*$rf}]]"
    puts "margin${suffix}_mv = [format %.2f [expr {[tcl::mathfunc::min {*}$least]*1e3}]]"
}
