#==============================================================================
# symmetry.test   Tests of the capacitance balance reader
#==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts symmetry.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

#------------------------------------------------------------------------------
# Known netlist
#------------------------------------------------------------------------------

# a: 10 fF to vss and 2 fF to b; b: 8 fF to vss, 2 fF to a and 1 fF to vdd
# on a continued line
test totals-1 {each capacitor counts on both of its nets} -body {
    set totals [symmetry::read_netlist [file join $cases symmetry_pairs.spice]]
    list [near [dict get $totals one a] 12e-15 1e-21] \
         [near [dict get $totals one b] 11e-15 1e-21] \
         [near [dict get $totals two x] 20e-15 1e-21]
} -result {1 1 1}

test balance-1 {known imbalance, larger net first and second} -body {
    set totals [symmetry::read_netlist [file join $cases symmetry_pairs.spice]]
    set rows [symmetry::balance $totals {one {a b} two {x y}}]
    list [near [lindex $rows 0 5] 9.0909 0.001] \
         [near [lindex $rows 1 5] 25.0 0.001] \
         [near [symmetry::worst $rows] 25.0 0.001]
} -result {1 1 1}

test balance-2 {the order of the two nets does not matter} -body {
    expr {[symmetry::imbalance 12e-15 11e-15] == [symmetry::imbalance 11e-15 12e-15]}
} -result 1

test worst-1 {worst of rows in either order} -body {
    set rows {{c a b 1 1 0.5} {c x y 1 1 3.0} {c u v 1 1 1.0}}
    list [symmetry::worst $rows] [symmetry::worst [lreverse $rows]]
} -result {3.0 3.0}

#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------

test missing-1 {a net not in the netlist is an error} -body {
    set totals [symmetry::read_netlist [file join $cases symmetry_pairs.spice]]
    symmetry::balance $totals {one {a c}}
} -returnCodes error -match glob -result {net c of one *}

test missing-2 {a cell not in the netlist is an error} -body {
    set totals [symmetry::read_netlist [file join $cases symmetry_pairs.spice]]
    symmetry::balance $totals {three {a b}}
} -returnCodes error -match glob -result {no subcircuit three *}

test garbled-1 {a value that is not a number is an error} -body {
    symmetry::read_netlist [file join $cases symmetry_garbled.spice]
} -returnCodes error -match glob -result {*'ten' is not a capacitance}

test garbled-2 {a missing file is an error} -body {
    symmetry::read_netlist [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*no_such_netlist.spice*}

test worst-2 {no pair is an error} -body {
    symmetry::worst {}
} -returnCodes error -result {no pair to compare}

cleanupTests
