# ----------------------------------------------------------------------------
# rules.test   GDS reader, tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl gds.tcl]
source [file join $here .. tcl rules.tcl]

set scratch [makeDirectory rules_gds]

# ---- GDS writer ------------------------------------------------------------
# Layouts are written at test time with a 1 nm database unit. Elements:
#   rect  LAYER X0 Y0 X1 Y1
#   poly  LAYER {X Y ...}
#   path  LAYER WIDTH TYPE {X Y ...}
#   box   LAYER X0 Y0 X1 Y1
#   sref  CELL X Y ?ANGLE? ?MIRROR?
#   aref  CELL COLUMNS ROWS X Y COLUMN_X COLUMN_Y ROW_X ROW_Y ?ANGLE? ?MIRROR?
# with coordinates in um and, for aref, the column and row points as in the
# stream (origin plus columns or rows times the pitch).
namespace eval ::gdswriter {
    variable layerNumbers {
        activ 1 psd 14 nwell 31 metal1 8 metal2 10 metal3 30 metal4 50 metal5 67
        topmetal1 126 topmetal2 134
    }

    proc dbu {value} {
        return [expr {round($value * 1000)}]
    }

    proc real8 {value} {
        if {$value == 0} {
            return [binary format W 0]
        }
        set sign [expr {$value < 0 ? 0x80 : 0}]
        set value [expr {abs($value)}]
        set exponent 64
        while {$value >= 1.0} {
            set value [expr {$value / 16.0}]
            incr exponent
        }
        while {$value < 1.0 / 16} {
            set value [expr {$value * 16.0}]
            incr exponent -1
        }
        set fraction [expr {wide(round($value * 2.0 ** 56))}]
        return [binary format c [expr {$sign | $exponent}]][string range [binary format W $fraction] 1 end]
    }

    proc record {code type {payload {}}} {
        if {[string length $payload] % 2} {
            append payload \0
        }
        return [binary format Scc [expr {4 + [string length $payload]}] $code $type]$payload
    }

    proc xy {points} {
        set ints {}
        foreach value $points {
            lappend ints [dbu $value]
        }
        return [record 0x10 3 [binary format I* $ints]]
    }

    proc layer_records {name} {
        set number [dict get $::gdswriter::layerNumbers $name]
        return [record 0x0D 2 [binary format S $number]][record 0x0E 2 [binary format S 0]]
    }

    proc transform_records {angle mirror} {
        if {$angle eq ""} {
            set angle 0
        }
        set out [record 0x1A 1 [binary format S [expr {$mirror eq "1" ? 0x8000 : 0}]]]
        if {$angle != 0} {
            append out [record 0x1C 5 [real8 $angle]]
        }
        return $out
    }

