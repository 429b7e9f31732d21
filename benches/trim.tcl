#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl   trim code search at tt, held at this corner
# ----------------------------------------------------------------------------
set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root tcl ngspice.tcl]

# ---- gain range ------------------------------------------------------------
# With the argument low, the search and the hold run in the low range.
switch -- [lindex $argv 0] {
    ""      { set low 0 }
    low     { set low 1 }
    default {
        puts stderr "usage: tclsh benches/trim.tcl ?low?"
        exit 2
    }
}
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/trim.tcl ?low?"
    exit 2
}
set rangeName [expr {$low ? "low range" : "main range"}]

# In the low range the summing nodes sit up to 11 % above n1 (ff_hot), so
# the level check there allows 20 %. A held amplifier at vcm still reads
# 30 % or more above n1 at every corner.
# In the low range the input units also carry the current of the extra
# load units, so a live summing node sits up to 11 % above the diode
# (ff_hot). A held one sits at least 30 % above it (ss_cold).
set tolerance [expr {$low ? 0.2 : 0.1}]

# ---- deck ------------------------------------------------------------------
# A live amplifier holds its summing node at the V_GS of an input unit at
# I_U, which the N unit diode of the generator (n1) repeats. A held one sits
# at vcm and a dead one near vss. Only nets outside the drawn pair are
# probed, because the extracted pair renumbers its devices. A bias unit below
# a tenth of its design current is dead.
set units      8
set unitDesign 50e-6
set probes {
    bias    @n.xtb.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[ids]
}
set levels {
    diode   v(xtb.xdut.xcore.xbias.n1)
    main    v(xtb.xdut.summ)
    replica v(xtb.xdut.xcore.sumr)
    range   v(xtb.xdut.xcore.range_low)
}

# One DC solve at the code held in the vector kv, with its results. The
# code is set on the harness's bit sources, so it changes without expanding
# the netlist again; every op still starts cold.
proc solve {} {
    global probes levels units
    set text "  let magnitude = abs(kv)
  let bit = magnitude - 2*floor(magnitude/2)
  alter @v.xtb.xtrim.vb0\[dc\] = \$&bit
  let bit = floor(magnitude/2) - 2*floor(magnitude/4)
  alter @v.xtb.xtrim.vb1\[dc\] = \$&bit
  let bit = floor(magnitude/4) - 2*floor(magnitude/8)
  alter @v.xtb.xtrim.vb2\[dc\] = \$&bit
  let bit = floor(magnitude/8)
  alter @v.xtb.xtrim.vb3\[dc\] = \$&bit
  let bit = kv lt 0
  alter @v.xtb.xtrim.vb4\[dc\] = \$&bit
  op
  let offset = v(outp) - v(outn)
  let rdy_v = v(xtb.xdut.xcore.rdy)
  let vdd_v = v(vdd)
  if rdy_v < vdd_v/2
    echo \"error: rdy is low at code \$&kv\"
    quit 1
  end
  echo \"result offset \$&kv \$&offset\"
  echo \"result rdy \$&rdy_v\"
  echo \"result vdd \$&vdd_v\"
"
    foreach {name vector} $probes {
        append text "  let i_$name = abs($units*$vector)\n"
        append text "  echo \"result current_$name \$&i_$name\"\n"
    }
    foreach {name vector} $levels {
        append text "  let v_$name = $vector\n"
        append text "  echo \"result level_$name \$&v_$name\"\n"
    }
    return $text
}

