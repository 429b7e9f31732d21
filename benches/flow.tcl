#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl   routed ctrl: violations and slack at both corners
# ----------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl routed.tcl]

proc need_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    return $path
}

proc read_file {path} {
    return [ngspice::read_text [need_file $path]]
}

# The last count that a log line gives, such as "Number of violations = 0."
proc last_count {text pattern what} {
    set found [regexp -all -line -inline $pattern $text]
    if {[llength $found] == 0} {
        error "no $what in the flow's log"
    }
    return [lindex $found end]
}

# ---- routing and antenna violations ----------------------------------------
# Each report is counted and checked against the count that the flow logged
# for it, so a report format that this script misreads is an error.
proc violations {reports logs} {
    set route_log [read_file [file join $logs 5_2_route.log]]

    set drc [read_file [file join $reports 5_route_drc.rpt]]
    set drc_count [regexp -all -line {^\s*violation type:} $drc]
    set drc_logged [last_count $route_log {Number of violations = (\d+)} "detailed route count"]
    if {$drc_count != $drc_logged} {
        error "5_route_drc.rpt holds $drc_count violations, the log says $drc_logged"
    }

    # Only nets with a ratio over its limit, marked *, are violations.
    set antenna [read_file [file join $reports drt_antennas.log]]
    set marked {}
    set net ""
    foreach line [split $antenna \n] {
        if {[regexp {^Net\M} $line]} {
            set net $line
        }
        if {[string first * $line] >= 0} {
            if {$net eq ""} {
                error "drt_antennas.log marks a violation outside a net"
            }
            dict set marked $net 1
        }
    }
    set antenna_count [dict size $marked]
    set antenna_logged [last_count $route_log {Found (\d+) net violations} "antenna count"]
    if {$antenna_count != $antenna_logged} {
        error "drt_antennas.log holds $antenna_count violating nets, the log says $antenna_logged"
    }

    puts "# detailed route violations $drc_count, antenna violations $antenna_count"
    return [expr {$drc_count + $antenna_count}]
}

# ---- KLayout DRC -----------------------------------------------------------
# Names of the rules left out, one a line, # starting a comment
proc read_rule_names {path} {
    set names {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != 1} {
            error "line not understood in $path: $line"
        }
        lappend names $line
    }
    if {[llength $names] == 0} {
        error "no rule names in $path"
    }
    return $names
}

# Markers of each rule in a KLayout report database, by the rule's name. Every
# rule of the deck is listed, with zero where it found nothing.
proc drc_markers {text} {
    regsub -all {<!--.*?-->} $text {} text
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $text]
            || ![regexp {</report-database>\s*$} $text]} {
        error "not a whole KLayout report database"
    }
    set counts {}
    set descriptions {}
    foreach {-> name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        dict set counts $name 0
        dict set descriptions $name $description
    }
    if {[dict size $counts] == 0} {
        error "the report database lists no rule"
    }

    set items [regexp -all -inline {<item>.*?</item>} $text]
    if {[llength $items] != [regexp -all {<item>} $text]} {
        error "the report database holds an item that does not end"
    }
    foreach item $items {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> name]
                || ![regexp {<multiplicity>(\d+)</multiplicity>} $item -> multiplicity]} {
            error "marker not understood: [string range [regsub -all {\s+} $item { }] 0 200]"
        }
        if {![dict exists $counts $name]} {
            error "marker of rule $name, which the report database does not list"
        }
        dict incr counts $name $multiplicity
    }
    return [dict create counts $counts descriptions $descriptions]
}

# Markers of every rule but the named density rules
proc drc_violations {report waived} {
    set markers [drc_markers [read_file $report]]
    set counts [dict get $markers counts]
    set descriptions [dict get $markers descriptions]
    set count 0
    set left_out 0
    foreach name $waived {
        if {![dict exists $counts $name]} {
            error "$name is not a rule of the DRC deck"
        }
        if {![regexp -nocase {density|coverage ratio} [dict get $descriptions $name]]} {
            error "$name is no density rule: [dict get $descriptions $name]"
        }
    }
    dict for {name markers} $counts {
        if {$name in $waived} {
            incr left_out $markers
        } elseif {$markers > 0} {
            puts "# DRC $name: $markers ([dict get $descriptions $name])"
            incr count $markers
        }
    }
    puts "# DRC: $count violations of [expr {[dict size $counts] - [llength $waived]}] rules,\
        $left_out density markers left out"
    return $count
}

# ---- slack at one corner ---------------------------------------------------
# Each corner's Liberty alone, the final database, its extracted parasitics and
# the constraints with their derate

