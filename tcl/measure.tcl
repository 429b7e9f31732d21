# ----------------------------------------------------------------------------
# measure.tcl   result parsing and trim-code choice
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_measure 1.0

namespace eval ::measure {
    namespace export results best_code tt_header check_alive check_range
}

# ---- results ---------------------------------------------------------------
# Decks echo "result NAME VALUE..." lines. Every such line must parse, and
# every name in required must appear, or the run is void.
proc ::measure::results {text required} {
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "result *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} {
            error "garbled result line: $line"
        }
        set values [lrange $words 2 end]
        foreach value $values {
            if {![string is double -strict $value]
                || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
                error "result [lindex $words 1] is not a number: $value"
            }
        }
        dict lappend found [lindex $words 1] $values
    }
    foreach name $required {
        if {![dict exists $found $name]} {
            error "result $name missing"
        }
    }
    return $found
}

# ---- code choice -----------------------------------------------------------
# offsets is a dict of code -> vdiff (V). The code with the smallest
# magnitude wins; a tie goes to the smaller code magnitude, then to the lower
# code, so the choice never depends on the order of the dict.
proc ::measure::best_code {offsets} {
    if {[dict size $offsets] == 0} {
        error "no offsets to choose from"
    }
    set keys {}
    dict for {code offset} $offsets {
        if {![string is integer -strict $code] || ![string is double -strict $offset]} {
            error "bad offset entry: $code $offset"
        }
        lappend keys [list [expr {abs($offset)}] [expr {abs($code)}] $code]
    }
    set keys [lsort -integer -index 2 $keys]
    set keys [lsort -integer -index 1 $keys]
    set keys [lsort -real -index 0 $keys]
    return [lindex $keys 0 2]
}

# ---- typical header --------------------------------------------------------
# The code is chosen at tt for this mismatch sample. The tt header is this
# corner's header with the model sections, temperature and supply of tt; the
# seed line is kept, so the sample draws the same mismatch.
proc ::measure::tt_header {header tt} {
    set out {}
    set seen [dict create lib 0 temp 0 vdd 0]
    foreach line [split $header \n] {
        if {[regexp {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> file section]} {
            if {![regexp {^([a-z]+)_([a-z]+)(_mismatch)?$} $section -> kind corner mismatch]} {
                error "unknown model section: $section"
            }
            if {![dict exists $tt $kind]} {
                error "no tt section for model kind $kind"
            }
            set line ".lib $file ${kind}_[dict get $tt $kind]$mismatch"
            dict incr seen lib
        } elseif {[regexp {^\s*\.temp\s} $line]} {
            set line ".temp [dict get $tt temp]"
            dict incr seen temp
        } elseif {[regexp {^\s*\.param\s+(\w+)\s*=} $line -> name]} {
            if {[dict exists $tt param $name]} {
                set line ".param $name=[dict get $tt param $name]"
                dict incr seen vdd [expr {$name eq "vdd"}]
            }
        }
        lappend out $line
    }
    dict for {what count} $seen {
        if {$count == 0} {
            error "header has no $what line"
        }
    }
    return [join $out \n]
}

# ---- live channel ----------------------------------------------------------
# A held or dead channel reads zero offset at every code, so the trim figures
# stand only if rdy is high and each amplifier sits at its nominal level.
proc ::measure::check_alive {rdy vdd levels nominal tolerance} {
    if {$rdy < $vdd/2.0} {
        error "rdy is low ([format %.3f $rdy] V at vdd [format %.3f $vdd] V)"
    }
    foreach {name level} $levels {
        set ratio [expr {$level/$nominal}]
        if {abs($ratio - 1.0) > $tolerance} {
            error "$name is at [format %.4g $level],\
                [format %.0f [expr {($ratio - 1.0)*100}]] % from nominal"
        }
    }
    return 1
}

# ---- gain range ------------------------------------------------------------
# range_low as the control logic drives it must sit near the rail of the
# range asked for, or a low-range run would measure the main range.
proc ::measure::check_range {level vdd low} {
    foreach value [list $level $vdd] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "bad range check: range_low $level, vdd $vdd"
        }
    }
    if {$vdd <= 0 || ![string is boolean -strict $low]} {
        error "bad range check: range_low $level, vdd $vdd, low $low"
    }
    set ratio [expr {$level/$vdd}]
    if {$low && $ratio < 0.9} {
        error "range_low is at [format %.3f $level] V at vdd [format %.3f $vdd] V in the low range"
    }
    if {!$low && $ratio > 0.1} {
        error "range_low is at [format %.3f $level] V at vdd [format %.3f $vdd] V in the main range"
    }
    return 1
}

# ---- corner from the limits file -------------------------------------------
# Reads one [[corner]] table of the specification's limits and returns the
# model sections, temperature and parameters that tt_header needs.
proc ::measure::corner {text name} {
    foreach block [split [string map [list {[[corner]]} \x01] $text] \x01] {
        set fields [dict create]
        foreach line [split $block \n] {
            regsub {\s*#.*$} $line {} line
            if {[string match {\[*} [string trim $line]]} {
                break
            }
            if {[regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $line -> key value]} {
                dict set fields $key [string trim $value {"}]
            }
        }
        if {![dict exists $fields name] || [dict get $fields name] ne $name} {
            continue
        }
        foreach key {process vdd temp} {
            if {![dict exists $fields $key]} {
                error "corner $name has no $key"
            }
        }
        set params [dict create vdd [dict get $fields vdd]]
        if {[dict exists $fields params]} {
            set inline [string trim [dict get $fields params] "{} "]
            foreach pair [split $inline ,] {
                if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> key value]} {
                    error "corner $name: cannot read parameter '$pair'"
                }
                dict set params $key $value
            }
        }
        set process [dict get $fields process]
        set result [dict create mos $process dio $process temp [dict get $fields temp] param $params]
        foreach kind {res cap hbt} {
            dict set result $kind [expr {[dict exists $fields $kind] ? [dict get $fields $kind] : "typ"}]
        }
        return $result
    }
    error "no corner named $name"
}
