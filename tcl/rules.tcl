# ----------------------------------------------------------------------------
# rules.tcl   latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_rules 1.0

namespace eval ::rules {
    namespace export derive tie_check wide_space figures

    # ---- layers ------------------------------------------------------------
    variable layers {
        activ     1/0
        metal1    8/0
        metal2    10/0
        psd       14/0
        metal3    30/0
        nwell     31/0
        metal4    50/0
        metal5    67/0
        topmetal1 126/0
        topmetal2 134/0
    }

    # ---- limits ------------------------------------------------------------
    # The tie distance is found to within tolerance below its true value.
    # Neighbours beyond window are not searched for a wide line.
    variable tieLimit  20.0
    variable noTie     1e6
    variable tolerance 0.005
    variable window    10.0
    variable epsilon   1e-6

    # name           layers                                width  run   space
    variable spacing {
        metal1_wide    {metal1}                              0.30   1.0   0.22
        metal2to5_wide {metal2 metal3 metal4 metal5}         0.39   1.0   0.24
        wide10         {metal1 metal2 metal3 metal4 metal5}  10.0   10.0  0.60
        topmetal2_wide {topmetal2}                           5.0    50.0  5.0
    }
}

# ---- rectangle helpers -----------------------------------------------------
# Rectangles are {x0 y0 x1 y1} in um.
proc ::rules::layer {flat name} {
    variable layers
    set key [dict get $layers $name]
    if {[dict exists $flat $key]} {
        return [dict get $flat $key]
    }
    return {}
}

# Pieces of rect left after removing cutter
proc ::rules::cut {rect cutter} {
    lassign $rect x0 y0 x1 y1
    lassign $cutter cx0 cy0 cx1 cy1
    if {$cx0 >= $x1 || $cx1 <= $x0 || $cy0 >= $y1 || $cy1 <= $y0} {
        return [list $rect]
    }
    set pieces {}
    set low [expr {max($y0, $cy0)}]
    set high [expr {min($y1, $cy1)}]
    if {$cy0 > $y0} {
        lappend pieces [list $x0 $y0 $x1 $cy0]
    }
    if {$cy1 < $y1} {
        lappend pieces [list $x0 $cy1 $x1 $y1]
    }
    if {$cx0 > $x0} {
        lappend pieces [list $x0 $low $cx0 $high]
    }
    if {$cx1 < $x1} {
        lappend pieces [list $cx1 $low $x1 $high]
    }
    return $pieces
}

proc ::rules::subtract {rects cutters} {
    foreach cutter $cutters {
        set next {}
        foreach rect $rects {
            lappend next {*}[cut $rect $cutter]
        }
        set rects $next
    }
    return $rects
}

proc ::rules::intersect {rects others} {
    set out {}
    foreach a $rects {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $others {
            lassign $b bx0 by0 bx1 by1
            set x0 [expr {max($ax0, $bx0)}]
            set y0 [expr {max($ay0, $by0)}]
            set x1 [expr {min($ax1, $bx1)}]
            set y1 [expr {min($ay1, $by1)}]
            if {$x1 > $x0 && $y1 > $y0} {
                lappend out [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $out
}

proc ::rules::point_distance {x y rect} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0.0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0.0, $y - $y1)}]
    return [expr {hypot($dx, $dy)}]
}

proc ::rules::rect_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, 0.0, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, 0.0, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# ---- grid of bins ----------------------------------------------------------
# Bins rectangle indices on a square grid, so neighbour searches stay local.
proc ::rules::bins {rects size} {
    set grid [dict create]
    set index 0
    foreach rect $rects {
        lassign [cells $rect $size 0] i0 j0 i1 j1
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                dict lappend grid "$i $j" $index
            }
        }
        incr index
    }
    return $grid
}

# Range of grid cells that rect, grown by margin, falls on
proc ::rules::cells {rect size margin} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {int(floor(($x0 - $margin) / $size))}] \
                 [expr {int(floor(($y0 - $margin) / $size))}] \
                 [expr {int(floor(($x1 + $margin) / $size))}] \
                 [expr {int(floor(($y1 + $margin) / $size))}]]
}

proc ::rules::near {grid size rect margin} {
    lassign [cells $rect $size $margin] i0 j0 i1 j1
    set found [dict create]
    for {set i $i0} {$i <= $i1} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            if {[dict exists $grid "$i $j"]} {
                foreach index [dict get $grid "$i $j"] {
                    dict set found $index 1
                }
            }
        }
    }
    return [dict keys $found]
}

