# ----------------------------------------------------------------------------
# plot.tcl   bench curves and corner figures to PNG
# ----------------------------------------------------------------------------
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval ::plot {
    variable corners {tt ss_hot ss_cold ff_cold ff_hot}

    # ---- curves of one signoff sim folder
    # Each series is a file that the bench writes with wrdata, and the title
    # of its panel where the series have panels of their own.
    variable kinds {
        ac {
            bench   ac
            corners {tt ss_hot ss_cold ff_cold ff_hot}
            series  {{ac_curve.dat {}}}
            title   "Transimpedance, outp minus outn (extracted pair)"
            xlabel  "Frequency (Hz)"
            ylabel  "Transimpedance (dBohm)"
            using   {1:(20*log10($2))}
            key     {bottom left}
            extra   {
                {set logscale x}
                {set format x '10^{%L}'}
                {set xrange [1e5:3e9]}
                {set yrange [40:75]}
            }
        }
        step {
            bench   step
            corners {tt ss_hot ss_cold ff_cold ff_hot}
            series  {{step_curve.dat {}}}
            title   "Differential output for a 10 uA input step (extracted pair)"
            xlabel  "Time (ns)"
            ylabel  "vdiff (mV)"
            using   {($1*1e9):($2*1e3)}
            key     {right center}
            extra   {
                {set xrange [15:60]}
            }
        }
        wake {
            bench   wake
            corners {tt ss_hot ss_cold ff_cold ff_hot}
            series  {{wake_curve_15 {code +15}} {wake_curve_-15 {code -15}}}
            panels  1
            title   "Wake-up with 10 uA on apd (extracted pair)"
            xlabel  "Time after the PD release edge (us)"
            ylabel  "vdiff (mV)"
            using   {2:($4*1e3)}
            key     {inside top right horizontal maxcols 3}
            extra   {
                {set xrange [-0.1:1]}
            }
        }
        noise {
            bench   noise
            corners {tt ss_hot}
            series  {{noise_curve.dat {}}}
            title   "Input-referred noise current density, code 0 (extracted pair)"
            xlabel  "Frequency (Hz)"
            ylabel  "Noise current density (pA/sqrt(Hz))"
            using   {1:($2*1e12)}
            key     {top right}
            extra   {
                {set logscale xy}
                {set format x '10^{%L}'}
                {set xrange [1e3:1e8]}
            }
        }
    }

    # ---- figures against corner
    # Row of the specification, panel title
    variable figures {
        transimpedance    "Midband transimpedance"
        bandwidth         "-3 dB bandwidth"
        overshoot         "Overshoot, 10 uA step"
        phase_margin_main "Phase margin, main loop"
        active_power      "Active power, code 0"
        input_noise       "Input noise, 1 kHz to 100 MHz"
    }

    # The one key sits in the panel with the most room.
    variable key_panel active_power
}

# ---- helpers ---------------------------------------------------------------
proc ::plot::read_file {path} {
    if {![file exists $path]} {
        error "missing file: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::plot::gnuplot {script} {
    exec gnuplot << $script
}

proc ::plot::terminal {output width height} {
    return [list \
        "set terminal pngcairo size $width,$height font ',10'" \
        "set output '$output'"]
}

# ---- curves ----------------------------------------------------------------
# The plot commands of one kind, for a signoff sim folder that holds
# spec/BENCH/CORNER/FILE for every corner and series
proc ::plot::curve_lines {kind folder} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "unknown plot kind: $kind"
    }
    set settings [dict get $kinds $kind]
    set bench [dict get $settings bench]

    # One list of plot clauses a series, each clause a corner
    set lines {}
    foreach series [dict get $settings series] {
        lassign $series name
        set curves {}
        set index 0
        foreach corner [dict get $settings corners] {
            incr index
            set data [file join $folder spec $bench $corner $name]
            if {![file exists $data] || [file size $data] == 0} {
                error "missing curve: $data"
            }
            lappend curves "'$data' using [dict get $settings using] with lines lt $index lw 2 title '$corner' noenhanced"
        }
        lappend lines $curves
    }
    return $lines
}

