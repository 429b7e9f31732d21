# ----------------------------------------------------------------------------
# ngspice.tcl   runs one ngspice batch job in a folder of its own
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_ngspice 1.0

namespace eval ::ngspice {}

# The value of an environment variable that signoff sets for a command bench
proc ::ngspice::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The macro in its testbed at code 0, pd low and no light
proc ::ngspice::dark_channel {root} {
    return ".include $root/spice/rumapdfront.spice
.include $root/benches/harness.spice

vpd  pds 0 0
iapd 0 apd dc 0
xapd apd 0 apd_model
xtb  apd outp outn pds vdd vcm 0 testbed"
}

# A deck of the dark channel at this corner's header and netlist, starting
# from a .nodeset on the bias, with script as its control block. Lines in
# extra follow the testbed, so a .param there overrides the harness.
proc ::ngspice::dark_deck {title root header netlist script {extra ""}} {
    return "$title
$header
.include $netlist
[dark_channel $root]
$extra
.nodeset v(xtb.xdut.xcore.vbp)=\{vdd/2\} v(xtb.xdut.xcore.rdy)=\{vdd\}

.control
$script
.endc
.end"
}

proc ::ngspice::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc ::ngspice::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# Writes deck.sp and a .spiceinit that loads the kit's compact models, runs
# ngspice on one thread and returns its log. A non-zero exit or any error
# line in the log is an error.
proc ::ngspice::run {folder deckText} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    file mkdir $folder
    write [file join $folder deck.sp] $deckText
    set init [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi '[file join $osdi $model.osdi]'"
    }
    write [file join $folder .spiceinit] [join $init \n]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} log]
    cd $here
    write [file join $folder ngspice.log] $log
    if {$failed} {
        error "ngspice failed in $folder: [lindex [split $log \n] end]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported in $folder: $line"
        }
    }
    return $log
}

# Removes the named subcircuits from a netlist, so that a deck can put its
# own definitions in their place. A name that is not defined is an error.
proc ::ngspice::drop_subckt {text names} {
    set kept {}
    set skipping ""
    set dropped {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$skipping eq ""} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] in $names} {
                set skipping [lindex $words 1]
                lappend dropped $skipping
                continue
            }
            lappend kept $line
        } elseif {[lindex $words 0] eq ".ends"} {
            set skipping ""
        }
    }
    if {$skipping ne ""} {
        error "subcircuit $skipping has no .ends"
    }
    foreach name $names {
        if {$name ni $dropped} {
            error "subcircuit $name is not in the netlist"
        }
    }
    return [join $kept \n]
}
