#!/usr/bin/env tclsh
#==============================================================================
# modeldefaults.tcl   Built-in model parameters from a model bench run
#==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here files.tcl]

namespace eval defaults {
    variable scalars {vdd idd rin rout in_op a_max a_clk t_bias v_park kint tau_det krep ok_rise ok_fall}
    # each table: its file key, then its count variable and column arrays
    variable tables {
        drive {n_drive {drive_v drive_db drive_deg}}
        loop  {n_loop  {loop_v loop_re loop_im}}
        hold  {n_hold  {hold_a hold_v}}
    }
}

#------------------------------------------------------------------------------
# Parameters as a dict: scalar name -> value, column name -> list of values
#------------------------------------------------------------------------------

proc defaults::number {text where} {
    if {![string is double -strict $text]} {
        error "$where: '$text' is not a number"
    }
    return $text
}

# model_params.txt of the model bench: "name value", "drive V DB DEG",
# "loop V RE IM", "hold A V"
proc defaults::read_params {path} {
    variable scalars
    variable tables
    set found [dict create]
    dict for {key table} $tables {
        lassign $table count columns
        foreach column $columns {
            dict set found $column {}
        }
    }
    set number 0
    foreach line [split [files::read_text $path] "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set key [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {[dict exists $tables $key]} {
            set columns [lindex [dict get $tables $key] 1]
            if {[llength $values] != [llength $columns]} {
                error "$path:$number: '$key' holds [llength $values] values, not [llength $columns]"
            }
            foreach column $columns value $values {
                dict lappend found $column [number $value "$path:$number"]
            }
        } elseif {$key in $scalars && [llength $values] == 1} {
            dict set found $key [number [lindex $values 0] "$path:$number"]
        } else {
            error "$path:$number: '$line' is no model parameter"
        }
    }
    check $found $path
    return $found
}

# The include file that write_svh makes: "name = value;" and
# "column[k] = value;" statements
proc defaults::read_svh {path} {
    variable tables
    set found [dict create]
    set number 0
    foreach line [split [files::read_text $path] "\n"] {
        incr number
        if {[regexp {^\s*(//|task\s|endtask|$)} $line]} {
            continue
        }
        foreach statement [regexp -all -inline {[^;]+;} $line] {
            if {[regexp {^\s*(\w+)\[(\d+)\]\s*=\s*(\S+);$} $statement -> column index value]} {
                set values [expr {[dict exists $found $column] ? [dict get $found $column] : {}}]
                if {$index != [llength $values]} {
                    error "$path:$number: $column\[$index\] is out of order"
                }
                dict lappend found $column [number $value "$path:$number"]
            } elseif {[regexp {^\s*(\w+)\s*=\s*(\S+);$} $statement -> name value]} {
                if {![string match n_* $name]} {
                    dict set found $name [number $value "$path:$number"]
                }
            } else {
                error "$path:$number: '[string trim $statement]' is no parameter statement"
            }
        }
    }
    check $found $path
    return $found
}

proc defaults::check {parameters path} {
    variable scalars
    variable tables
    foreach name $scalars {
        if {![dict exists $parameters $name]} {
            error "$path: no $name"
        }
    }
    dict for {key table} $tables {
        lassign $table count columns
        set length -1
        foreach column $columns {
            if {![dict exists $parameters $column]} {
                error "$path: no $key table"
            }
            set size [llength [dict get $parameters $column]]
            if {$size < 2 || ($length >= 0 && $size != $length)} {
                error "$path: the $key table is short or ragged"
            }
            set length $size
        }
    }
}

#------------------------------------------------------------------------------
# Largest difference, in percent
#------------------------------------------------------------------------------

# Scalars against their own value, the drive table as a linear ratio, and
# every other column against its largest magnitude, because phases and the
# detector table pass through zero.
proc defaults::difference {built measured} {
    variable scalars
    variable tables
    set worst 0.0
    set worst_name ""
    foreach name $scalars {
        set a [dict get $built $name]
        set b [dict get $measured $name]
        set scale [expr {abs($b) > 0.0 ? abs($b) : 1.0}]
        set change [expr {100.0 * abs($a - $b) / $scale}]
        if {$change > $worst} {
            set worst $change
            set worst_name $name
        }
    }
    dict for {key table} $tables {
        lassign $table count columns
        foreach column $columns {
            set a [dict get $built $column]
            set b [dict get $measured $column]
            if {[llength $a] != [llength $b]} {
                return [list 100.0 $column]
            }
            set scale 0.0
            foreach value $b {
                set scale [expr {max($scale, abs($value))}]
            }
            foreach x $a y $b {
                if {$column eq "drive_db"} {
                    set change [expr {100.0 * abs(pow(10.0, ($x - $y) / 20.0) - 1.0)}]
                } else {
                    set change [expr {100.0 * abs($x - $y) / ($scale > 0.0 ? $scale : 1.0)}]
                }
                if {$change > $worst} {
                    set worst $change
                    set worst_name $column
                }
            }
        }
    }
    return [list $worst $worst_name]
}

#------------------------------------------------------------------------------
# Include file
#------------------------------------------------------------------------------

proc defaults::write_svh {parameters path source} {
    variable scalars
    variable tables
    set lines {}
    lappend lines "//=============================================================================="
    lappend lines "// phasetia_defaults.svh   Built-in model parameters, typical corner"
    lappend lines "//=============================================================================="
    lappend lines "// Written by scripts/modeldefaults.tcl from $source."
    lappend lines "// Not edited by hand: run the model bench at tt and the generator again."
    lappend lines ""
    lappend lines "task automatic typical_params();"
    foreach name $scalars {
        lappend lines [format "    %-8s = %.8g;" $name [dict get $parameters $name]]
    }
    dict for {key table} $tables {
        lassign $table count columns
        set size [llength [dict get $parameters [lindex $columns 0]]]
        lappend lines "    $count = $size;"
        for {set index 0} {$index < $size} {incr index} {
            set statements {}
            foreach column $columns {
                lappend statements [format "%s\[%d\] = %.8g;" $column $index [lindex [dict get $parameters $column] $index]]
            }
            lappend lines "    [join $statements { }]"
        }
    }
    lappend lines "endtask"
    files::write_text $path "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Entry: modeldefaults.tcl MODEL_PARAMS.TXT [SOURCE WORDS]
#------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: modeldefaults.tcl MODEL_PARAMS.TXT \[description of the run\]"
        exit 2
    }
    set source [expr {[llength $argv] > 1 ? [join [lrange $argv 1 end] " "] : "the model bench at tt"}]
    set target [file join [file dirname $here] model phasetia_defaults.svh]
    if {[catch {
        set parameters [defaults::read_params [lindex $argv 0]]
        set text_path "$target.new"
        defaults::write_svh $parameters $text_path $source
        defaults::read_svh $text_path
        file rename -force $text_path $target
    } message]} {
        file delete -force "$target.new"
        puts stderr "modeldefaults.tcl: $message"
        exit 1
    }
    puts "modeldefaults.tcl: wrote $target"
}
