#==============================================================================
# modeldefaults.test   Model defaults generator and its comparison
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modeldefaults.tcl]
set cases [file join $root tests cases]
set params [defaults::read_params [file join $cases model_params.txt]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc written {parameters} {
    set path [makeFile {} defaults.svh]
    defaults::write_svh $parameters $path "a test"
    return [defaults::read_svh $path]
}

#------------------------------------------------------------------------------
# Generator
#------------------------------------------------------------------------------

test round-trip {the include file reads back as the parameters it was written from} -body {
    lindex [defaults::difference [written $params] $params] 0
} -result 0.0

test scalar-change {a 1 percent change of kint reads 1 percent in kint} -body {
    set changed [dict replace $params kint [expr {1.01 * [dict get $params kint]}]]
    lassign [defaults::difference [written $changed] $params] worst name
    list [near $worst 1.0 1e-6] $name
} -result {1 kint}

test drive-ratio {0.5 dB of drive gain reads as 5.9 percent} -body {
    set changed [dict replace $params drive_db {73.5 99.7}]
    lassign [defaults::difference [written $changed] $params] worst name
    list [near $worst 5.925 0.01] $name
} -result {1 drive_db}

test worst-either-order {the larger of two changes wins in either order} -body {
    set first [dict replace $params rin 97.85 krep 0.4242]
    set second [dict replace $params rin 95.95 krep 0.4326]
    set a [defaults::difference [written $first] $params]
    set b [defaults::difference [written $second] $params]
    list [lindex $a 1] [near [lindex $a 0] 3.0 1e-6] [lindex $b 1] [near [lindex $b 0] 3.0 1e-6]
} -result {rin 1 krep 1}

test table-length {a table of another length reads 100 percent} -body {
    set changed [dict replace $params hold_a {0 0.3 0.6} hold_v {-0.08 0.0 0.11}]
    lindex [defaults::difference [written $changed] $params] 0
} -result 100.0

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test garbled-params {a scalar with two values fails} -body {
    defaults::read_params [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*is no model parameter*}

test missing-table {parameters without the loop table fail} -body {
    set channel [open [file join $cases model_params.txt] r]
    set text [read $channel]
    close $channel
    defaults::read_params [makeFile [regsub -all -line {^loop .*\n} $text ""] short.txt]
} -returnCodes error -match glob -result {*loop table*}

test missing-file {a missing file fails} -body {
    defaults::read_svh [file join $cases no_such_defaults.svh]
} -returnCodes error -match glob -result {*not found*}

cleanupTests
