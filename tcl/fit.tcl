# ----------------------------------------------------------------------------
# fit.tcl   model parameters fitted to the transistors' responses
# ----------------------------------------------------------------------------
package require Tcl 8.6
package provide rumap_fit 1.0

namespace eval ::fit {
    namespace export read_table magnitude value_at gain_at bandwidth divide_pole pair \
        quench swing limited compare defines
    variable sharpness 6.0
}

# ---- tables ----------------------------------------------------------------
# A table is whitespace-separated numbers, exactly columns of them a line,
# as ngspice's wrdata writes them. Blank lines are skipped; anything else
# that is not a number voids the table.
proc ::fit::read_table {path columns} {
    set f [open $path]
    set text [read $f]
    close $f
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $columns} {
            error "$path line $number: [llength $words] columns, $columns expected"
        }
        foreach word $words {
            if {![string is double -strict $word]
                || [string match -nocase *nan* $word]
                || [string match -nocase *inf* $word]} {
                error "$path line $number: not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# ---- magnitude and bandwidth -----------------------------------------------
# rows: {frequency re im}, frequencies rising
proc ::fit::magnitude {rows} {
    set out {}
    foreach row $rows {
        lassign $row frequency re im
        lappend out [list $frequency [expr {hypot($re, $im)}]]
    }
    return $out
}

proc ::fit::check_rising {points} {
    if {[llength $points] < 2} {
        error "[llength $points] frequencies, at least 2 needed"
    }
    set last -Inf
    foreach point $points {
        set frequency [lindex $point 0]
        if {$frequency <= $last} {
            error "frequencies do not rise at $frequency"
        }
        set last $frequency
    }
}

# The columns after the frequency at one frequency, each interpolated
# linearly between the two points around it, as ngspice's meas ... at does.
proc ::fit::value_at {rows frequency} {
    check_rising $rows
    if {$frequency < [lindex $rows 0 0]} {
        error "[format %g $frequency] Hz lies outside the sweep"
    }
    set previous {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$f == $frequency} {
            return [lrange $row 1 end]
        }
        if {$previous ne "" && $f > $frequency} {
            set f0 [lindex $previous 0]
            set out {}
            foreach v0 [lrange $previous 1 end] v1 [lrange $row 1 end] {
                lappend out [expr {$v0 + ($v1 - $v0)*($frequency - $f0)/($f - $f0)}]
            }
            return $out
        }
        set previous $row
    }
    error "[format %g $frequency] Hz lies outside the sweep"
}

proc ::fit::gain_at {points frequency} {
    return [lindex [value_at $points $frequency] 0]
}

# The -3 dB frequency: the last fall of the magnitude through 1/sqrt(2) of
# its value at the reference frequency, interpolated linearly in frequency.
proc ::fit::bandwidth {points reference} {
    set level [expr {[gain_at $points $reference]/sqrt(2.0)}]
    set found {}
    set previous {}
    foreach point $points {
        if {$previous ne ""} {
            lassign $previous f0 m0
            lassign $point f1 m1
            if {$m0 >= $level && $m1 < $level} {
                set found [expr {$f0 + ($level - $m0)*($f1 - $f0)/($m1 - $m0)}]
            }
        }
        set previous $point
    }
    if {$found eq ""} {
        error "the magnitude never falls through [format %.4g $level]"
    }
    return $found
}

# ---- pair fit --------------------------------------------------------------
# Multiplies each point by (1 + j omega/omega_q), which removes the R_Q pole.
proc ::fit::divide_pole {rows omegaQ} {
    set out {}
    foreach row $rows {
        lassign $row frequency re im
        set x [expr {2.0*acos(-1.0)*$frequency/$omegaQ}]
        lappend out [list $frequency [expr {$re - $x*$im}] [expr {$im + $x*$re}]]
    }
    return $out
}

# Fits H = -ZT/((1 + s/omega_p)(1 + s/(Q omega0) + s^2/omega0^2)) between
# low and high (Hz): the closed-loop pair and the loop's own far pole.
# 1/H = c0 + c1 s + c2 s^2 + c3 s^3 is linear in c, its real part holding c0
# and c2 and its imaginary part c1 and c3, and each point is weighted by |H|
# so that every point counts by its relative error. Returns the dict zt
# (signed: positive when light drives the output negative), omega0, q and
# omega_p, which is 0 where the far pole is absent or lies beyond a hundred
# times omega0.
proc ::fit::pair {rows low high} {
    set scale 1.0e9
    set sums [dict create ww 0.0 wwx 0.0 wwxx 0.0 wwy 0.0 wwxy 0.0 \
                          vv 0.0 vvz 0.0 vvzz 0.0 vvy 0.0 vvzy 0.0]
    set count 0
    foreach row $rows {
        lassign $row frequency re im
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set magnitude2 [expr {$re*$re + $im*$im}]
        if {$magnitude2 == 0.0} {
            error "zero response at $frequency Hz"
        }
        set yr    [expr {$re/$magnitude2}]
        set yi    [expr {-$im/$magnitude2}]
        set omega [expr {2.0*acos(-1.0)*$frequency/$scale}]
        set x     [expr {-$omega*$omega}]
        set w2    [expr {$magnitude2*$omega*$omega}]
        dict with sums {
            set ww   [expr {$ww   + $magnitude2}]
            set wwx  [expr {$wwx  + $magnitude2*$x}]
            set wwxx [expr {$wwxx + $magnitude2*$x*$x}]
            set wwy  [expr {$wwy  + $magnitude2*$yr}]
            set wwxy [expr {$wwxy + $magnitude2*$x*$yr}]
            set vv   [expr {$vv   + $w2}]
            set vvz  [expr {$vvz  + $w2*$x}]
            set vvzz [expr {$vvzz + $w2*$x*$x}]
            set vvy  [expr {$vvy  + $w2*$yi/$omega}]
            set vvzy [expr {$vvzy + $w2*$x*$yi/$omega}]
        }
        incr count
    }
    if {$count < 4} {
        error "$count points between [format %g $low] and [format %g $high] Hz, at least 4 needed"
    }
    dict with sums {
        set real [expr {$ww*$wwxx - $wwx*$wwx}]
        set imag [expr {$vv*$vvzz - $vvz*$vvz}]
        if {$real <= 0.0 || $imag <= 0.0} {
            error "the fit is singular"
        }
        set c0 [expr {($wwy*$wwxx - $wwx*$wwxy)/$real}]
        set c2 [expr {($ww*$wwxy - $wwx*$wwy)/$real}]
        set c1 [expr {($vvy*$vvzz - $vvz*$vvzy)/$imag}]
        set c3 [expr {($vv*$vvzy - $vvz*$vvy)/$imag}]
    }
    if {$c0 == 0.0 || $c1/$c0 <= 0.0 || $c2/$c0 <= 0.0} {
        error "the response is not a damped second-order pair"
    }

    # 1 + b1 x + b2 x^2 + b3 x^3, its far real root split off
    set b1 [expr {$c1/$c0}]
    set b2 [expr {$c2/$c0}]
    set b3 [expr {$c3/$c0}]
    set quadratic [list 1.0 $b1 $b2]
    set pole 0.0
    if {$b3 > 0.0} {
        set root [far_root $b1 $b2 $b3]
        set q1 [expr {$b2 + $root*$b3}]
        set q0 [expr {$b1 + $root*$q1}]
        if {$q0/$b3 > 0.0 && $q1/$b3 > 0.0 && -$root < 100.0*sqrt($q0/$b3)} {
            set quadratic [list $q0 $q1 $b3]
            set pole [expr {-$scale*$root}]
        }
    }
    lassign $quadratic q0 q1 q2
    if {$q0/$q2 <= 0.0 || $q1/$q2 <= 0.0} {
        error "the response is not a damped second-order pair"
    }
    return [dict create \
        zt      [expr {-1.0/$c0}] \
        omega0  [expr {$scale*sqrt($q0/$q2)}] \
        q       [expr {sqrt($q0*$q2)/$q1}] \
        omega_p $pole]
}

# The real root of 1 + b1 x + b2 x^2 + b3 x^3 (b3 > 0) farthest to the
# left: the first sign change from the Cauchy bound rightwards, bisected.
proc ::fit::far_root {b1 b2 b3} {
    set cubic {{x b1 b2 b3} {expr {1.0 + $x*($b1 + $x*($b2 + $x*$b3))}}}
    set bound [expr {1.0 + max(abs($b2/$b3), abs($b1/$b3), abs(1.0/$b3))}]
    set steps 4000
    set left [expr {-$bound}]
    for {set k 1} {$k <= $steps} {incr k} {
        set right [expr {-$bound*(1.0 - double($k)/$steps)}]
        if {[apply $cubic $right $b1 $b2 $b3] >= 0.0} {
            break
        }
        set left $right
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($left + $right)/2.0}]
        if {[apply $cubic $middle $b1 $b2 $b3] < 0.0} {
            set left $middle
        } else {
            set right $middle
        }
    }
    return [expr {($left + $right)/2.0}]
}

