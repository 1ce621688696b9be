#!/usr/bin/env tclsh
#==============================================================================
# measure.tcl   Amplitude, frequency, settling and loop margin
#==============================================================================

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

#------------------------------------------------------------------------------
# Windows and crossings
#------------------------------------------------------------------------------

# Samples of t and v with tstart <= t <= tstop. The data must cover the
# whole window, so a run that stopped early is an error, not a short window.
proc measure::window {t v tstart tstop} {
    if {[llength $t] != [llength $v]} {
        error "scale has [llength $t] points and signal [llength $v]"
    }
    if {[llength $t] < 2} {
        error "fewer than two points"
    }
    if {$tstop <= $tstart} {
        error "window $tstart to $tstop is empty"
    }
    set first [lindex $t 0]
    set last [lindex $t end]
    set slack [expr {1e-9 * ($tstop - $tstart)}]
    if {$first > $tstart + $slack || $last < $tstop - $slack} {
        error "data from $first to $last does not cover the window $tstart to $tstop"
    }
    set times {}
    set values {}
    foreach time $t value $v {
        if {$time >= $tstart && $time <= $tstop} {
            lappend times $time
            lappend values $value
        }
    }
    return [list $times $values]
}

proc measure::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Rising crossings of level, linearly interpolated
proc measure::rising {t v level} {
    set crossings {}
    set previous_time [lindex $t 0]
    set previous_value [lindex $v 0]
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        if {$previous_value < $level && $value >= $level} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend crossings [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# Whole cycles in the window: rising crossings of the window's mean
proc measure::cycles {t v tstart tstop {minimum 3}} {
    lassign [window $t $v $tstart $tstop] times values
    set level [mean $values]
    set crossings [rising $times $values $level]
    if {[llength $crossings] < $minimum + 1} {
        error "[llength $crossings] rising crossings between $tstart and $tstop, fewer than [expr {$minimum + 1}]"
    }
    return [list $times $values $level $crossings]
}

#------------------------------------------------------------------------------
# Frequency, amplitude and duty cycle
#------------------------------------------------------------------------------

proc measure::frequency {t v tstart tstop} {
    lassign [cycles $t $v $tstart $tstop] times values level crossings
    set count [expr {[llength $crossings] - 1}]
    return [expr {$count / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Extremum of three samples around index, by a parabola through them
proc measure::vertex {values index} {
    set left [lindex $values [expr {$index - 1}]]
    set centre [lindex $values $index]
    set right [lindex $values [expr {$index + 1}]]
    set curvature [expr {$left - 2.0 * $centre + $right}]
    if {$curvature == 0.0} {
        return $centre
    }
    set shift [expr {0.5 * ($left - $right) / $curvature}]
    return [expr {$centre - 0.25 * ($left - $right) * $shift}]
}

# Peak amplitude of each whole cycle: half of its peak-to-peak swing.
# Returns a list of {time amplitude}, the time being the cycle's end.
proc measure::envelope {t v tstart tstop} {
    lassign [cycles $t $v $tstart $tstop 1] times values level crossings
    set result {}
    set index 0
    set count [llength $times]
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        while {$index < $count && [lindex $times $index] < $start} {
            incr index
        }
        set high -Inf
        set low Inf
        set high_index -1
        set low_index -1
        for {set cursor $index} {$cursor < $count && [lindex $times $cursor] < $stop} {incr cursor} {
            set value [lindex $values $cursor]
            if {$value > $high} {
                set high $value
                set high_index $cursor
            }
            if {$value < $low} {
                set low $value
                set low_index $cursor
            }
        }
        if {$high_index < 1 || $low_index < 1 || $high_index >= $count - 1 || $low_index >= $count - 1} {
            error "cycle from $start to $stop has too few samples"
        }
        set high [vertex $values $high_index]
        set low [vertex $values $low_index]
        lappend result [list $stop [expr {0.5 * ($high - $low)}]]
    }
    return $result
}

proc measure::amplitude {t v tstart tstop} {
    set amplitudes {}
    foreach point [envelope $t $v $tstart $tstop] {
        lappend amplitudes [lindex $point 1]
    }
    return [mean $amplitudes]
}

# Share of whole cycles spent above level, in percent
proc measure::duty {t v level tstart tstop} {
    lassign [window $t $v $tstart $tstop] times values
    set rises [rising $times $values $level]
    set inverted {}
    foreach value $values {
        lappend inverted [expr {-$value}]
    }
    set falls [rising $times $inverted [expr {-$level}]]
    if {[llength $rises] < 2 || [llength $falls] < 1} {
        error "signal does not toggle through $level between $tstart and $tstop"
    }
    set high 0.0
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $start && $candidate < $stop} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "no falling edge between rising edges at $start and $stop"
        }
        set high [expr {$high + $fall - $start}]
    }
    return [expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}]
}

