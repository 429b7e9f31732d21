# ----------------------------------------------------------------------------
# draw.tcl   rectangles, cuts and via stacks for Magic scripts
# ----------------------------------------------------------------------------
# ---- shapes ----------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc setbox {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    setbox [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# One cut of 0.2 um by 0.2 um, with the kit's metal enclosures
proc cut {level x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    sg13g2::via${level}_draw
}

# Cuts from level first to level last - 1, each metal between them padded
# to 0.4 um square for the minimum-area rules
proc stack {x y first last} {
    for {set level $first} {$level < $last} {incr level} {
        if {$level > $first} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        cut $level $x $y
    }
}

proc microns {internal} {
    return [expr {[magic::i2u $internal] + 0.0}]
}

proc boxmicrons {} {
    return [lmap value [box values] {microns $value}]
}

# ---- kit device cells ------------------------------------------------------
# A kit device drawn as a cell of its own; returns its bounding box. Its
# geometry is read back from the generator's port labels.
proc draw_device {name generator parameters} {
    load $name -silent
    box 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    save $name
    select top cell
    return [boxmicrons]
}

proc label_at {name} {
    findlabel $name
    return [boxmicrons]
}

# One finger with its gate contact on side t or b and vias percent of via
# cover on its stripes, with the x of its stripes and its gate pad
proc finger_geometry {name kind w l side vias} {
    set bbox [draw_device $name sg13_lv_$kind [dict create w $w l $l nf 1 \
        topc [expr {$side eq "t"}] botc [expr {$side eq "b"}] viasrc $vias viadrn $vias]]
    lassign [label_at D] left stripe_y
    set right [lindex [label_at S] 0]
    lassign [label_at G] pad_x pad_y
    return [dict create bbox $bbox left $left right $right stripe_y $stripe_y \
        pad_x $pad_x pad_y $pad_y]
}

# A resistor of the kit's kind, with the y of its two heads
proc resistor_cell {name kind w l} {
    if {![dict exists $::geometry $name]} {
        set bbox [draw_device $name $kind [dict create w $w l $l bar 0 guard 0]]
        dict set ::geometry $name [dict create type res bbox $bbox \
            top [lindex [label_at R1] 1] bottom [lindex [label_at R2] 1]]
    }
    return $name
}

proc capacitor_cell {name side} {
    if {![dict exists $::geometry $name]} {
        set bbox [draw_device $name cap_cmim [dict create w $side l $side]]
        dict set ::geometry $name [dict create type cap bbox $bbox]
    }
    return $name
}

# ---- labels ----------------------------------------------------------------
proc port_label {name layer x y} {
    setbox $x $y $x $y
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# ---- resistor layers -------------------------------------------------------
# Magic's GDS leaves out EXTBlock (111/0) of rppd, without which it is no
# resistor. It is added to the resistor cells, over the poly and the
# resistor body grown by 0.18 um.
proc resistor_layers {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grow = int(round(0.18 / layout.dbu))
poly, body, extblock = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if "rppd" in cell.name:
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(extblock).insert(resistor.merged().sized(grow))
layout.write(sys.argv[1])
} $gds
}
