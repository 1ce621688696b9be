#==============================================================================
# flow.test   Tests of the figures read from the logic flow
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]

proc metrics_file {text} {
    set path [makeFile {} metrics.json]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

#------------------------------------------------------------------------------
# Metrics
#------------------------------------------------------------------------------

test metric-known {a number among others, including a key with a colon} -body {
    set path [metrics_file {{"a__b": 3, "finish__timing__drv__max_slew": 2, "x__y__iter:0": 7, "z": 1.5e-3}}]
    list [flow::metric $path finish__timing__drv__max_slew] [flow::metric $path x__y__iter:0] [flow::metric $path z]
} -result {2 7 1.5e-3}

test metric-prefix {a key that only begins another is not taken for it} -body {
    set path [metrics_file {{"drc_errors__iter:0": 7, "drc_errors": 0}}]
    flow::metric $path drc_errors
} -result 0

test metric-missing-key {a key that is not there fails} -body {
    flow::metric [metrics_file {{"a": 1}}] drc_errors
} -returnCodes error -match glob -result {*holds no drc_errors}

test metric-garbled {a value that is not a number fails} -body {
    flow::metric [metrics_file {{"drc_errors": "N/A"}}] drc_errors
} -returnCodes error -match glob -result {*gives drc_errors as*}

test metric-no-file {a missing file fails} -body {
    flow::metric [file join [temporaryDirectory] none.json] drc_errors
} -returnCodes error -match glob -result {*no file*}

#------------------------------------------------------------------------------
# Slacks
#------------------------------------------------------------------------------

set output "OpenROAD banner\nslack slow 49.93 0.59\nslack fast 53.88 0.104\n"

test slacks-parse {each corner gives its setup and hold} -body {
    flow::parse_slacks $output {slow fast}
} -result {slow {49.93 0.59} fast {53.88 0.104}}

test slacks-worst-hold {the worst is a hold slack at the fast corner} -body {
    flow::worst [flow::parse_slacks $output {slow fast}]
} -result 0.104

test slacks-worst-order {the worst does not depend on the order of corners or checks} -body {
    list [flow::worst {a {1.0 -0.2} b {0.3 2.0}}] [flow::worst {b {2.0 0.3} a {-0.2 1.0}}]
} -result {-0.2 -0.2}

test slacks-missing-corner {a corner with no line fails} -body {
    flow::parse_slacks "slack slow 1.0 2.0\n" {slow fast}
} -returnCodes error -match glob -result {*no slack of corner fast}

test slacks-garbled {a slack that is not a number fails} -body {
    flow::parse_slacks "slack slow 1.0 INF?\nslack fast 1.0 2.0\n" {slow fast}
} -returnCodes error -match glob -result {*no slack of corner slow}

test slacks-none {an empty set of slacks fails} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no slack*}

cleanupTests
