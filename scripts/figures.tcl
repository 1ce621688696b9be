#!/usr/bin/env tclsh
#==============================================================================
# figures.tcl   Figures of a bench run from its output files
#==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here measure.tcl]

namespace eval figures {}

proc figures::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc figures::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

#------------------------------------------------------------------------------
# ac: sweep lines "sweep VCTRL ZT_DB PHASE_DEG" in the run log
#------------------------------------------------------------------------------

# Values of every run-log line "key v1 v2 ...", each list all numbers
proc figures::logged_lines {path key} {
    if {![file exists $path]} {
        error "$path: no run log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $key} {
            continue
        }
        set values [lrange $fields 1 end]
        if {[llength $values] == 0} {
            error "$path: line '$key' holds no values"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: line '$line' holds '$value'"
            }
        }
        lappend found $values
    }
    return $found
}

proc figures::sweep {path} {
    set points [logged_lines $path sweep]
    foreach point $points {
        if {[llength $point] != 3} {
            error "$path: sweep line '$point' has [llength $point] values, not 3"
        }
    }
    if {[llength $points] < 2} {
        error "$path: fewer than two sweep points"
    }
    return $points
}

# Control voltage and phase where the transimpedance crosses target,
# interpolated between sweep points. The sweep must rise through it once.
proc figures::crossing {points target} {
    set found {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v1 z1 p1
        lassign $high v2 z2 p2
        if {($z1 - $target) * ($z2 - $target) <= 0 && $z1 != $z2} {
            set fraction [expr {($target - $z1) / ($z2 - $z1)}]
            lappend found [list [expr {$v1 + $fraction * ($v2 - $v1)}] [expr {$p1 + $fraction * ($p2 - $p1)}]]
        }
    }
    if {[llength $found] == 0} {
        error "transimpedance never reaches $target dBOhm over the vctrl sweep"
    }
    if {[llength $found] > 1} {
        error "transimpedance crosses $target dBOhm [llength $found] times, so it is not monotonic in vctrl"
    }
    return [lindex $found 0]
}

proc figures::ac {} {
    set points [sweep [file join [run_folder] run.log]]
    print zt_db [lindex $points end 1]
    set minimum Inf
    foreach point $points {
        set minimum [expr {min($minimum, [lindex $point 1])}]
    }
    print zt_min_db $minimum
    # A regulated point out of reach leaves phase_deg unprinted for it, so
    # the phase row reads that run as not measured, and says why.
    foreach target {79.3 91.0} label {8k8 35k} {
        if {[catch {crossing $points $target} result]} {
            puts "note: no phase at $target dBOhm: $result"
            continue
        }
        lassign $result control phase
        print vctrl_${label}_v $control
        print phase_deg $phase
    }
}

#------------------------------------------------------------------------------
# osc: closed loop, figures over the last window of osc.dat
#------------------------------------------------------------------------------

proc figures::closed_loop {path span} {
    set data [waveform::read $path {time vd vcm vclk ok ctrl vrgc supply}]
    set t [dict get $data time]
    set stop [lindex $t end]
    set start [expr {$stop - $span}]
    set supply [measure::mean [lindex [measure::window $t [dict get $data supply] $start $stop] 1]]
    return [list $data $t $start $stop $supply]
}

proc figures::osc {} {
    lassign [closed_loop [file join [run_folder] osc.dat] 2e-6] data t start stop supply
    set amplitude [measure::amplitude $t [dict get $data vd] $start $stop]
    print vpk_mv [expr {1e3 * $amplitude}]
    print f_mhz [expr {1e-6 * [measure::frequency $t [dict get $data vclk] $start $stop]}]
    print f_drive_mhz [expr {1e-6 * [measure::frequency $t [dict get $data vd] $start $stop]}]
    print duty_pct [measure::duty $t [dict get $data vclk] [expr {0.5 * $supply}] $start $stop]
    print amp_ok_frac [expr {[lindex [dict get $data ok] end] / $supply}]
    print cm_pct [expr {100.0 * [measure::swing $t [dict get $data vcm] $start $stop] / $amplitude}]
    print rgc_thd_pct [measure::distortion $t [dict get $data vrgc] $start $stop]
    print vctrl_v [measure::mean [lindex [measure::window $t [dict get $data ctrl] $start $stop] 1]]
}

#------------------------------------------------------------------------------
# startup: t90 from the start of the supply ramp, and the peak on the way
#------------------------------------------------------------------------------

proc figures::startup {} {
    lassign [closed_loop [file join [run_folder] startup.dat] 3e-6] data t start stop supply
    set drive [dict get $data vd]
    print t90_us [expr {1e6 * [measure::settling $t $drive 0.9 [lindex $t 0] $stop 3e-6]}]
    print settle_us [expr {1e6 * [measure::band_settling $t $drive 0.1 [lindex $t 0] $stop 3e-6]}]
    set ratio [measure::peak_ratio $t $drive [lindex $t 0] $stop 3e-6]
    set final [measure::amplitude $t $drive $start $stop]
    print peak_ratio $ratio
    print vfinal_mv [expr {1e3 * $final}]
    print vpeak_mv [expr {1e3 * $ratio * $final}]
}

#------------------------------------------------------------------------------
# enpulse: regulated again after the en pulse
#------------------------------------------------------------------------------

proc figures::enpulse {} {
    lassign [closed_loop [file join [run_folder] enpulse.dat] 2e-6] data t start stop supply
    lassign [logged restart] restart
    if {$restart >= $start} {
        error "restart at $restart s leaves no settled window before $start s"
    }
    set drive [dict get $data vd]
    print vpk_mv [expr {1e3 * [measure::amplitude $t $drive $start $stop]}]
    print amp_ok_frac [expr {[lindex [dict get $data ok] end] / $supply}]
    print restart_peak_ratio [measure::peak_ratio $t $drive $restart $stop 2e-6]
    print restart_settle_us [expr {1e6 * ([measure::band_settling $t $drive 0.1 $restart $stop 2e-6] - $restart)}]
}

