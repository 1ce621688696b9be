#!/usr/bin/env tclsh
#==============================================================================
# waveform.tcl   Reader for ngspice wrdata output
#==============================================================================

namespace eval waveform {
    namespace export read
}

# The file must come from `wrdata` with wr_singlescale and wr_vecnames set:
# one header line of vector names, then rows of numbers whose first column
# is the scale. A short last row, a word among the numbers or a scale that
# runs backwards is an error, because each of those means a run that died
# or a file that was damaged on its way here.
proc waveform::read {path {required {}}} {
    if {![file exists $path]} {
        error "$path: no such waveform file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trimright $text] "\n"]
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "$path: header names fewer than two vectors"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: header line holds numbers, so wr_vecnames was not set"
        }
    }

    # rows
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $number has [llength $fields] fields, not $width (file truncated or garbled)"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "$path: line $number: '$field' is not a number"
            }
        }
        set scale [lindex $fields 0]
        if {$scale < $previous} {
            error "$path: line $number: scale falls from $previous to $scale"
        }
        set previous $scale
        set index 0
        foreach field $fields {
            lappend column($index) $field
            incr index
        }
    }

    set result [dict create]
    set index 0
    foreach name $names {
        dict set result $name $column($index)
        incr index
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$path: vector '$name' missing (has: [join $names {, }])"
        }
    }
    return $result
}
