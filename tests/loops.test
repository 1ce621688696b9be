#==============================================================================
# loops.test   Loop-margin arithmetic of the loops bench on known loops
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pi [expr {acos(-1.0)}]

#------------------------------------------------------------------------------
# Expected margins of tests/cases/loops_core.spice
#------------------------------------------------------------------------------

# Loop gain of one loop_stage at frequency, as {magnitude phase_deg}
proc stage_gain {frequency a0 p1 p2 rout rin cin} {
    global pi
    set omega [expr {2.0 * $pi * $frequency}]
    set real [expr {1.0 + double($rout) / $rin}]
    set imaginary [expr {$omega * $rout * $cin}]
    set magnitude [expr {abs($a0) / hypot(1.0, $frequency / $p1) / hypot(1.0, $frequency / $p2) / hypot($real, $imaginary)}]
    set phase [expr {($a0 < 0 ? 180.0 : 0.0) - (atan($frequency / $p1) + atan($frequency / $p2) + atan2($imaginary, $real)) * 180.0 / $pi}]
    return [list $magnitude $phase]
}

proc expected_margin {a0 p1 p2 {rout 1e3} {rin 1e5} {cin 0.2e-12}} {
    set low 1e3
    set high 3e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [stage_gain $middle $a0 $p1 $p2 $rout $rin $cin] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 + [lindex [stage_gain $low $a0 $p1 $p2 $rout $rin $cin] 1]}]
    return [expr {$margin - 360.0 * floor(($margin + 180.0) / 360.0)}]
}

#------------------------------------------------------------------------------
# The bench on the synthetic core
#------------------------------------------------------------------------------

# Runs benches/loops.sp with the synthetic core and returns {loop margin ...}
proc bench_margins {} {
    global root
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] loops_test_[pid]]
    file mkdir $folder
    set channel [open [file join $root benches loops.sp] r]
    set deck [read $channel]
    close $channel
    set include [file join $root tests cases loops_core.spice]
    if {[string first {.include $ROOT/spice/phasetia.spice} $deck] < 0} {
        error "benches/loops.sp no longer includes the top level as this test expects"
    }
    set deck [string map [list {.include $ROOT/spice/phasetia.spice} ".include $include"] $deck]
    set deck [regsub {\n} $deck "\n.param vdd = 1.8\n"]
    set channel [open [file join $folder loops.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi [file join $root build lame_resonator.osdi]"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b loops.sp 2>@1} output]
    cd $here
    file delete -force $folder
    if {$status} {
        error "ngspice failed on the loops bench: [string range $output end-400 end]"
    }
    set margins {}
    set loop ""
    foreach line [split $output "\n"] {
        if {[regexp {^loop (\S+)$} $line -> name]} {
            set loop $name
        } elseif {[regexp {^pm_deg\s*=\s*(\S+)$} $line -> value] && $loop ne ""} {
            lappend margins $loop $value
            set loop ""
        }
    }
    return $margins
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set margins [bench_margins]

test loops-count {every probed loop prints one margin} -body {
    dict keys $margins
} -result {cm gbp gbn xp xn vfb}

test loops-cm {a0 1000, poles 100 kHz and 100 MHz} -body {
    near [dict get $margins cm] [expected_margin 1000 1e5 1e8] 2.0
} -result 1

test loops-unequal-order {two unequal loops read in either order} -body {
    list [near [dict get $margins gbp] [expected_margin 300 1e6 5e8 5e3 2e4] 2.0] \
         [near [dict get $margins gbn] [expected_margin 300 1e6 1.5e8 5e3 2e4] 2.0]
} -result {1 1}

test loops-loaded {a driver of 200 Ohm into 1 pF} -body {
    near [dict get $margins xp] [expected_margin 50 2e6 3e7 200 1e6 1e-12] 2.0
} -result 1

test loops-sign {the same loop with its sign swapped reads its margin less 180} -body {
    set margin [dict get $margins xn]
    list [expr {$margin < 0}] [near $margin [expected_margin -50 2e6 3e8 200 1e6 1e-12] 2.0]
} -result {1 1}

test loops-low-crossover {a crossover near 2 MHz} -body {
    near [dict get $margins vfb] [expected_margin 2000 1e3 1e7] 2.0
} -result 1

test loops-expected-sixty {the expected margin itself reads 60 where the second pole is fc*sqrt(3)} -body {
    # |T(fc)| = 1 at fc = 100 MHz with p1 = 1 kHz and p2 = fc*sqrt(3)
    set p2 [expr {1e8 * sqrt(3.0)}]
    set a0 [expr {hypot(1.0, 1e8 / 1e3) * hypot(1.0, 1e8 / $p2)}]
    near [expected_margin $a0 1e3 $p2 1e-3 1e12 0] 60.0 0.1
} -result 1

cleanupTests
