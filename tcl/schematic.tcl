# ----------------------------------------------------------------------------
# schematic.tcl   helpers that type out xschem cells
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_schematic 1.0

namespace eval ::schematic {
    namespace export begin put lab pin ports nmos pmos res cap pnp cell note \
        write_sch write_sym
    variable lines {}
    variable count 0
    variable text_size 0.3
    variable version "v {xschem version=3.4.5 file_version=1.2}"
    variable cell_pins [dict create]
    variable supply_side {vdd top vss bottom}
}

# ---- drawing ---------------------------------------------------------------
proc ::schematic::begin {} {
    variable lines {}
    variable count 0
}

proc ::schematic::put {line} {
    variable lines
    lappend lines $line
}

# A right-hand label is flipped so that its text runs away from the pin.
proc ::schematic::lab {x y net {right 0}} {
    variable count
    incr count
    set flip [expr {$right ? 1 : 0}]
    put "C {lab_pin.sym} $x $y 0 $flip {name=l$count lab=$net}"
}

proc ::schematic::pin {x y name dir} {
    variable count
    incr count
    set kind [dict get {in ipin out opin inout iopin} $dir]
    put "C {$kind.sym} $x $y 0 0 {name=p$count lab=$name}"
}

# pins is the name/direction list given to write_sym
proc ::schematic::ports {x y pins {pitch 30}} {
    foreach {name dir} $pins {
        pin $x $y $name $dir
        incr y $pitch
    }
}

proc ::schematic::note {x y text {size {}}} {
    variable text_size
    if {$size eq {}} {
        set size $text_size
    }
    put "T {$text} $x $y 0 0 $size $size {}"
}

# ---- kit devices -----------------------------------------------------------
# nmos: D (20,-30) G (-20,0) S (20,30) B (20,0); pmos: S (20,-30) D (20,30)
proc ::schematic::nmos {name x y d g s b w l {ng 1}} {
    put "C {sg13g2_pr/sg13_lv_nmos.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_nmos spiceprefix=X}"
    lab [expr {$x+20}] [expr {$y-30}] $d 1
    lab [expr {$x-20}] $y $g
    lab [expr {$x+20}] [expr {$y+30}] $s 1
    lab [expr {$x+20}] $y $b 1
}

proc ::schematic::pmos {name x y d g s b w l {ng 1}} {
    put "C {sg13g2_pr/sg13_lv_pmos.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_pmos spiceprefix=X}"
    lab [expr {$x+20}] [expr {$y+30}] $d 1
    lab [expr {$x-20}] $y $g
    lab [expr {$x+20}] [expr {$y-30}] $s 1
    lab [expr {$x+20}] $y $b 1
}

# rppd or rhigh: P (0,-30) M (0,30), body tied to vss
proc ::schematic::res {name x y a b w l {model rppd}} {
    put "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name w=$w l=$l model=$model body=vss spiceprefix=X b=0 m=1}"
    lab $x [expr {$y-30}] $a
    lab $x [expr {$y+30}] $b
}

proc ::schematic::cap {name x y a b w l} {
    put "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    lab $x [expr {$y-30}] $a
    lab $x [expr {$y+30}] $b
}

# pnpMPA: C (20,30) B (-20,0) E (20,-30); the symbol derives a and p from w and l
proc ::schematic::pnp {name x y c b e w l} {
    put "C {sg13g2_pr/pnpMPA.sym} $x $y 0 0 {name=$name model=pnpMPA spiceprefix=X w=$w l=$l m=1}"
    lab [expr {$x+20}] [expr {$y+30}] $c 1
    lab [expr {$x-20}] $y $b
    lab [expr {$x+20}] [expr {$y-30}] $e 1
}

# ---- standard cells --------------------------------------------------------
# Pin offsets come from the kit's own symbol, so any cell can be placed.
proc ::schematic::cell_pins {kind} {
    variable cell_pins
    if {[dict exists $cell_pins $kind]} {
        return [dict get $cell_pins $kind]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem \
        sg13g2_stdcells sg13g2_$kind.sym]
    set f [open $path]
    set text [read $f]
    close $f
    set pins [dict create]
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        dict set pins $name [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
    }
    dict set cell_pins $kind $pins
    return $pins
}

