#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic.tcl   Icarus benches of ctrl, RTL and routed gates
# ----------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc need_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    return $path
}

proc need_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "missing tool $name"
    }
}

# Figures printed as "name = integer", each exactly once
proc figures {output names} {
    set values {}
    foreach name $names {
        set found [regexp -all -line -inline "^$name = (\\d+)\$" $output]
        if {[llength $found] != 2} {
            error "no single figure $name in the output"
        }
        dict set values $name [lindex $found 1]
    }
    return $values
}

proc simulate {work label top sources names} {
    set image [file join $work $label.$top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources 2>@1} message]} {
        error "iverilog $label $top failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp $label $top failed: $output"
    }
    set log [open [file join $work $label.$top.log] w]
    puts $log $output
    close $log
    foreach line [split $output \n] {
        if {[string match "# *" $line] || [string match "ERROR:*" $line]} {
            puts "# $label $top: [string trimleft $line {# }]"
        }
    }
    set values [figures $output $names]
    dict set values errors [regexp -all -line {^ERROR:} $output]
    return $values
}

try {
    need_tool iverilog
    need_tool vvp
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

    set rtl     [need_file [file join $root rtl ctrl.sv]]
    set model   [need_file [file join $root model rumapdfront.sv]]
    set channel [need_file [file join $root tb channel_tb.sv]]
    set reset   [need_file [file join $root tb reset_tb.sv]]
    set gates   [need_file [file join $root build route results ihp-sg13g2 ctrl base 6_final.v]]
    set library [list [need_file [file join $cells sg13g2_stdcell.v]] \
                      [need_file [file join $cells sg13g2_udp.v]]]

    # The routed netlist comes from make netlists; one older than the RTL is stale.
    if {[file mtime $gates] < [file mtime $rtl]} {
        error "$gates is older than $rtl: run make netlists"
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work

    # ---- both views of ctrl, inside the model and alone --------------------
    set views [dict create \
        rtl  [list $rtl] \
        gate [concat [list $gates] $library]]

    set failures 0
    set unknown  0
    dict for {view ctrl} $views {
        set sources [concat [list $channel $model] $ctrl]
        # Each $error of the model, such as a source and a sink on at once,
        # counts as a failed check.
        set result [simulate $work $view channel_tb $sources {failures}]
        incr failures [dict get $result failures]
        incr failures [dict get $result errors]

        set sources [concat [list $reset $model] $ctrl]
        set result [simulate $work $view reset_tb $sources {unknown_before unknown_ctrl unknown_model}]
        if {[dict get $result errors] > 0} {
            error "$view reset_tb: the model reported an error"
        }
        # A start that is already known would test nothing.
        if {[dict get $result unknown_before] == 0} {
            error "$view reset_tb: no output was unknown before pd, so the start was not unknown"
        }
        incr unknown [dict get $result unknown_ctrl]
        incr unknown [dict get $result unknown_model]
    }
} on error message {
    puts stderr "error: $message"
    exit 1
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