    proc corners {x0 y0 x1 y1} {
        return [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
    }

    proc element {item} {
        set fields [lassign $item kind]
        set end [record 0x11 0]
        switch -- $kind {
            rect {
                lassign $fields name x0 y0 x1 y1
                set body [layer_records $name][xy [corners $x0 $y0 $x1 $y1]]
                return [record 0x08 0]$body$end
            }
            poly {
                lassign $fields name points
                lappend points {*}[lrange $points 0 1]
                return [record 0x08 0][layer_records $name][xy $points]$end
            }
            path {
                lassign $fields name width type points
                set body [layer_records $name][record 0x21 2 [binary format S $type]]
                append body [record 0x0F 3 [binary format I [dbu $width]]][xy $points]
                return [record 0x09 0]$body$end
            }
            box {
                lassign $fields name x0 y0 x1 y1
                set number [dict get $::gdswriter::layerNumbers $name]
                set body [record 0x0D 2 [binary format S $number]][record 0x2E 2 [binary format S 0]]
                append body [xy [corners $x0 $y0 $x1 $y1]]
                return [record 0x2D 0]$body$end
            }
            sref {
                lassign $fields cell x y angle mirror
                set body [record 0x12 6 $cell][transform_records $angle $mirror]
                return [record 0x0A 0]$body[xy [list $x $y]]$end
            }
            aref {
                lassign $fields cell columns rows x y columnX columnY rowX rowY angle mirror
                set body [record 0x12 6 $cell][transform_records $angle $mirror]
                append body [record 0x13 2 [binary format SS $columns $rows]]
                append body [xy [list $x $y $columnX $columnY $rowX $rowY]]
                return [record 0x0B 0]$body$end
            }
        }
        error "unknown test element $kind"
    }

    # cells is a list of name, element-list pairs
    proc layout {file cells} {
        set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
        set data [record 0x00 2 [binary format S 600]][record 0x01 2 $date][record 0x02 6 testlib]
        append data [record 0x03 5 [real8 0.001][real8 1e-9]]
        foreach {name items} $cells {
            append data [record 0x05 2 $date][record 0x06 6 $name]
            foreach item $items {
                append data [element $item]
            }
            append data [record 0x07 0]
        }
        append data [record 0x04 0]
        set path [file join $::scratch $file]
        set f [open $path wb]
        puts -nonewline $f $data
        close $f
        return $path
    }
}

proc layout_figures {path {top {}}} {
    return [rules::figures [gds::read_rects $path $top]]
}

proc layout_figure {path name {top {}}} {
    return [dict get [layout_figures $path $top] $name]
}

proc close_to {value expected {tolerance 1e-6}} {
    return [expr {$value ne "" && abs($value - $expected) <= $tolerance}]
}

# Any layout judged as a whole needs a metal shape somewhere.
set anchor {rect metal1 -100 -100 -99 -99}

proc both_orders {items} {
    return [list $items [lreverse $items]]
}

# ---- reader ----------------------------------------------------------------
test gds-rect {a boundary reads back in um on its own layer} -body {
    set path [gdswriter::layout rect.gds {top {{rect metal2 1 2 3.5 4.25}}}]
    gds::read_rects $path top
} -result {10/0 {{1.0 2.0 3.5 4.25}}}

test gds-polygon {an L-shaped boundary is cut into two rectangles} -body {
    set path [gdswriter::layout poly.gds {top {{poly metal1 {0 0 4 0 4 1 1 1 1 3 0 3}}}}]
    lsort [dict get [gds::read_rects $path] 8/0]
} -result {{0.0 0.0 4.0 1.0} {0.0 1.0 1.0 3.0}}

test gds-path-flush {a flush path stops at its end points} -body {
    set path [gdswriter::layout path0.gds {top {{path metal1 0.5 0 {0 0.25 10 0.25}}}}]
    dict get [gds::read_rects $path] 8/0
} -result {{0.0 0.0 10.0 0.5}}

test gds-path-extended {an extended path with a bend passes each end by half its width} -body {
    set path [gdswriter::layout path2.gds {top {{path metal1 0.4 2 {0 0 5 0 5 3}}}}]
    lsort [dict get [gds::read_rects $path] 8/0]
} -result {{-0.2 -0.2 5.2 0.2} {4.8 -0.2 5.2 3.2}}

test gds-box {a box reads as a rectangle on its box type} -body {
    set path [gdswriter::layout box.gds {top {{box metal3 0 0 2 1}}}]
    gds::read_rects $path
} -result {30/0 {{0.0 0.0 2.0 1.0}}}

test gds-sref-rotate-mirror {a mirrored and turned instance lands where the stream puts it} -body {
    set path [gdswriter::layout sref.gds {
        cell {{rect metal1 1 0 2 3}}
        top  {{sref cell 10 0 90 1} {sref cell 10 0 90 0} {sref cell 10 0 0 1} {sref cell 10 0 270 0}}
    }]
    dict get [gds::read_rects $path top] 8/0
} -result {{10.0 1.0 13.0 2.0} {7.0 1.0 10.0 2.0} {11.0 -3.0 12.0 0.0} {10.0 -2.0 13.0 -1.0}}

test gds-aref {every instance of a turned array is placed at its pitch} -body {
    set path [gdswriter::layout aref.gds {
        cell {{rect metal1 0 0 1 2}}
        top  {{aref cell 3 2 0 0 15 0 0 8 90 0}}
    }]
    lsort -real -index 0 [lsort -real -index 1 [dict get [gds::read_rects $path top] 8/0]]
} -result {{-2.0 0.0 0.0 1.0} {-2.0 4.0 0.0 5.0} {3.0 0.0 5.0 1.0} {3.0 4.0 5.0 5.0} {8.0 0.0 10.0 1.0} {8.0 4.0 10.0 5.0}}

test gds-only-top {without a name the only top cell is flattened} -body {
    set path [gdswriter::layout onlytop.gds {cell {{rect metal1 0 0 1 1}} top {{sref cell 5 5}}}]
    gds::read_rects $path
} -result {8/0 {{5.0 5.0 6.0 6.0}}}

test gds-missing-file {a missing file is an error} -body {
    gds::read_rects [file join $scratch absent.gds] top
} -returnCodes error -match glob -result {GDS file not found*}

test gds-empty-file {an empty file is an error} -body {
    set path [file join $scratch empty.gds]
    close [open $path w]
    gds::read_rects $path
} -returnCodes error -match glob -result {GDS file is empty*}

test gds-truncated {a stream cut short is an error} -body {
    set path [gdswriter::layout whole.gds {top {{rect metal1 0 0 1 1} {rect metal2 0 0 1 1}}}]
    set f [open $path rb]
    set data [read $f]
    close $f
    set cut [file join $scratch cut.gds]
    set f [open $cut wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    gds::read_rects $cut top
} -returnCodes error -match glob -result {GDS stream*truncated*}

proc random_file {name} {
    expr {srand(7)}
    set bytes {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend bytes [expr {int(rand() * 256)}]
    }
    set path [file join $::scratch $name]
    set f [open $path wb]
    puts -nonewline $f [binary format cu* $bytes]
    close $f
    return $path
}

test gds-random {a file of random bytes is an error} -body {
    gds::read_rects [random_file random.gds]
} -returnCodes error -match glob -result {GDS *}

test gds-garbled {a record of unknown type is an error} -body {
    set path [gdswriter::layout garble.gds {top {{rect metal1 0 0 1 1}}}]
    set f [open $path rb]
    set data [read $f]
    close $f
    # the BOUNDARY record follows HEADER (6), BGNLIB (28), LIBNAME (12),
    # UNITS (20), BGNSTR (28) and STRNAME (8)
    set at [expr {6 + 28 + 12 + 20 + 28 + 8}]
    set f [open $path wb]
    puts -nonewline $f [string replace $data $at+2 $at+2 [binary format c 0x7e]]
    close $f
    gds::read_rects $path
} -returnCodes error -match glob -result {*unknown type 0x7e}

test gds-unknown-top {a top cell that is not in the file is an error} -body {
    set path [gdswriter::layout named.gds {top {{rect metal1 0 0 1 1}}}]
    gds::read_rects $path tia_pair
} -returnCodes error -result {top cell tia_pair is not in the GDS library}

test gds-missing-cell {a reference to a missing structure is an error} -body {
    set path [gdswriter::layout dangling.gds {top {{rect metal1 0 0 1 1} {sref nowhere 0 0}}}]
    gds::read_rects $path top
} -returnCodes error -match glob -result {reference to missing structure nowhere*}

test gds-diagonal {a non-Manhattan boundary is an error} -body {
    set path [gdswriter::layout diagonal.gds {top {{poly metal1 {0 0 4 0 5 1 0 1}}}}]
    gds::read_rects $path top
} -returnCodes error -match glob -result {non-Manhattan edge*}

test gds-odd-angle {a reference turned by 45 degrees is an error} -body {
    set path [gdswriter::layout angle.gds {cell {{rect metal1 0 0 1 1}} top {{sref cell 0 0 45}}}]
    gds::read_rects $path top
} -returnCodes error -match glob -result {angle 45.0 *}

# ---- tie distance ----------------------------------------------------------
# The N+ area spans x 0..2, so its far edge at x = 0 sets the distance.
foreach order {0 1} {
    foreach {distance violations} {19 0 21 1 10 0} {
        set items [list $anchor {rect activ 0 0 2 1} \
                       [list rect activ $distance 0 [expr {$distance + 1}] 1] \
                       [list rect psd [expr {$distance - 0.5}] -0.5 [expr {$distance + 1.5}] 1.5]]
        set items [lindex [both_orders $items] $order]
        test tie-$distance-order$order "a tie $distance um from the far edge of an N+ area" -body {
            set found [layout_figures [gdswriter::layout tie$distance$order.gds [list top $items]]]
            list [close_to [dict get $found tie_distance_um] $distance 0.006] \
                 [dict get $found tie_violations]
        } -result [list 1 $violations]
    }
}

test tie-diagonal {the distance to a tie off to the side is Euclidean} -body {
    set path [gdswriter::layout tiediag.gds [list top [list $anchor {rect activ 0 0 1 1} \
        {rect activ 7 8 8 9} {rect psd 7 8 8 9}]]]
    close_to [layout_figure $path tie_distance_um] [expr {hypot(7, 8)}] 0.006
} -result 1

test tie-partial-psd {pSD over one end of an Activ strip makes that end a tie} -body {
    set path [gdswriter::layout tiebutt.gds [list top [list $anchor {rect activ 0 0 30 1} {rect psd 28 -0.5 31 1.5}]]]
    set found [layout_figures $path]
    list [close_to [dict get $found tie_distance_um] 28 0.006] [dict get $found tie_violations]
} -result {1 1}

test tie-between {an N+ strip between two ties is worst at its middle} -body {
    set path [gdswriter::layout tiemid.gds [list top [list $anchor {rect activ 0 0 40 1} \
        {rect activ -2 0 -1 1} {rect psd -2 0 -1 1} {rect activ 41 0 42 1} {rect psd 41 0 42 1}]]]
    close_to [layout_figure $path tie_distance_um] 21 0.006
} -result 1

test tie-nwell-nplus {Activ inside NWell is not an N+ area} -body {
    set path [gdswriter::layout tienw.gds [list top [list $anchor {rect activ 0 0 2 1} {rect nwell -1 -1 3 2}]]]
    set found [layout_figures $path]
    list [dict get $found tie_distance_um] [dict get $found tie_violations]
} -result {0.0 0}

test tie-nwell-ptap {pSD Activ inside NWell is not a tie} -body {
    set path [gdswriter::layout tienwp.gds [list top [list $anchor {rect activ 0 0 2 1} \
        {rect activ 5 0 6 1} {rect psd 5 0 6 1} {rect nwell 4 -1 7 2} \
        {rect activ 30 0 31 1} {rect psd 30 0 31 1}]]]
    set found [layout_figures $path]
    list [close_to [dict get $found tie_distance_um] 30 0.006] [dict get $found tie_violations]
} -result {1 1}

test tie-none {without a tie every N+ area fails} -body {
    set path [gdswriter::layout tienone.gds [list top [list $anchor {rect activ 0 0 2 1} {rect activ 10 0 12 1} {rect activ 12 0 13 1}]]]
    set found [layout_figures $path]
    list [expr {[dict get $found tie_distance_um] >= 1e6}] [dict get $found tie_violations]
} -result {1 2}

test tie-direct {the check takes rectangle lists directly} -body {
    set result [rules::tie_check {{0 0 1 1} {50 0 51 1}} {{10 0 11 1}}]
    list [close_to [dict get $result worst] 40 0.006] [dict get $result areas] [dict get $result violations]
} -result {1 2 1}

# ---- wide-line spacing -----------------------------------------------------
# A wide line along x with a narrow line above it, in both writing orders.
proc wide_pair {layer width length gap narrow {offset 0}} {
    set top [expr {$width + $gap}]
    return [list [list rect $layer 0 0 $length $width] \
                 [list rect $layer $offset $top [expr {$offset + $length}] [expr {$top + $narrow}]]]
}

foreach {rule layer width length gap narrow violations} {
    metal1_wide    metal1    0.5  10  0.21 0.16 1
    metal1_wide    metal1    0.5  10  0.23 0.16 0
    metal2to5_wide metal2    0.5  10  0.23 0.2  1
    metal2to5_wide metal2    0.5  10  0.25 0.2  0
    metal2to5_wide metal3    0.5  10  0.23 0.2  1
    metal2to5_wide metal4    0.5  10  0.23 0.2  1
    metal2to5_wide metal5    0.5  10  0.23 0.2  1
    wide10         metal1    12   30  0.59 0.3  1
    wide10         metal1    12   30  0.61 0.3  0
    wide10         metal3    12   30  0.59 0.3  1
    topmetal2_wide topmetal2 6    60  4.9  2    1
    topmetal2_wide topmetal2 6    60  5.1  2    0
} {
    foreach order {0 1} {
        set items [lindex [both_orders [wide_pair $layer $width $length $gap $narrow]] $order]
        test $rule-$layer-$gap-order$order "$layer at $gap um beside a wide line" -body {
            set found [layout_figures [gdswriter::layout $rule$layer$gap$order.gds [list top $items]]]
            list [dict get $found ${rule}_violations] [close_to [dict get $found ${rule}_space_um] $gap]
        } -result [list $violations 1]
    }
}

test wide-metal1-not-metal2 {0.35 um is wide on Metal1 but not on Metal2} -body {
    set m1 [layout_figures [gdswriter::layout w35m1.gds [list top [wide_pair metal1 0.35 10 0.21 0.16]]]]
    set m2 [layout_figures [gdswriter::layout w35m2.gds [list top [wide_pair metal2 0.35 10 0.23 0.2]]]]
    list [dict get $m1 metal1_wide_violations] [dict get $m2 metal2to5_wide_violations] \
         [dict get $m2 metal2to5_wide_space_um]
} -result {1 0 {}}

test wide-at-bound {a line exactly 0.3 um wide is not wide} -body {
    set found [layout_figures [gdswriter::layout w30.gds [list top [wide_pair metal1 0.3 10 0.2 0.16]]]]
    list [dict get $found metal1_wide_violations] [dict get $found metal1_wide_space_um]
} -result {0 {}}

test wide10-narrow {a 9.9 um line is outside the 10 um rule} -body {
    set found [layout_figures [gdswriter::layout w99.gds [list top [wide_pair metal1 9.9 30 0.5 0.3]]]]
    list [dict get $found wide10_violations] [dict get $found wide10_space_um] \
         [dict get $found metal1_wide_violations]
} -result {0 {} 0}

foreach order {0 1} {
    test wide-short-run-order$order {a parallel run under 1 um is not judged} -body {
        set items [lindex [both_orders [wide_pair metal1 0.5 10 0.21 0.16 9.1]] $order]
        set found [layout_figures [gdswriter::layout short$order.gds [list top $items]]]
        list [dict get $found metal1_wide_violations] [dict get $found metal1_wide_space_um]
    } -result {0 {}}

    test wide-long-run-order$order {a parallel run just over 1 um is judged} -body {
        set items [lindex [both_orders [wide_pair metal1 0.5 10 0.21 0.16 8.9]] $order]
        layout_figure [gdswriter::layout long$order.gds [list top $items]] metal1_wide_violations
    } -result 1
}

test topmetal2-short-run {a TopMetal2 run of 45 um is under the 50 um bound} -body {
    set found [layout_figures [gdswriter::layout tm2short.gds [list top [wide_pair topmetal2 6 60 4.9 2 15]]]]
    list [dict get $found topmetal2_wide_violations] [dict get $found topmetal2_wide_space_um]
} -result {0 {}}

test wide-side-by-side {a narrow line beside the long edge of an upright wide line} -body {
    set path [gdswriter::layout upright.gds {top {{rect metal2 0 0 0.5 10} {rect metal2 0.73 0 0.93 10}}}]
    list [layout_figure $path metal2to5_wide_violations] [close_to [layout_figure $path metal2to5_wide_space_um] 0.23]
} -result {1 1}

test wide-fragments {a wide line drawn as short abutting pieces is still wide} -body {
    set items {}
    for {set x 0} {$x < 10} {incr x} {
        lappend items [list rect metal1 $x 0 [expr {$x + 1}] 0.2] [list rect metal1 $x 0.2 [expr {$x + 1}] 0.5]
    }
    lappend items {rect metal1 0 0.71 10 0.87}
    layout_figure [gdswriter::layout pieces.gds [list top $items]] metal1_wide_violations
} -result 1

test wide-one-shape {a notch within one shape is not judged by this rule} -body {
    set path [gdswriter::layout notch.gds {top {{poly metal1 {0 0 10 0 10 0.87 0 0.87 0 0.71 9 0.71 9 0.5 0 0.5}}}}]
    list [layout_figure $path metal1_wide_violations] [layout_figure $path metal1_wide_space_um]
} -result {0 {}}

test wide-count {two neighbours of one wide line count as two violations} -body {
    set path [gdswriter::layout both.gds {top {
        {rect metal1 0 0 10 0.5} {rect metal1 0 0.71 10 0.87} {rect metal1 0 -0.37 10 -0.21}}}]
    list [layout_figure $path metal1_wide_violations] [close_to [layout_figure $path metal1_wide_space_um] 0.21]
} -result {2 1}

test wide-direct {a space of exactly the rule value passes, given as rectangle lists} -body {
    set result [rules::wide_space {{0 0 10 0.5} {0 0.72 10 0.9}} 0.3 1.0 0.22]
    list [dict get $result pairs] [dict get $result violations] [close_to [dict get $result worst] 0.22]
} -result {1 0 1}

# ---- hierarchy -------------------------------------------------------------
# The tie cell holds its tie at x 1..2, y 0..3. Mirrored and turned by 90
# degrees at (19, 0), it lands at x 19..22, y 1..2.
test hier-tie-sref {a tie placed by a mirrored and turned SREF} -body {
    set path [gdswriter::layout hiertie.gds [list \
        tap {{rect activ 1 0 2 3} {rect psd 1 0 2 3}} \
        top [list $anchor {rect activ 0 0 1 1} {sref tap 19 0 90 1}]]]
    set found [layout_figures $path top]
    list [close_to [dict get $found tie_distance_um] [expr {hypot(19, 1)}] 0.006] [dict get $found tie_violations]
} -result {1 0}

test hier-nplus-sref {an N+ area placed two levels down} -body {
    set path [gdswriter::layout hiernplus.gds [list \
        device {{rect activ 0 0 2 1} {rect metal1 0 0 2 1}} \
        wide_pair   {{sref device 0 0 180 0}} \
        top    [list {sref wide_pair 0 0} {rect activ 20 -1 21 0} {rect psd 20 -1 21 0}]]]
    set found [layout_figures $path top]
    list [close_to [dict get $found tie_distance_um] 22 0.006] [dict get $found tie_violations]
} -result {1 1}

test hier-wide-aref {wide lines placed by a turned AREF at a 0.71 um pitch} -body {
    set path [gdswriter::layout hierwide.gds {
        strip {{rect metal1 0 0 10 0.5}}
        top   {{aref strip 3 1 0 0 2.13 0 0 10 90 0}}
    }]
    list [layout_figure $path metal1_wide_violations top] [close_to [layout_figure $path metal1_wide_space_um top] 0.21]
} -result {2 1}

test hier-wide-aref-pass {the same array at a 0.73 um pitch passes} -body {
    set path [gdswriter::layout hierwidepass.gds {
        strip {{rect metal1 0 0 10 0.5}}
        top   {{aref strip 3 1 0 0 2.19 0 0 10 90 0}}
    }]
    list [layout_figure $path metal1_wide_violations top] [close_to [layout_figure $path metal1_wide_space_um top] 0.23]
} -result {0 1}

test hier-wide-mirror {a mirrored wide line in a subcell faces a narrow line at the top} -body {
    set path [gdswriter::layout hiermirror.gds {
        line {{rect metal2 0 -0.5 10 0}}
        top  {{sref line 0 0 0 1} {rect metal2 0 0.73 10 0.93}}
    }]
    list [layout_figure $path metal2to5_wide_violations top] [close_to [layout_figure $path metal2to5_wide_space_um top] 0.23]
} -result {1 1}

# ---- figures and bench -----------------------------------------------------
test figures-no-metal {a layout without metal is an error} -body {
    layout_figures [gdswriter::layout nometal.gds {top {{rect activ 0 0 1 1}}}]
} -returnCodes error -result {the layout has no shapes on any metal layer}

set bench [file join $here .. benches rules.tcl]

proc run_bench {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::bench {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

test bench-missing {the bench fails on a missing file} -body {
    lassign [run_bench [file join $scratch absent.gds] top] code output
    list [expr {$code != 0}] [regexp { = } $output] [string match {*not found*} $output]
} -result {1 0 1}

test bench-garbled {the bench fails on random bytes} -body {
    lassign [run_bench [random_file benchrandom.gds] top] code output
    list [expr {$code != 0}] [regexp { = } $output] [string match {error: GDS *} $output]
} -result {1 0 1}

test bench-no-metal {the bench fails on a layout without metal} -body {
    set path [gdswriter::layout benchnometal.gds {top {{rect activ 0 0 1 1}}}]
    lassign [run_bench $path top] code output
    list [expr {$code != 0}] [regexp { = } $output] [string match {*no shapes on any metal*} $output]
} -result {1 0 1}

set printed {
    tie_distance_um tie_violations
    metal1_wide_violations metal1_wide_space_um
    metal2to5_wide_violations #metal2to5_wide_space_um
    wide10_violations #wide10_space_um
    topmetal2_wide_violations #topmetal2_wide_space_um
}

test bench-figures {the bench prints every figure by name, a comment for a rule without pairs} -body {
    set items [concat [wide_pair metal1 0.5 10 0.21 0.16] \
        {{rect activ 0 5 2 6} {rect activ 12 5 13 6} {rect psd 12 5 13 6}}]
    lassign [run_bench [gdswriter::layout bench.gds [list tia_pair $items]]] code output
    set names {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend names $name
        } elseif {[regexp {^# (\w+):} $line -> name]} {
            lappend names #$name
        }
    }
    list $code [expr {$names eq [list {*}$printed]}] \
         [regexp -line {^tie_distance_um = 12$} $output] \
         [regexp -line {^metal1_wide_space_um = 0.21$} $output]
} -result {0 1 1 1}

removeDirectory rules_gds
cleanupTests
