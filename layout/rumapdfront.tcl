# ----------------------------------------------------------------------------
# rumapdfront.tcl   draws the macro core and its thin top cell
# ----------------------------------------------------------------------------
# The four blocks are read from their GDS unchanged. Between the blocks,
# runs across lie on Metal4 and runs up or down on Metal5. The trim DAC has
# no Metal5 of its own, so its lines enter it across on Metal5. apd, outp
# and outn cross the pair on TopMetal1.

set root [pwd]
source [file join $root layout draw.tcl]
file mkdir build/layout/rumapdfront build/gds build/lef
foreach stale [glob -nocomplain build/layout/rumapdfront/*.mag] {
    file delete $stale
}
cd build/layout/rumapdfront
units internal
snap internal

# ---- blocks ----------------------------------------------------------------
gds readonly true
foreach block {tia_pair trim_dac cgm_bias ctrl} {
    gds read $root/build/gds/$block.gds
}

# Origins of the blocks in the core, in um
set origin [dict create \
    ctrl     {2.0 2.0} \
    trim_dac {111.05 73.49} \
    tia_pair {54.25 74.7} \
    cgm_bias {11.0 273.5}]
set width  168.0
set height 408.2

proc block_bbox {cell} {
    load $cell -silent
    select top cell
    return [boxmicrons]
}
set bbox [dict create]
foreach cell [dict keys $origin] {
    dict set bbox $cell [block_bbox $cell]
}

load rumapdfront_core -silent
foreach cell [dict keys $origin] {
    lassign [dict get $origin $cell] x y
    lassign [dict get $bbox $cell] x0 y0
    setbox [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x0}] [expr {$y + $y0}]
    getcell $cell
}

# A point of a block, from its own coordinates
proc at {cell x y} {
    lassign [dict get $::origin $cell] ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# ---- wiring helpers --------------------------------------------------------
# A straight run between two points, its ends squared off half a width out
proc run {layer x0 y0 x1 y1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# A path of points, across on Metal4 and up or down on Metal5, with a Via4
# at every inner bend
proc path {points} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set layer [expr {$y0 == $y1 ? "m4" : "m5"}]
        run $layer $x0 $y0 $x1 $y1
        if {$i > 0} {
            cut 4 $x0 $y0
        }
    }
}

proc via4 {x y} {
    cut 4 $x $y
}

# TopVia1 onto a Metal5 landing at (x, y)
proc topvia {x y} {
    setbox [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    sg13g2::via5_draw
}

# ---- control logic supplies and guard ring ---------------------------------
# The routed block's Metal1 rails are not joined inside it. Each rail takes
# a stack at the east end, clear of the rows, onto a Metal4 strap.
set vdd_rails {7.56 15.12 22.68 30.24 37.80}
set vss_rails {3.78 11.34 18.90 26.46 34.02}
lassign [at ctrl 38.5 0] x_ctrl_vdd
lassign [at ctrl 39.3 0] x_ctrl_vss
foreach rail $vdd_rails {
    lassign [at ctrl 0 $rail] - y
    stack $x_ctrl_vdd $y 1 4
}
foreach rail $vss_rails {
    lassign [at ctrl 0 $rail] - y
    stack $x_ctrl_vss $y 1 4
}
lassign [at ctrl 0 [lindex $vdd_rails 0]] - y_vdd_low
lassign [at ctrl 0 [lindex $vdd_rails end]] - y_vdd_high
lassign [at ctrl 0 [lindex $vss_rails end]] - y_vss_high
run m4 $x_ctrl_vdd $y_vdd_low $x_ctrl_vdd $y_vdd_high
run m4 $x_ctrl_vss 0.3 $x_ctrl_vss $y_vss_high

# Substrate ring around the logic, tied to its vss strap
setbox 0.3 0.3 43.7 43.7
sg13g2::subconn_guard_draw
stack $x_ctrl_vss 0.3 1 4

# ---- supply straps ---------------------------------------------------------
set x_vdd 127.5
rect m5 125.1 49.35 126.3 $height
rect m5 126.9 19.85 128.1 $height

# Trim DAC: vdd and the logic's vdd on one run, vss and the logic's vss apart
lassign [at trim_dac -57.4 0] x_dac_vdd
lassign [at trim_dac -58.0 0] x_dac_vss
via4 $x_ctrl_vdd 20.0
via4 $x_dac_vdd 20.0
run m5 $x_ctrl_vdd 20.0 128.1 20.0
via4 $x_dac_vss 50.0
run m5 $x_dac_vss 50.0 126.3 50.0
via4 $x_ctrl_vss 6.5
via4 $x_dac_vss 6.5
run m5 $x_ctrl_vss 6.5 $x_dac_vss 6.5

# vdd reaches its strap under the vss strap on Metal4.
proc supply_taps {x_vss_spine y_vss x_vdd_spine y_vdd} {
    via4 $x_vss_spine $y_vss
    run m5 $x_vss_spine $y_vss 126.3 $y_vss
    via4 $x_vdd_spine $y_vdd
    run m5 $x_vdd_spine $y_vdd 123.6 $y_vdd
    path [list 123.6 $y_vdd $::x_vdd $y_vdd]
    via4 123.6 $y_vdd
    via4 $::x_vdd $y_vdd
}
lassign [at tia_pair 44.31 100.0] x_pair_vss y_pair_vss
lassign [at tia_pair 45.11 106.0] x_pair_vdd y_pair_vdd
supply_taps $x_pair_vss $y_pair_vss $x_pair_vdd $y_pair_vdd
lassign [at cgm_bias 111.2 40.0] x_gen_vss y_gen_vss
lassign [at cgm_bias 110.6 46.0] x_gen_vdd y_gen_vdd
supply_taps $x_gen_vss $y_gen_vss $x_gen_vdd $y_gen_vdd

# ---- logic pins ------------------------------------------------------------
# North pins rise on Metal2 out of the ring to a stack at y_stack.
set y_stack 44.6
set north {
    range_low_b 11.34  hold 12.18  range_low 13.02  hold_b 15.54  bias_en 18.06
    snk_en3 18.90  src_en_b3 19.74  snk_en0 23.94  snk_en1 24.78  src_en_b0 26.46
    snk_en2 27.30  src_en_b1 28.14  src_en_b2 28.98
}
set x_pin [dict create]
dict for {net x} $north {
    lassign [at ctrl $x 40.0] x y
    dict set x_pin $net $x
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y_stack
    stack $x $y_stack 2 5
}

# South pins run on Metal2 to the macro's edge. rdy turns west at y = 1
# onto its column.
set south {lg 11.34 pd 17.22 trim3 18.90 trim4 19.74 trim0 23.94 trim1 25.62 trim2 27.30}
dict for {net x} $south {
    lassign [at ctrl $x 0] x y
    dict set x_pin $net $x
    rect m2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] [expr {$y + 0.2}]
}
lassign [at ctrl 14.70 0] x_rdy y
rect m2 [expr {$x_rdy - 0.1}] 0.8 [expr {$x_rdy + 0.1}] [expr {$y + 0.2}]
stack $x_rdy 1.0 2 5

# ---- trim DAC lines --------------------------------------------------------
# Each line leaves its logic pin on a Metal5 column down to its own height,
# then runs east on Metal5 to a Via4 on the DAC's spine. Heights rise with
# the pin's x, so no column meets another line's run.
set dac_lines {
    range_low_b -61.6 22.0   range_low  -61.0 23.0   snk_en3 -66.4 24.0
    src_en_b3  -64.0 25.0    snk_en0   -64.6 26.0    snk_en1 -65.2 27.0
    src_en_b0  -62.2 32.0    snk_en2   -65.8 33.0    src_en_b1 -62.8 34.0
    src_en_b2  -63.4 35.0
}
foreach {net spine y} $dac_lines {
    set x [dict get $x_pin $net]
    lassign [at trim_dac $spine 0] x_spine
    run m5 $x $y $x $y_stack
    run m5 $x $y $x_spine $y
    via4 $x_spine $y
}

# ---- pair and generator logic lines ----------------------------------------
# Each turns west on Metal4 at its own height, lower for a pin further east,
# and climbs a Metal5 column over the pair's west channel.
proc column {cell spine} {
    lassign [at $cell $spine 0] x
    return $x
}
set x_col [dict create \
    range_low_b [column tia_pair -50.71] range_low [column tia_pair -49.91] \
    hold_b      [column tia_pair -49.11] hold      [column tia_pair -48.31] \
    vbc         [column tia_pair -47.51] vbp       [column tia_pair -46.71] \
    vcm         [column tia_pair -45.91] rdy       [column tia_pair -45.11] \
    bias_en     [column tia_pair -44.31]]

# Tap heights on the pair's spines (pair coordinates)
set tap [dict create range_low_b 80.79 range_low 64.61 hold_b 64.01 hold 63.41 \
    vbc 161.5 vbp 161.0 vcm 34.0]

# Generator logic pins on its west edge (generator coordinates)
set gen_pin [dict create bias_en 0.6 range_low_b 1.2 rdy 1.8]

set turn {bias_en 46.0 hold_b 47.0 range_low 48.0 hold 49.0 range_low_b 50.0}
foreach {net y} $turn {
    set x [dict get $x_pin $net]
    set column [dict get $x_col $net]
    if {[dict exists $tap $net]} {
        lassign [at tia_pair 0 [dict get $tap $net]] - y_end
        via4 $column $y_end
    }
    if {[dict exists $gen_pin $net]} {
        lassign [at cgm_bias 0 [dict get $gen_pin $net]] x_gen y_end
        rect m3 $column [expr {$y_end - 0.15}] $x_gen [expr {$y_end + 0.15}]
        stack $column $y_end 3 5
    }
    run m5 $x $y_stack $x $y
    via4 $x $y
    path [list $x $y $column $y $column $y_end]
}

# rdy: from the logic's south pin to the generator
set column [dict get $x_col rdy]
lassign [at cgm_bias 0 [dict get $gen_pin rdy]] x_gen y_gen
run m5 $x_rdy 1.0 $column 1.0
run m5 $column 1.0 $column $y_gen
rect m3 $column [expr {$y_gen - 0.15}] $x_gen [expr {$y_gen + 0.15}]
stack $column $y_gen 3 5

# vcm: from the south edge to the pair
set column [dict get $x_col vcm]
lassign [at tia_pair 0 [dict get $tap vcm]] - y_vcm
rect m5 [expr {$column - 0.15}] 0.0 [expr {$column + 0.15}] $y_vcm
via4 $column $y_vcm

# ---- bias lines ------------------------------------------------------------
# The generator's outputs drop on Metal4 into the strip above the pair's
# bands, which is free below its clamp capacitors' Metal5. vbp and vbc turn
# west to the pair's channel; vbtp and vbtn turn east to the gap between
# the pair's capacitors and go down to the DAC.
foreach {net x_gen y_track} {vbp 30.6 271.0 vbc 39.0 270.0} {
    lassign [at cgm_bias $x_gen 0] x y
    set column [dict get $x_col $net]
    lassign [at tia_pair 0 [dict get $tap $net]] - y_end
    run m4 $x $y $x $y_track
    path [list $x $y_track $column $y_track $column $y_end]
    via4 $column $y_end
}
foreach {net x_gen y_track column spine y_dac} {
    vbtp 57.0 270.5 93.0 -58.6 60.0
    vbtn 60.6 271.5 94.0 -59.2 56.0
} {
    lassign [at cgm_bias $x_gen 0] x y
    lassign [at trim_dac $spine 0] x_spine
    run m4 $x $y $x $y_track
    path [list $x $y_track $column $y_track $column $y_dac]
    run m5 $column $y_dac $x_spine $y_dac
    via4 $x_spine $y_dac
}

# ---- summing node of the replica -------------------------------------------
# sumr leaves its Metal5 landing west to the gap between the feedback
# capacitors and drops straight onto the DAC's output spine.
lassign [at tia_pair 7.1 29.15] x_sumr y_sumr
lassign [at trim_dac -56.8 0] x_out
run m5 $x_sumr $y_sumr $x_out $y_sumr
run m5 $x_out $y_sumr $x_out 64.0
via4 $x_out 64.0

# ---- apd and outputs on TopMetal1 ------------------------------------------
lassign [at tia_pair -14.5 34.9] x_apd y_apd
stack $x_apd $y_apd 3 5
topvia $x_apd $y_apd
rect m6 0.0 [expr {$y_apd - 0.82}] [expr {$x_apd + 0.82}] [expr {$y_apd + 0.82}]

set outputs [dict create outp [at tia_pair -5.5 95.3] outn [at tia_pair 5.5 85.3]]
foreach net {outp outn} {
    lassign [dict get $outputs $net] x y
    via4 $x $y
    topvia $x $y
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] $width [expr {$y + 0.82}]
}

# ---- core ports ------------------------------------------------------------
proc edge_port {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    setbox $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    port class $class
    port use $use
}

proc core_ports {} {
    lassign [at tia_pair -14.5 34.9] - y_apd
    edge_port apd m6 0.0 [expr {$y_apd - 0.82}] 1.0 [expr {$y_apd + 0.82}] input signal
    foreach net {outp outn} {
        lassign [dict get $::outputs $net] - y
        edge_port $net m6 [expr {$::width - 1.0}] [expr {$y - 0.82}] $::width [expr {$y + 0.82}] output signal
    }
    foreach net {lg pd trim0 trim1 trim2 trim3 trim4} {
        set x [dict get $::x_pin $net]
        edge_port $net m2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] 0.5 input signal
    }
    set x [dict get $::x_col vcm]
    edge_port vcm m5 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.5 input signal
    edge_port vdd m5 126.9 [expr {$::height - 0.5}] 128.1 $::height inout power
    edge_port vss m5 125.1 [expr {$::height - 0.5}] 126.3 $::height inout ground
}
core_ports

# The loops' own ports sit on the pair's Metal5.
set fb [dict create summ [at tia_pair -7.1 29.15] fbp [at tia_pair -11.1 27.3] \
    fbn [at tia_pair 11.1 27.3]]
dict for {net point} $fb {
    lassign $point x y
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    setbox $x $y $x $y
    label $net FreeSans 0.2um 0 0 0 c m5
    port make
}

save rumapdfront_core
select top cell
puts "rumapdfront_core: [boxmicrons]"

# ---- top cell --------------------------------------------------------------
lassign [boxmicrons] x0 y0
load rumapdfront -silent
setbox $x0 $y0 $x0 $y0
getcell rumapdfront_core

# Feedback ends tied to the outputs, each from its capacitor's tab up to
# the output's landing
foreach {net output} {fbp outp fbn outn} {
    lassign [dict get $fb $net] x y
    lassign [dict get $outputs $output] x_out y_out
    run m5 $x $y $x $y_out
    run m5 $x $y_out $x_out $y_out
}

core_ports
setbox 0 0 $width $height
property FIXED_BBOX [box values]
save rumapdfront

select top cell
puts [format "rumapdfront: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
gds write $root/build/gds/rumapdfront.gds
lef write $root/build/lef/rumapdfront.lef -hide
quit -noprompt
