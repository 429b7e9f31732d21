# ----------------------------------------------------------------------------
# gds.tcl   GDS-II stream reader and flattener
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_gds 1.0

namespace eval ::gds {
    namespace export read_library flatten read_rects

    # Record names by type number, with the data type each must carry
    variable records {
        0x00 {HEADER 2}      0x01 {BGNLIB 2}      0x02 {LIBNAME 6}
        0x03 {UNITS 5}       0x04 {ENDLIB 0}      0x05 {BGNSTR 2}
        0x06 {STRNAME 6}     0x07 {ENDSTR 0}      0x08 {BOUNDARY 0}
        0x09 {PATH 0}        0x0A {SREF 0}        0x0B {AREF 0}
        0x0C {TEXT 0}        0x0D {LAYER 2}       0x0E {DATATYPE 2}
        0x0F {WIDTH 3}       0x10 {XY 3}          0x11 {ENDEL 0}
        0x12 {SNAME 6}       0x13 {COLROW 2}      0x14 {TEXTNODE 0}
        0x15 {NODE 0}        0x16 {TEXTTYPE 2}    0x17 {PRESENTATION 1}
        0x19 {STRING 6}      0x1A {STRANS 1}      0x1B {MAG 5}
        0x1C {ANGLE 5}       0x1F {REFLIBS 6}     0x20 {FONTS 6}
        0x21 {PATHTYPE 2}    0x22 {GENERATIONS 2} 0x23 {ATTRTABLE 6}
        0x26 {ELFLAGS 1}     0x27 {ELKEY 3}       0x2A {NODETYPE 2}
        0x2B {PROPATTR 2}    0x2C {PROPVALUE 6}   0x2D {BOX 0}
        0x2E {BOXTYPE 2}     0x2F {PLEX 3}        0x30 {BGNEXTN 3}
        0x31 {ENDEXTN 3}     0x32 {TAPENUM 2}     0x33 {TAPECODE 2}
        0x36 {FORMAT 2}      0x37 {MASK 6}        0x38 {ENDMASKS 0}
        0x39 {LIBDIRSIZE 2}  0x3A {SRFNAME 6}     0x3B {LIBSECUR 2}
    }
    variable names [dict create]
    dict for {code entry} $records {
        dict set names [expr {$code}] $entry
    }
    unset code entry
}

# ---- records ---------------------------------------------------------------
# Eight-byte GDS real: sign, excess-64 exponent of 16, 56-bit fraction
proc ::gds::real8 {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63 ? -1.0 : 1.0}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set fraction [expr {$word & 0x00ffffffffffffff}]
    return [expr {$sign * $fraction / (2.0 ** 56) * (16.0 ** $exponent)}]
}

proc ::gds::decode {name type payload} {
    set size [string length $payload]
    switch -- $type {
        0 {
            if {$size != 0} {
                error "GDS record $name carries $size bytes where none are allowed"
            }
            return {}
        }
        1 - 2 {
            if {$size % 2} {
                error "GDS record $name has an odd length"
            }
            binary scan $payload S* values
            return $values
        }
        3 {
            if {$size % 4} {
                error "GDS record $name is not a whole number of 4-byte integers"
            }
            binary scan $payload I* values
            return $values
        }
        5 {
            if {$size % 8} {
                error "GDS record $name is not a whole number of 8-byte reals"
            }
            set values {}
            for {set at 0} {$at < $size} {incr at 8} {
                lappend values [real8 [string range $payload $at [expr {$at + 7}]]]
            }
            return $values
        }
        6 {
            return [string trimright $payload \0]
        }
    }
    error "GDS record $name has unknown data type $type"
}

