# ----------------------------------------------------------------------------
# plot.tcl   curves of the ac and step benches to PNG
# ----------------------------------------------------------------------------
# tclsh tcl/plot.tcl KIND FOLDER OUTPUT.png
# reads FOLDER/KIND_CORNER.dat as written by wrdata in the bench

set corners {tt ss_hot ss_cold ff_cold ff_hot}

# ---- kinds of plot
set kinds {
    ac {
        title  "Transimpedance, outp minus outn (extracted pair)"
        xlabel "Frequency (Hz)"
        ylabel "Transimpedance (dBohm)"
        using  {1:(20*log10($2))}
        extra  {
            {set logscale x}
            {set format x '10^{%L}'}
            {set xrange [1e5:3e9]}
            {set yrange [40:75]}
        }
    }
    step {
        title  "Differential output for a 10 uA input step (extracted pair)"
        xlabel "Time (ns)"
        ylabel "vdiff (mV)"
        using  {($1*1e9):($2*1e3)}
        extra  {
            {set xrange [15:60]}
        }
    }
}

proc plot {kind folder output} {
    global corners kinds
    if {![dict exists $kinds $kind]} {
        error "unknown plot kind: $kind"
    }
    set settings [dict get $kinds $kind]

    # ---- every corner must be there
    set curves {}
    foreach corner $corners {
        set data [file join $folder ${kind}_$corner.dat]
        if {![file exists $data] || [file size $data] == 0} {
            error "missing curve: $data"
        }
        lappend curves "'$data' using [dict get $settings using] with lines lw 2 title '$corner' noenhanced"
    }

    # ---- gnuplot script
    set script [join [list \
        "set terminal pngcairo size 640,400 font ',10'" \
        "set output '$output'" \
        "set title '[dict get $settings title]'" \
        "set xlabel '[dict get $settings xlabel]'" \
        "set ylabel '[dict get $settings ylabel]'" \
        "set grid" \
        "set key bottom left" \
        {*}[dict get $settings extra] \
        "plot [join $curves {, }]"] \n]
    exec gnuplot << $script
}

if {[info exists argv0] && [file tail $argv0] eq "plot.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/plot.tcl KIND FOLDER OUTPUT.png"
        exit 2
    }
    plot {*}$argv
}