#------------------------------------------------------------------------------
# agcstep: margin of the gain-control loop from the injected tones
#------------------------------------------------------------------------------

# Values of the first run-log line "key v1 v2 ..."
proc figures::logged {key} {
    set path [file join [run_folder] run.log]
    set found [logged_lines $path $key]
    if {[llength $found] == 0} {
        error "$path: no line '$key'"
    }
    return [lindex $found 0]
}

proc figures::agcstep {} {
    set data [waveform::read [file join [run_folder] agcstep.dat] {time returned injected vd}]
    lassign [logged window] start stop
    set points [measure::loop_gain [dict get $data time] [dict get $data returned] \
        [dict get $data injected] [logged tones] $start $stop]
    foreach point $points {
        lassign $point frequency magnitude phase
        puts [format "loop %.6g %.6g %.6g" $frequency $magnitude $phase]
    }
    lassign [measure::margin $points] crossover margin
    print fc_khz [expr {1e-3 * $crossover}]
    print pm_deg $margin
    print vpk_mv [expr {1e3 * [measure::amplitude [dict get $data time] [dict get $data vd] $start $stop]}]
}

#------------------------------------------------------------------------------
# supply: clock phase and amplitude modulation per mV of ripple
#------------------------------------------------------------------------------

proc figures::supply {} {
    set data [waveform::read [file join [run_folder] supply.dat] {time vd vclk ctrl supply}]
    lassign [logged ripple] ripple slow fast
    lassign [logged window] start stop
    set t [dict get $data time]
    set level [expr {0.5 * [measure::mean [lindex [measure::window $t [dict get $data supply] $start $stop] 1]]}]
    set frequencies [list $slow $fast]
    set phases [measure::edge_modulation $t [dict get $data vclk] $level $start $stop $frequencies]
    set depths [measure::envelope_modulation $t [dict get $data vd] $start $stop $frequencies]
    set worst_phase 0.0
    set worst_depth 0.0
    foreach frequency $frequencies phase $phases depth $depths {
        set phase_ps [expr {1e12 * $phase / (1e3 * $ripple)}]
        set depth_pct [expr {100.0 * $depth / (1e3 * $ripple)}]
        puts [format "ripple_tone %.6g %.6g %.6g" $frequency $phase_ps $depth_pct]
        set worst_phase [expr {max($worst_phase, $phase_ps)}]
        set worst_depth [expr {max($worst_depth, $depth_pct)}]
    }
    print ripple_ps_mv $worst_phase
    print ripple_pct_mv $worst_depth
    print vpk_mv [expr {1e3 * [measure::amplitude $t [dict get $data vd] $start $stop]}]
}

#------------------------------------------------------------------------------
# vgalin: gain of the fundamental against amplitude at both regulated points
#------------------------------------------------------------------------------

# Largest rise of the gain over the first, smallest step. Each entry of gains
# is {drive_mv gain_db}, and the steps are taken in order of drive.
proc figures::rise {gains} {
    if {[llength $gains] < 2} {
        error "[llength $gains] amplitude steps, fewer than two"
    }
    set gains [lsort -real -index 0 $gains]
    set base [lindex $gains 0 1]
    set rise -Inf
    foreach step [lrange $gains 1 end] {
        set rise [expr {max($rise, [lindex $step 1] - $base)}]
    }
    return $rise
}

proc figures::vgalin {} {
    set folder [run_folder]
    set log [file join $folder run.log]
    set tones [logged_lines $log tone]
    if {[llength $tones] != 1} {
        error "$log: [llength $tones] tone lines, not one"
    }
    set frequency [lindex $tones 0 0]

    foreach point [logged_lines $log point] {
        lassign $point target control
        print vctrl_[expr {int($target)}]_v $control
    }

    set steps [dict create]
    foreach step [logged_lines $log step] {
        if {[llength $step] != 3} {
            error "$log: step line '$step' has [llength $step] values, not 3"
        }
        lassign $step target drive amplitude
        set target [expr {int($target)}]
        set drive [expr {int($drive)}]
        set data [waveform::read [file join $folder vgalin_${target}_${drive}.dat] {time vd}]
        set fundamental [measure::fundamental [dict get $data time] [dict get $data vd] $frequency]
        set gain [expr {20.0 * log10($fundamental / $amplitude)}]
        puts [format "gain %d %d %.6g" $target $drive $gain]
        dict lappend steps $target [list $drive $gain]
    }

    set worst -Inf
    foreach target {79 91} {
        if {![dict exists $steps $target]} {
            puts "note: no regulated point near $target dBOhm"
            continue
        }
        set gains [dict get $steps $target]
        if {[llength $gains] != 6} {
            error "$log: [llength $gains] amplitude steps at the $target dBOhm point, not 6"
        }
        set rise [rise $gains]
        print gain_${target}_dbohm [lindex [lsort -real -index 0 $gains] 0 1]
        print rise_${target}_db $rise
        set worst [expr {max($worst, $rise)}]
    }

    # printed only when both points were found
    if {[dict size $steps] == 2} {
        print rise_db $worst
    }
}

#------------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$bench ni {ac osc startup enpulse agcstep supply vgalin}} {
        puts stderr "figures.tcl: unknown bench '$bench'"
        exit 2
    }
    if {[catch {figures::$bench} message]} {
        puts stderr "figures.tcl $bench: $message"
        exit 1
    }
}