# Splits the stream into {name values} records up to ENDLIB. Anything
# after ENDLIB is block padding and is skipped.
proc ::gds::records {data} {
    variable names
    set total [string length $data]
    set at 0
    set out {}
    while 1 {
        if {$at + 4 > $total} {
            error "GDS stream ends without ENDLIB (truncated at byte $at)"
        }
        binary scan $data @${at}Sucucu length code type
        if {$length < 4 || $length % 2} {
            error "GDS record at byte $at has bad length $length"
        }
        if {$at + $length > $total} {
            error "GDS stream truncated inside a record at byte $at"
        }
        if {![dict exists $names $code]} {
            error [format "GDS record at byte %d has unknown type 0x%02x" $at $code]
        }
        lassign [dict get $names $code] name expected
        if {$type != $expected} {
            error "GDS record $name at byte $at has data type $type, not $expected"
        }
        if {$at == 0 && $name ne "HEADER"} {
            error "GDS stream does not start with a HEADER record"
        }
        set payload [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        lappend out [list $name [decode $name $type $payload]]
        incr at $length
        if {$name eq "ENDLIB"} {
            return $out
        }
    }
}

# ---- library ---------------------------------------------------------------
# Returns a dict: um (micrometres per database unit) and structures, a dict
# of structure name -> element list. Each element is a dict with a kind
# (boundary, box, path, sref, aref, text, node) and its records.
proc ::gds::read_library {path} {
    if {![file isfile $path]} {
        error "GDS file not found: $path"
    }
    set f [open $path rb]
    set data [read $f]
    close $f
    if {[string length $data] == 0} {
        error "GDS file is empty: $path"
    }

    # state is library, structure (after BGNSTR) or named (after STRNAME)
    set um {}
    set structures [dict create]
    set state library
    set structure {}
    set element {}
    foreach record [records $data] {
        lassign $record name values
        switch -- $name {
            UNITS {
                if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                    error "GDS UNITS record is malformed"
                }
                set um [expr {[lindex $values 1] * 1e6}]
            }
            BGNSTR {
                if {$state ne "library"} {
                    error "GDS structure $structure has no ENDSTR"
                }
                set state structure
                set elements {}
            }
            STRNAME {
                if {$state ne "structure"} {
                    error "GDS STRNAME outside BGNSTR"
                }
                if {$values eq "" || [dict exists $structures $values]} {
                    error "GDS structure name is empty or repeated: '$values'"
                }
                set structure $values
                set state named
            }
            ENDSTR {
                if {$state ne "named" || $element ne ""} {
                    error "GDS ENDSTR out of place"
                }
                dict set structures $structure $elements
                set state library
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$state ne "named" || $element ne ""} {
                    error "GDS element $name out of place"
                }
                set element [dict create kind [string tolower $name]]
            }
            ENDEL {
                if {$element eq ""} {
                    error "GDS ENDEL without an element"
                }
                if {![dict exists $element XY]} {
                    error "GDS [dict get $element kind] in $structure has no XY"
                }
                lappend elements $element
                set element {}
            }
            HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE -
            GENERATIONS - FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME -
            LIBSECUR - ENDLIB {
                if {$state ne "library"} {
                    error "GDS library record $name inside structure $structure"
                }
            }
            default {
                if {$element eq ""} {
                    error "GDS record $name outside an element"
                }
                dict set element $name $values
            }
        }
    }
    if {$state ne "library"} {
        error "GDS structure $structure has no ENDSTR"
    }
    if {$um eq ""} {
        error "GDS library has no UNITS record"
    }
    return [dict create um $um structures $structures]
}

# First value of an element record, or a default when it is absent
proc ::gds::field {element name default} {
    if {[dict exists $element $name]} {
        return [lindex [dict get $element $name] 0]
    }
    return $default
}

