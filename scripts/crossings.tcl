#!/usr/bin/env tclsh
#==============================================================================
# crossings.tcl   Short benches at the crossings of process, supply, temperature
#==============================================================================
# Writes doc/crossings.rst. Each crossing gets a configuration of its own under
# build/crossings/, made from signoff/phasetia.toml without the locked
# limits, so that the benches run at corners that the sign-off does not hold.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/waveform.tcl
source scripts/measure.tcl

set crossings {
    ff_lowv_hot   {process ff vdd 1.62 temp 105 res low  cap low  about "fast, 1.62 V, 105 °C"}
    ss_highv_cold {process ss vdd 1.98 temp -40 res high cap high about "slow, 1.98 V, -40 °C"}
    ss_rc_low     {process ss vdd 1.62 temp -40 res low  cap low  about "slow, 1.62 V, -40 °C, res and cap low"}
    ff_rc_high    {process ff vdd 1.98 temp 105 res high cap high about "fast, 1.98 V, 105 °C, res and cap high"}
    ss_lowv_hot   {process ss vdd 1.62 temp 105 res high cap high about "slow, 1.62 V, 105 °C"}
}

# bench, block it stands for, figures shown with the limits of their rows,
# options of the run
set benches {
    ac        "rgc, vga, ssf chain"  {zt_db {97 {}} phase_deg {-15 15}}                          {}
    loops     "local loops"          {pm_deg {45 {}}}                                            {}
    vgalin    "vga"                  {rise_db {{} 0}}                                            {}
    ssfzin    "ssf"                  {re_min_kohm {0 {}}}                                        {}
    detector  "agc"                  {err_pct {-8 8} okrise_pct {80 90} okfall_pct {70 80}}      {}
    biasstart "bias"                 {ibias_ua {2 {}} ok_pct {60 {}}}                            {}
    startup   "analog core"          {t90_us {{} 15} cm_pct {{} 10}}                             {}
    headroom  "signal path"          {headroom_mv {0 {}}}                                        {--schematic}
}

source [file join $root scripts sweeps.tcl]

#------------------------------------------------------------------------------
# One configuration for each crossing, then the runs a few at a time
#------------------------------------------------------------------------------

if {[catch {
    set jobs [sweeps::jobs crossings]
    file mkdir build/crossings
    foreach {name corner} $crossings {
        set text "\[\[corner\]\]\nname    = \"$name\"\n"
        foreach key {process res cap} {
            append text "$key = \"[dict get $corner $key]\"\n"
        }
        foreach key {vdd temp} {
            append text "$key = [dict get $corner $key]\n"
        }
        sweeps::write_config build/crossings/$name.toml $text crossing
    }

    set runs {}
    if {![info exists env(TABLE_ONLY)]} {
        foreach {name corner} $crossings {
            foreach {bench block shown options} $benches {
                lappend runs [list [list $name $bench] \
                    [list signoff sim build/crossings/$name.toml $bench --corner $name --samples 0 {*}$options]]
            }
        }
    }
    set failed [dict create]
    dict for {key message} [sweeps::run $runs $jobs crossings] {
        lassign $key name bench
        dict set failed $name $bench $message
    }
} message]} {
    puts stderr $message
    exit 1
}

# figures "name = number" of every run folder of a bench
proc figures_of {name bench} {
    set figures [dict create]
    foreach log [glob -nocomplain build/signoff/$name.sim.$bench/spec/$bench/*/run.log \
                     build/signoff/$name.sim.$bench/spec/$bench/*/post.log] {
        set channel [open $log r]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
                dict lappend figures $key $value
            }
        }
        close $channel
    }
    if {$bench eq "startup"} {
        foreach path [glob -nocomplain build/signoff/$name.sim.startup/spec/startup/*/startup.dat] {
            dict lappend figures cm_pct [common_mode $path]
        }
    }
    return $figures
}

# Common-mode swing of the drive against its amplitude over the last 2 us,
# as the osc bench reads it
proc common_mode {path} {
    set data [waveform::read $path {time vd vcm}]
    set t [dict get $data time]
    set stop [lindex $t end]
    set start [expr {$stop - 2e-6}]
    set amplitude [measure::amplitude $t [dict get $data vd] $start $stop]
    return [expr {100.0 * [measure::swing $t [dict get $data vcm] $start $stop] / $amplitude}]
}

# Device with the least headroom, from the line "worst device NAME"
proc worst_device {name} {
    foreach log [glob -nocomplain build/signoff/$name.sim.headroom/spec/headroom/*/run.log] {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^worst device x(\w+)\.x(\w+)\.} $text -> block device]} {
            return "$block [string toupper $device]"
        }
    }
    return ""
}