# kind is the cell name without its prefix (inv_1, nand3_1); nets maps pin to net
proc ::schematic::cell {name kind x y nets {vdd vdd} {vss vss}} {
    put "C {sg13g2_stdcells/sg13g2_$kind.sym} $x $y 0 0 {name=$name VDD=$vdd VSS=$vss prefix=sg13g2_ }"
    set pins [cell_pins $kind]
    dict for {pin net} $nets {
        if {![dict exists $pins $pin]} {
            error "sg13g2_$kind has no pin $pin"
        }
        lassign [dict get $pins $pin] dx dy
        lab [format %g [expr {$x+$dx}]] [format %g [expr {$y+$dy}]] $net [expr {$dx > 0}]
    }
}

# ---- output ----------------------------------------------------------------
proc ::schematic::write_sch {path} {
    variable lines
    variable version
    set f [open $path w]
    puts $f [join [list $version "G {}" "K {}" "V {}" "S {}" "E {}" {*}$lines] \n]
    close $f
}

# pins is a list of name/direction pairs, in subcircuit port order. Inputs are
# drawn on the left, outputs on the right, vdd on top and vss at the bottom.
# Other inout pins join the inputs.
proc ::schematic::write_sym {path pins} {
    variable version
    variable supply_side
    set sides [dict create left {} right {} top {} bottom {}]
    foreach {name dir} $pins {
        if {$dir eq "inout" && [dict exists $supply_side $name]} {
            dict lappend sides [dict get $supply_side $name] $name
        } elseif {$dir eq "out"} {
            dict lappend sides right $name
        } else {
            dict lappend sides left $name
        }
    }

    set pitch 40
    set width 120
    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 1)}]
    set height [expr {($rows-1)*$pitch/2 + 40}]
    set place [dict create]
    foreach side {left right} x [list [expr {-$width-40}] [expr {$width+40}]] {
        set names [dict get $sides $side]
        set y [expr {-([llength $names]-1)*$pitch/2}]
        foreach name $names {
            dict set place $name [list $side $x $y]
            incr y $pitch
        }
    }
    foreach side {top bottom} y [list [expr {-$height-20}] [expr {$height+20}]] {
        set x 0
        foreach name [dict get $sides $side] {
            dict set place $name [list $side $x $y]
            incr x $pitch
        }
    }

    set sym [list $version "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "P 4 5 -$width -$height $width -$height $width $height -$width $height -$width -$height {}"]
    foreach {name dir} $pins {
        lassign [dict get $place $name] side x y
        lappend sym "B 5 [expr {$x-2.5}] [expr {$y-2.5}] [expr {$x+2.5}] [expr {$y+2.5}] {name=$name dir=$dir}"
    }
    foreach {name dir} $pins {
        lassign [dict get $place $name] side x y
        switch $side {
            left   { lappend sym "L 4 $x $y -$width $y {}" "T {$name} [expr {5-$width}] [expr {$y-6}] 0 0 0.15 0.15 {}" }
            right  { lappend sym "L 4 $width $y $x $y {}" "T {$name} [expr {$width-5}] [expr {$y-6}] 0 1 0.15 0.15 {}" }
            top    { lappend sym "L 4 $x $y $x -$height {}" "T {$name} [expr {$x+5}] [expr {5-$height}] 0 0 0.15 0.15 {}" }
            bottom { lappend sym "L 4 $x $y $x $height {}" "T {$name} [expr {$x+5}] [expr {$height-17}] 0 0 0.15 0.15 {}" }
        }
    }
    lappend sym "T {@symname} -$width [expr {$height+5}] 0 0 0.25 0.25 {}" \
        "T {@name} [expr {$width+5}] [expr {-$height-30}] 0 0 0.2 0.2 {}"

    set f [open $path w]
    puts $f [join $sym \n]
    close $f
}
