#!/usr/bin/env tclsh
#==============================================================================
# modelbench.tcl   Block runs, model runs and closed loop at one corner
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root scripts files.tcl]
source [file join $root scripts modeldefaults.tcl]

namespace eval modelbench {
    variable root
    variable q_full 889539.0
    variable f0 17.93e6
    # 2Q/w0 at full Q is 15.8 ms, and the full-Q run goes on six times that
    # past t90, so the motional current and the frequency have settled
    variable after_ns 95e6
    variable step_limit 0.05e-9
}
set modelbench::root $root

proc modelbench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc modelbench::number {text what} {
    if {![string is double -strict $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

#------------------------------------------------------------------------------
# Decks: the corner's header and cells, the top level, then a bench body
#------------------------------------------------------------------------------

proc modelbench::write_deck {folder name body params} {
    variable root
    set channel [open [file join $root benches model $body] r]
    set lines [split [read $channel] "\n"]
    close $channel

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* phasetia model bench: $name"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root spice phasetia.spice]"
    foreach {key value} $params {
        puts $channel ".param $key = $value"
    }
    puts $channel [join [lrange $lines 1 end] "\n"]
    puts $channel ".end"
    close $channel
    return $deck
}

# ngspice in the background through a pipe, which close waits for
proc modelbench::start_ngspice {folder name} {
    return [open [list | sh -c "cd '$folder' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"] r]
}

proc modelbench::finish {pipe name} {
    if {[catch {close $pipe} message]} {
        error "ngspice on $name failed: $message"
    }
}

proc modelbench::read_log {log} {
    set text [files::read_text $log]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*error:} $line] || [regexp {^Error} $line]} {
            error "$log: $line"
        }
    }
    return $text
}

# Lines "key v1 v2 ..." of a log, each as a list of count numbers
proc modelbench::lines {log key count} {
    set found [figures::logged_lines $log $key]
    if {[llength $found] == 0} {
        error "$log: no '$key' line"
    }
    foreach values $found {
        if {[llength $values] != $count} {
            error "$log: a '$key' line holds [llength $values] values, not $count"
        }
    }
    return $found
}

# "param NAME VALUE" lines as a dict
proc modelbench::params {text log} {
    set found [dict create]
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "param"} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$log: '$line' is not 'param NAME VALUE'"
        }
        dict set found [lindex $fields 1] [number [lindex $fields 2] "$log: [lindex $fields 1]"]
    }
    return $found
}

#------------------------------------------------------------------------------
# Model runs in Icarus
#------------------------------------------------------------------------------