# All series in one frame, or with panels set, one panel a series above
# each other, the key on the first alone
proc ::plot::curves {kind folder output} {
    variable kinds
    set lines [curve_lines $kind $folder]
    set settings [dict get $kinds $kind]
    set panels [expr {[dict exists $settings panels] && [dict get $settings panels]}]

    set script [list \
        "set xlabel '[dict get $settings xlabel]'" \
        "set ylabel '[dict get $settings ylabel]' noenhanced" \
        "set grid" \
        "set key [dict get $settings key]" \
        {*}[dict get $settings extra]]
    if {!$panels} {
        set script [list {*}[terminal $output 640 400] \
            "set title '[dict get $settings title]' noenhanced" \
            {*}$script \
            "plot [join [concat {*}$lines] {, }]"]
    } else {
        set script [list {*}[terminal $output 640 [expr {120 + 240 * [llength $lines]}]] \
            "set multiplot layout [llength $lines],1 title '[dict get $settings title]' noenhanced" \
            {*}$script]
        foreach curves $lines series [dict get $settings series] {
            lappend script "set title '[lindex $series 1]' noenhanced"
            lappend script "plot [join $curves {, }]"
            lappend script "unset key"
        }
        lappend script "unset multiplot"
    }
    gnuplot [join $script \n]
}

# ---- corner records --------------------------------------------------------
# The figures of a signoff sim folder's spec/values.csv as an aligned table:
# a heading line of the corners, then one line a row with its unit.
proc ::plot::record {values} {
    variable corners
    variable figures

    set found {}
    set lines [split [string trim [read_file $values]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "not a values table: $values"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "garbled line in $values: $line"
        }
        lassign $fields row where value unit
        if {![dict exists $figures $row]} {
            continue
        }
        if {[lsearch -exact $corners $where] < 0} {
            error "row $row at an unknown corner: $where"
        }
        if {![string is double -strict $value]} {
            error "row $row at $where is not a number: $value"
        }
        if {[dict exists $found $row $where]} {
            error "row $row twice at $where"
        }
        dict set found $row $where $value
        dict set found $row unit $unit
    }

    set text [format "%-18s %-6s" row unit]
    foreach corner $corners {
        append text [format " %10s" $corner]
    }
    set text [string trimright $text]
    foreach row [dict keys $figures] {
        if {![dict exists $found $row]} {
            error "row $row missing from $values"
        }
        append text \n [format "%-18s %-6s" $row [dict get $found $row unit]]
        foreach corner $corners {
            if {![dict exists $found $row $corner]} {
                error "row $row missing at $corner"
            }
            append text [format " %10s" [dict get $found $row $corner]]
        }
    }
    return $text
}

# A record file as written by make corner_plots: its first line names the
# run and ends in the netlist source, the rest is the table of record.
proc ::plot::read_record {path} {
    variable corners
    variable figures

    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 2} {
        error "empty record: $path"
    }
    set header [lindex $lines 0]
    if {![regexp {^generated by .*, ([^,]+)$} $header -> source]} {
        error "no run and source on the first line of $path"
    }
    set heading [lindex $lines 1]
    if {[lrange $heading 2 end] ne $corners || [lrange $heading 0 1] ne {row unit}} {
        error "corners of $path are not $corners"
    }

    set table [dict create source $source]
    foreach line [lrange $lines 2 end] {
        if {[llength $line] != [llength $corners] + 2} {
            error "garbled line in $path: $line"
        }
        set values [lrange $line 2 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "not a number in $path: $value"
            }
        }
        dict set table rows [lindex $line 0] [dict create unit [lindex $line 1] values $values]
    }
    foreach row [dict keys $figures] {
        if {![dict exists $table rows $row]} {
            error "row $row missing from $path"
        }
    }
    return $table
}

# The least and greatest limits of each [[spec]] row in a limits file
proc ::plot::limits {path} {
    set found {}
    set row ""
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            set row ""
            if {$line eq {[[spec]]}} {
                set row pending
            }
            continue
        }
        if {$row eq ""} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            set row $name
            dict set found $row {}
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> bound value]} {
            if {$row eq "pending"} {
                error "$bound before name in $path"
            }
            if {![string is double -strict $value]} {
                error "$bound of $row in $path is not a number: $value"
            }
            dict set found $row $bound $value
        }
    }
    return $found
}

