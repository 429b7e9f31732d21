#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rules.tcl   latch-up tie and wide-metal spacing figures
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl gds.tcl]
source [file join $here .. tcl rules.tcl]

lassign $argv path top
if {$path eq ""} {
    set path build/gds/tia_pair.gds
}
if {$top eq ""} {
    set top tia_pair
}

# Every figure is worked out before the first is printed, so a failure
# leaves no partial set behind.
try {
    set figures [rules::figures [gds::read_rects $path $top]]
} on error message {
    puts stderr "error: $message"
    exit 1
}

dict for {name value} $figures {
    if {$value eq ""} {
        puts "# $name: no wide line faces another shape within $rules::window um over the run bound"
    } else {
        puts "$name = [format %.6g $value]"
    }
}
