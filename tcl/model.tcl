# ----------------------------------------------------------------------------
# model.tcl   model fit, model runs and APD pulse records
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_model 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval ::model {
    namespace export fit pole_ratio simulate amplitudes pulse_times pulse_source pulse_deck \
        window_average pulse_heights read_pulses compare spread compression_point

    # ---- fit
    variable cpd        1.0e-12
    variable midband    1.0e6
    variable fit_high   1.0
    variable rq_sweep   {20u 60u 40u}
    variable swing_end  3m
    variable swing_step 10u
    variable step       20e-12

    # ---- pulses, as benches/channel.sp draws them
    variable release    100e-9
    variable first      1.5e-6
    variable period     1.0e-6
    variable edge       1.0e-9
    variable flat       19.0e-9
    variable base_from  -20.0e-9
    variable top_from   12.0e-9
    variable top_to     19.0e-9
    variable tail       50.0e-9
}

# ---- transistor fit --------------------------------------------------------
proc ::model::awake {label} {
    return "let rdy_v = v(xtb.xdut.xcore.rdy)
let vdd_v = v(vdd)
if rdy_v < vdd_v/2
  echo \"error: rdy is low $label, the channel is held\"
  quit 1
end
"
}

proc ::model::trim_solve {code} {
    return "alterparam code = $code
reset
op
[awake "at code $code"]let vdiff = v(outp) - v(outn)
echo \"result trim $code \$&vdiff\"
"
}

# One ngspice process: the operating point, the ac sweep of benches/ac.sp,
# two DC solves across R_Q, the swing sweep and codes +8 and -8 last,
# because alterparam needs a reset.
proc ::model::fit_deck {root corner header netlist {extra ""}} {
    variable rq_sweep
    variable swing_end
    variable swing_step
    set script "save outp outn apd xtb.xdut.summ xtb.xdut.xcore.rdy vdd
op
[awake {at code 0}]let vout = v(outp)
let vdiff = v(outp) - v(outn)
echo \"result dark \$&vout \$&vdiff\"

alter @iapd\[acmag\] = 1
ac dec 100 100k 3g
let h = v(outp) - v(outn)
wrdata ac.dat h

dc iapd $rq_sweep
let drop = v(apd) - v(xtb.xdut.summ)
wrdata quench.dat drop

dc iapd 0 $swing_end $swing_step
let vdiff = v(outp) - v(outn)
wrdata swing.dat vdiff

[trim_solve 8][trim_solve -8]"
    return [ngspice::dark_deck "model fit at $corner" $root $header $netlist $script $extra]
}

# Runs the fit deck in $SIGNOFF_DIR/spice at this corner, in the main range
# or with lg high in the low range, and returns a dict:
# parameters (the model's, in the order of its defines), ac (the
# transistors' response), bandwidth (theirs, Hz) and omega_q.
# The band ends at the transistors' -3 dB frequency. The far pole of the
# fit takes up the loop's excess phase, so the model's bandwidth lands within
# 0.3 % of theirs and its step overshoot within 0.1 points at every corner.
proc ::model::fit {root {range main}} {
    variable cpd
    variable midband
    variable fit_high
    variable step

    set header  [ngspice::read_text [ngspice::need SIGNOFF_HEADER]]
    set netlist [ngspice::need SIGNOFF_NETLIST]
    set corner  [ngspice::need SIGNOFF_CORNER]
    set vcm     [ngspice::need SIGNOFF_VCM]
    set folder  [file join [ngspice::need SIGNOFF_DIR] spice]
    set extra   [dict get {main "" low ".param lg = 1"} $range]

    set log [ngspice::run $folder [fit_deck $root $corner $header $netlist $extra]]
    set found [measure::results $log {dark trim}]
    lassign [lindex [dict get $found dark] 0] vout offset
    set codes [dict create]
    foreach entry [dict get $found trim] {
        dict set codes [lindex $entry 0] [lindex $entry 1]
    }
    foreach code {8 -8} {
        if {![dict exists $codes $code]} {
            error "no solve at code $code"
        }
    }
    set trimStep [expr {([dict get $codes 8] - [dict get $codes -8])/16.0}]

    # ---- pair behind the R_Q pole
    set ac           [fit::read_table [file join $folder ac.dat] 3]
    set rq           [fit::quench [fit::read_table [file join $folder quench.dat] 2]]
    set omegaQ       [expr {1.0/($rq*$cpd)}]
    set bwTransistor [fit::bandwidth [fit::magnitude $ac] $midband]
    set pair         [fit::pair [fit::divide_pole $ac $omegaQ] $midband [expr {$fit_high*$bwTransistor}]]
    set zt           [dict get $pair zt]
    if {$zt <= 0.0} {
        error "light drives the transistors' vdiff positive (fitted Zt [format %.4g $zt] ohm)"
    }
    set swing        [fit::swing [fit::read_table [file join $folder swing.dat] 2] $zt]

    set parameters [dict create \
        ZT        $zt \
        OMEGA0    [dict get $pair omega0] \
        Q         [dict get $pair q] \
        OMEGA_P   [dict get $pair omega_p] \
        RQ        $rq \
        CPD       $cpd \
        VSWING    $swing \
        TRIM_STEP $trimStep \
        VOUT      $vout \
        OFFSET    $offset \
        STEP      $step \
        VCM       $vcm]
    return [dict create \
        parameters $parameters \
        ac         $ac \
        bandwidth  $bwTransistor \
        omega_q    $omegaQ]
}