# One panel a figure, one series a record
proc ::plot::corner_figures {limits output records} {
    variable corners
    variable figures
    variable key_panel
    if {[llength $records] == 0} {
        error "no record to plot"
    }
    set bounds [limits $limits]

    set tables {}
    foreach path $records {
        lappend tables [read_record $path]
    }

    # Data go in datablocks, since gnuplot reads no inline data in a
    # multiplot. The gd terminal, without antialiasing, keeps the six panels
    # to about 50 kB.
    set script [list \
        "set terminal png size 900,580 font 'DejaVuSans,9'" \
        "set output '$output'"]
    set series 0
    foreach table $tables {
        incr series
        foreach row [dict keys $figures] {
            lappend script "\$series${series}_$row << EOD"
            set index 0
            foreach value [dict get $table rows $row values] {
                lappend script "$index $value"
                incr index
            }
            lappend script EOD
        }
    }

    set tics {}
    set index 0
    foreach corner $corners {
        lappend tics "'$corner' $index"
        incr index
    }
    lappend script \
        "set multiplot layout 2,3 margins 0.07, 0.98, 0.07, 0.9 spacing 0.07, 0.12 title 'Figures against corner, one series a netlist source' noenhanced" \
        "set xtics ([join $tics {, }]) noenhanced" \
        "set xrange \[-0.4:[expr {[llength $corners] - 0.6}]\]" \
        "set grid ytics" \
        "set offsets 0, 0, graph 0.1, graph 0.1"

    foreach {row words} $figures {
        set unit [dict get [lindex $tables 0] rows $row unit]
        set plots {}
        set series 0
        foreach table $tables {
            incr series
            lappend plots "\$series${series}_$row using 1:2 with linespoints lt $series pt [lindex {4 7} [expr {($series - 1) % 2}]] ps 1.3 lw 2 title '[dict get $table source]'"
        }
        set title "title 'limit'"
        foreach bound {min max} {
            if {[dict exists $bounds $row $bound]} {
                lappend plots "[dict get $bounds $row $bound] with lines lc rgb '#c00000' lw 1 $title"
                set title notitle
            }
        }
        if {$row eq $key_panel} {
            lappend script "set key inside center center box opaque noenhanced"
        } else {
            lappend script "unset key"
        }
        lappend script "set title '$words ($unit)' noenhanced"
        lappend script "plot [join $plots {, }]"
    }
    lappend script "unset multiplot"
    gnuplot [join $script \n]
}

# ---- model records ---------------------------------------------------------
# One {corner folder} for each spec/BENCH/CORNER in the signoff sim folders,
# in the order of the folders, each with the files that the plots read
proc ::plot::record_corners {bench folders} {
    set found {}
    foreach folder $folders {
        set runs [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]]
        if {[llength $runs] == 0} {
            error "no $bench run in $folder"
        }
        foreach run $runs {
            foreach name {model/pulses.dat model/parameters.f compare.dat} {
                set path [file join $run $name]
                if {![file exists $path] || [file size $path] == 0} {
                    error "missing file: $path"
                }
            }
            lappend found [list [file tail $run] $run]
        }
    }
    return $found
}