# Every input that reaches an output must be timed to it for setup and for
# hold. A port left out of the SDC would not show in the worst slack, because
# each output stays timed from the other inputs. The unconstrained search
# finds the pairs that the logic connects.
set pairs_script {
    set connected 0
    foreach input [all_inputs] {
        foreach output [all_outputs] {
            if {[llength [find_timing_paths -from $input -to $output -unconstrained]] == 0} {
                continue
            }
            incr connected
            foreach delay {max min} {
                if {[llength [find_timing_paths -from $input -to $output -path_delay $delay]] == 0} {
                    puts "untimed_pair = [get_full_name $input] [get_full_name $output] $delay"
                }
            }
        }
    }
    puts "connected_pairs = $connected"
}

proc slack {work results liberty corner sdc} {
    set script [file join $work sta_$corner.tcl]
    set f [open $script w]
    puts $f [join [list \
        [list read_liberty $liberty] \
        [list read_db [need_file [file join $results 6_final.odb]]] \
        [list read_sdc [need_file $sdc]] \
        [list read_spef [need_file [file join $results 6_final.spef]]] \
        [string trim [regsub -all -line {^    } $::pairs_script {}]] \
        {puts "setup_slack = [worst_slack -max]"} \
        {puts "hold_slack = [worst_slack -min]"} \
        {report_checks -path_delay min_max -digits 3}] \n]
    close $f

    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log} message]} {
        error "openroad at the $corner corner failed, see $log"
    }
    set text [read_file $log]
    if {[regexp {(?i)\merror\M} $text]} {
        error "openroad at the $corner corner reported an error, see $log"
    }

    # port pairs
    set connected [regexp -all -line -inline {^connected_pairs = (\d+)$} $text]
    if {[llength $connected] != 2 || [lindex $connected 1] == 0} {
        error "no count of connected port pairs at the $corner corner, see $log"
    }
    set untimed [regexp -all -line -inline {^untimed_pair = (.+)$} $text]
    if {[llength $untimed] > 0} {
        set list {}
        foreach {-> pair} $untimed {
            lappend list $pair
        }
        error "[llength $list] untimed port paths at the $corner corner ([join $list {, }]), see $log"
    }
    puts "# $corner: [lindex $connected 1] connected port pairs, each timed for setup and hold"

    set values {}
    foreach name {setup_slack hold_slack} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]
                || ![string is double -strict $value] || abs($value) > 1e6} {
            error "no finite $name at the $corner corner, see $log"
        }
        lappend values $value
    }
    lassign $values setup hold
    puts "# $corner: setup slack $setup ns, hold slack $hold ns"
    return [expr {min($setup, $hold)}]
}

# ---- same netlist as the simulated one -------------------------------------
# The benches simulate the netlist that make netlists routed. It must be the
# one that this run routes, or the rows here would time another circuit.
proc same_netlist {cdl simulated} {
    set flow [routed::netlist [read_file $cdl] [file tail $cdl]]
    if {$flow ne [read_file $simulated]} {
        error "the routed netlist of this run differs from $simulated: run make netlists"
    }
    set count [regexp -all -line -nocase {^x} [read_file $cdl]]
    puts "# $count cells, the same netlist as $simulated"
}

# The GDS of this run is the one that the DRC reads, and build/gds/ctrl.gds
# the one that the macro places. The GDS header holds the time of writing,
# so the two placements are compared as DEF.
proc same_layout {def built} {
    if {[read_file $def] ne [read_file $built]} {
        error "the routed layout of this run differs from $built: run make netlists"
    }
    puts "# the same layout as $built"
}

# ---- bench -----------------------------------------------------------------
# Sourced by another script, this file only defines its procedures.
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

try {
    foreach tool {openroad yosys klayout make} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool $tool"
        }
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join $::env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work

    set results [file join $work results ihp-sg13g2 ctrl base]
    set reports [file join $work reports ihp-sg13g2 ctrl base]
    set logs    [file join $work logs ihp-sg13g2 ctrl base]

    set targets [list all drc [file join $results 6_final.cdl]]
    if {[catch {exec tclsh [file join $root flow run.tcl] $work {*}$targets 2>@1} message]} {
        error "flow failed: $message"
    }

    same_netlist [file join $results 6_final.cdl] [file join $root build cells ctrl.spice]
    same_layout [file join $results 6_final.def] \
        [file join $root build route results ihp-sg13g2 ctrl base 6_final.def]
    set count [violations $reports $logs]
    incr count [drc_violations [file join $reports 6_drc.lyrdb] \
        [read_rule_names [file join $root flow density_rules.txt]]]
    set sdc [file join $root flow constraint.sdc]
    set slow [slack $work $results [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] slow $sdc]
    set fast [slack $work $results [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib] fast $sdc]
} on error message {
    puts stderr "error: $message"
    exit 1
}

puts "violations = $count"
puts "slack_slow_ns = [format %.4f $slow]"
puts "slack_fast_ns = [format %.4f $fast]"
