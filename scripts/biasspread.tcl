#!/usr/bin/env tclsh
#==============================================================================
# biasspread.tcl   Bias current over process, passives, supply, temperature
#==============================================================================
# Writes doc/bias_spread.rst from the biasstart bench (1 us ramp) at every
# combination of the five process corners, passives low, typical and high,
# 1.62, 1.8 and 1.98 V, and -40, 27 and 105 °C.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set processes {tt ss ff sf fs}
set passives  {low typical high}
set supplies  {1.62 1.8 1.98}
set temps     {-40 27 105}

source [file join $root scripts sweeps.tcl]

#------------------------------------------------------------------------------
# One configuration holding every process and passives corner, then runs
#------------------------------------------------------------------------------

if {[catch {
    set jobs [sweeps::jobs biasspread]
    file mkdir build/biasspread
    set config build/biasspread/spread.toml
    set corners {}
    set text ""
    foreach process $processes {
        foreach passive $passives {
            set name ${process}_$passive
            lappend corners $name
            append text "\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\"\n"
            append text "vdd     = 1.8\ntemp    = 27\n"
            if {$passive ne "typical"} {
                append text "res     = \"$passive\"\ncap     = \"$passive\"\n"
            }
        }
    }
    sweeps::write_config $config $text biasspread

    set runs {}
    foreach name $corners {
        lappend runs [list $name [list signoff sim $config biasstart --corner $name --samples 0 \
            --out build/biasspread/$name --at vdd=[join $supplies ,] \
            --at temp=[join $temps ,] --at tramp=1u]]
    }
    set failed [sweeps::run $runs $jobs biasspread]
} message]} {
    puts stderr $message
    exit 1
}

#------------------------------------------------------------------------------
# Currents of every run
#------------------------------------------------------------------------------

set currents {}
set missing {}
foreach name $corners {
    set logs [glob -nocomplain build/biasspread/$name/spec/biasstart/*/run.log]
    set expected [expr {[llength $supplies] * [llength $temps]}]
    if {[llength $logs] != $expected} {
        lappend missing "$name: [llength $logs] of $expected runs"
    }
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^ibias_ua = ([-+0-9.eE]+)$} $text -> value]} {
            lappend currents [list $value $name [file tail [file dirname $log]]]
        } else {
            lappend missing "$log: no ibias_ua"
        }
    }
}
if {[llength $missing] > 0 || [dict size $failed] > 0} {
    foreach line $missing {
        puts stderr "biasspread: $line"
    }
    dict for {name message} $failed {
        puts stderr "biasspread: $name failed: $message"
    }
    exit 1
}
set currents [lsort -real -index 0 $currents]
lassign [lindex $currents 0] low low_name low_run
lassign [lindex $currents end] high high_name high_run

set lines {}
lappend lines "==========================="
lappend lines "Bias current over its range"
lappend lines "==========================="
lappend lines ""
lappend lines ".. This file is written by scripts/biasspread.tcl (make biasspread)."
lappend lines ""
lappend lines "The biasstart bench (schematic of the bias cell, 1 µs supply ramp) ran at"
lappend lines "the [llength $currents] combinations of the process corners [join $processes {, }],"
lappend lines "passives low, typical and high, supplies of [join $supplies {, }] V and"
lappend lines "temperatures of [join $temps {, }] °C. The smallest output current is"
lappend lines "given below with the largest."
lappend lines ""
lappend lines ".. list-table::"
lappend lines "   :header-rows: 1"
lappend lines ""
lappend lines "   * - Output current"
lappend lines "     - µA"
lappend lines "     - Corner"
lappend lines "     - Run"
lappend lines "   * - Smallest"
lappend lines "     - [format %.2f $low]"
lappend lines "     - $low_name"
lappend lines "     - $low_run"
lappend lines "   * - Largest"
lappend lines "     - [format %.2f $high]"
lappend lines "     - $high_name"
lappend lines "     - $high_run"
lappend lines ""
set channel [open doc/bias_spread.rst w]
puts -nonewline $channel [join $lines "\n"]
close $channel
puts "biasspread: [format %.2f $low] to [format %.2f $high] uA, wrote doc/bias_spread.rst"