# Solves codes 0 and +8, then the code that they point to and its
# neighbour on the side where the offset changes sign. Every solve is
# echoed; the choice is made in Tcl. Each op opens a plot of its own, so the
# offsets are carried in shell variables.
proc search_script {} {
    set text ""
    foreach {code name} {0 zero 8 up} {
        append text "  let kv = $code\n[solve]  set offset_$name = \"\$&offset\"\n"
    }
    append text "  let step = ((\$offset_up) - (\$offset_zero))/8
  if abs(step) < 0.1m
    echo \"error: the trim step is \$&step V, so the channel is held or dead\"
    quit 1
  end
  let estimate = floor(-(\$offset_zero)/step + 0.5)
  if estimate > 14
    let estimate = 14
  end
  if estimate < -14
    let estimate = -14
  end
  set estimate = \"\$&estimate\"
  set step = \"\$&step\"
  let kv = \$estimate
[solve]  let kv = \$estimate + 1
  if offset*(\$step) > 0
    let kv = \$estimate - 1
  end
[solve]"
    return $text
}

# Solves each code of a list
proc list_script {codes} {
    set text ""
    foreach code $codes {
        append text "  let kv = $code\n[solve]"
    }
    return $text
}

proc deck {title header script} {
    global root netlist low rangeName
    return [ngspice::dark_deck "$title, $rangeName" $root $header $netlist $script \
        [expr {$low ? ".param lg = 1" : ""}]]
}

proc simulate {folder deckText} {
    set log [ngspice::run $folder $deckText]
    return [measure::results $log \
        {offset rdy vdd current_bias level_diode level_main level_replica level_range}]
}

# Pairs each code with its offset and checks that every solve was awake.
proc offsets {results tolerance} {
    global unitDesign units low
    set table [dict create]
    set rdys     [dict get $results rdy]
    set vdds     [dict get $results vdd]
    set diodes   [dict get $results level_diode]
    set mains    [dict get $results level_main]
    set replicas [dict get $results level_replica]
    set ranges   [dict get $results level_range]
    set biases   [dict get $results current_bias]
    set index 0
    foreach entry [dict get $results offset] {
        lassign $entry code offset
        set nominal [lindex $biases $index 0]
        if {$nominal < 0.1*$units*$unitDesign} {
            error "the bias is dead: [format %.2f [expr {$nominal/$units*1e6}]] uA a unit"
        }
        measure::check_alive [lindex $rdys $index 0] [lindex $vdds $index 0] \
            [list main [lindex $mains $index 0] replica [lindex $replicas $index 0]] \
            [lindex $diodes $index 0] $tolerance
        measure::check_range [lindex $ranges $index 0] [lindex $vdds $index 0] $low
        dict set table [expr {int($code)}] $offset
        incr index
    }
    return $table
}

# ---- run -------------------------------------------------------------------
set header  [ngspice::read_text [ngspice::need SIGNOFF_HEADER]]
set netlist [ngspice::need SIGNOFF_NETLIST]
set dir     [ngspice::need SIGNOFF_DIR]
set corners [measure::corner [ngspice::read_text [file join $root signoff rumapdfront.limits.toml]] tt]
set ttHeader [measure::tt_header $header $corners]

set search [offsets [simulate [file join $dir search] \
    [deck "trim search at tt" $ttHeader [search_script]]] $tolerance]
set code [measure::best_code $search]

# At tt the search has solved every code that the hold needs.
if {$header eq $ttHeader} {
    set held $search
} else {
    set held [offsets [simulate [file join $dir held] \
        [deck "trim held at [ngspice::need SIGNOFF_CORNER]" $header \
            [list_script [lsort -unique -integer [list 0 8 $code]]]]] $tolerance]
}

set stepTt   [expr {([dict get $search 8] - [dict get $search 0])/8.0}]
set stepHere [expr {([dict get $held 8] - [dict get $held 0])/8.0}]
puts "code = $code"
puts "offset_raw_mv = [format %.4f [expr {[dict get $held 0]*1e3}]]"
puts "offset_mv = [format %.4f [expr {abs([dict get $held $code])*1e3}]]"
puts "step_mv = [format %.4f [expr {$stepHere*1e3}]]"
puts "step_ratio = [format %.4f [expr {$stepHere/$stepTt}]]"
puts "raw_drift_mv = [format %.4f [expr {([dict get $held 0] - [dict get $search 0])*1e3}]]"
