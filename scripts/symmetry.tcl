#!/usr/bin/env tclsh
#==============================================================================
# symmetry.tcl   Capacitance balance of the drawn differential pairs
#==============================================================================

namespace eval symmetry {
    variable pairs {
        rgc {inp inn  outp outn  gbp gbn  gbp_i gbn_i  zp zn}
        vga {inp inn  gp gn  sp sn  outp outn  fta ftb}
    }
}

#------------------------------------------------------------------------------
# Netlist reader
#------------------------------------------------------------------------------

proc symmetry::value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $text -> mantissa suffix]} {
        error "$where: '$text' is not a capacitance"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Total capacitance on every net of every subcircuit, in farads. A capacitor
# between two nets counts on both.
proc symmetry::read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\n\+} $text { } text

    set totals [dict create]
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} {
                error "$path:$number: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            dict set totals $cell [dict create]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$cell eq ""} {
                error "$path:$number: .ends with no .subckt"
            }
            set cell ""
            continue
        }
        if {$cell eq "" || ![string match -nocase c* $keyword]} {
            continue
        }
        if {[llength $words] < 4} {
            error "$path:$number: capacitor with fewer than four fields"
        }
        lassign $words name first second text
        set farads [value $text "$path:$number"]
        foreach net [list $first $second] {
            set sum $farads
            if {[dict exists $totals $cell $net]} {
                set sum [expr {$sum + [dict get $totals $cell $net]}]
            }
            dict set totals $cell $net $sum
        }
    }
    if {$cell ne ""} {
        error "$path: $cell has no .ends"
    }
    return $totals
}

#------------------------------------------------------------------------------
# Imbalance
#------------------------------------------------------------------------------

# Difference of the two totals against the smaller, in percent
proc symmetry::imbalance {first second} {
    set low [expr {min($first, $second)}]
    if {$low <= 0.0} {
        error "total of $low F cannot be compared"
    }
    return [expr {100.0 * abs($first - $second) / $low}]
}

proc symmetry::total {totals cell net} {
    if {![dict exists $totals $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    if {![dict exists $totals $cell $net]} {
        error "net $net of $cell has no capacitor in the netlist"
    }
    return [dict get $totals $cell $net]
}

# One row per pair, {cell first second first_fF second_fF percent}
proc symmetry::balance {totals pairs} {
    set rows {}
    dict for {cell nets} $pairs {
        foreach {first second} $nets {
            set a [total $totals $cell $first]
            set b [total $totals $cell $second]
            lappend rows [list $cell $first $second [expr {$a * 1e15}] [expr {$b * 1e15}] \
                              [imbalance $a $b]]
        }
    }
    return $rows
}

proc symmetry::worst {rows} {
    if {[llength $rows] == 0} {
        error "no pair to compare"
    }
    return [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 5}]]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc symmetry::main {} {
    variable pairs
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
        error "SIGNOFF_NETLIST is not set"
    }
    set rows [balance [read_netlist $::env(SIGNOFF_NETLIST)] $pairs]
    foreach row $rows {
        lassign $row cell first second a b percent
        puts [format "%-4s %-6s %-6s %8.3f fF %8.3f fF %6.2f %%" $cell $first $second $a $b $percent]
    }
    puts [format "worst_pct = %.3f" [worst $rows]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch symmetry::main message]} {
        puts stderr "symmetry: $message"
        exit 1
    }
}