# The R_Q pole of a fit over the real part of its closed-loop pair
proc ::model::pole_ratio {fitted} {
    set omegaQ [dict get $fitted omega_q]
    set omega0 [dict get $fitted parameters OMEGA0]
    set q      [dict get $fitted parameters Q]
    if {$omega0 <= 0.0 || $q <= 0.0} {
        error "no closed-loop pair: omega0 $omega0, Q $q"
    }
    return [expr {$omegaQ/($omega0/(2.0*$q))}]
}

# ---- model run -------------------------------------------------------------
# Writes the parameters as a command file into folder, builds name.vvp from
# sources (includes are found beside them) and runs it there with the
# plusargs. Returns the log, also kept as name.log. A failed build or run,
# or any error, fatal or warning line of the simulator, is an error.
proc ::model::simulate {folder name parameters sources {plusargs {}}} {
    file mkdir $folder
    ngspice::write [file join $folder parameters.f] [fit::defines $parameters]
    set includes {}
    foreach source $sources {
        set option -I[file dirname [file normalize $source]]
        if {$option ni $includes} {
            lappend includes $option
        }
    }
    set here [pwd]
    cd $folder
    set failed [catch {
        exec iverilog -g2012 -f parameters.f {*}$includes -o $name.vvp {*}$sources 2>@1
        exec vvp -n $name.vvp {*}$plusargs 2>@1
    } log]
    cd $here
    ngspice::write [file join $folder $name.log] $log
    if {$failed} {
        set reason [lsearch -inline -nocase [split $log \n] *error*]
        if {$reason eq ""} {
            set reason [lindex [split $log \n] end]
        }
        error "model run failed in $folder: $reason"
    }
    foreach line [split $log \n] {
        if {[regexp {^(ERROR|FATAL|WARNING)} $line]} {
            error "model run reported in $folder: $line"
        }
    }
    return $log
}

# The parameters whose define a testbench's text never uses. A model
# parameter left out keeps its default without a word from the simulator,
# so a testbench is checked against the fit before it runs.
proc ::model::unpassed {text parameters} {
    set missing {}
    dict for {name value} $parameters {
        if {![regexp "`$name\\M" $text]} {
            lappend missing $name
        }
    }
    return $missing
}

# ---- pulse amplitudes ------------------------------------------------------
# Log-uniform between low and high, drawn by the minimal standard generator
# (x = 16807 x mod 2^31 - 1), so the sequence is the same on every host and
# Tcl version.
proc ::model::amplitudes {count seed low high} {
    set modulus 2147483647
    if {![string is wide -strict $seed] || $seed < 1 || $seed >= $modulus} {
        error "seed must lie between 1 and [expr {$modulus - 1}]: $seed"
    }
    if {!($low > 0.0 && $high > $low)} {
        error "amplitudes need 0 < low < high: $low $high"
    }
    set state $seed
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        set state [expr {(16807*$state) % $modulus}]
        lappend out [expr {$low*pow($high/$low, double($state)/$modulus)}]
    }
    return $out
}

# ---- transistor pulses -----------------------------------------------------
# Start of each pulse's rising edge, one period apart
proc ::model::pulse_times {count} {
    variable first
    variable period
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out [expr {$first + $k*$period}]
    }
    return $out
}

# The APD current as a PWL source: each pulse rises over one edge, stays
# flat and falls over one edge, 20 ns between the middles of its edges
proc ::model::pulse_source {amplitudes} {
    variable edge
    variable flat
    if {[llength $amplitudes] == 0} {
        error "no pulse amplitudes"
    }
    set points {0 0}
    foreach amplitude $amplitudes start [pulse_times [llength $amplitudes]] {
        if {![string is double -strict $amplitude]} {
            error "pulse amplitude is not a number: $amplitude"
        }
        foreach {time value} [list \
                $start 0 \
                [expr {$start + $edge}] $amplitude \
                [expr {$start + $edge + $flat}] $amplitude \
                [expr {$start + 2.0*$edge + $flat}] 0] {
            lappend points [format %.6g $time] [format %.6g $value]
        }
    }
    return "pwl([join $points { }])"
}

