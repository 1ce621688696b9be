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

set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 4}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "biasspread: JOBS must be a positive integer"
    exit 1
}

#------------------------------------------------------------------------------
# One configuration holding every process and passives corner
#------------------------------------------------------------------------------

set channel [open signoff/phasetia.toml r]
set base [read $channel]
close $channel
if {![regsub {(?n)^include\s*=.*$} $base "" base]} {
    puts stderr "biasspread: signoff/phasetia.toml has no include line"
    exit 1
}

file mkdir build/biasspread
set config build/biasspread/spread.toml
set channel [open $config w]
puts $channel "kind = \"models\""
puts $channel "kit  = \"sky130\""
puts $channel "\[models\]"
puts $channel "no_liberty = \"bias spread runs\""
set corners {}
foreach process $processes {
    foreach passive $passives {
        set name ${process}_$passive
        lappend corners $name
        puts $channel "\[\[corner\]\]"
        puts $channel "name    = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd     = 1.8"
        puts $channel "temp    = 27"
        if {$passive ne "typical"} {
            puts $channel "res     = \"$passive\""
            puts $channel "cap     = \"$passive\""
        }
    }
}
puts $channel $base
close $channel

#------------------------------------------------------------------------------
# Runs, a few corners at a time
#------------------------------------------------------------------------------

proc finished {channel name} {
    global running failed
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set failed $name [lindex [split [string trim $message] "\n"] end]
    }
    dict unset running $channel
    incr ::finished
}

set running [dict create]
set failed [dict create]
set queue $corners
set finished 0
while {$finished < [llength $corners]} {
    while {[dict size $running] < $jobs && [llength $queue] > 0} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set command [list signoff sim $config biasstart --corner $name --samples 0 \
            --out build/biasspread/$name --at vdd=[join $supplies ,] \
            --at temp=[join $temps ,] --at tramp=1u]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $name]
        dict set running $channel 1
        puts "biasspread: $name"
    }
    vwait finished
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
