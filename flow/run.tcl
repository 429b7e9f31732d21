#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl   stock ORFS flow on ctrl in a run folder
# ----------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

set work    [lindex $argv 0]
set targets [lrange $argv 1 end]
if {$work eq ""} {
    puts stderr "usage: tclsh flow/run.tcl RUN_FOLDER ?TARGET ...?"
    exit 2
}
if {[llength $targets] == 0} {
    set targets all
}

if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    puts stderr "error: FLOW_HOME does not hold the ORFS flow"
    exit 1
}

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long. A calling
# make's flags must not reach the flow's own make.
set ::env(TMPDIR) /tmp
set ::env(TERM)   xterm
foreach name {MAKEFLAGS MAKELEVEL MFLAGS} {
    unset -nocomplain ::env($name)
}

set work [file normalize $work]
file mkdir $work
set log [file join $work flow.log]

set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work {*}$targets]
if {[catch {exec {*}$command >& $log} message]} {
    set f [open $log]
    set lines [split [string trimright [read $f]] \n]
    close $f
    puts stderr [join [lrange $lines end-30 end] \n]
    puts stderr "error: flow targets $targets failed, see $log"
    exit 1
}