# ---- R_Q and the swing limit -----------------------------------------------
# rows: {current drop}, two DC solves; R_Q is the slope between them.
proc ::fit::quench {rows} {
    if {[llength $rows] != 2} {
        error "[llength $rows] DC solves for R_Q, 2 expected"
    }
    lassign $rows first second
    set current [expr {[lindex $second 0] - [lindex $first 0]}]
    if {$current == 0.0} {
        error "both DC solves for R_Q have the same current"
    }
    set resistance [expr {([lindex $second 1] - [lindex $first 1])/$current}]
    if {$resistance <= 0.0} {
        error "R_Q is not positive: $resistance ohm"
    }
    return $resistance
}

# The model's limiter, v/(1 + |v/swing|^n)^(1/n)
proc ::fit::limited {v swing} {
    variable sharpness
    return [expr {$v/pow(1.0 + pow(abs($v)/$swing, $sharpness), 1.0/$sharpness)}]
}

# rows: {current vdiff} from zero current up. Returns the swing whose
# limiter, driven by -zt*current, is nearest the sweep in least squares.
proc ::fit::swing {rows zt} {
    if {[llength $rows] < 3} {
        error "[llength $rows] DC points for the swing, at least 3 needed"
    }
    lassign [lindex $rows 0] current dark
    if {$current != 0.0} {
        error "the swing sweep starts at $current A, not at zero"
    }
    set drops {}
    set largest 0.0
    foreach row $rows {
        lassign $row current vdiff
        lappend drops [list [expr {-$zt*$current}] [expr {$vdiff - $dark}]]
        set largest [expr {max($largest, abs($vdiff - $dark))}]
    }
    if {$largest == 0.0} {
        error "the output never moves in the swing sweep"
    }
    set misfit {{swing drops} {
        set sum 0.0
        foreach pair $drops {
            lassign $pair drive drop
            set sum [expr {$sum + ([::fit::limited $drive $swing] - $drop)**2}]
        }
        return $sum
    }}

    # golden section between half and twice the largest drop
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    set a [expr {0.5*$largest}]
    set b [expr {2.0*$largest}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $ratio*($b - $a)}]
        set d [expr {$a + $ratio*($b - $a)}]
        if {[apply $misfit $c $drops] < [apply $misfit $d $drops]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {($a + $b)/2.0}]
}

