#!/usr/bin/env tclsh
#==============================================================================
# all.tcl   Runs every tcltest suite and prints the totals
#==============================================================================

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Each suite runs in its own tclsh so that one crash is counted, not hidden
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    if {[catch {exec [info nameofexecutable] $suite 2>@1} output]} {
        # tcltest prints its totals and exits 0 even on failures, so an
        # error here is a crash of the suite itself
        puts $output
        puts "$name: crashed"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no totals line"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$name: ran no test"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}

puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
