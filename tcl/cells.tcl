#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cells.tcl   writes a synthesized netlist as kit cells in SPICE
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_cells 1.0

namespace eval ::cells {
    variable supplies {VDD vdd VSS vss}
}

# ---- kit subcircuits -------------------------------------------------------
# Pin order of every .subckt in a SPICE library, continuation lines joined
proc ::cells::read_kit {text} {
    set pins {}
    set joined [regsub -all {\n\+} $text { }]
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set list {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend list $word
            }
            dict set pins $name $list
        }
    }
    return $pins
}

# Direction of every pin of each module in the kit's cell Verilog
proc ::cells::read_kit_directions {text} {
    set directions {}
    foreach chunk [split [string map {endmodule \x01} [strip $text]] \x01] {
        if {![regexp {\mmodule\s+(\S+)\s*\(([^()]*)\)\s*;(.*)$} $chunk -> name header body]} {
            continue
        }
        set pins {}
        foreach statement [statements $body] {
            if {[regexp {^(input|output|inout)\s+(?:\[[^\]]*\]\s*)?(.+)$} $statement -> kind names]} {
                foreach pin [split $names ,] {
                    dict set pins [string trim $pin] $kind
                }
            }
        }
        dict set directions $name $pins
    }
    if {[dict size $directions] == 0} {
        error "no module in the kit's cell Verilog"
    }
    return $directions
}

# ---- Verilog reader --------------------------------------------------------
# Comments and attributes go, and escaped names lose their backslash and the
# space that ends them. Both kinds of comment are taken in one pass, because
# the kit's banner lines such as //***** hold a block comment's opening.
proc ::cells::strip {text} {
    regsub -all {//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/} $text { } text
    regsub -all {\(\*.*?\*\)} $text { } text
    regsub -all {\\(\S+)\s} $text {\1 } text
    return $text
}

proc ::cells::statements {body} {
    set list {}
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement ne ""} {
            lappend list $statement
        }
    }
    return $list
}

# One bit of a net, or the net itself where it has one bit
proc ::cells::net_bits {reference widths} {
    set reference [string trim $reference]

    # An escaped name such as \u_core.count[3] is one whole net.
    if {[dict exists $widths $reference] && [lindex [dict get $widths $reference] 0] eq ""} {
        return [list $reference]
    }
    if {[regexp {^(\S+?)\s*\[\s*(\d+)\s*\]$} $reference -> name bit]} {
        if {![dict exists $widths $name]} {
            error "net $name is not declared"
        }
        lassign [dict get $widths $name] msb lsb
        if {$bit > max($msb, $lsb) || $bit < min($msb, $lsb)} {
            error "bit $bit of $name is outside \[$msb:$lsb\]"
        }
        return [list $name\[$bit\]]
    }
    if {[regexp {^\d*'[bhdo]} $reference]} {
        error "constant $reference is not mapped; synthesis must place tie cells"
    }
    if {[regexp {^\{} $reference]} {
        error "concatenation $reference is not mapped"
    }
    if {![dict exists $widths $reference]} {
        error "net $reference is not declared"
    }
    lassign [dict get $widths $reference] msb lsb
    if {$msb eq ""} {
        return [list $reference]
    }
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set bit $msb} {1} {incr bit $step} {
        lappend bits $reference\[$bit\]
        if {$bit == $lsb} {
            break
        }
    }
    return $bits
}

# Module of name top: its ports in order (LSB first) with their direction,
# its instances and its assign aliases
proc ::cells::read_module {text top} {
    set text [strip $text]
    set pattern [format {\mmodule\s+%s\s*\(([^()]*)\)\s*;} $top]
    if {![regexp -indices $pattern $text whole headerRange]} {
        error "no module $top"
    }
    set header [string range $text {*}$headerRange]
    set start [expr {[lindex $whole 1] + 1}]
    set end [string first endmodule $text $start]
    if {$end < 0} {
        error "module $top has no endmodule"
    }
    set body [string range $text $start [expr {$end - 1}]]
    set order {}
    foreach name [split $header ,] {
        lappend order [string trim $name]
    }

    set widths {}
    set directions {}
    set instances {}
    set aliases {}
    foreach statement [statements $body] {
        if {[regexp {^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.+)$} \
                $statement -> kind msb lsb names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                dict set widths $name [list $msb $lsb]
                if {$kind ne "wire"} {
                    dict set directions $name $kind
                }
            }
        } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            lappend aliases [list $left $right]
        } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            set pins {}
            foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
                dict set pins $pin [string trim $net]
            }
            lappend instances [list $cell $name $pins]
        } else {
            error "statement not understood: $statement"
        }
    }

    set ports {}
    foreach name $order {
        if {![dict exists $directions $name]} {
            error "port $name has no direction"
        }
        if {[dict get $directions $name] eq "inout"} {
            error "port $name is inout"
        }
        set bits [net_bits $name $widths]
        if {[llength $bits] > 1 && [lindex [dict get $widths $name] 0] > [lindex [dict get $widths $name] 1]} {
            set bits [lreverse $bits]
        }
        foreach bit $bits {
            lappend ports [list $bit [dict get $directions $name]]
        }
    }

    set bitAliases {}
    foreach pair $aliases {
        lassign $pair left right
        set leftBits [net_bits $left $widths]
        set rightBits [net_bits $right $widths]
        if {[llength $leftBits] != [llength $rightBits]} {
            error "assign $left = $right joins nets of different widths"
        }
        foreach a $leftBits b $rightBits {
            lappend bitAliases [list $a $b]
        }
    }

    set cells {}
    foreach instance $instances {
        lassign $instance cell name pins
        set bitPins {}
        dict for {pin net} $pins {
            if {$net eq ""} {
                dict set bitPins $pin ""
                continue
            }
            set bits [net_bits $net $widths]
            if {[llength $bits] != 1} {
                error "pin $pin of $name takes the whole bus $net"
            }
            dict set bitPins $pin [lindex $bits 0]
        }
        lappend cells [list $cell $name $bitPins]
    }
    return [dict create ports $ports cells $cells aliases $bitAliases]
}

