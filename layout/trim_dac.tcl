# ----------------------------------------------------------------------------
# trim_dac.tcl   draws the sign-magnitude trim DAC
# ----------------------------------------------------------------------------
# Every unit of the DAC owns one column: its PMOS source with the range and
# bit switches above the shared output track, and its cascode, switches and
# NMOS sink below it. Columns stand in four groups of 18 between dummy
# columns, and the units of each weight sit in point-symmetric pairs about
# the centre of the array. Terminals reach Metal3 tracks in the gaps between
# the bands through Metal2, the links inside a column run on Metal4, and
# Metal4 spines on the west side join the tracks and carry the pins.

set root [pwd]
source [file join $root layout draw.tcl]
file mkdir build/layout/trim_dac build/gds
foreach stale [glob -nocomplain build/layout/trim_dac/*.mag] {
    file delete $stale
}
cd build/layout/trim_dac
units internal
snap internal

# ---- device cells ----------------------------------------------------------
# Each cell is drawn once and read back through its own port labels: the
# stripe x of the left (D) and right (S) terminals, the stripe y and the gate
# pad. On the 0.3 um switches with a gate shorter than 2 um the kit's Via1
# on the stripes lands too close to the gate pad's, so those stripes keep
# Metal1 alone (vias 0) and rise to Metal2 away from the gate.
set geometry [dict create]

proc mos {kind w l side {vias 100}} {
    set name [string map {. p} "dac_${kind}_w${w}_l${l}_$side"]
    if {$vias != 100} {
        append name _v$vias
    }
    if {![dict exists $::geometry $name]} {
        dict set ::geometry $name [dict merge \
            [finger_geometry $name $kind $w $l $side $vias] [dict create side $side]]
    }
    return $name
}

set source_unit  [mos pmos 1   4    t]
set source_bit   [mos pmos 0.3 2    t]
set source_range [mos pmos 0.3 0.5  t 0]
set cascode      [mos nmos 1   0.5  b]
set sink_switch  [mos nmos 0.3 0.13 b 0]
set sink_unit    [mos nmos 1   4    b]

load trim_dac -silent
box 0 0 0 0

# ---- unit assignment -------------------------------------------------------
# Kinds: m0..m3 main-range units of bit b, l0..l3 the low range's copies,
# bc the cascode bias branch, bn the vbtn branch, d a dummy. Slots pair up
# through the centre, and the pairs are dealt from the centre outwards to
# the kind with the largest share still to place, so every weight spreads
# over the whole array. The lone main LSB shares the centre pair with one of
# its low-range copies, and the dummies take the corners.
set groups  4
set columns 18
set pitch   5.6

set kinds {
    {m0 l0} 1   {l0 l0} 1   {m1 m1} 1   {m2 m2} 2   {m3 m3} 4
    {l1 l1} 3   {l2 l2} 6   {l3 l3} 12  {bc bc} 2   {bn bn} 1   {bn d} 1
}
set pairs {}
for {set g 0} {$g < $groups / 2} {incr g} {
    for {set c 0} {$c < $columns} {incr c} {
        set dy [expr {$g - ($groups - 1) / 2.0}]
        set dx [expr {$c - ($columns - 1) / 2.0}]
        lappend pairs [list [expr {hypot($dx * $pitch, $dy * 17.0)}] $g $c]
    }
}
set pairs [lsort -real -index 0 $pairs]
set remaining [dict create]
set total [dict create]
foreach {kind count} $kinds {
    dict set remaining $kind $count
    dict set total $kind $count
}
set slot [dict create]
foreach pair $pairs {
    lassign $pair distance g c
    set best ""
    set share -1.0
    foreach {kind count} $kinds {
        set left [dict get $remaining $kind]
        if {$left > 0 && double($left) / $count > $share + 1e-9} {
            set best $kind
            set share [expr {double($left) / $count}]
        }
    }
    if {$best eq ""} {
        set best {d d}
    } else {
        dict incr remaining $best -1
    }
    dict set slot $g,[expr {$c + 1}] [lindex $best 0]
    dict set slot [expr {$groups - 1 - $g}],[expr {$columns - $c}] [lindex $best 1]
}
for {set g 0} {$g < $groups} {incr g} {
    dict set slot $g,0 d
    dict set slot $g,[expr {$columns + 1}] d
}

# ---- tracks ----------------------------------------------------------------
# A track is a Metal3 line of one net in one gap. It grows to cover every
# point added to it and reaches west to its net's spine.
set tracks [dict create]
set ylevel [dict create]

proc track_y {group gap net} {
    return [dict get $::ylevel $group,$gap,$net]
}

proc track_add {group gap net x} {
    dict lappend ::tracks $group,$gap,$net $x
    return [track_y $group $gap $net]
}

# Metal2 from (x, y) onto a track
proc tap {group gap net x y} {
    set ytrack [track_add $group $gap $net $x]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    cut 2 $x $ytrack
}

# Metal4 link between two stripes, through Metal3 pads. An end at level 1
# is a Metal1 riser.
proc link {x y0 y1 {level0 2} {level1 2}} {
    stack $x $y0 $level0 4
    stack $x $y1 $level1 4
    rect m4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# Metal4 link from a stripe down onto a track
proc link_track {group gap net x y} {
    set ytrack [track_add $group $gap $net $x]
    stack $x $y 2 4
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ytrack
    cut 3 $x $ytrack
}

# Metal1 bar between two stripes of one band, as tall as a 0.3 um stripe's
# Metal1
proc bar {x0 x1 y} {
    rect m1 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.08}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.08}]
}

# Metal1 grown from a 0.3 um stripe away from its gate pad, for the
# minimum-area rule. Returns the y of a Via1 on its far end.
proc extend {x y direction {half 0.13}} {
    rect m1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $direction * 0.45}]
    return [expr {$y + $direction * 0.3}]
}

# Metal2 grown below a stripe's Via1 where no wire lands on it, for the
# minimum-area rule
proc landing {x y} {
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] $y
}

# ---- devices ---------------------------------------------------------------
# Places a cell with its stripes on the band line y and returns the absolute
# x of its left and right stripes and its gate pad, and the pad's y.
proc device {cell x y} {
    set geometry [dict get $::geometry $cell]
    lassign [dict get $geometry bbox] x0 y0
    set origin [expr {$y - [dict get $geometry stripe_y]}]
    setbox [expr {$x + $x0}] [expr {$origin + $y0}] [expr {$x + $x0}] [expr {$origin + $y0}]
    getcell $cell
    return [list [expr {$x + [dict get $geometry left]}] [expr {$x + [dict get $geometry right]}] \
        [expr {$x + [dict get $geometry pad_x]}] [expr {$origin + [dict get $geometry pad_y]}]]
}

# Stripe taps towards the gate pad step 0.1 um outwards, clear of the pad's
# Metal2.
set outward 0.1

# ---- groups ----------------------------------------------------------------
proc extent {cell} {
    set geometry [dict get $::geometry $cell]
    lassign [dict get $geometry bbox] x0 y0 x1 y1
    set y [dict get $geometry stripe_y]
    return [list [expr {$y1 - $y}] [expr {$y - $y0}]]
}

set cursor 0.0
set ties {}
set left_edge [expr {-($columns + 2) * $pitch / 2.0}]
set right_edge [expr {-$left_edge}]

for {set g 0} {$g < $groups} {incr g} {
    set kinds_here {}
    for {set c 1} {$c <= $columns} {incr c} {
        lappend kinds_here [dict get $slot $g,$c]
    }
    set sources {}
    set sinks {}
    foreach kind $kinds_here {
        if {[regexp {^[ml]([0-3])$} $kind -> bit]} {
            lappend sources src_en_b$bit
            lappend sinks snk_en$bit
        }
    }
    set gaps [dict create \
        top      {vdd vbtp} \
        switches [list {*}[expr {[lsearch -glob $kinds_here l*] >= 0 ? "range_low_b" : ""}] {*}[lsort -unique $sources]] \
        out      {out} \
        sinks    [list vcasn {*}[lsort -unique $sinks] {*}[expr {[lsearch -glob $kinds_here l*] >= 0 ? "range_low" : ""}]] \
        bottom   [list vbtn {*}[expr {"bc" in $kinds_here ? "vcasm" : ""}] vss]]

    # Bands, with gaps of tracks at 0.6 um pitch between them
    set y [expr {$cursor - 0.9}]
    foreach net [dict get $gaps top] {
        dict set ylevel $g,top,$net $y
        set y [expr {$y - 0.6}]
    }
    set band [dict create]
    foreach {name cell gap} [list sources $source_unit switches switches $source_bit out \
            cascodes $cascode sinks sinks $sink_unit bottom] {
        lassign [extent $cell] above below
        set line [expr {$y - $above}]
        dict set band $name $line
        set y [expr {$line - $below - 0.6}]
        foreach net [dict get $gaps $gap] {
            dict set ylevel $g,$gap,$net $y
            set y [expr {$y - 0.6}]
        }
    }
    set nwell_bottom [expr {[dict get $band switches] - [lindex [extent $source_bit] 1] - 0.2}]
    rect nwell [expr {$left_edge - 0.5}] [expr {$cursor - 0.3}] [expr {$right_edge + 0.5}] $nwell_bottom
    lappend ties [list ntap $g [track_y $g top vdd]]
    lappend ties [list ptap $g [track_y $g bottom vss]]
    set cursor [expr {$y - 0.6}]

    set y_source [dict get $band sources]
    set y_switch [dict get $band switches]
    set y_cascode [dict get $band cascodes]
    set y_sink [dict get $band sinks]

    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [expr {$left_edge + ($c + 0.5) * $pitch}]
        set kind [dict get $slot $g,$c]

        # PMOS source
        lassign [device $source_unit $x $y_source] left right pad_x pad_y
        tap $g top vdd [expr {$right + $outward}] $y_source
        if {$kind eq "d"} {
            tap $g top vdd $pad_x $pad_y
            tap $g top vdd [expr {$left - $outward}] $y_source
        } else {
            tap $g top vbtp $pad_x $pad_y
        }

        # NMOS sink
        lassign [device $sink_unit $x $y_sink] sink_left sink_right pad_x pad_y
        switch -glob $kind {
            d {
                tap $g bottom vss $pad_x $pad_y
                tap $g bottom vss [expr {$sink_left - $outward}] $y_sink
                tap $g bottom vss [expr {$sink_right + $outward}] $y_sink
            }
            bc {
                tap $g bottom vcasm $pad_x $pad_y
                tap $g bottom vcasm [expr {$sink_left - $outward}] $y_sink
                tap $g bottom vss [expr {$sink_right + $outward}] $y_sink
            }
            bn {
                tap $g bottom vbtn $pad_x $pad_y
                tap $g bottom vbtn [expr {$sink_left - $outward}] $y_sink
                tap $g bottom vss [expr {$sink_right + $outward}] $y_sink
            }
            default {
                tap $g bottom vbtn $pad_x $pad_y
                tap $g bottom vss [expr {$sink_left - $outward}] $y_sink
            }
        }

        # Column chains
        switch -regexp -matchvar match $kind {
            {^m([0-3])$} {
                set bit [lindex $match 1]
                set offset [expr {$left - [dict get $geometry $source_bit left]}]
                lassign [device $source_bit $offset $y_switch] a b pad_x pad_y
                link $left $y_source $y_switch
                landing $a $y_switch
                extend $a $y_switch -1 0.15
                extend $b $y_switch -1 0.15
                tap $g switches src_en_b$bit $pad_x $pad_y
                tap $g out out $b $y_switch
            }
            {^l([0-3])$} {
                set bit [lindex $match 1]
                set offset [expr {$left - [dict get $geometry $source_range left]}]
                lassign [device $source_range $offset $y_switch] a b pad_x pad_y
                link $left $y_source [extend $a $y_switch -1] 2 1
                tap $g switches range_low_b $pad_x $pad_y
                set gap [expr {[lindex [dict get $geometry $source_range bbox] 2] + 0.3 \
                    - [lindex [dict get $geometry $source_bit bbox] 0]}]
                lassign [device $source_bit [expr {$offset + $gap}] $y_switch] a2 b2 pad_x pad_y
                bar $b $a2 $y_switch
                landing $a2 $y_switch
                extend $a2 $y_switch -1 0.15
                extend $b2 $y_switch -1 0.15
                tap $g switches src_en_b$bit $pad_x $pad_y
                tap $g out out $b2 $y_switch
            }
            {^bc$} {
                link $left $y_source $y_cascode
                set offset [expr {$left - [dict get $geometry $cascode left]}]
                lassign [device $cascode $offset $y_cascode] a b pad_x pad_y
                tap $g sinks vcasn $pad_x $pad_y
                tap $g sinks vcasn [expr {$a - $outward}] $y_cascode
                link_track $g bottom vcasm $b $y_cascode
            }
            {^bn$} {
                link $left $y_source $y_sink
            }
        }

        # Cascode and sink switches, chained by bars. The last reaches the
        # sink's drain through Metal4.
        if {[regexp {^([ml])([0-3])$} $kind -> range bit]} {
            set switch_width [expr {[lindex [dict get $geometry $sink_switch bbox] 2] \
                - [lindex [dict get $geometry $sink_switch bbox] 0]}]
            set cascode_width [expr {[lindex [dict get $geometry $cascode bbox] 2] \
                - [lindex [dict get $geometry $cascode bbox] 0]}]
            set x_lower [expr {$sink_right - [dict get $geometry $sink_switch right]}]
            set x_upper [expr {$x_lower - $switch_width - 0.3}]
            set x_cascode [expr {$x_upper - $switch_width / 2.0 - 0.3 - $cascode_width / 2.0}]
            lassign [device $cascode $x_cascode $y_cascode] a b pad_x pad_y
            tap $g out out $a $y_cascode
            tap $g sinks vcasn $pad_x $pad_y
            lassign [device $sink_switch $x_upper $y_cascode] a2 b2 pad_x pad_y
            bar $b $a2 $y_cascode
            tap $g sinks snk_en$bit $pad_x $pad_y
            lassign [device $sink_switch $x_lower $y_cascode] a3 b3 pad_x pad_y
            bar $b2 $a3 $y_cascode
            tap $g sinks [expr {$range eq "m" ? "snk_en$bit" : "range_low"}] $pad_x $pad_y
            link $b3 [extend $b3 $y_cascode 1] $y_sink 1 2
        }
    }
}

# ---- substrate and well ties -----------------------------------------------
# A tie strip runs along the supply track of every group, with a stack up to
# the track in every column, clear of the stripe and gate taps.
foreach tie $ties {
    lassign $tie kind g y
    set supply [expr {$kind eq "ptap" ? "vss" : "vdd"}]
    set gap [expr {$kind eq "ptap" ? "bottom" : "top"}]
    setbox $left_edge [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
    if {$kind eq "ptap"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        setbox [expr {$left_edge - 0.07}] [expr {$y - 0.22}] [expr {$right_edge + 0.07}] [expr {$y + 0.22}]
        paint nsd
        rect m1 [expr {$left_edge - 0.05}] [expr {$y - 0.15}] [expr {$right_edge + 0.05}] [expr {$y + 0.15}]
    }
    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [expr {$left_edge + ($c + 0.5) * $pitch + 1.1}]
        stack $x $y 1 3
        track_add $g $gap $supply $x
    }
}

# ---- spines ----------------------------------------------------------------
# The output spine lies next to the array, so the summing node sees the
# shortest wire.
set nets {out vdd vss vbtp vbtn vcasn vcasm range_low range_low_b
    src_en_b0 src_en_b1 src_en_b2 src_en_b3 snk_en0 snk_en1 snk_en2 snk_en3}
set spine [dict create]
set index 0
foreach net $nets {
    dict set spine $net [expr {$left_edge - 0.8 - 0.6 * $index}]
    incr index
}
set west [expr {$left_edge - 0.8 - 0.6 * ($index - 1) - 0.6}]

set reach [dict create]
dict for {key xs} $tracks {
    lassign [split $key ,] g gap net
    set y [track_y $g $gap $net]
    set x_spine [dict get $spine $net]
    lappend xs $x_spine
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    cut 3 $x_spine $y
    dict lappend reach $net $y
}
dict for {net ys} $reach {
    set x [dict get $spine $net]
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# ---- ports -----------------------------------------------------------------
foreach net $nets {
    if {$net in {vcasn vcasm}} {
        continue
    }
    set ys [lsort -real [dict get $reach $net]]
    port_label $net metal4 [dict get $spine $net] [lindex $ys 0]
}

save trim_dac
select top cell
lassign [boxmicrons] x0 y0 x1 y1
puts [format "trim_dac: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write $root/build/gds/trim_dac.gds
quit -noprompt