set results [dict create]
foreach {name corner} $crossings {
    foreach {bench block shown options} $benches {
        dict set results $name $bench [figures_of $name $bench]
    }
}

#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

# which blocks the crossing configurations simulate extracted
proc netlists {} {
    set channel [open [lindex [glob build/crossings/*.toml] 0] r]
    set text [read $channel]
    close $channel
    set drawn [regexp -all -inline {\[\[cell\]\]\s*name\s*=\s*"(\w+)"\s*layout} $text]
    set names {}
    foreach {match name} $drawn {
        lappend names $name
    }
    if {[llength $names] == 0} {
        return "schematic of every block"
    }
    return "extracted layout of [join $names { and }] and the schematic of the other blocks"
}

proc limit_text {low high} {
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    return "at most $high"
}

proc outside {values low high} {
    foreach value $values {
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            return 1
        }
    }
    return 0
}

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
lappend lines "[netlists]."
lappend lines "The headroom bench runs on the schematics, because it reads device"
lappend lines "parameters by name. Where a row names temperatures, its bench ran at -40,"
lappend lines "27 and 105 °C and the table gives the span of its values. The limits are"
lappend lines "those of the rows that the benches serve."
lappend lines ""
lappend lines "headroom_mv is the smallest Vds - Vdsat of the signal-path devices that"
lappend lines "work in saturation, over the crest of a 300 mV drive at both regulated"
lappend lines "points, and names the device that sets it. cm_pct is the common-mode swing"
lappend lines "of the drive against its amplitude over the last 2 µs of the start-up run,"
lappend lines "as the osc bench reads it."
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
lappend lines "     - Limit"
foreach {name corner} $crossings {
    lappend lines "     - $name"
}
set misses {}
foreach {bench block shown options} $benches {
    foreach {figure limit} $shown {
        lassign $limit low high
        lappend lines "   * - $bench ($block)"
        lappend lines "     - $figure"
        lappend lines "     - [limit_text $low $high]"
        foreach {name corner} $crossings {
            set figures [dict get $results $name $bench]
            if {[dict exists $figures $figure]} {
                set values [dict get $figures $figure]
                set text [span $values]
                if {$figure eq "headroom_mv" && [worst_device $name] ne ""} {
                    append text " ([worst_device $name])"
                }
                if {[outside $values $low $high]} {
                    append text " (misses)"
                    lappend misses "$figure of $bench at $name ([span $values])"
                }
                lappend lines "     - $text"
            } elseif {[dict exists $failed $name $bench]} {
                lappend lines "     - failed: [dict get $failed $name $bench]"
                lappend misses "$bench at $name failed to run"
            } else {
                lappend lines "     - not printed"
                lappend misses "$figure of $bench at $name not printed"
            }
        }
    }
}
lappend lines ""
if {[llength $misses] == 0} {
    lappend lines "Every figure lies within the limits of its row."
} else {
    lappend lines "The figures outside the limits of their rows are listed below. Each"
    lappend lines "stands in signoff/pending under a key that starts with crossing."
    lappend lines ""
    foreach miss $misses {
        lappend lines "- $miss"
    }
}
lappend lines ""

set channel [open doc/crossings.rst w]
puts -nonewline $channel [join $lines "\n"]
close $channel
puts "crossings: wrote doc/crossings.rst"
