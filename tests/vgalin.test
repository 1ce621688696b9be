#==============================================================================
# vgalin.test   Tests of the fundamental and the gain rise of vgalin
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases]
set f0 17.93e6

#------------------------------------------------------------------------------
# Synthetic drive
#------------------------------------------------------------------------------

# Tone of peak amplitude with a third harmonic, an offset and a slow drift,
# on uneven time steps of about 0.5 ns from start to stop
proc drive {amplitude start stop {third 0.0}} {
    global pi f0
    set t {}
    set v {}
    set time $start
    set index 0
    while {$time < $stop} {
        lappend t $time
        set angle [expr {2.0 * $pi * $f0 * $time + 0.3}]
        lappend v [expr {0.9 + 2e3 * ($time - $start) * 1e-3 + $amplitude * sin($angle) + $third * sin(3.0 * $angle)}]
        set time [expr {$time + (0.35 + 0.3 * (($index * 7) % 5) / 4.0) * 1e-9}]
        incr index
    }
    lappend t $stop
    set angle [expr {2.0 * $pi * $f0 * $stop + 0.3}]
    lappend v [expr {0.9 + 2e3 * ($stop - $start) * 1e-3 + $amplitude * sin($angle) + $third * sin(3.0 * $angle)}]
    return [list $t $v]
}

proc write_drive {path t v} {
    set channel [open $path w]
    puts $channel "time vd"
    foreach time $t value $v {
        puts $channel [format "%.15e %.12e" $time $value]
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Run folder of vgalin with a gain in dB for each step at both points
proc run_folder {gains} {
    global f0
    set folder [makeDirectory vgalin_run]
    foreach file [glob -nocomplain -directory $folder *] {
        file delete $file
    }
    set log [open [file join $folder run.log] w]
    puts $log "tone $f0"
    foreach {target steps} $gains {
        puts $log "point $target 0.7"
        foreach {drive gain} $steps {
            set amplitude [expr {1e-3 * $drive / 10 ** ($target / 20.0)}]
            set peak [expr {$amplitude * 10 ** ($gain / 20.0)}]
            lassign [drive $peak 2.5e-6 3e-6 [expr {0.05 * $peak}]] t v
            write_drive [file join $folder vgalin_${target}_${drive}.dat] $t $v
            puts $log "step $target $drive $amplitude"
        }
    }
    close $log
    set ::env(SIGNOFF_DIR) $folder
    return $folder
}

# Output of figures::vgalin as text
proc capture {} {
    set channel [open |[list [info nameofexecutable] [file join $::root scripts figures.tcl] vgalin] r]
    set output [read $channel]
    close $channel
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return none
    }
    return $value
}

#------------------------------------------------------------------------------
# Fundamental
#------------------------------------------------------------------------------

test fundamental-known {a 0.25 V tone with harmonic, offset and drift reads 0.25 V} -body {
    lassign [drive 0.25 2.5e-6 3e-6 0.02] t v
    near [measure::fundamental $t $v $f0] 0.25 2e-4
} -result 1

test fundamental-start {the reading holds where the window starts between samples} -body {
    lassign [drive 0.1 2.5003e-6 3e-6] t v
    near [measure::fundamental $t $v $f0] 0.1 1e-4
} -result 1

test fundamental-short {data shorter than two periods fails} -body {
    lassign [drive 0.25 2.5e-6 2.6e-6] t v
    measure::fundamental $t $v $f0
} -returnCodes error -match glob -result {*whole periods*fewer than 2}

#------------------------------------------------------------------------------
# Rise
#------------------------------------------------------------------------------

test rise-order {the largest rise is found whichever step holds it} -body {
    list [near [figures::rise {{10 80.0} {60 80.02} {360 79.9}}] 0.02 1e-9] \
         [near [figures::rise {{360 79.9} {60 80.02} {10 80.0}}] 0.02 1e-9] \
         [near [figures::rise {{10 80.0} {60 79.9} {360 80.03}}] 0.03 1e-9]
} -result {1 1 1}

test rise-falling {a gain that falls with amplitude gives a negative rise} -body {
    near [figures::rise {{10 80.0} {60 79.99} {120 79.95}}] -0.01 1e-9
} -result 1

test rise-one-step {a single step fails} -body {
    figures::rise {{10 80.0}}
} -returnCodes error -match glob -result {*fewer than two}

#------------------------------------------------------------------------------
# Whole figure from a run folder
#------------------------------------------------------------------------------

set rising {79 {10 0 60 0 120 -0.01 200 -0.02 280 -0.03 360 -0.04}
            91 {10 0 60 0.05 120 0.02 200 0 280 -0.01 360 -0.02}}

test vgalin-rise {the worst point sets rise_db} -body {
    run_folder $rising
    set output [capture]
    list [near [figure $output rise_79_db] -0.0 1e-3] [near [figure $output rise_91_db] 0.05 1e-3] \
         [near [figure $output rise_db] 0.05 1e-3]
} -result {1 1 1}

test vgalin-swapped {the points in the other order give the same rise_db} -body {
    run_folder {91 {10 0 60 -0.01 120 -0.02 200 -0.03 280 -0.04 360 -0.05}
                79 {10 0 60 0 120 0.01 200 0.03 280 0.02 360 0.01}}
    near [figure [capture] rise_db] 0.03 1e-3
} -result 1

test vgalin-one-point {with one regulated point there is no rise_db} -body {
    run_folder {79 {10 0 60 0 120 0 200 0 280 0 360 0}}
    figure [capture] rise_db
} -result none

test vgalin-missing {a step without its waveform fails} -body {
    set folder [run_folder $rising]
    file delete [file join $folder vgalin_91_200.dat]
    figures::vgalin
} -returnCodes error -match glob -result {*vgalin_91_200.dat: no such waveform file}

test vgalin-garbled {a garbled waveform fails} -body {
    set folder [run_folder $rising]
    file copy -force [file join $cases garbled.dat] [file join $folder vgalin_79_60.dat]
    figures::vgalin
} -returnCodes error -match glob -result {*is not a number*}

test vgalin-short-point {a point with a missing step line fails} -body {
    set folder [run_folder $rising]
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    regsub -line {^step 91 360 .*$} $text "" text
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    figures::vgalin
} -returnCodes error -match glob -result {*5 amplitude steps at the 91 dBOhm point*}

cleanupTests
