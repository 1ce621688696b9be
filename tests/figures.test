#==============================================================================
# figures.test   Start-up and restart figures from written runs
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts figures.tcl]
set pi [expr {acos(-1.0)}]

#------------------------------------------------------------------------------
# Written runs
#------------------------------------------------------------------------------

# Columns of a closed-loop bench, the drive in pieces of {duration amplitude}
# at 10 MHz and every other vector flat
proc write_run {path pieces} {
    global pi
    set step 2e-9
    set time 0.0
    set rows {}
    foreach piece $pieces {
        lassign $piece duration amplitude
        set stop [expr {$time + $duration}]
        while {$time < $stop - 0.5 * $step} {
            set drive [expr {$amplitude * sin(2.0 * $pi * 10e6 * $time)}]
            lappend rows [format "%.12e %.12e 0.9 0 1.8 0.6 0 1.8" $time $drive]
            set time [expr {$time + $step}]
        }
    }
    set channel [open $path w]
    puts $channel "time vd vcm vclk ok ctrl vrgc supply"
    puts $channel [join $rows "\n"]
    close $channel
}

proc run_figures {bench folder} {
    global script
    set ::env(SIGNOFF_DIR) $folder
    set figures {}
    foreach line [split [exec [info nameofexecutable] $script $bench 2>@1] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set folder [makeDirectory figures_run]

#------------------------------------------------------------------------------
# startup
#------------------------------------------------------------------------------

test startup-overshoot {a start through 450 mV to 300 mV reads a ratio of 1.5, settled at 2 us} -body {
    write_run [file join $folder startup.dat] {{1e-6 0.05} {1e-6 0.45} {6e-6 0.3}}
    set figures [run_figures startup $folder]
    list [near [dict get $figures peak_ratio] 1.5 0.01] [near [dict get $figures settle_us] 2.0 0.15] \
        [near [dict get $figures t90_us] 1.0 0.15]
} -result {1 1 1}

test startup-sag {a sag to 200 mV after the overshoot ends the settling at 3 us} -body {
    write_run [file join $folder startup.dat] {{1e-6 0.36} {2e-6 0.2} {6e-6 0.3}}
    set figures [run_figures startup $folder]
    list [near [dict get $figures peak_ratio] 1.2 0.01] [near [dict get $figures settle_us] 3.0 0.15]
} -result {1 1}

test startup-missing {a run that left no startup.dat fails} -body {
    file delete [file join $folder startup.dat]
    run_figures startup $folder
} -returnCodes error -match glob -result {*startup.dat*}

#------------------------------------------------------------------------------
# enpulse
#------------------------------------------------------------------------------

proc write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

test enpulse-restart {a restart through 390 mV reads 1.3 and settles 1 us after en} -body {
    write_run [file join $folder enpulse.dat] {{3e-6 0.3} {1e-6 0.01} {1e-6 0.39} {5e-6 0.3}}
    write_log [file join $folder run.log] "restart 4e-06 1e-05"
    set figures [run_figures enpulse $folder]
    list [near [dict get $figures restart_peak_ratio] 1.3 0.01] [near [dict get $figures restart_settle_us] 1.0 0.15]
} -result {1 1}

test enpulse-earlier-peak {a larger swing before the restart is not counted} -body {
    write_run [file join $folder enpulse.dat] {{3e-6 0.6} {1e-6 0.01} {1e-6 0.33} {5e-6 0.3}}
    write_log [file join $folder run.log] "restart 4e-06 1e-05"
    near [dict get [run_figures enpulse $folder] restart_peak_ratio] 1.1 0.01
} -result 1

test enpulse-no-restart-line {a run log without the restart line fails} -body {
    write_log [file join $folder run.log] "vpk_mv = 300"
    run_figures enpulse $folder
} -returnCodes error -match glob -result {*no line 'restart'*}

test enpulse-late-restart {a restart inside the final window fails} -body {
    write_log [file join $folder run.log] "restart 9e-06 1e-05"
    run_figures enpulse $folder
} -returnCodes error -match glob -result {*no settled window*}

removeDirectory figures_run
cleanupTests