# Half of the peak-to-peak swing over the window
proc measure::swing {t v tstart tstop} {
    lassign [window $t $v $tstart $tstop] times values
    set values [lsort -real $values]
    return [expr {0.5 * ([lindex $values end] - [lindex $values 0])}]
}

# Total harmonic distortion in percent, from the harmonics 2 to count of the
# fundamental, over the whole cycles of the window
proc measure::distortion {t v tstart tstop {count 5}} {
    lassign [cycles $t $v $tstart $tstop] times values level crossings
    set first [lindex $crossings 0]
    set last [lindex $crossings end]
    set frequency [expr {([llength $crossings] - 1) / ($last - $first)}]
    set frequencies {}
    for {set order 1} {$order <= $count} {incr order} {
        lappend frequencies [expr {$order * $frequency}]
    }
    set amplitudes [tones $t $v $frequencies $first $last]
    set fundamental [expr {hypot([lindex $amplitudes 0 0], [lindex $amplitudes 0 1])}]
    if {$fundamental == 0.0} {
        error "no fundamental between $tstart and $tstop"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        lassign $amplitude re im
        set power [expr {$power + $re * $re + $im * $im}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

#------------------------------------------------------------------------------
# Settling
#------------------------------------------------------------------------------

# Time after which the envelope stays above fraction of its final value,
# the final value being its mean over the last `final` seconds.
proc measure::settling {t v fraction tstart tstop final} {
    set points [envelope $t $v $tstart $tstop]
    set target [expr {$fraction * [final_amplitude $points $tstop $final]}]
    set settled ""
    foreach point $points {
        lassign $point time amplitude
        if {$amplitude < $target} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq "" || $settled > $tstop - $final} {
        error "envelope does not settle above $target before the final window"
    }
    return $settled
}

# Mean envelope over the last `final` seconds of the window
proc measure::final_amplitude {points tstop final} {
    set tail {}
    foreach point $points {
        if {[lindex $point 0] >= $tstop - $final} {
            lappend tail [lindex $point 1]
        }
    }
    if {[llength $tail] < 3} {
        error "fewer than three cycles in the last $final s"
    }
    return [mean $tail]
}

# Time after which the envelope stays within fraction of its final value
# on both sides
proc measure::band_settling {t v fraction tstart tstop final} {
    set points [envelope $t $v $tstart $tstop]
    set target [final_amplitude $points $tstop $final]
    set low [expr {(1.0 - $fraction) * $target}]
    set high [expr {(1.0 + $fraction) * $target}]
    set settled ""
    foreach point $points {
        lassign $point time amplitude
        if {$amplitude < $low || $amplitude > $high} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq "" || $settled > $tstop - $final} {
        error "envelope does not settle within $low to $high before the final window"
    }
    return $settled
}

# Largest envelope from tstart on, against the final value
proc measure::peak_ratio {t v tstart tstop final} {
    set points [envelope $t $v $tstart $tstop]
    set target [final_amplitude $points $tstop $final]
    if {$target <= 0} {
        error "final amplitude $target is not positive"
    }
    set peak 0.0
    foreach point $points {
        set peak [expr {max($peak, [lindex $point 1])}]
    }
    return [expr {$peak / $target}]
}

#------------------------------------------------------------------------------
# Modulation by supply ripple
#------------------------------------------------------------------------------

# Samples of a series inside tstart..tstop, with both ends interpolated, so
# the span is exactly the window. The series must reach beyond both ends.
proc measure::clip {times values tstart tstop} {
    if {[llength $times] < 2 || [lindex $times 0] > $tstart || [lindex $times end] < $tstop} {
        error "series does not reach beyond the window $tstart to $tstop"
    }
    set clipped_times {}
    set clipped_values {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            foreach edge [list $tstart $tstop] {
                if {$previous_time < $edge && $time >= $edge} {
                    set fraction [expr {($edge - $previous_time) / ($time - $previous_time)}]
                    set at [expr {$previous_value + $fraction * ($value - $previous_value)}]
                    if {$time > $edge} {
                        lappend clipped_times $edge
                        lappend clipped_values $at
                    }
                }
            }
        }
        if {$time >= $tstart && $time <= $tstop} {
            lappend clipped_times $time
            lappend clipped_values $value
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $clipped_times $clipped_values]
}

proc measure::magnitudes {amplitudes} {
    set result {}
    foreach amplitude $amplitudes {
        lappend result [expr {hypot([lindex $amplitude 0], [lindex $amplitude 1])}]
    }
    return $result
}

# Peak deviation in seconds of the rising edges of a clock from an even
# grid, at each frequency, over the window
proc measure::edge_modulation {t v level tstart tstop frequencies} {
    set edges [rising $t $v $level]
    if {[llength $edges] < 3} {
        error "clock has [llength $edges] rising edges through $level"
    }
    set first [lindex $edges 0]
    set period [expr {([lindex $edges end] - $first) / ([llength $edges] - 1)}]
    set deviations {}
    set index 0
    foreach edge $edges {
        lappend deviations [expr {$edge - $first - $index * $period}]
        incr index
    }
    lassign [clip $edges $deviations $tstart $tstop] times values
    return [magnitudes [tones $times $values $frequencies $tstart $tstop]]
}

# Peak amplitude modulation of a sinusoid at each frequency over the window,
# against its mean amplitude there
proc measure::envelope_modulation {t v tstart tstop frequencies} {
    set times {}
    set amplitudes {}
    foreach point [envelope $t $v [lindex $t 0] [lindex $t end]] {
        lappend times [lindex $point 0]
        lappend amplitudes [lindex $point 1]
    }
    lassign [clip $times $amplitudes $tstart $tstop] times values
    set mean [mean $values]
    set result {}
    foreach magnitude [magnitudes [tones $times $values $frequencies $tstart $tstop]] {
        lappend result [expr {$magnitude / $mean}]
    }
    return $result
}

#------------------------------------------------------------------------------
# Loop gain by injection
#------------------------------------------------------------------------------

# Complex amplitudes of tones in v over the window, which must hold a whole
# number of periods of every tone. A slow drift of the operating point is
# fitted as a straight line together with the tones. Over whole periods the
# tones are orthogonal to each other and to a constant, but not to a ramp
# (a tone of one period correlates 0.78 with it), so the ramp's share of
# each tone is taken out exactly rather than by rounds of refitting.
proc measure::tones {t v frequencies tstart tstop} {
    lassign [window $t $v $tstart $tstop] times values
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set count [llength $times]
    foreach frequency $frequencies {
        set periods [expr {$span * $frequency}]
        if {$periods < 0.999 || abs($periods - round($periods)) > 1e-3 * $periods} {
            error "window of $span s is no whole number of periods of $frequency Hz"
        }
        if {$count < 8 * $periods} {
            error "$count samples for $periods periods of $frequency Hz"
        }
    }

    # Projections of the signal and of the ramp on each tone, both less
    # their means, so that a window a sample short of whole periods does not
    # leak the operating point into the tones
    set ones [lrepeat $count 1.0]
    set centre [expr {[lindex [integrals $times $times $ones] 0] / $span}]
    set level [expr {[lindex [integrals $times $values $ones] 0] / $span}]
    set ramp {}
    set centred {}
    foreach time $times value $values {
        lappend ramp [expr {$time - $centre}]
        lappend centred [expr {$value - $level}]
    }
    set values $centred
    set signal_on_ramp [lindex [integrals $times $values $ramp] 0]
    set ramp_on_ramp [lindex [integrals $times $ramp $ramp] 0]
    set signal_on_tones {}
    set ramp_on_tones {}
    foreach frequency $frequencies {
        lappend signal_on_tones [project $times $values $frequency $span]
        lappend ramp_on_tones [project $times $ramp $frequency $span]
    }

    # slope, with each tone's share of the ramp removed
    set numerator $signal_on_ramp
    set denominator $ramp_on_ramp
    foreach signal $signal_on_tones ramp $ramp_on_tones {
        foreach part {0 1} {
            set numerator [expr {$numerator - 0.5 * $span * [lindex $signal $part] * [lindex $ramp $part]}]
            set denominator [expr {$denominator - 0.5 * $span * [lindex $ramp $part] ** 2}]
        }
    }
    set slope [expr {$numerator / $denominator}]

    set amplitudes {}
    foreach signal $signal_on_tones ramp $ramp_on_tones {
        lappend amplitudes [list \
            [expr {[lindex $signal 0] - $slope * [lindex $ramp 0]}] \
            [expr {[lindex $signal 1] - $slope * [lindex $ramp 1]}]]
    }
    return $amplitudes
}

# Trapezoidal integral of the product of two sampled series
proc measure::integrals {times first second} {
    set sum 0.0
    set previous_time ""
    foreach time $times a $first b $second {
        set product [expr {$a * $b}]
        if {$previous_time ne ""} {
            set sum [expr {$sum + 0.5 * ($time - $previous_time) * ($product + $previous_product)}]
        }
        set previous_time $time
        set previous_product $product
    }
    return [list $sum]
}

# Trapezoidal projection on exp(-j w t), valid for uneven time steps
proc measure::project {times values frequency span} {
    variable pi
    set real 0.0
    set imaginary 0.0
    set previous_time ""
    foreach time $times value $values {
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set re [expr {$value * cos($angle)}]
        set im [expr {-$value * sin($angle)}]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set real [expr {$real + 0.5 * $step * ($re + $previous_re)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($im + $previous_im)}]
        }
        set previous_time $time
        set previous_re $re
        set previous_im $im
    }
    return [list [expr {2.0 * $real / $span}] [expr {2.0 * $imaginary / $span}]]
}

# Loop gain T = -returned/injected at each frequency, as {f magnitude phase_deg}.
# With a series source between nodes returned and injected, the loop is
# unstable where T = -1, so the margin is 180 degrees plus the phase of T.
proc measure::loop_gain {t returned injected frequencies tstart tstop} {
    variable pi
    set result {}
    set returned [tones $t $returned $frequencies $tstart $tstop]
    set injected [tones $t $injected $frequencies $tstart $tstop]
    foreach frequency $frequencies a $returned b $injected {
        lassign $a a_re a_im
        lassign $b b_re b_im
        set denominator [expr {$b_re * $b_re + $b_im * $b_im}]
        if {$denominator == 0.0} {
            error "no injected tone at $frequency Hz"
        }
        set re [expr {-($a_re * $b_re + $a_im * $b_im) / $denominator}]
        set im [expr {-($a_im * $b_re - $a_re * $b_im) / $denominator}]
        lappend result [list $frequency [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / $pi}]]
    }
    return $result
}

# Unity crossing of |T| by interpolation in log frequency, and the margin
# there. Phases are unwrapped from the lowest tone upward.
proc measure::margin {points} {
    if {[llength $points] < 2} {
        error "fewer than two loop-gain points"
    }
    set points [lsort -real -index 0 $points]
    set unwrapped {}
    set previous ""
    foreach point $points {
        lassign $point frequency magnitude phase
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend unwrapped [list $frequency $magnitude $phase]
        set previous $phase
    }
    foreach low [lrange $unwrapped 0 end-1] high [lrange $unwrapped 1 end] {
        lassign $low f1 m1 p1
        lassign $high f2 m2 p2
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set fraction [expr {log($m1) / (log($m1) - log($m2))}]
            set crossover [expr {exp(log($f1) + $fraction * (log($f2) - log($f1)))}]
            set phase [expr {$p1 + $fraction * ($p2 - $p1)}]
            set margin [expr {180.0 + $phase}]
            while {$margin > 180.0} { set margin [expr {$margin - 360.0}] }
            while {$margin <= -180.0} { set margin [expr {$margin + 360.0}] }
            return [list $crossover $margin]
        }
    }
    set range "[lindex $unwrapped 0 0] to [lindex $unwrapped end 0] Hz"
    error "loop gain does not cross unity between $range"
}

#------------------------------------------------------------------------------
# Fundamental over whole periods
#------------------------------------------------------------------------------

# Peak amplitude of the tone at frequency over the last whole periods of the
# data. The window's first point is interpolated (clip), so it spans
# exactly its periods however the time steps fall.
proc measure::fundamental {t v frequency {minimum 2}} {
    if {[llength $t] != [llength $v]} {
        error "scale has [llength $t] points and signal [llength $v]"
    }
    if {[llength $t] < 2} {
        error "fewer than two points"
    }
    set stop [lindex $t end]
    set periods [expr {int(floor(($stop - [lindex $t 0]) * $frequency + 1e-9))}]
    if {$periods < $minimum} {
        error "data holds $periods whole periods of $frequency Hz, fewer than $minimum"
    }
    # a start a rounding error before the first sample is the first sample
    set start [expr {max($stop - $periods / double($frequency), [lindex $t 0])}]

    lassign [clip $t $v $start $stop] times values
    lassign [lindex [tones $times $values [list $frequency] $start $stop] 0] re im
    return [expr {hypot($re, $im)}]
}