# ---- names -----------------------------------------------------------------
proc ::cells::spice_name {bit} {
    regsub {\[(\d+)\]$} $bit {\1} name
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
}

# Representative of each net after the assign aliases; a port always wins,
# and two ports can't be one node of a subcircuit.
proc ::cells::root {parent bit} {
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc ::cells::resolve_aliases {ports aliases} {
    set isPort {}
    foreach port $ports {
        dict set isPort [lindex $port 0] 1
    }
    set parent {}
    foreach pair $aliases {
        lassign $pair a b
        set a [root $parent $a]
        set b [root $parent $b]
        if {$a eq $b} {
            continue
        }
        set aPort [dict exists $isPort $a]
        set bPort [dict exists $isPort $b]
        if {$aPort && $bPort} {
            error "ports $a and $b are joined by an assign"
        }
        if {$bPort} {
            dict set parent $a $b
        } else {
            dict set parent $b $a
        }
    }
    set map {}
    dict for {bit -} $parent {
        dict set map $bit [root $parent $bit]
    }
    return $map
}

# SPICE name of a bit after the aliases; two bits must not share one.
proc ::cells::node {mapName usedName bit} {
    upvar 1 $mapName map $usedName used
    if {[dict exists $map $bit]} {
        set bit [dict get $map $bit]
    }
    set name [spice_name $bit]
    if {[dict exists $used $name] && [dict get $used $name] ne $bit} {
        error "nets [dict get $used $name] and $bit both become $name"
    }
    dict set used $name $bit
    return $name
}

# ---- writer ----------------------------------------------------------------
proc ::cells::fold {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# ---- drivers ---------------------------------------------------------------
# Every net that a cell reads or a port brings out needs exactly one driver,
# an input port or a cell output. A net with two drivers is a short wherever
# it goes.
proc ::cells::check_drivers {ports cells map kitDirections} {
    set order {}
    set drivers {}
    set read {}
    foreach port $ports {
        lassign $port bit direction
        set net [expr {[dict exists $map $bit] ? [dict get $map $bit] : $bit}]
        lappend order $net
        if {$direction eq "input"} {
            dict lappend drivers $net "input $bit"
        } else {
            dict set read $net 1
        }
    }
    foreach cell $cells {
        lassign $cell master name pins
        dict for {pin bit} $pins {
            set net [expr {[dict exists $map $bit] ? [dict get $map $bit] : $bit}]
            lappend order $net
            if {![dict exists $kitDirections $master $pin]} {
                error "pin $pin of $master has no direction in the kit's cell Verilog"
            }
            switch -- [dict get $kitDirections $master $pin] {
                output  { dict lappend drivers $net "$name pin $pin" }
                input   { dict set read $net 1 }
                default { error "pin $pin of $master is inout" }
            }
        }
    }
    foreach net [lsort -unique $order] {
        set list [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
        if {[llength $list] > 1} {
            error "net $net has [llength $list] drivers: [join $list {, }]"
        }
        if {[llength $list] == 0 && [dict exists $read $net]} {
            error "net $net has no driver"
        }
    }
}

# SPICE subcircuit of module top from Verilog text, kit SPICE text and the
# kit's cell Verilog
proc ::cells::to_spice {verilog top kit kitVerilog {source ""}} {
    variable supplies
    set module [read_module $verilog $top]
    set kitPins [read_kit $kit]
    set kitDirections [read_kit_directions $kitVerilog]
    set ports [dict get $module ports]
    set map [resolve_aliases $ports [dict get $module aliases]]

    set used {}
    set subcktPins {vdd vss}
    foreach port $ports {
        set name [spice_name [lindex $port 0]]
        if {$name in {vdd vss}} {
            error "port $name clashes with a supply"
        }
        if {[dict exists $used $name]} {
            error "ports [dict get $used $name] and [lindex $port 0] both become $name"
        }
        dict set used $name [lindex $port 0]
        lappend subcktPins $name
    }

    set lines {}
    set instanceNames {}
    foreach cell [dict get $module cells] {
        lassign $cell master name pins
        if {![dict exists $kitPins $master]} {
            error "cell $master of instance $name is not in the kit"
        }
        if {![dict exists $kitDirections $master]} {
            error "cell $master has no module in the kit's cell Verilog"
        }
        set instance x[spice_name $name]
        if {[dict exists $instanceNames $instance]} {
            error "instances $name and [dict get $instanceNames $instance] both become $instance"
        }
        dict set instanceNames $instance $name
        set words [list $instance]
        foreach pin [dict get $kitPins $master] {
            if {[dict exists $supplies $pin]} {
                lappend words [dict get $supplies $pin]
            } elseif {![dict exists $kitDirections $master $pin]} {
                error "pin $pin of $master has no direction in the kit's cell Verilog"
            } elseif {![dict exists $pins $pin]} {
                error "pin $pin of $master is not connected in $name"
            } elseif {[dict get $pins $pin] eq ""} {
                error "pin $pin of $name is connected to nothing"
            } else {
                lappend words [node map used [dict get $pins $pin]]
            }
        }
        dict for {pin -} $pins {
            if {$pin ni [dict get $kitPins $master]} {
                error "instance $name connects $pin, which $master does not have"
            }
        }
        lappend words $master
        lappend lines [fold $words]
    }

    check_drivers $ports [dict get $module cells] $map $kitDirections

    set rule [string repeat - 76]
    set text "* $rule\n* $top.spice   generated by cells.tcl from $source\n* $rule\n"
    append text [fold [concat .subckt $top $subcktPins]] \n
    append text [join $lines \n] \n
    append text ".ends $top\n"
    return $text
}

proc ::cells::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# ---- command line ----------------------------------------------------------
proc ::cells::main {argv} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh cells.tcl NETLIST.v TOP KIT.spice KIT.v OUT.spice"
        return 2
    }
    lassign $argv netlist top kit kitVerilog out
    try {
        set text [to_spice [read_text $netlist] $top [read_text $kit] [read_text $kitVerilog] \
            [file tail $netlist]]
    } on error message {
        puts stderr "error: $message"
        return 1
    }
    set f [open $out.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $out.tmp $out
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::cells::main $::argv]
}
