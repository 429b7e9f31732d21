# ----------------------------------------------------------------------------
# draw.tcl   rectangles, cuts and via stacks for Magic scripts
# ----------------------------------------------------------------------------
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

proc port_label {name layer x y} {
    setbox $x $y $x $y
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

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