# ---- model against transistors ---------------------------------------------
# model and transistor: complex midband gains {re im}. A swapped sign or a
# magnitude off by more than tolerance (relative) is an error. Returns the
# magnitude ratio, model over transistors.
proc ::fit::compare {model transistor tolerance} {
    lassign $model mr mi
    lassign $transistor tr ti
    set magnitude [expr {hypot($tr, $ti)}]
    if {$magnitude == 0.0} {
        error "the transistors' midband gain is zero"
    }
    if {$mr*$tr + $mi*$ti <= 0.0} {
        error "the model's midband gain has the opposite sign of the transistors'"
    }
    set ratio [expr {hypot($mr, $mi)/$magnitude}]
    if {abs($ratio - 1.0) > $tolerance} {
        error "the model's midband gain is [format %.4g $ratio] times the transistors'"
    }
    return $ratio
}

# ---- model against its own equations ---------------------------------------
# The fitted transfer function at frequency (Hz) as {re im}, from the
# model's parameters ZT, OMEGA0, Q, OMEGA_P, RQ and CPD, delayed by delay (s).
proc ::fit::transfer {parameters frequency delay} {
    dict with parameters {}
    set w [expr {2.0*acos(-1.0)*$frequency}]

    # denominator (1 + j w RQ CPD)(1 + j w/OMEGA_P)(1 - (w/OMEGA0)^2 + j w/(Q OMEGA0))
    set dr [expr {1.0 - ($w/$OMEGA0)**2}]
    set di [expr {$w/($Q*$OMEGA0)}]
    set poles [list [expr {$w*$RQ*$CPD}]]
    if {$OMEGA_P > 0.0} {
        lappend poles [expr {$w/$OMEGA_P}]
    }
    foreach x $poles {
        lassign [list [expr {$dr - $x*$di}] [expr {$di + $x*$dr}]] dr di
    }
    set d2 [expr {$dr*$dr + $di*$di}]
    set hr [expr {-$ZT*$dr/$d2}]
    set hi [expr {$ZT*$di/$d2}]
    set phase [expr {-$w*$delay}]
    return [list [expr {$hr*cos($phase) - $hi*sin($phase)}] \
                 [expr {$hr*sin($phase) + $hi*cos($phase)}]]
}

# rows: {frequency re im} of the model's simulated response. Returns the
# largest complex error relative to the fitted transfer function.
proc ::fit::shape_error {rows parameters delay} {
    if {[llength $rows] == 0} {
        error "no simulated response to compare"
    }
    set largest 0.0
    foreach row $rows {
        lassign $row frequency re im
        lassign [transfer $parameters $frequency $delay] tr ti
        set largest [expr {max($largest, hypot($re - $tr, $im - $ti)/hypot($tr, $ti))}]
    }
    return $largest
}

# ---- command file ----------------------------------------------------------
# One +define+NAME=VALUE line for each parameter, in the dict's order. A
# plus sign ends a define in a command file, so exponents are written
# without one.
proc ::fit::defines {parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "parameter $name is not a number: $value"
        }
        lappend lines "+define+$name=[string map {e+ e} [format %.9g $value]]"
    }
    return [join $lines \n]
}