# ---- transforms ------------------------------------------------------------
# A transform is {a b c d tx ty}: x' = a*x + b*y + tx, y' = c*x + d*y + ty.
# Reflection about x comes first, then rotation, then the offset, as in the
# GDS definition.
proc ::gds::placement {element where} {
    set reflect 0
    set angle 0.0
    if {[dict exists $element STRANS]} {
        set bits [lindex [dict get $element STRANS] 0]
        if {$bits & 0x0006} {
            error "absolute magnification or angle in a reference in $where is not supported"
        }
        set reflect [expr {($bits & 0x8000) != 0}]
    }
    if {[dict exists $element MAG]} {
        set mag [lindex [dict get $element MAG] 0]
        if {abs($mag - 1.0) > 1e-9} {
            error "magnification $mag in a reference in $where is not supported"
        }
    }
    if {[dict exists $element ANGLE]} {
        set angle [lindex [dict get $element ANGLE] 0]
    }
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "angle $angle in a reference in $where is not a multiple of 90 degrees"
    }
    set cos [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sin [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set flip [expr {$reflect ? -1 : 1}]
    return [list $cos [expr {-$sin * $flip}] $sin [expr {$cos * $flip}] 0 0]
}

proc ::gds::apply {transform rect} {
    lassign $transform a b c d tx ty
    lassign $rect x0 y0 x1 y1
    set xa [expr {$a*$x0 + $b*$y0 + $tx}]
    set ya [expr {$c*$x0 + $d*$y0 + $ty}]
    set xb [expr {$a*$x1 + $b*$y1 + $tx}]
    set yb [expr {$c*$x1 + $d*$y1 + $ty}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                 [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# ---- shapes to rectangles --------------------------------------------------
proc ::gds::pairs {xy where} {
    if {[llength $xy] % 2} {
        error "odd coordinate count in $where"
    }
    set points {}
    foreach {x y} $xy {
        lappend points [list $x $y]
    }
    return $points
}

# Cuts a Manhattan polygon into rectangles: horizontal bands between
# vertex heights, filled by the even-odd rule, then stacked where a band
# repeats the x span of the band below.
proc ::gds::polygon_rects {points where} {
    if {[lindex $points 0] ne [lindex $points end]} {
        lappend points [lindex $points 0]
    }
    if {[llength $points] < 4} {
        error "polygon with fewer than three corners in $where"
    }
    set edges {}
    set heights {}
    foreach p [lrange $points 0 end-1] q [lrange $points 1 end] {
        lassign $p x0 y0
        lassign $q x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan edge ($x0,$y0)-($x1,$y1) in $where"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend heights $y0
    }
    set heights [lsort -real -unique $heights]
    set waiting [lsort -real -index 1 $edges]
    set cursor 0
    set active {}

    set open [dict create]
    set rects {}
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        while {$cursor < [llength $waiting] && [lindex $waiting $cursor 1] <= $low} {
            lappend active [lindex $waiting $cursor]
            incr cursor
        }
        set kept {}
        set crossings {}
        foreach edge $active {
            if {[lindex $edge 2] >= $high} {
                lappend kept $edge
                lappend crossings [lindex $edge 0]
            }
        }
        set active $kept
        set crossings [lsort -real $crossings]
        set spans {}
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend spans "$left $right"
            }
        }
        set next [dict create]
        foreach span $spans {
            if {[dict exists $open $span]} {
                dict set next $span [dict get $open $span]
            } else {
                dict set next $span $low
            }
        }
        dict for {span start} $open {
            if {![dict exists $next $span]} {
                lassign $span left right
                lappend rects [list $left $start $right $low]
            }
        }
        set open $next
    }
    dict for {span start} $open {
        lassign $span left right
        lappend rects [list $left $start $right [lindex $heights end]]
    }
    return $rects
}

# Cuts a Manhattan path into one rectangle for each segment. Flush ends
# (type 0) stop at the end points, extended ends (type 2) pass them by half
# the width, and type 4 takes BGNEXTN/ENDEXTN. Inner joints are always
# extended to fill the corners.
proc ::gds::path_rects {element where} {
    set width [expr {abs([field $element WIDTH 0])}]
    set type [field $element PATHTYPE 0]
    set half [expr {$width / 2.0}]
    switch -- $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {
            set begin [field $element BGNEXTN 0]
            set end [field $element ENDEXTN 0]
        }
        default {
            error "path type $type in $where is not supported"
        }
    }
    if {$width == 0} {
        return {}
    }
    set points [pairs [dict get $element XY] $where]
    if {[llength $points] < 2} {
        error "path with fewer than two points in $where"
    }
    set last [expr {[llength $points] - 2}]
    set rects {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $points $i] x0 y0
        lassign [lindex $points $i+1] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan path segment ($x0,$y0)-($x1,$y1) in $where"
        }
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $last ? $end : $half}]
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }
        if {$y0 == $y1} {
            set sign [expr {$x1 > $x0 ? 1 : -1}]
            set xa [expr {$x0 - $sign * $head}]
            set xb [expr {$x1 + $sign * $tail}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y0 - $half}] \
                                [expr {max($xa, $xb)}] [expr {$y0 + $half}]]
        } else {
            set sign [expr {$y1 > $y0 ? 1 : -1}]
            set ya [expr {$y0 - $sign * $head}]
            set yb [expr {$y1 + $sign * $tail}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($ya, $yb)}] \
                                [expr {$x0 + $half}] [expr {max($ya, $yb)}]]
        }
    }
    return $rects
}

