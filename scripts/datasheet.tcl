#!/usr/bin/env tclsh
#==============================================================================
# datasheet.tcl   Datasheet tables from a sign-off run's figures
#==============================================================================
# Usage: tclsh scripts/datasheet.tcl ?RUN_FOLDER? ?--readme?
# RUN_FOLDER holds build/signoff/NAME/spec/values.csv of each configuration
# (default: this project's own build folder) and is a git checkout, so that
# the datasheet can name the commit of its run. Writes doc/datasheet.rst from
# doc/datasheet.template.rst, or with --readme prints the electrical table
# in Markdown for the README.
#
# The template's ".. generated:: NAME" lines are replaced by the tables
# below, and its ".. condition:: ROW: WORDS" lines add the conditions of a
# row to its description in the electrical table.

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
cd $root

set readme [expr {[lindex $argv end] eq "--readme"}]
if {$readme} {
    set argv [lrange $argv 0 end-1]
}
set run [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : $root}]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/datasheet.tcl ?RUN_FOLDER? ?--readme?"
    exit 2
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    return [files::read_or_exit $path datasheet]
}

#------------------------------------------------------------------------------
# Rows of a configuration and of what it includes: name, figure, limits, words
#------------------------------------------------------------------------------

proc rows_of {path} {
    set rows {}
    set text [slurp $path]
    if {[regexp {(?n)^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [rows_of $included]
    }
    foreach block [lrange [regexp -all -inline -indices {(?n)^\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        if {[regexp -indices {(?n)^\[} $rest next]} {
            set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
        }
        set row [dict create min "" max "" unit "" about "" stretch false]
        foreach line [split $rest "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value]
                || [regexp {^\s*(\w+)\s*=\s*([-0-9.e+]+|true|false)\s*(#.*)?$} $line -> key value]} {
                dict set row $key $value
            }
        }
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail "$path: a \[\[spec\]\] block without name or figure"
        }
        lappend rows $row
    }
    return $rows
}

#------------------------------------------------------------------------------
# Figures of a run: row -> list of {where value netlist}
#------------------------------------------------------------------------------

# The values.csv that signoff run writes for a configuration
proc values_of {run config} {
    set name [file rootname [file tail $config]]
    return [file join $run build signoff $name spec values.csv]
}

proc figures_of {path} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path: '$line' has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            continue
        }
        dict lappend figures $row [list $where $value $netlist]
    }
    return $figures
}

proc number {value} {
    return [format %.5g $value]
}

proc limit_text {row} {
    set words {}
    if {[dict get $row min] ne ""} {
        lappend words "≥ [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend words "≤ [dict get $row max]"
    }
    return [join $words ", "]
}

# typical: tt at 27 degC, first sample set only
proc typical {points} {
    set values {}
    foreach point $points {
        lassign $point where value
        if {![regexp {^tt\M} $where] || [string match *sample* $where]} {
            continue
        }
        if {[regexp {temp=(-?\d+)} $where -> temp] && $temp != 27} {
            continue
        }
        lappend values [number $value]
    }
    return [join [lsort -unique -real $values] " / "]
}

# Conditions of the template, row -> words, from ".. condition:: ROW: WORDS"
proc conditions {template} {
    set found [dict create]
    foreach line [split $template "\n"] {
        if {![string match ".. condition::*" [string trim $line]]} {
            continue
        }
        if {![regexp {^\.\. condition:: (\w+): (\S.*)$} [string trim $line] -> row words]} {
            fail "doc/datasheet.template.rst: '$line' is not '.. condition:: ROW: WORDS'"
        }
        if {[dict exists $found $row]} {
            fail "doc/datasheet.template.rst: two conditions for the row $row"
        }
        dict set found $row $words
    }
    return $found
}

# one entry per row: about, minimum, typical, maximum, limit, unit, source
proc table_rows {configs run conditions} {
    set entries {}
    set named {}
    foreach config $configs {
        set figures [figures_of [values_of $run $config]]
        foreach row [rows_of $config] {
            set points [expr {[dict exists $figures [dict get $row name]] ? [dict get $figures [dict get $row name]] : {}}]
            set about [dict get $row about]
            if {[dict exists $conditions [dict get $row name]]} {
                append about " ([dict get $conditions [dict get $row name]])"
                lappend named [dict get $row name]
            }
            if {[dict get $row stretch]} {
                append about " (stretch, gates nothing)"
            }
            if {[llength $points] == 0} {
                set low none
                set typ none
                set high none
                set source "not run"
            } else {
                set numbers {}
                set netlists {}
                foreach point $points {
                    lappend numbers [lindex $point 1]
                    lappend netlists [lindex $point 2]
                }
                set low [number [tcl::mathfunc::min {*}$numbers]]
                set typ [typical $points]
                if {$typ eq ""} {
                    set typ none
                }
                set high [number [tcl::mathfunc::max {*}$numbers]]
                set source "[lindex [split [dict get $row figure] .] 0], [join [lsort -unique $netlists] {, }]"
            }
            lappend entries [list $about $low $typ $high [limit_text $row] [dict get $row unit] $source]
        }
    }
    foreach row [dict keys $conditions] {
        if {$row ni $named} {
            fail "doc/datasheet.template.rst: a condition for $row, which no configuration holds"
        }
    }
    return $entries
}

proc electrical {configs run conditions} {
    set lines {}
    lappend lines "The table below gives the figures of every row of the sign-off run, with"
    lappend lines "the least and greatest value over its corners, temperatures, branches and"
    lappend lines "seeds and the typical value at tt and 27 °C (both branches where there are"
    lappend lines "two). The last column names the bench and the netlist that made it."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    set headings {Parameter Minimum Typical Maximum Limit Unit Run}
    foreach entry [linsert [table_rows $configs $run $conditions] 0 $headings] {
        lappend lines "   * - [lindex $entry 0]"
        foreach cell [lrange $entry 1 end] {
            lappend lines "     - $cell"
        }
    }
    return $lines
}

proc markdown {configs run conditions} {
    set lines {}
    lappend lines "| Parameter | Minimum | Typical | Maximum | Limit | Unit | Run |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach entry [table_rows $configs $run $conditions] {
        lappend lines "| [join $entry { | }] |"
    }
    return $lines
}

proc pending {} {
    set lines {}
    lappend lines "The rows below stand in ``signoff/pending`` with their reasons and best"
    lappend lines "figures."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Item"
    lappend lines "     - Reason and best figure"
    set count 0
    foreach line [split [slurp signoff/pending] "\n"] {
        if {[regexp {^\s*$} $line] || [regexp {^\s*#} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            fail "signoff/pending: '$line' has no reason"
        }
        lappend lines "   * - ``$key``"
        lappend lines "     - $reason"
        incr count
    }
    if {$count == 0} {
        return [list "Every row of the specification is met."]
    }
    return $lines
}

#------------------------------------------------------------------------------
# Start-up peaks: printed figures of the startup and model benches
#------------------------------------------------------------------------------

proc printed {path names} {
    set figures [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
            && $name in $names && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path: no $name"
        }
    }
    return $figures
}

proc startup_peaks {run} {
    set spec [file join $run build signoff phasetia spec]
    set lines {}
    lappend lines "The table below gives the largest drive amplitude during start-up against"
    lappend lines "the regulated one, in mV, and the time to 90% of the regulated amplitude"
    lappend lines "(t90). The transistors' figures come from the sign-off run's startup bench"
    lappend lines "(extracted rgc and vga, Q 200, 0.1 µA initial motional current, t90 from the"
    lappend lines "start of a 1 µs supply ramp with en tied to vdd through 1 kΩ), the model's"
    lappend lines "from its model bench (Q 200 with the same initial current, t90 from en"
    lappend lines "rising with the supply already up, and full Q from the resonator's thermal"
    lappend lines "current)."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    foreach heading {Corner "Rm (kΩ)" "Transistors, Q 200, peak / regulated"
                     "Transistors, Q 200, t90 (µs)" "Model, Q 200, peak / regulated"
                     "Model, Q 200, t90 (µs)" "Model, full Q, peak / regulated"} {
        lappend lines "   [expr {$heading eq {Corner} ? {*} : { }}] - $heading"
    }
    foreach corner {tt ss_cold ff_hot} {
        foreach rm {8800 35000} {
            set model [printed [file join $spec model ${corner}_rm_$rm command.log] \
                {model_peak_mv model_vpk_mv model_t90_us fullq_peak_mv fullq_vpk_mv}]
            set startup [printed [file join $spec startup ${corner}_rm_$rm post.log] \
                {vpeak_mv vfinal_mv t90_us}]
            lappend lines "   * - $corner"
            lappend lines "     - [format %g [expr {$rm / 1000.0}]]"
            lappend lines "     - [format {%.0f / %.0f} [dict get $startup vpeak_mv] [dict get $startup vfinal_mv]]"
            lappend lines "     - [format %.1f [dict get $startup t90_us]]"
            lappend lines "     - [format {%.0f / %.0f} [dict get $model model_peak_mv] [dict get $model model_vpk_mv]]"
            lappend lines "     - [format %.1f [dict get $model model_t90_us]]"
            lappend lines "     - [format {%.1f / %.1f} [dict get $model fullq_peak_mv] [dict get $model fullq_vpk_mv]]"
        }
    }
    return $lines
}

# The run the figures come from: the commit of the run folder's checkout and
# the day its sign-off values were written
proc run_named {run configs} {
    if {[catch {exec git -C $run rev-parse --short=7 HEAD} commit]} {
        fail "$run is not a git checkout, so the datasheet cannot name the commit of its run"
    }
    if {[catch {exec git -C $run status --porcelain --untracked-files=no} changes]} {
        fail "git status in $run: $changes"
    }
    set newest 0
    foreach config $configs {
        set values [values_of $run $config]
        if {![file exists $values]} {
            fail "$values: no such file"
        }
        set newest [expr {max($newest, [file mtime $values])}]
    }
    set day [clock format $newest -format %Y-%m-%d -gmt 1]
    set what "commit $commit"
    if {$changes ne ""} {
        set count [llength [split [string trim $changes] "\n"]]
        append what " with uncommitted changes to $count [expr {$count == 1 ? {file} : {files}}]"
    }
    set lines {}
    lappend lines "Every figure of sections 5 and 6 comes from one sign-off run, ``signoff run``"
    lappend lines "of each configuration in ``signoff/`` as ``make test`` makes it, on a"
    lappend lines "checkout of $what, finished on $day, unless the words beside it"
    lappend lines "name another run."
    return $lines
}

# Clock edge deviation and amplitude modulation per mV of ripple, from the
# "ripple_tone F PS_PER_MV PCT_PER_MV" lines of the supply bench
proc supply_ripple {run} {
    set spec [file join $run build signoff phasetia spec]
    set lines {}
    lappend lines "The table below gives the peak deviation of the clk edges and the amplitude"
    lappend lines "modulation of the drive for each mV of sinusoidal ripple on vdd, from the"
    lappend lines "sign-off run's supply bench (transistors, extracted rgc and vga, Q 200,"
    lappend lines "8.8 kΩ, 10 mV at each frequency)."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    foreach heading {Corner "Ripple (Hz)" "Edge deviation (ps/mV)" "Amplitude modulation (%/mV)"} {
        lappend lines "   [expr {$heading eq {Corner} ? {*} : { }}] - $heading"
    }
    foreach corner {tt ss_cold ff_hot} {
        set path [file join $spec supply $corner post.log]
        set found 0
        foreach line [split [slurp $path] "\n"] {
            if {[regexp {^ripple_tone (\S+) (\S+) (\S+)$} $line -> frequency phase depth]} {
                lappend lines "   * - $corner"
                lappend lines "     - [format %g $frequency]"
                lappend lines "     - [format %.2f $phase]"
                lappend lines "     - [format %.3f $depth]"
                incr found
            }
        }
        if {$found != 2} {
            fail "$path: $found ripple_tone lines, not 2"
        }
    }
    return $lines
}

#------------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------------

set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not $configs *.limits.toml]
if {[llength $configs] == 0} {
    fail "no configuration under signoff/"
}

set template [slurp doc/datasheet.template.rst]
set conditions [conditions $template]

if {$readme} {
    puts [join [markdown $configs $run $conditions] "\n"]
    exit 0
}

set output {}
lappend output ".. The tables of sections 5, 6 and 7 are written by scripts/datasheet.tcl"
lappend output "   (make datasheet) from each configuration's spec/values.csv, the logs of"
lappend output "   the startup, supply and model benches and signoff/pending. Edit"
lappend output "   doc/datasheet.template.rst, not this file."
lappend output ""
foreach line [split $template "\n"] {
    if {[string match ".. condition::*" [string trim $line]]} {
        continue
    }
    switch -- [string trim $line] {
        ".. generated:: run"        { lappend output {*}[run_named $run $configs] }
        ".. generated:: electrical" { lappend output {*}[electrical $configs $run $conditions] }
        ".. generated:: pending"    { lappend output {*}[pending] }
        ".. generated:: startup"    { lappend output {*}[startup_peaks $run] }
        ".. generated:: supply"     { lappend output {*}[supply_ripple $run] }
        default                     { lappend output $line }
    }
}

files::write_text doc/datasheet.rst [join $output "\n"]
puts "datasheet: wrote doc/datasheet.rst from [join $configs {, }]"