# ---- connected shapes ------------------------------------------------------
# Groups rectangles that overlap or touch; returns lists of indices.
proc ::rules::components {rects} {
    set size 10.0
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set grid [bins $rects $size]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        foreach j [near $grid $size [lindex $rects $i] 0] {
            if {$j <= $i} {
                continue
            }
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            if {$bx0 > $ax1 || $ax0 > $bx1 || $by0 > $ay1 || $ay0 > $by1} {
                continue
            }
            set a [root parent $i]
            set b [root parent $j]
            if {$a != $b} {
                lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] $i
    }
    return [dict values $groups]
}

proc ::rules::root {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        set up [lindex $parent [lindex $parent $i]]
        lset parent $i $up
        set i $up
    }
    return $i
}

# Widest horizontal rectangles of the union of rects: bands between the
# distinct y values, each band's x spans merged, stacked where a span repeats.
proc ::rules::strips {rects} {
    set heights {}
    foreach rect $rects {
        lappend heights [lindex $rect 1] [lindex $rect 3]
    }
    set heights [lsort -real -unique $heights]
    set waiting [lsort -real -index 1 $rects]
    set cursor 0
    set active {}
    set open [dict create]
    set out {}
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        while {$cursor < [llength $waiting] && [lindex $waiting $cursor 1] <= $low} {
            lappend active [lindex $waiting $cursor]
            incr cursor
        }
        set kept {}
        set spans {}
        foreach rect $active {
            lassign $rect x0 y0 x1 y1
            if {$y1 >= $high} {
                lappend kept $rect
                lappend spans [list $x0 $x1]
            }
        }
        set active $kept
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x0 x1
            if {[llength $merged] && $x0 <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($x1, [lindex $merged end 1])}]
            } else {
                lappend merged $span
            }
        }
        set next [dict create]
        foreach span $merged {
            if {[dict exists $open $span]} {
                dict set next $span [dict get $open $span]
            } else {
                dict set next $span $low
            }
        }
        dict for {span start} $open {
            if {![dict exists $next $span]} {
                lappend out [list [lindex $span 0] $start [lindex $span 1] $low]
            }
        }
        set open $next
    }
    dict for {span start} $open {
        lappend out [list [lindex $span 0] $start [lindex $span 1] [lindex $heights end]]
    }
    return $out
}

proc ::rules::transpose {rects} {
    set out {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend out [list $y0 $x0 $y1 $x1]
    }
    return $out
}

# Both recuts of one shape. They overlap, which is harmless, because every
# rectangle lies inside the shape.
proc ::rules::recut {rects} {
    return [concat [strips $rects] [transpose [strips [transpose $rects]]]]
}

# ---- tie distance ----------------------------------------------------------
# N+ area is Activ not covered by pSD, outside NWell. A tie is Activ covered
# by pSD, outside NWell. nSD plays no part, as in the kit's deck, and the
# nSD block, PWell block and digital substrate layers are left out.
proc ::rules::derive {flat} {
    set activ [layer $flat activ]
    set psd [layer $flat psd]
    set nwell [layer $flat nwell]
    set nplus [subtract [subtract $activ $psd] $nwell]
    set ties [subtract [intersect $activ $psd] $nwell]
    return [dict create nplus $nplus ties $ties]
}

# Largest distance from a point of rect to its nearest tie. Branch and
# bound: the corners give a lower bound, and because each tie's distance is
# convex, the smallest over ties of the largest corner distance is an upper
# bound. A box is split until the two meet within the tolerance.
proc ::rules::farthest {rect ties} {
    variable tolerance
    set bound Inf
    foreach tie $ties {
        set bound [expr {min($bound, [corner_reach $rect $tie])}]
    }
    set near {}
    foreach tie $ties {
        if {[rect_distance $rect $tie] <= $bound} {
            lappend near $tie
        }
    }

    set best 0.0
    set stack [list $rect]
    while {[llength $stack]} {
        set box [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $box x0 y0 x1 y1
        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set nearest Inf
            foreach tie $near {
                set nearest [expr {min($nearest, [point_distance $x $y $tie])}]
            }
            set best [expr {max($best, $nearest)}]
        }
        set upper Inf
        foreach tie $near {
            set upper [expr {min($upper, [corner_reach $box $tie])}]
        }
        if {$upper <= $best + $tolerance} {
            continue
        }
        if {$x1 - $x0 >= $y1 - $y0} {
            set middle [expr {($x0 + $x1) / 2.0}]
            lappend stack [list $x0 $y0 $middle $y1] [list $middle $y0 $x1 $y1]
        } else {
            set middle [expr {($y0 + $y1) / 2.0}]
            lappend stack [list $x0 $y0 $x1 $middle] [list $x0 $middle $x1 $y1]
        }
    }
    return $best
}

proc ::rules::corner_reach {rect tie} {
    lassign $rect x0 y0 x1 y1
    set reach 0.0
    foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        set reach [expr {max($reach, [point_distance $x $y $tie])}]
    }
    return $reach
}