# ---- flattening ------------------------------------------------------------
# Rectangles of one structure and all below it, in its own database units,
# as a dict of "layer/datatype" -> rectangle list. Results are cached for
# each structure, so a cell placed many times is cut only once.
proc ::gds::structure_rects {library name stack} {
    variable cache
    if {[dict exists $cache $name]} {
        return [dict get $cache $name]
    }
    set structures [dict get $library structures]
    if {![dict exists $structures $name]} {
        error "reference to missing structure $name (from [lindex $stack end])"
    }
    if {$name in $stack} {
        error "structure $name references itself through [join $stack { -> }]"
    }
    lappend stack $name

    set out [dict create]
    set index 0
    foreach element [dict get $structures $name] {
        incr index
        set where "$name element $index"
        set kind [dict get $element kind]
        switch -- $kind {
            boundary {
                set key [key $element DATATYPE $where]
                foreach rect [polygon_rects [pairs [dict get $element XY] $where] $where] {
                    dict lappend out $key $rect
                }
            }
            box {
                set key [key $element BOXTYPE $where]
                foreach rect [polygon_rects [pairs [dict get $element XY] $where] $where] {
                    dict lappend out $key $rect
                }
            }
            path {
                set key [key $element DATATYPE $where]
                foreach rect [path_rects $element $where] {
                    dict lappend out $key $rect
                }
            }
            sref - aref {
                if {![dict exists $element SNAME]} {
                    error "reference without SNAME in $where"
                }
                set child [structure_rects $library [dict get $element SNAME] $stack]
                set base [placement $element $where]
                foreach offset [offsets $element $where] {
                    set transform [lreplace $base 4 5 {*}$offset]
                    dict for {key rects} $child {
                        foreach rect $rects {
                            dict lappend out $key [apply $transform $rect]
                        }
                    }
                }
            }
        }
    }
    dict set cache $name $out
    return $out
}

proc ::gds::key {element typeField where} {
    if {![dict exists $element LAYER]} {
        error "shape without LAYER in $where"
    }
    set type [field $element $typeField 0]
    return "[lindex [dict get $element LAYER] 0]/$type"
}

# Origins of the instances of a reference. The AREF column and row points
# are already in the parent's frame, so the steps need no transform.
proc ::gds::offsets {element where} {
    set xy [dict get $element XY]
    if {[dict get $element kind] eq "sref"} {
        if {[llength $xy] != 2} {
            error "SREF with [llength $xy] coordinates in $where"
        }
        return [list $xy]
    }
    if {[llength $xy] != 6 || ![dict exists $element COLROW]
        || [llength [dict get $element COLROW]] != 2} {
        error "AREF without COLROW or three points in $where"
    }
    lassign [dict get $element COLROW] columns rows
    if {$columns < 1 || $rows < 1} {
        error "AREF with $columns columns and $rows rows in $where"
    }
    lassign $xy x0 y0 xc yc xr yr
    set columnX [expr {($xc - $x0) / double($columns)}]
    set columnY [expr {($yc - $y0) / double($columns)}]
    set rowX [expr {($xr - $x0) / double($rows)}]
    set rowY [expr {($yr - $y0) / double($rows)}]
    set out {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend out [list [expr {$x0 + $columnX * $column + $rowX * $row}] \
                              [expr {$y0 + $columnY * $column + $rowY * $row}]]
        }
    }
    return $out
}

# Structures that no other structure references
proc ::gds::top_cells {library} {
    set structures [dict get $library structures]
    set used {}
    dict for {name elements} $structures {
        foreach element $elements {
            if {[dict exists $element SNAME]} {
                lappend used [dict get $element SNAME]
            }
        }
    }
    set tops {}
    foreach name [dict keys $structures] {
        if {$name ni $used} {
            lappend tops $name
        }
    }
    return $tops
}

# Flattens from top (or the only top cell when top is empty) and returns a
# dict of "layer/datatype" -> rectangles {x0 y0 x1 y1} in um, rounded to 1 pm.
proc ::gds::flatten {library {top {}}} {
    variable cache
    set structures [dict get $library structures]
    if {[dict size $structures] == 0} {
        error "GDS library holds no structures"
    }
    if {$top eq ""} {
        set tops [top_cells $library]
        if {[llength $tops] != 1} {
            error "GDS library has [llength $tops] top cells ([join $tops {, }]); name one"
        }
        set top [lindex $tops 0]
    }
    if {![dict exists $structures $top]} {
        error "top cell $top is not in the GDS library"
    }

    set cache [dict create]
    try {
        set flat [structure_rects $library $top {}]
    } finally {
        set cache [dict create]
    }

    set um [dict get $library um]
    set out [dict create]
    dict for {key rects} $flat {
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x1 <= $x0 || $y1 <= $y0} {
                continue
            }
            set scaled {}
            foreach value $rect {
                lappend scaled [expr {round($value * $um * 1e6) / 1e6}]
            }
            dict lappend out $key $scaled
        }
    }
    return $out
}

proc ::gds::read_rects {path {top {}}} {
    return [flatten [read_library $path] $top]
}
