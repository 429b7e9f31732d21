# ----------------------------------------------------------------------------
# cgm_bias.tcl   draws the constant-gm bias generator
# ----------------------------------------------------------------------------
# Devices stand in horizontal bands. Drains, sources, resistor feet and
# diode bases drop in Metal2 to Metal3 tracks under their band, while gates,
# resistor heads and emitters rise to tracks over it. Tracks of one net in
# different bands meet on a Metal4 spine. The decoupling capacitors lie in
# one row over the northern bands. The kick detector takes the east end of
# the three southern bands, so its sizes can change without moving the rest.

set root [pwd]
source [file join $root layout draw.tcl]
file mkdir build/layout/cgm_bias build/gds
foreach stale [glob -nocomplain build/layout/cgm_bias/*.mag] {
    file delete $stale
}
cd build/layout/cgm_bias
units internal
snap internal

set geometry [dict create]

# ---- device cells ----------------------------------------------------------
# One finger a cell, with its gate contact on top. Geometry is read back
# from the generator's port labels, relative to the cell origin. Narrow
# devices with short gates keep their stripes on Metal1 alone, because the
# kit's Via1 on a stripe lands too close to the gate pad's. Their stripes
# run down below the cell to a Via1 each, the drain's nearer than the
# source's.
proc mos {kind w l} {
    set name [string map {. p} "bias_${kind}_w${w}_l${l}"]
    if {[dict exists $::geometry $name]} {
        return $name
    }
    set bare [expr {$w <= 1 && $l < 2}]
    set geometry [finger_geometry $name $kind $w $l t [expr {$bare ? 0 : 100}]]
    dict set ::geometry $name [dict merge $geometry \
        [dict create type $kind drop [expr {$bare ? 0.75 : 0.0}]]]
    return $name
}

proc resistor {l} {
    return [resistor_cell [string map {. p} "bias_rppd_l$l"] rppd 1.0 $l]
}

proc capacitor {side} {
    return [capacitor_cell [string map {. p} "bias_cmim_$side"] $side]
}

# The pnpMPA comes from the kit's PCell (layout/pnp.py). Its emitter is the
# centre square, the base ring's west side is at x = -1.9 and the collector
# ring's south side at y = -2.835.
gds readonly true
gds read pnp.gds
set pnp pnp_mpa
dict set geometry $pnp [dict create type pnp bbox {-3.95 -3.21 3.95 3.21}]

set unit     [mos pmos 1 4]
set mirror_n [mos nmos 5 0.5]
set mirror_p [mos pmos 5 0.5]
set switch_n [mos nmos 5 0.3]
set casc_n   [mos nmos 5 0.25]
set low_n    [mos nmos 5 0.13]
set segment  [resistor 20.95]

# ---- band contents ---------------------------------------------------------
# A device is {cell net net net}: drain gate source for MOS, head foot for a
# resistor, emitter for a pnp (base and collector are vss). {gap width}
# leaves room, {at x} moves on to x. Names ending in # are nets of one band
# alone.
proc nmos {w l drain gate source} {
    return [list [mos nmos $w $l] $drain $gate $source]
}
proc pmos {w l drain gate source} {
    return [list [mos pmos $w $l] $drain $gate $source]
}

# Series resistor of count segments, heads and feet joined in turn
proc chain {name length count first last {taps {}}} {
    set cell [resistor $length]
    set devices {}
    set node $first
    for {set k 0} {$k < $count} {incr k} {
        if {$k == $count - 1} {
            set next $last
        } elseif {[dict exists $taps [expr {$k + 1}]]} {
            set next [dict get $taps [expr {$k + 1}]]
        } else {
            set next "$name.$k#"
        }
        if {$k % 2 == 0} {
            lappend devices [list $cell $node $next]
        } else {
            lappend devices [list $cell $next $node]
        }
        set node $next
    }
    return $devices
}

# Interleaves lists of devices by a pattern of letters
proc interleave {pattern args} {
    set lists [dict create]
    foreach {letter devices} $args {
        dict set lists $letter $devices
    }
    set devices {}
    foreach letter [split $pattern ""] {
        set queue [dict get $lists $letter]
        lappend devices [lindex $queue 0]
        dict set lists $letter [lrange $queue 1 end]
    }
    return $devices
}

# Power-down clamps, enable inverter, detector, ready timer and latch
set logic_n [list \
    [nmos 0.5 0.5  en_b bias_en vss] \
    [nmos 0.5 0.5  det en_b vss] \
    [nmos 0.5 0.13 detb det vss] \
    [nmos 1   0.13 tmr en_b vss] \
    [nmos 0.5 0.13 tmrb tmr vss] \
    [nmos 0.5 0.13 rdy tmrb vss] \
    [nmos 1   0.13 n1 en_b vss] \
    [nmos 1   0.13 vbc en_b vss] \
    [nmos 1   0.13 vbtn en_b vss] \
    [nmos 2   0.5  vbp detb ks#] \
    [nmos 2   1    ks# bias_en vss] \
    [nmos 0.5 8    det bias_en vss] \
]

# Trim reference amplifier and the vbtn diode
set ota [list \
    {gap 1.0} \
    [nmos 2   1    oa tb tail] \
    [nmos 2.5 0.5  tail n1 vss] \
    [nmos 2   1    vbtp ta tail] \
    {gap 1.0} \
    [nmos 1   4    vbtn vbtn vss] \
]

# Kick detector, kept at the east end of its bands
set kick_n [list \
    [nmos 1.5 2   kt n1 vss] \
    [nmos 2   1   vdd a kt] \
    [nmos 1   1   kd kref kt] \
    [nmos 0.5 2   kick n1 vss] \
    [nmos 1   0.5 vbtp kick kn#] \
    [nmos 1   0.5 kn# bias_en vss] \
    [nmos 0.5 0.5 kick en_b vss] \
]
set kick_p [list \
    [pmos 0.5 4 kref vbp vdd] \
    [pmos 1   1 kd kd vdd] \
    [pmos 1   1 kick kd vdd] \
]

set logic_p [list \
    [pmos 0.5 0.5  en_b bias_en vdd] \
    [pmos 1   0.13 detb det vdd] \
    [pmos 1   0.13 tmr detb tsrc] \
    [pmos 1   0.13 tmrb tmr vdd] \
    [pmos 0.5 0.13 tmr tmrb keep#] \
    [pmos 0.5 0.13 keep# en_b vdd] \
    [pmos 1   0.13 rdy tmrb vdd] \
    [pmos 1   0.13 vbp bias_en vdd] \
    [pmos 1   0.13 vbtp bias_en vdd] \
    {gap 1.0} \
    [pmos 2   1    oa oa vdd] \
    [pmos 2   1    vbtp oa vdd] \
]

# Core mirror: MN1 and MN2 finger by finger, 2 : 8 about the centre
set dummy_n [list $mirror_n vss vss vss]
set mn1 [list $mirror_n n1 n1 vss]
set mn2 [list $mirror_n dn2 n1 nr]
set core_n [list $dummy_n $mn2 $mn2 $mn2 $mn2 $mn1 $mn1 $mn2 $mn2 $mn2 $mn2 $dummy_n]

# Core switches, cascode bias diode and its low-range switch
set switches [list \
    [list $switch_n vbp bias_en sw] [list $switch_n sw bias_en dn2] \
    [list $switch_n dn2 bias_en sw] [list $switch_n sw bias_en vbp] \
    {gap 1.0} \
    {*}[lrepeat 4 [list $casc_n vbc vbc xc]] \
    {gap 1.0} \
    {*}[lrepeat 4 [list $low_n xc_low range_low_b vss]] \
]

# P side: MP1 and MP2 in ABBA, then the detector's and the cascode
# branch's devices on vbp
set dummy_p [list $mirror_p vdd vdd vdd]
set mp1 [list $mirror_p n1 vbp vdd]
set mp2 [list $mirror_p vbp vbp vdd]
set core_p [list $dummy_p $mp1 $mp2 $mp2 $mp1 \
    [list $mirror_p det vbp vdd] [list $mirror_p det vbp vdd] [list $mirror_p vbc vbp vdd] $dummy_p]

# Bandgap diodes: Q1 between four Q2 on either side, dummies at the ends
set qd [list $pnp vss]
set q1 [list $pnp a]
set q2 [list $pnp q2]

# Resistors: R_B between dummies; R2A/R3A and R2B/R3B interleaved in
# ABBA groups, each branch 20 segments with its tap after the fourth
set dummy_r [list $segment vss vss]
set branch_a [chain ra 20.95 20 a vss {4 ta}]
set branch_b [chain rb 20.95 20 b vss {4 tb}]
set strings [interleave [string repeat ABBA 10] A $branch_a B $branch_b]
set resistors [list \
    $dummy_r {*}[lrange $strings 0 19] \
    $dummy_r [list [resistor 6.2] nr vss] $dummy_r \
    [list [resistor 16.5] xc xc_low] [list [resistor 4.6] xc_low vss] \
    {*}[chain r1 22 2 b q2] \
    {*}[lrange $strings 20 end] $dummy_r \
]

# PT units: 17 a row between dummies. MX rows outside, MA and MB rows in
# ABBA order mirrored row to row, the vbtn and timer units and three
# dummies down the middle column.
set pt_dummy [list $unit vdd vdd vdd]
proc pt {drain} {
    return [list $::unit $drain vbtp vdd]
}
set pt_rows {}
foreach kind {x x ab ba ab ba x x} middle {- tsrc tsrc vbtn - tsrc tsrc -} {
    set row [list $pt_dummy]
    for {set k 0} {$k < 16} {incr k} {
        if {$k == 8} {
            lappend row [expr {$middle eq "-" ? $pt_dummy : [pt $middle]}]
        }
        switch $kind {
            x  {lappend row [pt xc]}
            ab {lappend row [pt [lindex {a b b a} [expr {$k % 4}]]]}
            ba {lappend row [pt [lindex {b a a b} [expr {$k % 4}]]]}
        }
    }
    lappend row $pt_dummy
    lappend pt_rows $row
}

# ---- bands -----------------------------------------------------------------
# kind nmos: ptap tie strip under the band; pmos: ntap strip and NWell.
set bands {}
proc band_add {name kind devices {ring {}}} {
    lappend ::bands [list $name $kind $devices $ring]
}
band_add core_n nmos [list {*}$core_n {gap 3.0} {*}$switches {*}$ota {gap 1.0} {*}$logic_n {gap 3.0} {*}$kick_n] {0 11}
band_add core_p pmos [list {*}$core_p {at 62.0} {*}$logic_p {gap 3.0} {*}$kick_p] {0 8}
band_add diodes nmos [list $qd $q2 $q2 $q2 $q2 $q1 $q2 $q2 $q2 $q2 $qd {gap 3.0} [list $pnp kref]]
band_add resistors nmos $resistors
set index 0
foreach row $pt_rows {
    band_add pt_$index pmos $row
    incr index
}

# ---- terminals -------------------------------------------------------------
# Devices are packed from x = x0, bottoms on one line. Each terminal is
# {net x y side}, y relative to that line.
set x0 3.0
set gap 0.6

proc terminals {cell x nets} {
    set geometry [dict get $::geometry $cell]
    lassign [dict get $geometry bbox] bx0 by0 bx1 by1
    set type [dict get $geometry type]
    switch $type {
        nmos - pmos {
            lassign $nets drain gate source
            set y [expr {[dict get $geometry stripe_y] - $by0}]
            set y_drain $y
            set y_source $y
            if {[dict get $geometry drop] > 0} {
                set y_drain -0.25
                set y_source -0.6
            }
            return [list \
                [list $drain [expr {$x + [dict get $geometry left]}] $y_drain down] \
                [list $source [expr {$x + [dict get $geometry right]}] $y_source down] \
                [list $gate [expr {$x + [dict get $geometry pad_x]}] [expr {[dict get $geometry pad_y] - $by0}] \
                    [expr {$gate eq $source ? "strap" : "up"}]]]
        }
        res {
            lassign $nets head foot
            return [list \
                [list $head $x [expr {[dict get $geometry top] - $by0}] up] \
                [list $foot $x [expr {[dict get $geometry bottom] - $by0}] down]]
        }
        pnp {
            set emitter [lindex $nets 0]
            set side [expr {$emitter eq "vss" ? "down" : "up"}]
            return [list \
                [list $emitter $x [expr {-$by0}] $side] \
                [list vss [expr {$x - 1.9}] [expr {-$by0}] down] \
                [list vss $x [expr {-2.835 - $by0}] down]]
        }
    }
}

# The PT units share their NWell at the trim DAC's pitch. Resistors keep
# their grown EXTBlock 0.34 um apart.
proc spacing {band cell} {
    if {[string match pt_* $band]} {
        return 0.3
    }
    return [expr {[dict get $::geometry $cell type] eq "res" ? 0.7 : $::gap}]
}

set placed [dict create]
set width 0.0
foreach band $bands {
    lassign $band name kind devices
    set x $x0
    set items {}
    set height 0.0
    foreach device $devices {
        switch [lindex $device 0] {
            gap {
                set x [expr {$x + [lindex $device 1]}]
                continue
            }
            at {
                set x [expr {max($x, [lindex $device 1])}]
                continue
            }
        }
        set cell [lindex $device 0]
        lassign [dict get $geometry $cell bbox] bx0 by0 bx1 by1
        set x_centre [expr {$x - $bx0}]
        lappend items [list $cell $x_centre [lrange $device 1 end]]
        set height [expr {max($height, $by1 - $by0)}]
        set x [expr {$x_centre + $bx1 + [spacing $name $cell]}]
    }
    dict set placed $name [dict create items $items height $height right [expr {$x - $gap}]]
    set width [expr {max($width, $x)}]
}
set x1 [expr {$width + 2.6}]

# ---- spines ----------------------------------------------------------------
# A net gets a spine when it meets more than one band side or is a port.
# vdd and vss have one on each edge.
set ports {vdd vss bias_en range_low_b vbp vbc vbtp vbtn rdy}
set sides [dict create]
set centre [dict create]
dict for {name band} $placed {
    foreach item [dict get $band items] {
        lassign $item cell x nets
        foreach terminal [terminals $cell $x $nets] {
            lassign $terminal net x_terminal y_terminal side
            if {[string index $net end] eq "#" || $side eq "strap"} {
                continue
            }
            dict set sides $net $name,$side 1
            dict lappend centre $net $x_terminal
        }
    }
}
set spine [dict create]
set taken {}
proc claim {net x} {
    dict lappend ::spine $net $x
    lappend ::taken [expr {round($x / 0.6)}]
}
claim vdd 0.8
claim vss 1.4
claim vdd [expr {$x1 - 1.4}]
claim vss [expr {$x1 - 0.8}]

# Capacitor plates in a row under the north edge, west to east
set cdp [capacitor 52]
set cdc [capacitor 37]
set ct  [capacitor 16]
set plates {}
set x 0.3
foreach cell [list $cdp $cdc $ct] nets {{vdd vbp} {vbc vss} {tmr vss}} {
    set half [lindex [dict get $geometry $cell bbox] 2]
    lappend plates $cell [expr {$x + $half}] {*}$nets
    set x [expr {$x + 2 * $half + 1.2}]
}
if {$x - 1.2 > $x1 - 0.3} {
    error "the capacitors need [format %.1f [expr {$x - 1.5}]] um, the bands [format %.1f $x1]"
}

set wanted {}
dict for {net places} $sides {
    if {[dict exists $spine $net]} {
        continue
    }
    if {[dict size $places] > 1 || $net in $ports} {
        set xs [dict get $centre $net]
        lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
}
foreach port $ports {
    if {![dict exists $spine $port] && [lsearch -index 0 $wanted $port] < 0} {
        error "port $port has no terminal"
    }
}
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set slot [expr {round($x / 0.6)}]
    for {set step 0} {1} {incr step} {
        set try [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$try >= 4 && $try * 0.6 <= $x1 - 2.2 && $try ni $taken} {
            break
        }
    }
    claim $net [expr {$try * 0.6}]
}

load cgm_bias -silent
box 0 0 0 0

# ---- tracks ----------------------------------------------------------------
# A track reaches its net's spine. Of the supplies' spines, which the tie
# strips join, only the nearest.
proc reached {net xs} {
    if {![dict exists $::spine $net]} {
        return {}
    }
    set spines [dict get $::spine $net]
    if {[llength $spines] == 1} {
        return $spines
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best [lindex $spines 0]
    foreach x $spines {
        if {abs($x - $centre) < abs($best - $centre)} {
            set best $x
        }
    }
    return [list $best]
}

# Levels under and over a band are filled from the west, one net a run, so
# short runs share a level.
proc levels {runs} {
    set ends {}
    set result [dict create]
    foreach run [lsort -real -index 1 $runs] {
        lassign $run net left right
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + 0.9 > $left} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $level $right
        }
        dict set result $net $level
    }
    return [list [llength $ends] $result]
}

set reach [dict create]
set cursor 3.0
set rings {}

foreach band $bands {
    lassign $band name kind devices ring
    set supply [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set items [dict get $placed $name items]
    set right [dict get $placed $name right]

    # Runs of each net on each side
    set spots [dict create]
    foreach item $items {
        lassign $item cell x nets
        foreach terminal [terminals $cell $x $nets] {
            lassign $terminal net x_terminal y_terminal side
            if {$side ne "strap"} {
                dict lappend spots $side,$net $x_terminal
            }
        }
    }
    set lists [dict create down {} up {}]
    dict for {key xs} $spots {
        lassign [split $key ,] side net
        if {$side eq "down" && $net eq $supply} {
            continue
        }
        lappend xs {*}[reached $net $xs]
        dict lappend lists $side [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    lassign [levels [dict get $lists down]] count_down level_down
    lassign [levels [dict get $lists up]] count_up level_up

    # Heights: tie, levels under, devices, levels over
    set y_tie [expr {$cursor + 0.6}]
    set drop 0.0
    foreach item $items {
        set cell [lindex $item 0]
        if {[dict exists $geometry $cell drop]} {
            set drop [expr {max($drop, [dict get $geometry $cell drop])}]
        }
    }
    set y_base [expr {$y_tie + 0.6 * ($count_down + 1) + 0.2 + $drop}]
    set y_top [expr {$y_base + [dict get $placed $name height]}]
    set y_level_up [expr {$y_top + 0.6}]
    set top [expr {$y_level_up + 0.6 * $count_up}]

    # Devices and their taps
    set tracks [dict create]
    foreach item $items {
        lassign $item cell x nets
        lassign [dict get $geometry $cell bbox] bx0 by0
        setbox [expr {$x + $bx0}] [expr {$y_base}] [expr {$x + $bx0}] [expr {$y_base}]
        getcell $cell
        foreach terminal [terminals $cell $x $nets] {
            lassign $terminal net x_terminal y_terminal side
            set y_terminal [expr {$y_base + $y_terminal}]
            if {$side eq "strap"} {
                set x_source [expr {$x + [dict get $geometry $cell right]}]
                set y_stripe [expr {$y_base + [dict get $geometry $cell stripe_y] - $by0}]
                rect m1 [expr {$x_source - 0.15}] $y_stripe [expr {$x_source + 0.15}] [expr {$y_terminal + 0.105}]
                rect m1 $x_terminal [expr {$y_terminal - 0.105}] $x_source [expr {$y_terminal + 0.105}]
                rect m2 [expr {$x_terminal - 0.14}] [expr {$y_terminal - 0.145}] [expr {$x_terminal + 0.14}] [expr {$y_terminal + 0.5}]
                continue
            }
            if {$side eq "down"} {
                set level [expr {$net eq $supply ? -1 : [dict get $level_down $net]}]
                set ytrack [expr {$y_tie + 0.6 * ($level + 1)}]
            } else {
                set ytrack [expr {$y_level_up + 0.6 * [dict get $level_up $net]}]
            }
            set type [dict get $geometry $cell type]
            if {$type eq "pnp"} {
                cut 1 $x_terminal $y_terminal
            } elseif {$side eq "down" && $type ne "res" && [dict get $geometry $cell drop] > 0} {
                set y_stripe [expr {$y_base + [dict get $geometry $cell stripe_y] - $by0}]
                rect m1 [expr {$x_terminal - 0.13}] [expr {$y_terminal - 0.15}] [expr {$x_terminal + 0.13}] $y_stripe
                cut 1 $x_terminal $y_terminal
            }
            rect m2 [expr {$x_terminal - 0.1}] $y_terminal [expr {$x_terminal + 0.1}] $ytrack
            cut 2 $x_terminal $ytrack
            dict lappend tracks $net,$ytrack $x_terminal
        }
    }

    # Guard ring round the mirror, from the given device to the given one.
    # Its south side stands in for the tie strip, whose contacts would
    # otherwise crowd the ring's.
    set left [expr {$x0 - 0.4}]
    set right [expr {$right + 0.4}]
    set strip $left
    if {$ring ne ""} {
        lassign $ring first last
        lassign [lindex $items $first] first_cell x_first
        lassign [lindex $items $last] last_cell x_last
        set ring_left [expr {$x_first + [lindex [dict get $geometry $first_cell bbox] 0] - 1.0}]
        set ring_right [expr {$x_last + [lindex [dict get $geometry $last_cell bbox] 2] + 1.0}]
        lappend rings [list $kind $ring_left $y_tie $ring_right [expr {$top + 0.3}]]
        set strip [expr {$ring_right + 0.8}]
    }

    # Tie strip along the band, with the supply's track over it
    setbox $strip [expr {$y_tie - 0.15}] $right [expr {$y_tie + 0.15}]
    if {$kind eq "nmos"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        setbox [expr {$strip - 0.07}] [expr {$y_tie - 0.22}] [expr {$right + 0.07}] [expr {$y_tie + 0.22}]
        paint nsd
        rect m1 [expr {$strip - 0.05}] [expr {$y_tie - 0.15}] [expr {$right + 0.05}] [expr {$y_tie + 0.15}]
        rect nwell [expr {$left - 0.6}] [expr {$y_tie - 0.7}] [expr {$right + 0.6}] $y_top
    }
    set taps {}
    dict for {key xs} $tracks {
        lappend taps {*}$xs
    }
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + 6.0}]} {
        set free $x
        while {[llength [lmap x_terminal $taps {expr {abs($x_terminal - $free) < 0.7 ? 1 : [continue]}}]]} {
            set free [expr {$free + 0.1}]
        }
        if {($ring ne "" && $free > $ring_right - 0.5 && $free < $strip + 0.5) || $free > $right - 0.3} {
            continue
        }
        stack $free $y_tie 1 3
        dict lappend tracks $supply,$y_tie $free
    }
    dict lappend tracks $supply,$y_tie $left $right

    # Metal3 tracks, each reaching its spines
    dict for {key xs} $tracks {
        lassign [split $key ,] net y
        set ends [expr {$y == $y_tie ? [dict get $spine $net] : [reached $net $xs]}]
        foreach x $ends {
            lappend xs $x
            cut 3 $x $y
            dict lappend reach $net,$x $y
        }
        set xs [lsort -real $xs]
        set low [lindex $xs 0]
        set high [expr {max([lindex $xs end], $low + 0.3)}]
        rect m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }
    set cursor [expr {$top + ($ring eq "" ? 0.6 : 1.6)}]
    puts [format "band %-10s y %6.2f to %6.2f, x to %6.2f, levels %d under and %d over" \
        $name $y_tie $top $right $count_down $count_up]
}
set y_devices $cursor

# ---- guard rings -----------------------------------------------------------
foreach ring $rings {
    lassign $ring kind left bottom right top
    setbox $left $bottom $right $top
    if {$kind eq "nmos"} {
        sg13g2::subconn_guard_draw
    } else {
        sg13g2::guard_ring_draw nsc nsd
        rect nwell [expr {$left - 0.6}] [expr {$bottom - 0.6}] [expr {$right + 0.6}] [expr {$top + 0.6}]
    }
}

# ---- decoupling capacitors -------------------------------------------------
# Each plate leaves across the north edge: the bottom plate (Metal5) through
# a tab, the top plate (TopMetal1) through TopVia1 onto a Metal5 island.
# Metal4 stubs take both down to Metal3 straps of their own height above the
# bands, and the straps run to the spines.
proc free_slot {x} {
    set slot [expr {round($x / 0.6)}]
    while {$slot in $::taken || ($slot - 1) in $::taken || ($slot + 1) in $::taken} {
        incr slot
    }
    lappend ::taken $slot
    return [expr {$slot * 0.6}]
}

proc plate {cell x edge upper lower} {
    set half [lindex [dict get $::geometry $cell bbox] 2]
    lassign [dict get $::geometry $cell bbox] bx0 by0
    setbox [expr {$x + $bx0}] [expr {$edge - 2 * $half}] [expr {$x + $bx0}] [expr {$edge - 2 * $half}]
    getcell $cell
    set x_upper [free_slot [expr {$x - 3.0}]]
    set x_lower [free_slot [expr {$x + 3.0}]]
    set y_island [expr {$edge + 2.3}]
    set y_tab [expr {$edge + 0.6}]
    rect m6 [expr {$x_upper - 1.0}] [expr {$edge - $half}] [expr {$x_upper + 1.0}] [expr {$edge + 3.0}]
    setbox [expr {$x_upper - 0.31}] [expr {$y_island - 0.31}] [expr {$x_upper + 0.31}] [expr {$y_island + 0.31}]
    sg13g2::via5_draw
    cut 4 $x_upper $y_island
    rect m5 [expr {$x_lower - 0.5}] [expr {$edge - 0.2}] [expr {$x_lower + 0.5}] [expr {$edge + 0.9}]
    cut 4 $x_lower $y_tab
    return [list $upper $x_upper $y_island $lower $x_lower $y_tab]
}

set edge_north [expr {$y_devices + 0.5}]
set y_north [expr {$edge_north + 3.6}]
set straps [dict create]
foreach {cell x upper lower} $plates {
    foreach {net x_stub y_via} [plate $cell $x $edge_north $upper $lower] {
        dict lappend straps $net [list $x_stub $y_via]
    }
}
set level 0
dict for {net stubs} $straps {
    set y [expr {$edge_north + 0.9 + 0.6 * $level}]
    set xs {}
    foreach stub $stubs {
        lassign $stub x_stub y_via
        rect m4 [expr {$x_stub - 0.15}] [expr {min($y, $y_via) - 0.15}] \
            [expr {$x_stub + 0.15}] [expr {max($y, $y_via) + 0.15}]
        cut 3 $x_stub $y
        lappend xs $x_stub
    }
    set x_spine [reached $net $xs]
    cut 3 $x_spine $y
    dict lappend reach $net,$x_spine $y
    lappend xs $x_spine
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    incr level
}

# ---- spines and pins -------------------------------------------------------
set south {vbp vbc vbtp vbtn}
set north {vdd vss}
set west  {bias_en range_low_b rdy}
set index 0
foreach net $west {
    set x [lindex [dict get $spine $net] 0]
    set y [expr {0.6 + 0.6 * $index}]
    rect m3 0.0 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut 3 $x $y
    dict lappend reach $net,$x $y
    port_label $net metal3 0.15 $y
    incr index
}
foreach net $south {
    dict lappend reach $net,[lindex [dict get $spine $net] 0] 0.15
}
foreach net $north {
    foreach x [dict get $spine $net] {
        if {$x < 2.0 || $x > $x1 - 2.0} {
            dict lappend reach $net,$x [expr {$y_north - 0.15}]
        }
    }
}
dict for {key ys} $reach {
    lassign [split $key ,] net x
    set ys [lsort -real $ys]
    set low [expr {$net in $south ? 0.0 : [lindex $ys 0] - 0.15}]
    set high [expr {$net in $north && ($x < 2.0 || $x > $x1 - 2.0) ? $y_north : [lindex $ys end] + 0.15}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}
foreach net $south {
    port_label $net metal4 [lindex [dict get $spine $net] 0] 0.15
}
foreach net $north {
    port_label $net metal4 [lindex [dict get $spine $net] 0] [expr {$y_north - 0.15}]
}

# ---- outline ---------------------------------------------------------------
save cgm_bias
select top cell
lassign [boxmicrons] bx0 by0 bx1 by1
puts [format "cgm_bias: %.2f x %.2f um, %.0f um2" [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] \
    [expr {($bx1 - $bx0) * ($by1 - $by0)}]]
foreach net [list {*}$south {*}$north {*}$west] {
    puts "pin $net [dict get $spine $net]"
}
gds write $root/build/gds/cgm_bias.gds
resistor_layers $root/build/gds/cgm_bias.gds
quit -noprompt
