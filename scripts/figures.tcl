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

proc figures::sweep {path} {
    if {![file exists $path]} {
        error "$path: no run log"
    }
    set channel [open $path r]
    set points {}
    while {[gets $channel line] >= 0} {
        if {![string match "sweep *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 3} {
            close $channel
            error "$path: sweep line '$line' has [llength $fields] values, not 3"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path: sweep line '$line' holds '$field'"
            }
        }
        lappend points $fields
    }
    close $channel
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
# Entry
#------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {[info commands figures::$bench] eq "" || $bench in {run_folder print sweep crossing}} {
        puts stderr "figures.tcl: unknown bench '$bench'"
        exit 2
    }
    if {[catch {figures::$bench} message]} {
        puts stderr "figures.tcl $bench: $message"
        exit 1
    }
}