# The +define+NAME=VALUE lines of a model command file as a dict
proc ::plot::read_defines {path} {
    set found {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {![regexp {^\+define\+(\w+)=(\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "garbled define in $path: $line"
        }
        dict set found $name $value
    }
    foreach name {ZT VSWING} {
        if {![dict exists $found $name]} {
            error "no $name in $path"
        }
    }
    return $found
}

# A corner keeps its line type of the corner plots.
proc ::plot::corner_type {corner} {
    variable corners
    set index [lsearch -exact $corners $corner]
    if {$index < 0} {
        error "unknown corner: $corner"
    }
    return [expr {$index + 1}]
}

# Model curves and transistor points of make dynamic_range, log-log
proc ::plot::dynamic_range {output folders} {
    set plots {}
    foreach run [record_corners dynamic_range $folders] {
        lassign $run corner folder
        set type    [corner_type $corner]
        set pulses  [file join $folder model pulses.dat]
        set compare [file join $folder compare.dat]
        fit::read_table $pulses 4
        fit::read_table $compare 6
        lappend plots \
            "'$pulses' using (\$2*1e6):(\$4*1e3) with linespoints lt $type pt 7 ps 0.7 lw 2 title 'model, $corner' noenhanced" \
            "'$compare' using (\$2*1e6):(\$4*1e3) with points lt $type pt 4 ps 2.2 lw 2 title 'transistors, $corner' noenhanced"
    }
    gnuplot [join [list \
        "set terminal png size 720,480 font 'DejaVuSans,9'" \
        "set output '$output'" \
        "set title \"Flat-top height of vdiff against APD pulse amplitude, 20 ns pulses at code 0 (make dynamic_range)\\nLines: model fitted at each corner. Squares: transistors with the extracted pair.\" noenhanced" \
        "set xlabel 'APD pulse amplitude (uA)'" \
        "set ylabel 'Pulse height (mV)'" \
        "set logscale xy" \
        "set format x '10^{%L}'" \
        "set format y '10^{%L}'" \
        "set xrange \[0.07:7000\]" \
        "set grid" \
        "set key top left box opaque" \
        "plot [join $plots {, }]"] \n]
}

# The bounds of the model's train, baseline (V) and height per amplitude
# (relative to Zt), from the testbench's log
proc ::plot::train_bounds {path} {
    set found [regexp -all -line -inline {^result bounds (\S+) (\S+)$} [read_file $path]]
    if {[llength $found] != 3} {
        error "no single line of bounds in $path"
    }
    lassign $found -> baseline ratio
    foreach value [list $baseline $ratio] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "bound in $path is not a positive number: $value"
        }
    }
    return [list $baseline $ratio]
}

# Height per amplitude against Zt and baseline against the first pulse's,
# over the pulse index of make pulse_train, one panel each, with the bounds
proc ::plot::pulse_train {output folders} {
    set ratios {}
    set baselines {}
    set bounds {}
    foreach run [record_corners pulse_train $folders] {
        lassign $run corner folder
        set type    [corner_type $corner]
        set zt      [dict get [read_defines [file join $folder model parameters.f]] ZT]
        set pulses  [file join $folder model pulses.dat]
        set compare [file join $folder compare.dat]
        set first   [lindex [fit::read_table $pulses 4] 0 2]
        fit::read_table $compare 6
        set found   [train_bounds [file join $folder model pulse_train.log]]
        if {$bounds ne "" && $found ne $bounds} {
            error "the runs of the pulse train have different bounds"
        }
        set bounds $found
        lappend ratios \
            "'$pulses' using 1:(100*(\$4/(\$2*$zt) - 1)) with points lt $type pt 7 ps 0.3 title 'model, $corner' noenhanced" \
            "'$compare' using 1:(100*(\$4/(\$2*$zt) - 1)) with points lt $type pt 4 ps 2.2 lw 2 title 'transistors, $corner' noenhanced"
        lappend baselines \
            "'$pulses' using 1:((\$3 - $first)*1e3) with points lt $type pt 7 ps 0.3 notitle" \
            "'$compare' using 1:((\$6 - $first)*1e3) with points lt $type pt 4 ps 2.2 lw 2 notitle"
    }
    lassign $bounds baselineBound ratioBound
    set ratioBound    [expr {100.0*$ratioBound}]
    set baselineBound [expr {1e3*$baselineBound}]
    foreach sign {1 -1} {
        lappend ratios    "[expr {$sign*$ratioBound}] with lines lc rgb '#c00000' lw 1 [expr {$sign > 0 ? "title 'bound'" : "notitle"}]"
        lappend baselines "[expr {$sign*$baselineBound}] with lines lc rgb '#c00000' lw 1 notitle"
    }
    gnuplot [join [list \
        "set terminal png size 720,600 font 'DejaVuSans,9'" \
        "set output '$output'" \
        "set multiplot layout 2,1 title \"APD pulses of 1 to 100 uA at 1 MHz, 20 ns each, code 0 (make pulse_train)\\nDots: model fitted at each corner. Squares: the first three pulses on the transistors with the extracted pair.\" noenhanced" \
        "set xrange \[-200:10200\]" \
        "set grid" \
        "set key top right box opaque" \
        "set title 'Pulse height per amplitude against the fitted Zt' noenhanced" \
        "set ylabel 'Deviation (%)'" \
        "set yrange \[[expr {-1.3*$ratioBound}]:[expr {1.3*$ratioBound}]\]" \
        "plot [join $ratios {, }]" \
        "unset key" \
        "set title 'Baseline ahead of each pulse against the first pulse''s' noenhanced" \
        "set xlabel 'Pulse index'" \
        "set ylabel 'Deviation (mV)'" \
        "set yrange \[[expr {-1.3*$baselineBound}]:[expr {1.3*$baselineBound}]\]" \
        "plot [join $baselines {, }]" \
        "unset multiplot"] \n]
}

# ---- command line ----------------------------------------------------------
proc ::plot::main {arguments} {
    set usage "usage: tclsh tcl/plot.tcl ac|step|wake|noise RUN OUTPUT.png
       tclsh tcl/plot.tcl record VALUES.csv
       tclsh tcl/plot.tcl corners LIMITS OUTPUT.png RECORD...
       tclsh tcl/plot.tcl dynamic_range|pulse_train OUTPUT.png RUN..."
    set command [lindex $arguments 0]
    switch -- $command {
        record {
            if {[llength $arguments] != 2} { error $usage }
            puts [record [lindex $arguments 1]]
        }
        corners {
            if {[llength $arguments] < 4} { error $usage }
            corner_figures [lindex $arguments 1] [lindex $arguments 2] [lrange $arguments 3 end]
        }
        dynamic_range - pulse_train {
            if {[llength $arguments] < 3} { error $usage }
            $command [lindex $arguments 1] [lrange $arguments 2 end]
        }
        default {
            if {[llength $arguments] != 3} { error $usage }
            curves {*}$arguments
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "plot.tcl"} {
    if {[catch {::plot::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
