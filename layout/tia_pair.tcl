# ----------------------------------------------------------------------------
# tia_pair.tcl   draws the main and replica amplifier pair
# ----------------------------------------------------------------------------
# Devices sit in horizontal bands. Terminals land on Metal3 tracks of their
# band, and Metal4 spines join the tracks of one net across bands. The main
# amplifier (A) lies at x < 0 and the replica (B) mirrors it at x > 0.
# Signal capacitors sit below the bands and the clamp capacitors above them.

set root [pwd]
source [file join $root layout draw.tcl]
file mkdir build/layout build/gds
foreach stale [glob -nocomplain build/layout/*.mag] {
    file delete $stale
}
cd build/layout
units internal
snap internal

# ---- device cells ----------------------------------------------------------
# Each cell is drawn once. Its geometry, relative to the cell origin, is read
# back from the generator's own port labels. The generator covers every
# stripe with Metal2. A smaller via coverage (percent, centred) leaves it at
# the middle only, which cuts the coupling between source and drain.
proc mos {kind w l nf side {vias 100}} {
    set name [string map {. p} "${kind}_w${w}_l${l}_f${nf}_$side"]
    if {$vias != 100} {
        append name _v$vias
    }
    if {[dict exists $::geometry $name]} {
        return $name
    }
    set bbox [draw_device $name sg13_lv_$kind [dict create w $w l $l nf $nf \
        topc [expr {$side eq "t"}] botc [expr {$side eq "b"}] \
        conn_gates [expr {$l < 0.3}] viasrc $vias viadrn $vias]]
    lassign [label_at [expr {$nf == 1 ? "D" : "D0"}]] stripe_x stripe_y
    set pitch [expr {[lindex [label_at [expr {$nf == 1 ? "S" : "S1"}]] 0] - $stripe_x}]
    set pad_y [lindex [label_at [expr {$nf == 1 || $l < 0.3 ? "G" : "G0"}]] 1]
    dict set ::geometry $name [dict create type mos bbox $bbox nf $nf w $w l $l \
        pitch $pitch stripe_x $stripe_x stripe_y $stripe_y \
        pad_x [expr {$stripe_x + $pitch / 2.0}] pad_y $pad_y]
    return $name
}

proc resistor {kind w l} {
    return [resistor_cell [string map {. p} "${kind}_w${w}_l${l}"] $kind $w $l]
}

proc capacitor {side} {
    return [capacitor_cell [string map {. p} "cmim_$side"] $side]
}

proc place {cell x y} {
    lassign [dict get $::geometry $cell bbox] x0 y0
    setbox [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x0}] [expr {$y + $y0}]
    getcell $cell
}

# ---- nets of the two amplifiers --------------------------------------------
set geometry [dict create]
set shared {vss vdd vcm vbp vbc hold hold_b range_low range_low_b}
set portname {
    A,sum summ   B,sum sumr   A,out outp   B,out outn
    A,fb  fbp    B,fb  fbn    A,apd apd    B,apd dummy
}

proc net {side name} {
    if {[string match *#* $name]} {
        lassign [split $name #] base slot
        return "[net $side $base]#$slot"
    }
    if {$name in $::shared} {
        return $name
    }
    if {[dict exists $::portname $side,$name]} {
        return [dict get $::portname $side,$name]
    }
    return ${name}_$side
}

proc both {name} {
    return [lsort -unique [list [net A $name] [net B $name]]]
}

# ---- tracks and spines -----------------------------------------------------
# A track is a Metal3 line of one net in one band; it grows to cover every
# point added to it. A spine is a Metal4 line at a fixed x. A slot named
# net#what is a second track of that net in the same band. A band without
# its own slot for a net uses the slot of the band it borrows from.
proc track_add {band net x} {
    if {![dict exists $::slots $band $net]} {
        set band [dict get $::lender $band]
    }
    dict lappend ::tracks $band,$net $x
    return [dict get $::slots $band $net]
}

proc spine_add {net x y} {
    dict lappend ::spines $net,$x $y
}

# Stripe or pad terminal straight onto its track in Metal2
proc tap {band net x y {width 0.28}} {
    set ytrack [track_add $band $net $x]
    if {abs($ytrack - $y) > 0.01} {
        set low [expr {min($y, $ytrack)}]
        set high [expr {max($y, $ytrack)}]
        set half [expr {$width / 2.0}]
        rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
    cut 2 $x $ytrack
}

# ---- bands -----------------------------------------------------------------
set pitch 0.6
set cursor 0.0

# Devices are {cell x drain source gate} (MOS) or {cell x top bottom} (resistor)
proc band {name devices centre above below tie} {
    global pitch cursor
    set top -1e9
    set bottom 1e9
    foreach device $devices {
        set cell [lindex $device 0]
        lassign [dict get $::geometry $cell bbox] x0 y0 x1 y1
        set offset [expr {[dict get $::geometry $cell type] eq "mos" ? [dict get $::geometry $cell stripe_y] : 0.0}]
        set top [expr {max($top, $y1 - $offset)}]
        set bottom [expr {min($bottom, $y0 - $offset)}]
    }
    set margin [expr {$tie in {"" nwell} ? 0.45 : 1.5}]
    set yc [expr {$cursor + $margin + [llength $below] * $pitch + 0.15 - $bottom}]
    set slots [dict create]
    foreach {names offset} $centre {
        foreach slot $names {
            dict set slots $slot [expr {$yc + $offset}]
        }
    }
    set index 0
    foreach names $above {
        foreach slot $names {
            dict set slots $slot [expr {$yc + $top + 0.6 + $index * $pitch}]
        }
        incr index
    }
    set index 0
    foreach names $below {
        foreach slot $names {
            dict set slots $slot [expr {$yc + $bottom - 0.6 - $index * $pitch}]
        }
        incr index
    }
    dict set ::slots $name $slots
    set low [expr {$cursor}]
    set high [expr {$yc + $top + 0.45 + [llength $above] * $pitch}]
    set left 1e9
    set right -1e9
    foreach device $devices {
        set cell [lindex $device 0]
        set x [lindex $device 1]
        lassign [dict get $::geometry $cell bbox] x0 y0 x1 y1
        set left [expr {min($left, $x + $x0)}]
        set right [expr {max($right, $x + $x1)}]
        if {[dict get $::geometry $cell type] eq "mos"} {
            lassign $device cell x drain source gate
            set y [expr {$yc - [dict get $::geometry $cell stripe_y]}]
            place $cell $x $y
            set nf [dict get $::geometry $cell nf]
            set step [dict get $::geometry $cell pitch]
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$x + [dict get $::geometry $cell stripe_x] + $k * $step}]
                set terminal [expr {$k % 2 ? $source : $drain}]
                tap $name $terminal $xs $yc 0.2
            }
            # Short gates are joined in Metal2, and one riser serves four
            # fingers. The kit's gate link leaves too little Metal2 space at
            # 0.5 um, so those fingers rise one by one.
            set every [expr {[dict get $::geometry $cell l] < 0.3 ? 4 : 1}]
            for {set k 0} {$k < $nf} {incr k $every} {
                set xp [expr {$x + [dict get $::geometry $cell pad_x] + $k * $step}]
                tap $name $gate $xp [expr {$y + [dict get $::geometry $cell pad_y]}]
            }
        } else {
            lassign $device cell x upper lower
            place $cell $x $yc
            foreach terminal [list $upper $lower] end {top bottom} {
                if {[dict exists $slots $terminal]} {
                    tap $name $terminal $x [expr {$yc + [dict get $::geometry $cell $end]}]
                }
            }
        }
    }
    dict set ::extent $name [list $left $low $right $high $yc]
    if {$tie in {ntap nwell}} {
        rect nwell [expr {$left - 0.4}] [expr {$low + 0.3}] [expr {$right + 0.4}] $high
    }
    if {$tie in {ptap ntap}} {
        lappend ::ties [list $tie [expr {$low + 0.9}] $left $right]
    }
    set cursor [expr {$high + 0.6}]
    return $yc
}

# Metal2 link between two resistor pads of one band
proc jumper {band cell x0 x1 end} {
    set y [expr {[lindex [dict get $::extent $band] 4] + [dict get $::geometry $cell $end]}]
    rect m2 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

# Packs devices outwards from x = -gap on the main side and mirrors them.
# A spec is {cell drain source gate} with names local to one amplifier.
proc pair {specs {gap 1.0}} {
    set devices {}
    set x [expr {-$gap}]
    foreach spec $specs {
        lassign $spec cell drain source gate
        lassign [dict get $::geometry $cell bbox] x0 y0 x1 y1
        set centre [expr {$x - $x1}]
        lappend devices [list $cell $centre [net A $drain] [net A $source] [net A $gate]]
        lappend devices [list $cell [expr {-$centre}] [net B $drain] [net B $source] [net B $gate]]
        set x [expr {$centre + $x0 - 0.6}]
    }
    return $devices
}

# One row of a common-centroid array. A units take their gates from the top
# and B units from the bottom.
proc array_row {order cells dummy spacing drain source gate} {
    lassign $cells top bottom end
    set devices {}
    set column 0
    foreach unit [split $order ""] {
        set x [expr {($column - 4.5) * $spacing}]
        switch $unit {
            A {lappend devices [list $top $x [net A $drain] [net A $source] [net A $gate]]}
            B {lappend devices [list $bottom $x [net B $drain] [net B $source] [net B $gate]]}
            D {lappend devices [list $end $x $dummy $dummy $dummy#gate]}
        }
        incr column
    }
    return $devices
}

# Two rows of 16 units and four dummies. Each amplifier's units in the upper
# row stand where the other's stand in the lower row, and the tracks of the
# two rows mirror about the shared dummy gate track between them, so main
# and replica see the same wiring.
proc array_pair {rows cells dummy spacing drain source gate centres tie} {
    global first second
    lassign $rows lower upper
    lassign $cells top bottom
    band $lower [array_row $first [list $top $bottom $top] $dummy $spacing $drain $source $gate] \
        [lindex $centres 0] [list [net A $gate] $dummy#gate] [list [net B $gate]] $tie
    set ::cursor [dict get $::slots $lower $dummy#gate]
    dict set ::lender $upper $lower
    band $upper [array_row $second [list $top $bottom $bottom] $dummy $spacing $drain $source $gate] \
        [lindex $centres 1] [list [net A $gate]] [list [net B $gate]] \
        [expr {$tie eq "ntap" ? "nwell" : ""}]
}

# ---- device cells ----------------------------------------------------------
set load_t      [mos pmos 5 0.5 2 t]
set load_b      [mos pmos 5 0.5 2 b]
set casc_t      [mos nmos 5 0.25 8 t]
set casc_b      [mos nmos 5 0.25 8 b]
set input_t     [mos nmos 5 0.5 2 t]
set input_b     [mos nmos 5 0.5 2 b]
set clamp       [mos pmos 5 0.13 20 t]
set clampin     [mos pmos 10 0.13 20 t]
set holdp       [mos pmos 5 0.13 4 t]
set biasp       [mos pmos 10 0.13 2 t]
set parkp       [mos pmos 1 0.13 1 t]
set holdn       [mos nmos 5 0.13 4 t]
set biasn       [mos nmos 10 0.13 2 t]
set parkn       [mos nmos 1 0.13 1 t]
set shiftn      [mos nmos 2 0.13 1 t]
set switch_low  [mos nmos 10 0.13 10 t 20]
set shift_low   [mos nmos 5 0.13 2 t]
set load_low    [mos pmos 5 0.5 2 t 20]
set load_switch [mos pmos 5 0.13 8 t]
set rf          [resistor rppd 1.0 10.8]
set rq          [resistor rppd 10.0 0.5]
set rdiv        [resistor rhigh 0.5 5.5]
set rlow        [resistor rppd 1.0 4.6]
set cf          [capacitor 15.0]
set clow        [capacitor 17.5]
set cclamp      [capacitor 25.0]
set cdummy      [capacitor 25.65]

load tia_pair -silent
box 0 0 0 0
set tracks [dict create]
set spines [dict create]
set slots  [dict create]
set lender [dict create]
set ties   {}

# ---- capacitors ------------------------------------------------------------
# A capacitor is {cell x top bottom x_top x_bottom}, the last two being the
# x of the plate tabs. Clow turns both tabs towards the axis to keep fb and
# feedback_low short.
set capacitors {}
set half_cf [lindex [dict get $geometry $cf bbox] 2]
set half_clow [lindex [dict get $geometry $clow bbox] 2]
set half_cclamp [lindex [dict get $geometry $cclamp bbox] 2]
set half_cdummy [lindex [dict get $geometry $cdummy bbox] 2]
set plate_top [expr {2 * $half_cdummy}]
set x_cf [expr {1.0 + $half_cf}]
set x_clow [expr {$x_cf + $half_cf + 1.5 + $half_clow}]
set x_feedback [expr {$x_clow - 2.0}]
foreach side {A B} sign {-1 1} {
    lappend capacitors [list $cf [expr {$sign * $x_cf}] [net $side sum] [net $side fb] \
        [expr {$sign * ($x_cf - 2.0)}] [expr {$sign * ($x_cf + 2.0)}]]
    lappend capacitors [list $clow [expr {$sign * $x_clow}] [net $side fb] [net $side feedback_low] \
        [expr {$sign * ($x_clow - 6.0)}] [expr {$sign * $x_feedback}]]
}

# ---- resistor band ---------------------------------------------------------
# Level shift, feedback and quench resistors sit side by side near the axis;
# the clamp divider runs outwards. The low range's feedback resistor and
# level shift sit between the quench resistor and the divider. Pad links
# carry the inner nodes.
set cursor [expr {$plate_top + 4.0}]
set resistors {}
set x_rq [expr {7.5 + 2.0 + 5.0}]
set x_low [expr {$x_rq + 5.0 + 1.5}]
set x_shift [expr {$x_low + 7.0}]
set x_div [expr {$x_low + 8.0}]
foreach side {A B} sign {-1 1} {
    lappend resistors [list $rf [expr {$sign * 1.5}] [net $side sum] [net $side fb]]
    lappend resistors [list $rf [expr {$sign * 3.5}] [net $side sum] shift1]
    lappend resistors [list $rf [expr {$sign * 5.5}] shift2 shift1]
    lappend resistors [list $rf [expr {$sign * 7.5}] shift2 [net $side shift3]]
    lappend resistors [list $rq [expr {$sign * $x_rq}] [net $side sum] [net $side apd]]
    lappend resistors [list $rlow [expr {$sign * $x_low}] [net $side feedback_low] [net $side fb]]
    lappend resistors [list $rlow [expr {$sign * ($x_low + 2.0)}] [net $side sum] shift_low1]
    lappend resistors [list $rlow [expr {$sign * ($x_low + 4.0)}] shift_low2 shift_low1]
    lappend resistors [list $rlow [expr {$sign * ($x_low + 6.0)}] shift_low2 [net $side shift_low3]]
    for {set k 0} {$k < 9} {incr k} {
        set upper [expr {$k == 2 ? [net $side clamp_gate] : ($k == 8 ? "vss" : "")}]
        set lower [expr {$k == 0 ? "vcm" : ""}]
        lappend resistors [list $rdiv [expr {$sign * ($x_div + 1.3 * $k)}] $upper $lower]
    }
}
band res $resistors {} \
    [list [both sum] [both clamp_gate] [both feedback_low] vss] \
    [list [both apd] [both shift3] vcm [both shift_low3] [both fb]] \
    ptap
foreach sign {-1 1} {
    jumper res $rf [expr {$sign * 3.5}] [expr {$sign * 5.5}] bottom
    jumper res $rf [expr {$sign * 5.5}] [expr {$sign * 7.5}] top
    jumper res $rlow [expr {$sign * ($x_low + 2.0)}] [expr {$sign * ($x_low + 4.0)}] bottom
    jumper res $rlow [expr {$sign * ($x_low + 4.0)}] [expr {$sign * ($x_low + 6.0)}] top
    for {set k 0} {$k < 8} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        jumper res $rdiv [expr {$sign * ($x_div + 1.3 * $k)}] [expr {$sign * ($x_div + 1.3 * ($k + 1))}] $end
    }
}

# ---- switch and clamp bands ------------------------------------------------
# The range switch Mlow joins the hold switches next to the summing node
# spine. The low range's load units and their switch follow the output's
# hold switch. Their gate track is a second load_gate track, because a gate
# pad cannot reach a centre track past the stripes at 0.5 um.
band hold_n [pair [list \
        [list $holdn sum vcm hold] \
        [list $holdn out vcm hold] \
        [list $shiftn shift3 vss hold_b] \
        [list $switch_low feedback_low sum range_low] \
        [list $shift_low shift_low3 vss range_low]]] \
    [list vcm -2.7 [both feedback_low] -2.1 [both out] -1.5 [both shift_low3] -0.9 \
        [both shift3] -0.3 vss 0.3 [both sum] 1.5] \
    {hold hold_b range_low} {} ptap
set cursor [expr {$cursor + 1.0}]
band bias_p [pair [list \
        [list $holdp sum vcm hold_b] \
        [list $holdp out vcm hold_b] \
        {*}[lrepeat 6 [list $load_low out load_low load_gate#gate]] \
        [list $load_switch load_low vdd range_low_b] \
        [list $biasp load_gate vbp hold] \
        [list $biasp cascode_gate vbc hold] \
        [list $parkp load_gate vdd hold_b]]] \
    [list [both load_low] -2.7 vcm -2.1 vbp -1.5 [both load_gate] -0.9 vdd -0.3 vbc 0.3 \
        [both cascode_gate] 0.9 [both out] 1.5 [both sum] 2.1] \
    [list hold_b hold range_low_b [both load_gate#gate]] {} ntap
band clamp_p [pair [list \
        [list $clamp vss sum out] \
        [list $clampin vss sum clamp_gate]]] \
    [list [both sum] 0.9 vss -0.9] \
    [list [both out] [both clamp_gate]] {} ntap

# ---- matched arrays --------------------------------------------------------
set first  DABBAABBAD
set second DBAABBAABD
set cursor [expr {$cursor + 1.0}]
array_pair {input_1 input_2} [list $input_t $input_b] vss 2.6 drain vss sum [list \
    [list [net A drain] 0.9 [net B drain] -0.9 vss  0.3] \
    [list [net A drain] 0.9 [net B drain] -0.9 vss -0.3]] ring
set ring_top [expr {$cursor - 0.3}]
array_pair {cascode_1 cascode_2} [list $casc_t $casc_b] vss 5.84 out drain cascode_gate [list \
    [list [net A out] 1.5 [net B out] -1.5 [net A drain] 0.9 [net B drain] -0.9 vss  0.3] \
    [list [net A out] 1.5 [net B out] -1.5 [net A drain] 0.9 [net B drain] -0.9 vss -0.3]] ptap
set cursor [expr {$cursor + 1.0}]
array_pair {load_1 load_2} [list $load_t $load_b] vdd 2.6 out vdd load_gate [list \
    [list [net A out] 1.5 [net B out] -1.5 vdd  0.3] \
    [list [net A out] 1.5 [net B out] -1.5 vdd -0.3]] ntap

# ---- bias switches ---------------------------------------------------------
# The bias switches carry no signal net, so they sit above the loads and off
# the path of the summing node and output spines.
set cursor [expr {$cursor + 1.0}]
band bias_n [pair [list \
        [list $biasn load_gate vbp hold_b] \
        [list $biasn cascode_gate vbc hold_b] \
        [list $parkn cascode_gate vss hold]]] \
    [list [both cascode_gate] -0.9 vss -0.3 [both load_gate] 0.3 vbp 0.9 vbc 1.5] \
    {hold_b hold} {} ptap

# ---- clamp capacitor tracks ------------------------------------------------
# The clamp capacitors lie above the bias switches, clear of every signal
# net, and reach the channels through two tracks below them.
set y_clamp_gate [expr {$cursor + 0.3}]
set y_clamp_vss [expr {$cursor + 0.9}]
set clamp_edge [expr {$y_clamp_vss + 3.4}]
dict set slots clamp [dict create [net A clamp_gate] $y_clamp_gate \
    [net B clamp_gate] $y_clamp_gate vss $y_clamp_vss]
set x_cclamp [expr {1.0 + $half_cclamp}]

# ---- channels --------------------------------------------------------------
# Spines of one amplifier's own nets run in its channel; shared nets get a
# spine in both channels. The summing node, output and cascode node run
# inside the arrays instead, at an x that all their bands reach anyway. So
# do the low range's feedback_low and shift_low3, from the capacitor row and
# the resistor band up to their switches.
set reach 0.0
dict for {band box} $extent {
    lassign $box left low right high
    set reach [expr {max($reach, -$left, $right)}]
}
set channel {}
foreach {name x} [list sum 2.5 out 5.5 drain 7.0 feedback_low $x_feedback shift_low3 $x_shift] {
    foreach side {A B} sign {-1 1} {
        dict lappend channel [net $side $name] [expr {$sign * $x}]
    }
}
set index 0
foreach name {load_gate cascode_gate clamp_gate shift3 vss vdd vcm vbp vbc hold hold_b \
        range_low range_low_b} {
    set x [expr {$reach + 1.2 + 0.8 * $index}]
    foreach side {A B} sign {-1 1} {
        dict lappend channel [net $side $name] [expr {$sign * $x}]
    }
    incr index
}
set outer [expr {$reach + 1.2 + 0.8 * $index}]

# ---- substrate and well ties -----------------------------------------------
foreach tie $ties {
    lassign $tie kind y left right
    set supply [expr {$kind eq "ptap" ? "vss" : "vdd"}]
    setbox $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    if {$kind eq "ptap"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        setbox [expr {$left - 0.07}] [expr {$y - 0.22}] [expr {$right + 0.07}] [expr {$y + 0.22}]
        paint nsd
    }
    set xs [dict get $channel $supply]
    rect m1 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs 1] + 0.25}] [expr {$y + 0.15}]
    foreach x $xs {
        stack $x $y 1 4
        spine_add $supply $x $y
    }
}

# Guard ring around the input array, tied down at its lower edge
lassign [dict get $extent input_1] left low
set ring_left [expr {$left - 0.6}]
setbox $ring_left [expr {$low + 0.9}] [expr {-$ring_left}] $ring_top
sg13g2::subconn_guard_draw
set y [expr {$low + 0.9}]
set xs [dict get $channel vss]
rect m1 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs 1] + 0.25}] [expr {$y + 0.15}]
foreach x $xs {
    stack $x $y 1 4
    spine_add vss $x $y
}

# ---- capacitors and their spines -------------------------------------------
# Each plate leaves towards its tracks: the bottom plate (Metal5) through a
# tab, the top plate (TopMetal1) through TopVia1 onto a Metal5 island. A
# short spine takes both to their tracks. The signal capacitors face up to
# the resistor band and the clamp capacitors face down.
proc plates {cell x edge direction band upper lower x_upper x_lower} {
    set half [lindex [dict get $::geometry $cell bbox] 2]
    set y [expr {$edge - $direction * $half}]
    place $cell $x $y
    set y_island [expr {$edge + $direction * 2.3}]
    set y_tab [expr {$edge + $direction * 0.6}]
    set y_end [expr {$edge + $direction * 3.0}]
    rect m6 [expr {$x_upper - 1.0}] [expr {min($y, $y_end)}] [expr {$x_upper + 1.0}] [expr {max($y, $y_end)}]
    setbox [expr {$x_upper - 0.31}] [expr {$y_island - 0.31}] [expr {$x_upper + 0.31}] [expr {$y_island + 0.31}]
    sg13g2::via5_draw
    cut 4 $x_upper $y_island
    set y0 [expr {$edge - $direction * 0.2}]
    set y1 [expr {$edge + $direction * 0.9}]
    rect m5 [expr {$x_lower - 0.5}] [expr {min($y0, $y1)}] [expr {$x_lower + 0.5}] [expr {max($y0, $y1)}]
    cut 4 $x_lower $y_tab
    foreach terminal [list $upper $lower] x_spine [list $x_upper $x_lower] y_via [list $y_island $y_tab] {
        spine_add $terminal $x_spine $y_via
        set ytrack [track_add $band $terminal $x_spine]
        spine_add $terminal $x_spine $ytrack
        cut 3 $x_spine $ytrack
    }
}

# The dummy keeps 6 um from Clow B, because their facing top plates would
# otherwise couple fb of the replica alone.
set x_dummy [expr {max($outer + 2.5, $x_clow + $half_clow + 6.0 + $half_cdummy)}]
lappend capacitors [list $cdummy $x_dummy [net B apd] vss [expr {$x_dummy - 2.0}] [expr {$x_dummy + 2.0}]]
foreach capacitor $capacitors {
    lassign $capacitor cell x upper lower x_upper x_lower
    plates $cell $x $plate_top 1 res $upper $lower $x_upper $x_lower
}
foreach side {A B} sign {-1 1} {
    set x [expr {$sign * $x_cclamp}]
    plates $cclamp $x $clamp_edge -1 clamp [net $side clamp_gate] vss \
        [expr {$x + $sign * 2.0}] [expr {$x - $sign * 2.0}]
}

# ---- tracks to channel spines ----------------------------------------------
dict for {key xs} $tracks {
    lassign [split $key ,] band slot
    set y [dict get $slots $band $slot]
    set name [lindex [split $slot #] 0]
    if {[dict exists $channel $name]} {
        foreach x [dict get $channel $name] {
            lappend xs $x
            spine_add $name $x $y
            cut 3 $x $y
        }
    }
    set xs [lsort -real $xs]
    if {[lindex $xs end] - [lindex $xs 0] < 0.3} {
        lappend xs [expr {[lindex $xs 0] + 0.3}]
    }
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

dict for {key ys} $spines {
    lassign [split $key ,] name x
    set ys [lsort -real $ys]
    if {[lindex $ys end] - [lindex $ys 0] < 0.3} {
        lappend ys [expr {[lindex $ys 0] + 0.3}]
    }
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# ---- ports -----------------------------------------------------------------
proc port_label {name layer x y} {
    setbox $x $y $x $y
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

set index 1
foreach name {apd summ sumr outp outn fbp fbn vbp vbc hold hold_b range_low range_low_b vcm vdd vss} {
    set found 0
    dict for {key ys} $spines {
        lassign [split $key ,] spine x
        if {$spine eq $name} {
            port_label $name metal4 $x [lindex [lsort -real $ys] 0]
            set found 1
            break
        }
    }
    if {!$found} {
        dict for {key xs} $tracks {
            lassign [split $key ,] band track
            if {$track eq $name} {
                port_label $name metal3 [lindex $xs 0] [dict get $slots $band $name]
                break
            }
        }
    }
}

save tia_pair
select top cell
puts "tia_pair: [boxmicrons]"
gds write $root/build/gds/tia_pair.gds

# ---- resistor implant layers -----------------------------------------------
# Magic's GDS leaves out EXTBlock (111/0) of rppd and rhigh and the nSD
# (7/0) of rhigh, without which neither is a resistor. They are added to the
# resistor cells here, over the poly and its resistor body grown by 0.18 um and over the pSD.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grow = int(round(0.18 / layout.dbu))
poly, body, psd = layout.layer(5, 0), layout.layer(128, 0), layout.layer(14, 0)
extblock, nsd = layout.layer(111, 0), layout.layer(7, 0)
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(extblock).insert(resistor.merged().sized(grow))
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
layout.write(sys.argv[1])
} $root/build/gds/tia_pair.gds
quit -noprompt
