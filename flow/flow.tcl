#!/usr/bin/env tclsh
#==============================================================================
# flow.tcl   OpenROAD flow of phasetia_ctrl and its routed figures
#==============================================================================

namespace eval flow {}

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts files.tcl]

#------------------------------------------------------------------------------
# Flow
#------------------------------------------------------------------------------

# The flow rebuilds only what is older than its sources, so start afresh
proc flow::run {root work} {
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec make -C $::env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=1 finish >& $log}]} {
        puts [exec tail -n 30 $log]
        error "flow.tcl: the flow stopped, see $log"
    }
}

#------------------------------------------------------------------------------
# Figures of the routed result
#------------------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "flow.tcl: no file $path"
    }
    return [files::read_text $path]
}

# One number from a flat metrics file of the flow
proc flow::metric {path key} {
    set pattern "\"[string map {: \\:} $key]\"\\s*:\\s*(\[^,\}\\s\]+)"
    if {![regexp $pattern [read_text $path] -> value]} {
        error "flow.tcl: $path holds no $key"
    }
    if {![string is double -strict $value]} {
        error "flow.tcl: $path gives $key as '$value'"
    }
    return $value
}

# Lines "slack CORNER SETUP HOLD" printed by OpenSTA, as a dict of pairs
proc flow::parse_slacks {output corners} {
    set slacks [dict create]
    foreach corner $corners {
        if {![regexp -line "^slack $corner (\\S+) (\\S+)$" $output -> setup hold]
                || ![string is double -strict $setup] || ![string is double -strict $hold]} {
            error "flow.tcl: no slack of corner $corner"
        }
        dict set slacks $corner [list $setup $hold]
    }
    return $slacks
}

proc flow::worst {slacks} {
    set values [concat {*}[dict values $slacks]]
    if {[llength $values] == 0} {
        error "flow.tcl: no slack to judge"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Worst setup and hold slack of each corner, with the routed parasitics
proc flow::corner_slacks {root results corners} {
    set script {}
    lappend script "define_corners [dict keys $corners]"
    dict for {corner lib} $corners {
        lappend script "read_liberty -corner $corner $lib"
    }
    lappend script \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $root flow constraint.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]"
    foreach corner [dict keys $corners] {
        lappend script "puts \"slack $corner \[sta::worst_slack -max -corner $corner\] \[sta::worst_slack -min -corner $corner\]\""
    }
    set output [exec openroad -no_splash -exit << [join $script "\n"] 2>@1]
    if {[catch {parse_slacks $output [dict keys $corners]} message]} {
        puts $output
        error $message
    }
    return [parse_slacks $output [dict keys $corners]]
}

#------------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------------

proc flow::main {} {
    set root    [file dirname [file dirname [file normalize [info script]]]]
    set work    [file join $root build flow]
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set corners [dict create \
        slow [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib] \
        fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]]

    run $root $work
    set results [file join $work results sky130hd phasetia_ctrl base]
    set logs    [file join $work logs sky130hd phasetia_ctrl base]

    set slacks [corner_slacks $root $results $corners]
    dict for {corner pair} $slacks {
        lassign $pair setup hold
        puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    }

    # routing DRC, antennas and the design rules of the Liberty files
    set route [file join $logs 5_2_route.json]
    set final [file join $logs 6_report.json]
    set counts [dict create \
        drc             [metric $route detailedroute__route__drc_errors] \
        antenna_nets    [metric $route detailedroute__antenna__violating__nets] \
        antenna_pins    [metric $route detailedroute__antenna__violating__pins] \
        max_slew        [metric $final finish__timing__drv__max_slew] \
        max_capacitance [metric $final finish__timing__drv__max_cap] \
        max_fanout      [metric $final finish__timing__drv__max_fanout]]
    set violations 0
    dict for {kind count} $counts {
        puts "flow: $count $kind violations"
        set violations [expr {$violations + $count}]
    }

    puts [format "slack_ns = %.4f" [worst $slacks]]
    puts [format "violations = %d" $violations]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main
}