# The channel from PD release at code 0, then one pulse a period. The deck
# writes vdiff over the whole run into pulses.dat.
proc ::model::pulse_deck {root corner header netlist amplitudes} {
    variable release
    variable tail
    set stop [expr {[lindex [pulse_times [llength $amplitudes]] end] + $tail}]
    return "model records, APD pulses on the transistors at $corner
$header
.include $netlist
.include $root/spice/rumapdfront.spice
.include $root/benches/harness.spice

vpd  pds 0 pwl(0 \{vdd\} [format %.6g $release] \{vdd\} [format %.6g [expr {$release + 1e-9}]] 0)
iapd 0 apd [pulse_source $amplitudes]
xapd apd 0 apd_model
xtb  apd outp outn pds vdd vcm 0 testbed

.control
save outp outn vdd xtb.xdut.xcore.rdy
tran 0.2n [format %.6g $stop] 0 1n
let vdiff = v(outp) - v(outn)
wrdata pulses.dat vdiff
let rdy_v = v(xtb.xdut.xcore.rdy)
let vdd_v = v(vdd)
let last = length(rdy_v) - 1
let rdy_end = rdy_v\[last\]
let vdd_end = vdd_v\[last\]
if rdy_end < vdd_end/2
  echo \"error: rdy is low at the end, the channel is held\"
  quit 1
end
echo \"result rdy \$&rdy_end \$&vdd_end\"
.endc
.end"
}

# ---- pulse measurement -----------------------------------------------------
# Mean of a waveform {time value} between from and to, by the trapezoidal
# rule with the ends interpolated, as ngspice's meas ... avg takes it
proc ::model::window_average {rows from to} {
    if {!($to > $from)} {
        error "empty window from [format %g $from] to [format %g $to]"
    }
    if {[llength $rows] < 2 || [lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "window from [format %g $from] to [format %g $to] lies outside the waveform"
    }
    set area 0.0
    set previous {}
    foreach row $rows {
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$t <= $t0} {
                error "time does not rise at [format %g $t]"
            }
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set va [expr {$v0 + ($v - $v0)*($a - $t0)/($t - $t0)}]
                set vb [expr {$v0 + ($v - $v0)*($b - $t0)/($t - $t0)}]
                set area [expr {$area + 0.5*($va + $vb)*($b - $a)}]
            }
            if {$t >= $to} {
                break
            }
        }
        set previous $row
    }
    return [expr {$area/($to - $from)}]
}

# Baseline over the 20 ns ahead of each pulse and its flat-top height
# (baseline less the mean from 12 to 19 ns after the rising edge begins),
# one {baseline height} a start time
proc ::model::pulse_heights {rows starts} {
    variable base_from
    variable top_from
    variable top_to
    set out {}
    foreach start $starts {
        set baseline [window_average $rows [expr {$start + $base_from}] $start]
        set top      [window_average $rows [expr {$start + $top_from}] [expr {$start + $top_to}]]
        lappend out [list $baseline [expr {$baseline - $top}]]
    }
    return $out
}

# The model's pulse table {index amplitude baseline height}, pulses
# numbered from 1 in order, exactly count of them
proc ::model::read_pulses {path count} {
    set rows [fit::read_table $path 4]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] pulses, $count expected"
    }
    set index 0
    foreach row $rows {
        incr index
        if {[lindex $row 0] != $index} {
            error "$path: pulse [lindex $row 0] where $index belongs"
        }
    }
    return $rows
}

# ---- model against transistors ---------------------------------------------
# model and transistor: heights at the same amplitudes. Returns one
# {difference_pct missed} a point, the difference relative to the
# transistors' height; a miss is a difference beyond bound_pct. A
# transistor height that is not positive means a dead or reversed channel.
proc ::model::compare {model transistor bound_pct} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model heights against [llength $transistor] transistor heights"
    }
    set out {}
    foreach m $model t $transistor {
        if {$t <= 0.0} {
            error "the transistors' pulse height is [format %.4g $t] V, light must drive vdiff down"
        }
        set difference [expr {100.0*($m - $t)/$t}]
        lappend out [list $difference [expr {abs($difference) > $bound_pct}]]
    }
    return $out
}

proc ::model::spread {values} {
    if {[llength $values] == 0} {
        error "no values to spread"
    }
    return [expr {max([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values], 0.0)}]
}

# The amplitude at which height/amplitude falls to the given fraction of
# zt, interpolated in log amplitude between the points {amplitude height}
# around the first fall through it
proc ::model::compression_point {points zt fraction} {
    set previous {}
    foreach point $points {
        lassign $point amplitude height
        if {$amplitude <= 0.0} {
            error "amplitude is not positive: $amplitude"
        }
        set ratio [expr {$height/($zt*$amplitude)}]
        if {$previous ne ""} {
            lassign $previous a0 r0
            if {$amplitude <= $a0} {
                error "amplitudes do not rise at $amplitude"
            }
            if {$r0 >= $fraction && $ratio < $fraction} {
                set x [expr {log($a0) + ($fraction - $r0)*(log($amplitude) - log($a0))/($ratio - $r0)}]
                return [expr {exp($x)}]
            }
        }
        set previous [list $amplitude $ratio]
    }
    error "height/amplitude never falls to [format %.4g $fraction] of Zt"
}