# Returns worst (largest distance of any N+ point from its nearest tie, um),
# areas (connected N+ areas) and violations (areas reaching past limit).
# Every point of an area is held to the limit, which is stricter than the
# kit's deck, as the deck flags only an area lying wholly beyond it.
proc ::rules::tie_check {nplus ties {limit {}}} {
    variable tieLimit
    variable noTie
    variable epsilon
    if {$limit eq ""} {
        set limit $tieLimit
    }
    if {[llength $nplus] == 0} {
        return [dict create worst 0.0 areas 0 violations 0]
    }
    set groups [components $nplus]
    if {[llength $ties] == 0} {
        return [dict create worst $noTie areas [llength $groups] violations [llength $groups]]
    }
    set worst 0.0
    set violations 0
    foreach group $groups {
        set reach 0.0
        foreach index $group {
            set reach [expr {max($reach, [farthest [lindex $nplus $index] $ties])}]
        }
        if {$reach > $limit + $epsilon} {
            incr violations
        }
        set worst [expr {max($worst, $reach)}]
    }
    return [dict create worst $worst areas [llength $groups] violations $violations]
}

# ---- wide-line spacing -----------------------------------------------------
# Checks one layer. The rectangles are merged into connected shapes, and
# each shape is recut into its widest horizontal and vertical rectangles. A
# wide line is such a rectangle whose smaller side exceeds width. Its space
# is taken to the rectangles of other shapes that face it over a parallel
# run longer than run. Corner-to-corner spaces, runs split by a notch, shielding
# by a shape in between and notches within one shape are not judged.
#
# Returns pairs (shape pairs with such a run within the window), worst
# (their smallest space, or empty without a pair) and violations (pairs
# closer than space).
proc ::rules::wide_space {rects width run space} {
    variable window
    variable epsilon

    set pieces {}
    set owners {}
    set shape 0
    foreach group [components $rects] {
        set members {}
        foreach index $group {
            lappend members [lindex $rects $index]
        }
        foreach piece [recut $members] {
            lappend pieces $piece
            lappend owners $shape
        }
        incr shape
    }

    set grid [bins $pieces $window]
    set closest [dict create]
    foreach wide $pieces owner $owners {
        lassign $wide ax0 ay0 ax1 ay1
        if {min($ax1 - $ax0, $ay1 - $ay0) <= $width + $epsilon} {
            continue
        }
        foreach other [near $grid $window $wide $window] {
            if {[lindex $owners $other] == $owner} {
                continue
            }
            lassign [lindex $pieces $other] bx0 by0 bx1 by1
            set overlapX [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set overlapY [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$overlapX > $run + $epsilon && $overlapY < 0} {
                set gap [expr {-$overlapY}]
            } elseif {$overlapY > $run + $epsilon && $overlapX < 0} {
                set gap [expr {-$overlapX}]
            } else {
                continue
            }
            if {$gap > $window} {
                continue
            }
            set pair [lsort -integer [list $owner [lindex $owners $other]]]
            if {![dict exists $closest $pair] || $gap < [dict get $closest $pair]} {
                dict set closest $pair $gap
            }
        }
    }

    set worst {}
    set violations 0
    foreach gap [dict values $closest] {
        if {$gap < $space - $epsilon} {
            incr violations
        }
        if {$worst eq "" || $gap < $worst} {
            set worst $gap
        }
    }
    return [dict create pairs [dict size $closest] worst $worst violations $violations]
}

# ---- figures ---------------------------------------------------------------
# Figures of a flattened layout, in print order. A space figure is empty when
# its rule finds no wide pair. A layout without metal is an error, because
# an empty or wrong file must never pass.
proc ::rules::figures {flat} {
    variable spacing
    set metals {metal1 metal2 metal3 metal4 metal5 topmetal1 topmetal2}
    set shapes 0
    foreach name $metals {
        incr shapes [llength [layer $flat $name]]
    }
    if {$shapes == 0} {
        error "the layout has no shapes on any metal layer"
    }

    set derived [derive $flat]
    set tie [tie_check [dict get $derived nplus] [dict get $derived ties]]
    set out [dict create \
        tie_distance_um [dict get $tie worst] \
        tie_violations  [dict get $tie violations]]

    foreach {name names width run space} $spacing {
        set worst {}
        set violations 0
        foreach layerName $names {
            set result [wide_space [layer $flat $layerName] $width $run $space]
            incr violations [dict get $result violations]
            set gap [dict get $result worst]
            if {$gap ne "" && ($worst eq "" || $gap < $worst)} {
                set worst $gap
            }
        }
        dict set out ${name}_violations $violations
        dict set out ${name}_space_um $worst
    }
    return $out
}