proc modelbench::run_model {folder name settings} {
    variable root
    set binary [file join $folder $name.vvp]
    set command [list iverilog -g2012 -I [file join $root model] -o $binary]
    foreach {key value} $settings {
        lappend command -P model_run.$key=$value
    }
    lappend command [file join $root model phasetia.sv] \
        [file join $root rtl phasetia_ctrl.sv] [file join $root benches model run.sv]
    exec {*}$command 2>@1
    set output [exec vvp -n $binary 2>@1]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel

    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp -nocase {error|fatal} $line]} {
            error "$name: $line"
        }
        if {[regexp {^(model_\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key [number $value "$name: $key"]
        }
    }
    foreach key {model_vpk model_peak model_t90_s model_settle_s model_ppm model_fsettle_s
                 model_stop_s model_ready_s model_pn1k_dbc model_pull_ppm model_p_mw model_unknown} {
        if {![dict exists $figures $key]} {
            error "$name: the model printed no $key"
        }
    }
    return $figures
}

proc modelbench::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc modelbench::main {} {
    set folder [setting SIGNOFF_DIR]
    set rm [number [setting SIGNOFF_RM] SIGNOFF_RM]

    # resonator model for the closed loop
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi [file join $modelbench::root build lame_resonator.osdi]"
    close $channel

    write_deck $folder chain  chain.sp  [list rm_load $rm]
    write_deck $folder closed closed.sp [list rm $rm]

    # closed loop beside the two block runs, one thread each; the agc is fed
    # at the drive's common mode from the chain
    set closed_pipe [start_ngspice $folder closed]
    finish [start_ngspice $folder chain] chain
    set chain [read_log [file join $folder chain.log]]
    set drive_cm [lindex [lines [file join $folder chain.log] drive_cm 1] 0 0]
    write_deck $folder agc agc.sp [list vcm_in $drive_cm]
    finish [start_ngspice $folder agc] agc
    finish $closed_pipe closed
    set closed_log [file join $folder closed.log]

    # block parameters
    set agc   [read_log [file join $folder agc.log]]
    set closed [read_log $closed_log]
    set values [dict merge [params $chain chain.log] [params $agc agc.log]]
    foreach key {vdd idd rin rout in_op a_max a_clk t_bias v_park kint tau_det krep} {
        if {![dict exists $values $key]} {
            error "block runs gave no $key"
        }
    }
    set drives [lines [file join $folder chain.log] drive 3]
    set loops [lines [file join $folder chain.log] loop 3]
    set holds [lines [file join $folder agc.log] hold 2]
    lassign [lindex [lines [file join $folder agc.log] ok_amplitudes 2] 0] a_rise a_fall
    set tran_vpk [lindex [lines $closed_log closed_vpk 1] 0 0]
    set tran_early [lindex [lines $closed_log closed_vpk_early 1] 0 0]

    # regulated amplitude of the table, where hold less replica crosses zero
    set a_reg 0
    foreach previous [lrange $holds 0 end-1] next [lrange $holds 1 end] {
        lassign $previous a0 d0
        lassign $next a1 d1
        if {$d0 <= 0 && $d1 > 0} {
            set a_reg [expr {$a0 + ($a1 - $a0) * (0 - $d0) / ($d1 - $d0)}]
            break
        }
    }
    if {$a_reg <= 0} {
        error "agc.log: the detector table never crosses the replica"
    }
    dict set values ok_rise [expr {$a_rise / $a_reg}]
    dict set values ok_fall [expr {$a_fall / $a_reg}]
    dict set values idd [expr {abs([dict get $values idd])}]

    set path [file join $folder model_params.txt]
    set channel [open $path w]
    dict for {key value} $values {
        puts $channel [format "%-8s %.8g" $key $value]
    }
    foreach drive $drives {
        puts $channel [format "drive %.6g %.6g %.6g" {*}$drive]
    }
    foreach loop $loops {
        puts $channel [format "loop %.6g %.6g %.6g" {*}$loop]
    }
    foreach hold $holds {
        puts $channel [format "hold %.6g %.6g" {*}$hold]
    }
    close $channel
    lassign [defaults::difference \
        [defaults::read_svh [file join $modelbench::root model phasetia_defaults.svh]] \
        [defaults::read_params $path]] defaults_pct defaults_worst

    # model at Q 200 against the transistors, then at full Q
    set short [run_model $folder model_q200 [list rm $rm q 200.0 i0 0.1e-6 \
        tstop_ns 32000.0 sample_ns 10.0 params \"$path\"]]
    # growth from the thermal current takes 20 to 200 ms, so the run stops
    # 20 ms after the envelope reaches 90% of its regulated value
    set full [run_model $folder model_qfull [list rm $rm q $modelbench::q_full \
        i0 3e-12 tstop_ns 600e6 after_ns $modelbench::after_ns sample_ns 5000.0 \
        coarse_ns 5000.0 clock_on 0 params \"$path\"]]

    # a frequency still moving at the end of the run has no settling time
    if {[dict get $full model_fsettle_s] > [dict get $full model_stop_s] - 1e-3} {
        error "model_qfull: the frequency is still moving 1 ms before the end of the run"
    }

    # transistor frequency over the fine-step window of the closed loop
    lassign [lindex [lines $closed_log window 2] 0] fine_start fine_stop
    set closed_wave [waveform::read [file join $folder closed.dat] {time vd}]
    set times [dict get $closed_wave time]
    lassign [measure::window $times [dict get $closed_wave vd] $fine_start $fine_stop] window_times
    set largest 0.0
    foreach earlier [lrange $window_times 0 end-1] later [lrange $window_times 1 end] {
        set largest [expr {max($largest, $later - $earlier)}]
    }
    if {$largest > $modelbench::step_limit} {
        error "closed.log: a time step of $largest s in the frequency window, over $modelbench::step_limit s"
    }
    set tran_f [measure::frequency $times [dict get $closed_wave vd] $fine_start $fine_stop]
    set tran_ppm [expr {1e6 * ($tran_f / $modelbench::f0 - 1.0)}]

    # figures
    print tran_vpk_mv [expr {1000 * $tran_vpk}]
    print tran_drift_pct [expr {100 * ($tran_vpk - $tran_early) / $tran_vpk}]
    print tran_ppm $tran_ppm
    print tran_step_ns [expr {1e9 * $largest}]
    print model_q200_ppm [dict get $short model_ppm]
    print freq_gap_ppm [expr {abs([dict get $short model_ppm] - $tran_ppm)}]
    print model_vpk_mv [expr {1000 * [dict get $short model_vpk]}]
    print amp_err_pct [expr {100 * abs([dict get $short model_vpk] - $tran_vpk) / $tran_vpk}]
    print model_t90_us [expr {1e6 * [dict get $short model_t90_s]}]
    print model_ready_us [expr {1e6 * [dict get $short model_ready_s]}]
    print model_unknown [dict get $short model_unknown]
    print model_peak_mv [expr {1000 * [dict get $short model_peak]}]
    print fullq_vpk_mv [expr {1000 * [dict get $full model_vpk]}]
    print fullq_peak_mv [expr {1000 * [dict get $full model_peak]}]
    print fullq_t90_ms [expr {1e3 * [dict get $full model_t90_s]}]
    print fullq_settle_ms [expr {1e3 * [dict get $full model_settle_s]}]
    print fullq_ppm [dict get $full model_ppm]
    print fullq_fsettle_ms [expr {1e3 * [dict get $full model_fsettle_s]}]
    print pull_ppm [expr {abs([dict get $full model_pull_ppm])}]
    print pn1k_dbc [dict get $full model_pn1k_dbc]
    print model_p_mw [dict get $short model_p_mw]
    puts "note: largest difference of the built-in defaults in $defaults_worst"
    print defaults_pct $defaults_pct
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch modelbench::main message]} {
        puts stderr "modelbench: $message"
        exit 1
    }
}
