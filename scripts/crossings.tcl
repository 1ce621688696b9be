#!/usr/bin/env tclsh
#==============================================================================
# crossings.tcl   Short benches at the crossings of process, supply, temperature
#==============================================================================
# Writes doc/crossings.rst. Each crossing gets a configuration of its own under
# build/crossings/, made from signoff/phasetia.toml without the locked
# limits, so that the benches run at corners that the sign-off does not hold.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set crossings {
    ff_lowv_hot   {process ff vdd 1.62 temp 105 res low  cap low  about "fast, 1.62 V, 105 °C"}
    ss_highv_cold {process ss vdd 1.98 temp -40 res high cap high about "slow, 1.98 V, -40 °C"}
    ss_rc_low     {process ss vdd 1.62 temp -40 res low  cap low  about "slow, 1.62 V, -40 °C, res and cap low"}
    ff_rc_high    {process ff vdd 1.98 temp 105 res high cap high about "fast, 1.98 V, 105 °C, res and cap high"}
}

# bench, block it stands for, figures shown
set benches {
    ac        "rgc, vga, ssf chain" {zt_db phase_deg}
    loops     "local loops"         {pm_deg}
    vgalin    "vga"                 {rise_db}
    ssfzin    "ssf"                 {re_min_kohm}
    detector  "agc"                 {err_pct okrise_pct okfall_pct}
    biasstart "bias"                {ibias_ua ok_pct}
    startup   "whole circuit"       {t90_us}
}

set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 4}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: JOBS must be a positive integer"
    exit 1
}

#------------------------------------------------------------------------------
# One configuration for each crossing
#------------------------------------------------------------------------------

set channel [open signoff/phasetia.toml r]
set base [read $channel]
close $channel
if {![regsub {(?n)^include\s*=.*$} $base "" base]} {
    puts stderr "crossings: signoff/phasetia.toml has no include line"
    exit 1
}

file mkdir build/crossings
foreach {name corner} $crossings {
    set channel [open build/crossings/$name.toml w]
    puts $channel "kind = \"models\""
    puts $channel "kit  = \"sky130\""
    puts $channel "\[models\]"
    puts $channel "no_liberty = \"crossing runs of analog benches\""
    puts $channel "\[\[corner\]\]"
    puts $channel "name    = \"$name\""
    foreach key {process res cap} {
        puts $channel "$key = \"[dict get $corner $key]\""
    }
    foreach key {vdd temp} {
        puts $channel "$key = [dict get $corner $key]"
    }
    puts $channel $base
    close $channel
}

#------------------------------------------------------------------------------
# Runs, a few at a time
#------------------------------------------------------------------------------

set queue {}
foreach {name corner} $crossings {
    foreach {bench block shown} $benches {
        lappend queue [list $name $bench]
    }
}

set running [dict create]
set results [dict create]

proc collect {channel name bench} {
    global running results
    set text [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set failed [catch {close $channel} message]
        set figures [dict create]
        foreach line [split $text "\n"] {
            if {[regexp "^$bench $name(?: \[^:\]*)?: (.*)$" $line -> list]} {
                foreach pair [split $list ","] {
                    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                        dict lappend figures $key $value
                    }
                }
            }
        }
        if {$failed && [dict size $figures] == 0} {
            dict set figures error [lindex [split [string trim $message] "\n"] end]
        }
        dict set results $name $bench $figures
        dict unset running $channel
        incr ::finished
    } else {
        dict append running $channel $text
    }
}

set finished 0
set total [llength $queue]
while {$finished < $total} {
    while {[dict size $running] < $jobs && [llength $queue] > 0} {
        lassign [lindex $queue 0] name bench
        set queue [lrange $queue 1 end]
        set command [list signoff sim build/crossings/$name.toml $bench --corner $name --samples 0]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $name $bench]
        dict set running $channel ""
        puts "crossings: $bench at $name"
    }
    vwait finished
}

#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

proc span {values} {
    set numbers {}
    foreach value $values {
        if {[string is double -strict $value]} {
            lappend numbers $value
        }
    }
    if {[llength $numbers] == 0} {
        return "none"
    }
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {$low == $high} {
        return [format %.4g $low]
    }
    return "[format %.4g $low] to [format %.4g $high]"
}

set lines {}
lappend lines "===================="
lappend lines "Crossings of corners"
lappend lines "===================="
lappend lines ""
lappend lines ".. This file is written by scripts/crossings.tcl (make crossings)."
lappend lines ""
lappend lines "The short benches below ran once at each crossing of process, supply,"
lappend lines "temperature and passives that the specification's ranges allow, on the"
lappend lines "schematic. The crossings are not sign-off corners, so no row is judged here."
lappend lines "Where a bench printed several values of a figure, the table gives their span."
lappend lines ""
lappend lines "The crossings are the following."
lappend lines ""
lappend lines ".. list-table::"
lappend lines "   :header-rows: 1"
lappend lines ""
lappend lines "   * - Crossing"
lappend lines "     - Conditions"
foreach {name corner} $crossings {
    lappend lines "   * - $name"
    lappend lines "     - [dict get $corner about]"
}
lappend lines ""
lappend lines "The figures of each bench follow."
lappend lines ""
lappend lines ".. list-table::"
lappend lines "   :header-rows: 1"
lappend lines ""
lappend lines "   * - Bench (block)"
lappend lines "     - Figure"
foreach {name corner} $crossings {
    lappend lines "     - $name"
}
foreach {bench block shown} $benches {
    foreach figure $shown {
        lappend lines "   * - $bench ($block)"
        lappend lines "     - $figure"
        foreach {name corner} $crossings {
            set figures [dict get $results $name $bench]
            if {[dict exists $figures $figure]} {
                lappend lines "     - [span [dict get $figures $figure]]"
            } elseif {[dict exists $figures error]} {
                lappend lines "     - failed: [dict get $figures error]"
            } else {
                lappend lines "     - not printed"
            }
        }
    }
}
lappend lines ""

set channel [open doc/crossings.rst w]
puts -nonewline $channel [join $lines "\n"]
close $channel
puts "crossings: wrote doc/crossings.rst"
