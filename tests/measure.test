#==============================================================================
# measure.test   Tests of the waveform reader and measurements
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]
source [file join $root scripts measure.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases]

#------------------------------------------------------------------------------
# Synthetic signals
#------------------------------------------------------------------------------

# Pieces of {duration amplitude frequency}, one after another, about offset
proc synthetic {pieces offset step} {
    global pi
    set t {}
    set v {}
    set time 0.0
    set phase 0.0
    set last [lindex $pieces end]
    foreach piece $pieces {
        lassign $piece duration amplitude frequency
        set stop [expr {$time + $duration}]
        # the last piece ends on its stop time, as a transient run does
        set end [expr {$piece eq $last ? $stop + 0.5 * $step : $stop - 0.5 * $step}]
        while {$time < $end} {
            lappend t $time
            lappend v [expr {$offset + $amplitude * sin($phase)}]
            set time [expr {$time + $step}]
            set phase [expr {$phase + 2.0 * $pi * $frequency * $step}]
        }
    }
    return [list $t $v]
}

proc write_wrdata {path names columns} {
    set channel [open $path w]
    puts $channel [join $names " "]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $columns {
            lappend row [format %.12e [lindex $column $index]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#------------------------------------------------------------------------------
# Reader
#------------------------------------------------------------------------------

test read-sinusoid {a written sinusoid reads back with its names} -body {
    lassign [synthetic {{1e-6 0.15 17.93e6}} 0.9 1e-9] t v
    set path [makeFile {} sine.dat]
    write_wrdata $path {time v(drive)} [list $t $v]
    set data [waveform::read $path {time v(drive)}]
    list [llength [dict get $data time]] [near [lindex [dict get $data v(drive)] 10] [lindex $v 10] 1e-9]
} -result {1001 1}

test read-truncated {a file cut off inside its last row fails} -body {
    waveform::read [file join $cases truncated.dat]
} -returnCodes error -match glob -result {*line 7 has 2 fields, not 3*}

test read-garbled {a word among the numbers fails} -body {
    waveform::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read-missing {a missing file fails} -body {
    waveform::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no such waveform file*}

test read-vector {a vector that the file lacks fails} -body {
    waveform::read [file join $cases short_run.dat] {time v(clk)}
} -returnCodes error -match glob -result {*vector 'v(clk)' missing*}

test window-short-run {a run that stopped before the window fails} -body {
    set data [waveform::read [file join $cases short_run.dat]]
    measure::frequency [dict get $data time] [dict get $data v(drive)] 0 40e-6
} -returnCodes error -match glob -result {*does not cover the window*}

#------------------------------------------------------------------------------
# Frequency and amplitude
#------------------------------------------------------------------------------

test sinusoid-frequency {known frequency within 10 ppm} -body {
    lassign [synthetic {{2e-6 0.15 17.93e6}} 0.9 0.5e-9] t v
    set frequency [measure::frequency $t $v 0.2e-6 2e-6]
    near $frequency 17.93e6 179.3
} -result 1

test sinusoid-amplitude {known amplitude within 0.5 percent} -body {
    lassign [synthetic {{2e-6 0.15 17.93e6}} 0.9 0.5e-9] t v
    set amplitude [measure::amplitude $t $v 0.2e-6 2e-6]
    near $amplitude 0.15 0.00075
} -result 1

test sinusoid-coarse {25 points a cycle still reads within 0.5 percent} -body {
    lassign [synthetic {{2e-6 0.3 17.93e6}} 0.0 2.2e-9] t v
    set amplitude [measure::amplitude $t $v 0.2e-6 [lindex $t end]]
    near $amplitude 0.3 0.0015
} -result 1

test two-tones-small-last {the window reads the later, smaller tone} -body {
    lassign [synthetic {{1e-6 0.2 17.95e6} {1e-6 0.1 17.90e6}} 0.9 0.5e-9] t v
    list [near [measure::amplitude $t $v 1.1e-6 2e-6] 0.1 0.0005] \
         [near [measure::frequency $t $v 1.1e-6 2e-6] 17.90e6 179]
} -result {1 1}

test two-tones-large-last {the window reads the later, larger tone} -body {
    lassign [synthetic {{1e-6 0.1 17.90e6} {1e-6 0.2 17.95e6}} 0.9 0.5e-9] t v
    list [near [measure::amplitude $t $v 1.1e-6 2e-6] 0.2 0.001] \
         [near [measure::frequency $t $v 1.1e-6 2e-6] 17.95e6 179]
} -result {1 1}

test too-few-cycles {a window without three whole cycles fails} -body {
    lassign [synthetic {{2e-6 0.15 1e6}} 0.9 1e-9] t v
    measure::frequency $t $v 0.5e-6 2e-6
} -returnCodes error -match glob -result {*rising crossings*}

test flat-signal {a signal that never toggles fails} -body {
    set t {}; set v {}
    for {set index 0} {$index < 100} {incr index} {
        lappend t [expr {$index * 1e-9}]
        lappend v 0.9
    }
    measure::amplitude $t $v 0 99e-9
} -returnCodes error -match glob -result {*rising crossings*}

#------------------------------------------------------------------------------
# Swing and distortion
#------------------------------------------------------------------------------

# A sinusoid with harmonics {order amplitude} added, on an uneven time step
proc harmonic_signal {amplitude frequency harmonics duration} {
    global pi
    set t {}
    set v {}
    set time 0.0
    set index 0
    while {$time <= $duration} {
        lappend t $time
        set value [expr {0.9 + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
        foreach harmonic $harmonics {
            lassign $harmonic order size
            set value [expr {$value + $size * sin(2.0 * $pi * $order * $frequency * $time + 0.3)}]
        }
        lappend v $value
        set time [expr {$time + ($index % 2 ? 0.3e-9 : 0.5e-9)}]
        incr index
    }
    return [list $t $v]
}

test swing-known {half the peak-to-peak swing of a known sinusoid} -body {
    lassign [synthetic {{2e-6 0.15 17.93e6}} 0.9 0.2e-9] t v
    near [measure::swing $t $v 0.5e-6 2e-6] 0.15 0.0003
} -result 1

test distortion-clean {a pure sinusoid reads below 0.02 percent} -body {
    lassign [harmonic_signal 0.2 17.93e6 {} 2e-6] t v
    expr {[measure::distortion $t $v 0.2e-6 1.99e-6] < 0.02}
} -result 1

test distortion-third {1 percent of third harmonic reads 1.00 +/- 0.03} -body {
    lassign [harmonic_signal 0.2 17.93e6 {{3 0.002}} 2e-6] t v
    near [measure::distortion $t $v 0.2e-6 1.99e-6] 1.0 0.03
} -result 1

test distortion-two-orders {2 and 4 percent in either order read 4.47 +/- 0.1} -body {
    lassign [harmonic_signal 0.2 17.93e6 {{2 0.004} {3 0.008}} 2e-6] t v
    set first [measure::distortion $t $v 0.2e-6 1.99e-6]
    lassign [harmonic_signal 0.2 17.93e6 {{2 0.008} {3 0.004}} 2e-6] t v
    set second [measure::distortion $t $v 0.2e-6 1.99e-6]
    list [near $first 4.472 0.1] [near $second 4.472 0.1]
} -result {1 1}

test distortion-flat {a signal with too few cycles fails} -body {
    lassign [harmonic_signal 0.2 1e6 {} 2e-6] t v
    measure::distortion $t $v 0.2e-6 1.99e-6
} -returnCodes error -match glob -result {*rising crossings*}

#------------------------------------------------------------------------------
# Duty cycle
#------------------------------------------------------------------------------

proc pulse_train {period high_fraction count step} {
    set t {}; set v {}
    set total [expr {$period * $count}]
    for {set time 0.0} {$time < $total + 0.5 * $step} {set time [expr {$time + $step}]} {
        set position [expr {fmod($time, $period) / $period}]
        lappend t $time
        lappend v [expr {$position < $high_fraction ? 1.8 : 0.0}]
    }
    return [list $t $v]
}

test duty-low {a 40 percent clock reads 40} -body {
    lassign [pulse_train 55.77e-9 0.40 40 0.2e-9] t v
    near [measure::duty $t $v 0.9 0 [expr {40 * 55.77e-9}]] 40.0 0.8
} -result 1

test duty-high {the inverted clock reads 60} -body {
    lassign [pulse_train 55.77e-9 0.60 40 0.2e-9] t v
    near [measure::duty $t $v 0.9 0 [expr {40 * 55.77e-9}]] 60.0 0.8
} -result 1

test duty-stuck {a stuck clock fails} -body {
    lassign [pulse_train 55.77e-9 1.1 40 0.2e-9] t v
    measure::duty $t $v 0.9 0 [expr {40 * 55.77e-9}]
} -returnCodes error -match glob -result {*does not toggle*}

#------------------------------------------------------------------------------
# Settling
#------------------------------------------------------------------------------

# Envelope 0.3 * (1 - exp(-t/tau)) on a 10 MHz carrier: 90 percent at tau*ln(10)
proc growing {tau stop step} {
    global pi
    set t {}; set v {}
    for {set time 0.0} {$time < $stop + 0.5 * $step} {set time [expr {$time + $step}]} {
        lappend t $time
        lappend v [expr {0.3 * (1.0 - exp(-$time / $tau)) * sin(2.0 * $pi * 10e6 * $time)}]
    }
    return [list $t $v]
}

test settling-known {t90 of an exponential envelope within 0.15 us} -body {
    lassign [growing 2e-6 30e-6 1e-9] t v
    set t90 [measure::settling $t $v 0.9 0 30e-6 2e-6]
    near $t90 [expr {2e-6 * log(10.0)}] 0.15e-6
} -result 1

test settling-slower {twice the time constant gives twice the t90} -body {
    lassign [growing 4e-6 60e-6 1e-9] t v
    set t90 [measure::settling $t $v 0.9 0 60e-6 2e-6]
    near $t90 [expr {4e-6 * log(10.0)}] 0.3e-6
} -result 1

test settling-dip {a late dip below 90 percent moves t90 past it} -body {
    lassign [synthetic {{2e-6 0.3 10e6} {1e-6 0.2 10e6} {4e-6 0.3 10e6}} 0.0 1e-9] t v
    set t90 [measure::settling $t $v 0.9 0 7e-6 2e-6]
    expr {$t90 > 3.0e-6 && $t90 < 3.3e-6}
} -result 1

# Start-up with an overshoot: a step to 0.6, then the final 0.3
test peak-ratio-known {an overshoot to twice the final amplitude reads 2.0} -body {
    lassign [synthetic {{2e-6 0.6 10e6} {5e-6 0.3 10e6}} 0.0 1e-9] t v
    near [measure::peak_ratio $t $v 0 7e-6 2e-6] 2.0 0.02
} -result 1

test peak-ratio-monotonic {an envelope that only grows reads 1.0} -body {
    lassign [growing 1e-6 20e-6 1e-9] t v
    near [measure::peak_ratio $t $v 0 20e-6 2e-6] 1.0 0.01
} -result 1

test band-settling-growth {a growing envelope settles where it reaches 90 percent} -body {
    lassign [growing 2e-6 30e-6 1e-9] t v
    near [measure::band_settling $t $v 0.1 0 30e-6 2e-6] [expr {2e-6 * log(10.0)}] 0.15e-6
} -result 1

test band-settling-overshoot-first {an overshoot above 110 percent ends the band late} -body {
    lassign [synthetic {{1e-6 0.2 10e6} {2e-6 0.4 10e6} {5e-6 0.3 10e6}} 0.0 1e-9] t v
    set settled [measure::band_settling $t $v 0.1 0 8e-6 2e-6]
    expr {$settled > 3.0e-6 && $settled < 3.2e-6}
} -result 1

test band-settling-overshoot-last {a sag below 90 percent after the overshoot ends it later} -body {
    lassign [synthetic {{2e-6 0.4 10e6} {2e-6 0.2 10e6} {5e-6 0.3 10e6}} 0.0 1e-9] t v
    set settled [measure::band_settling $t $v 0.1 0 9e-6 2e-6]
    expr {$settled > 4.0e-6 && $settled < 4.2e-6}
} -result 1

test band-settling-never {an envelope that leaves the band in the final window fails} -body {
    lassign [synthetic {{3e-6 0.3 10e6} {1e-6 0.4 10e6} {1e-6 0.3 10e6}} 0.0 1e-9] t v
    measure::band_settling $t $v 0.1 0 5e-6 2e-6
} -returnCodes error -match glob -result {*does not settle*}

test peak-ratio-short {a run without three cycles in its final window fails} -body {
    lassign [synthetic {{2e-6 0.3 10e6}} 0.0 1e-9] t v
    measure::peak_ratio $t $v 0 2e-6 0.2e-6
} -returnCodes error -match glob -result {*fewer than three cycles*}

#------------------------------------------------------------------------------
# Loop margin by injection
#------------------------------------------------------------------------------

# A loop of the gain-control type: type 2 with a zero at fz and a detector
# pole at fp, T(s) = K (1 + s/wz) / (s^2 (1 + s/wp)). K puts the unity
# crossing at fc, and fz is solved so that the margin there is 60 degrees.
proc agc_loop {fc fp target} {
    global pi
    set lag [expr {atan($fc / $fp) * 180.0 / $pi}]
    set fz [expr {$fc / tan(($target + $lag) * $pi / 180.0)}]
    set wc [expr {2.0 * $pi * $fc}]
    set gain [expr {$wc * $wc * sqrt(1.0 + ($fc / $fp) ** 2) / sqrt(1.0 + ($fc / $fz) ** 2)}]
    return [list $gain $fz $fp]
}

proc loop_response {loop frequency} {
    global pi
    lassign $loop gain fz fp
    set w [expr {2.0 * $pi * $frequency}]
    # numerator K (1 + j f/fz), denominator -w^2 (1 + j f/fp)
    set n_re $gain
    set n_im [expr {$gain * $frequency / $fz}]
    set d_re [expr {-$w * $w}]
    set d_im [expr {-$w * $w * $frequency / $fp}]
    set denominator [expr {$d_re * $d_re + $d_im * $d_im}]
    list [expr {($n_re * $d_re + $n_im * $d_im) / $denominator}] \
         [expr {($n_im * $d_re - $n_re * $d_im) / $denominator}]
}

# Injection waveforms: injected side b carries each tone, returned side a
# = -T b, plus a DC level, a slow drift and carrier ripple on both.
proc injection {loop frequencies sign stop step} {
    global pi
    set t {}; set a {}; set b {}
    for {set time 0.0} {$time < $stop + 0.5 * $step} {set time [expr {$time + $step}]} {
        set va [expr {1.1 + 2e-3 * $time / $stop + 1e-4 * sin(2.0 * $pi * 17.93e6 * $time)}]
        set vb $va
        foreach frequency $frequencies {
            lassign [loop_response $loop $frequency] re im
            set angle [expr {2.0 * $pi * $frequency * $time}]
            set vb [expr {$vb + 1e-3 * cos($angle)}]
            set va [expr {$va - $sign * 1e-3 * ($re * cos($angle) - $im * sin($angle))}]
        }
        lappend t $time
        lappend a $va
        lappend b $vb
    }
    return [list $t $a $b]
}

# the bench's tones, odd multiples of 50 kHz
set tones {50e3 150e3 250e3 450e3 750e3 1.05e6 1.55e6 2.15e6}

test margin-sixty {a synthetic loop with a 60 degree margin reads 60 +/- 2} -body {
    set loop [agc_loop 450e3 3e6 60.0]
    lassign [injection $loop $tones 1 20e-6 2e-9] t a b
    set points [measure::loop_gain $t $a $b $tones 0 20e-6]
    lassign [measure::margin $points] crossover margin
    list [near $margin 60.0 2.0] [near $crossover 450e3 25e3]
} -result {1 1}

test margin-forty-five {a 45 degree loop reads 45 +/- 2} -body {
    set loop [agc_loop 300e3 3e6 45.0]
    lassign [injection $loop $tones 1 20e-6 2e-9] t a b
    lassign [measure::margin [measure::loop_gain $t $a $b $tones 0 20e-6]] crossover margin
    near $margin 45.0 2.0
} -result 1

test margin-sign {the same loop with its sign swapped reads 60 - 180 degrees} -body {
    set loop [agc_loop 450e3 3e6 60.0]
    lassign [injection $loop $tones -1 20e-6 2e-9] t a b
    lassign [measure::margin [measure::loop_gain $t $a $b $tones 0 20e-6]] crossover margin
    near $margin -120.0 2.0
} -result 1

test margin-no-crossing {a loop that stays above unity over the tones fails} -body {
    set loop [agc_loop 5e6 30e6 60.0]
    lassign [injection $loop $tones 1 20e-6 2e-9] t a b
    measure::margin [measure::loop_gain $t $a $b $tones 0 20e-6]
} -returnCodes error -match glob -result {*does not cross unity*}

#------------------------------------------------------------------------------
# Modulation by supply ripple
#------------------------------------------------------------------------------

# A 17.93 MHz clock with smooth edges that move by slow_s at 100 kHz and
# fast_s at 1 MHz, and a drive whose amplitude moves by slow_depth and fast_depth
proc modulated {slow_s fast_s slow_depth fast_depth stop step} {
    global pi
    set period [expr {1.0 / 17.93e6}]
    set t {}; set clock {}; set drive {}
    for {set time 0.0} {$time < $stop + 0.5 * $step} {set time [expr {$time + $step}]} {
        set shift [expr {$slow_s * sin(2.0 * $pi * 100e3 * $time) + $fast_s * sin(2.0 * $pi * 1e6 * $time)}]
        set phase [expr {2.0 * $pi * ($time - $shift) / $period}]
        set depth [expr {1.0 + $slow_depth * cos(2.0 * $pi * 100e3 * $time) + $fast_depth * sin(2.0 * $pi * 1e6 * $time)}]
        lappend t $time
        lappend clock [expr {0.9 + 0.9 * tanh(4.0 * sin($phase))}]
        lappend drive [expr {0.3 * $depth * sin(2.0 * $pi * 17.93e6 * $time)}]
    }
    return [list $t $clock $drive]
}

test ripple-edges {10 and 2 ps of edge shift read within 0.3 ps} -body {
    lassign [modulated 10e-12 2e-12 0 0 12e-6 0.1e-9] t clock drive
    lassign [measure::edge_modulation $t $clock 0.9 1e-6 11e-6 {100e3 1e6}] slow fast
    list [near $slow 10e-12 0.3e-12] [near $fast 2e-12 0.3e-12]
} -result {1 1}

test ripple-edges-swapped {the same shifts on the other tones read swapped} -body {
    lassign [modulated 2e-12 10e-12 0 0 12e-6 0.1e-9] t clock drive
    lassign [measure::edge_modulation $t $clock 0.9 1e-6 11e-6 {100e3 1e6}] slow fast
    list [near $slow 2e-12 0.3e-12] [near $fast 10e-12 0.3e-12]
} -result {1 1}

test ripple-depth {1 and 0.2 percent of amplitude modulation read within 0.03} -body {
    lassign [modulated 0 0 0.01 0.002 12e-6 0.5e-9] t clock drive
    lassign [measure::envelope_modulation $t $drive 1e-6 11e-6 {100e3 1e6}] slow fast
    list [near $slow 0.01 0.0003] [near $fast 0.002 0.0003]
} -result {1 1}

test ripple-depth-swapped {the same depths on the other tones read swapped} -body {
    lassign [modulated 0 0 0.002 0.01 12e-6 0.5e-9] t clock drive
    lassign [measure::envelope_modulation $t $drive 1e-6 11e-6 {100e3 1e6}] slow fast
    list [near $slow 0.002 0.0003] [near $fast 0.01 0.0003]
} -result {1 1}

test ripple-short-run {a run that ends inside the window fails} -body {
    lassign [modulated 10e-12 0 0 0 8e-6 0.1e-9] t clock drive
    measure::edge_modulation $t $clock 0.9 1e-6 11e-6 {100e3 1e6}
} -returnCodes error -match glob -result {*does not reach beyond*}

test ripple-stuck-clock {a clock without edges fails} -body {
    lassign [modulated 0 0 0 0 12e-6 0.1e-9] t clock drive
    set flat [lrepeat [llength $t] 0.0]
    measure::edge_modulation $t $flat 0.9 1e-6 11e-6 {100e3 1e6}
} -returnCodes error -match glob -result {*rising edges*}

test ripple-window-periods {a window that is no whole number of periods fails} -body {
    lassign [modulated 10e-12 0 0 0 12e-6 0.1e-9] t clock drive
    measure::edge_modulation $t $clock 0.9 1e-6 10.5e-6 {100e3 1e6}
} -returnCodes error -match glob -result {*no whole number of periods*}

cleanupTests
