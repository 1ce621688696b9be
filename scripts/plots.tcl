#!/usr/bin/env tclsh
#==============================================================================
# plots.tcl   Datasheet curves from a sign-off run and the model
#==============================================================================
# Usage: tclsh scripts/plots.tcl ?RUN_FOLDER?
# Writes doc/zt_vctrl.png, doc/startup.png and doc/amplitude_rm.png with
# gnuplot, from the ac and startup runs and the model bench's tt parameter
# file under RUN_FOLDER/build/signoff/phasetia/spec.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelbench.tcl]
cd $root
set run [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : $root}]
set spec [file join $run build signoff phasetia spec]
set work [file join $root build plots]
file mkdir $work

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc slurp {path} {
    return [files::read_or_exit $path plots]
}

proc spill {path text} {
    files::write_text $path $text
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot not found"
    }
    exec gnuplot << $script
}

set style {
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set grid
set key bottom right
}

#------------------------------------------------------------------------------
# Transimpedance against vctrl, ac bench at 27 degC
#------------------------------------------------------------------------------

set plots {}
foreach corner {tt ss_cold ff_hot} {
    set data ""
    foreach line [split [slurp [file join $spec ac ${corner}_temp_27 run.log]] "\n"] {
        if {[regexp {^sweep\s+(\S+)\s+(\S+)\s+(\S+)} $line -> control zt phase]} {
            append data "$control $zt\n"
        }
    }
    if {$data eq ""} {
        fail "ac at $corner: no sweep lines"
    }
    spill [file join $work zt_$corner.dat] $data
    lappend plots "'[file join $work zt_$corner.dat]' with lines lw 2 title '$corner'"
}
gnuplot "$style
set output '[file join $root doc zt_vctrl.png]'
set title 'Transimpedance at 17.93 MHz against vctrl (ac bench, 27 °C)'
set xlabel 'vctrl (V)'
set ylabel 'Zt (dBOhm)'
plot [join $plots ", "]
"

#------------------------------------------------------------------------------
# Model runs at tt, 8.8 kOhm, with the model bench's parameters
#------------------------------------------------------------------------------

set params [file join $spec model tt_rm_8800 model_params.txt]
if {![file exists $params]} {
    set params [file join $spec model tt_rm_8800.0 model_params.txt]
}
slurp $params

proc model {name settings} {
    global work
    if {[catch {modelbench::run_model $work $name $settings} figures]} {
        fail $figures
    }
    return [dict get $figures model_vpk]
}

# start-up: transistors against the model, en with the 1 us supply ramp
set data ""
set previous -1
foreach line [lrange [split [slurp [file join $spec startup tt startup.dat]] "\n"] 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 2} {
        continue
    }
    lassign $fields time vd
    # one point in 10 ns is enough for the envelope
    set slot [expr {int($time / 10e-9)}]
    if {$slot != $previous} {
        append data "$time $vd\n"
        set previous $slot
    }
}
spill [file join $work startup_tran.dat] $data
model startup [list rm 8800.0 q 200.0 i0 0.1e-6 ten_ns 1000.0 tstop_ns 25000.0 \
    sample_ns 10.0 params \"$params\" trace \"[file join $work startup_model.dat]\"]
gnuplot "$style
set output '[file join $root doc startup.png]'
set title 'Start-up from a 1 us supply ramp, tt, 8.8 kOhm, Q 200 (startup bench and model)'
set xlabel 'time (us)'
set ylabel 'drive (V)'
plot '[file join $work startup_tran.dat]' using (\$1*1e6):2 with lines lc rgb '#a0a0a0' title 'transistors, drive_p - drive_n', \
     '[file join $work startup_model.dat]' using (\$1*1e6):2 with lines lw 2 lc rgb '#c00000' title 'model, peak', \
     '[file join $work startup_model.dat]' using (\$1*1e6):(-\$2) with lines lw 2 lc rgb '#c00000' notitle
"

# regulated amplitude against rm: model sweep and the osc points at tt
set data ""
foreach rm {8800 12000 16000 20000 25000 30000 35000} {
    set vpk [model amplitude_$rm [list rm $rm.0 q 200.0 i0 0.1e-6 tstop_ns 40000.0 \
        sample_ns 10.0 clock_on 0 params \"$params\"]]
    append data "[expr {$rm / 1000.0}] [expr {1000 * $vpk}]\n"
}
spill [file join $work amplitude_model.dat] $data
set data ""
foreach line [split [slurp [file join $spec values.csv]] "\n"] {
    if {[regexp {^amplitude,tt rm=(\d+)(?:\.0)?,([-0-9.e+]+),} $line -> rm value]} {
        append data "[expr {$rm / 1000.0}] $value\n"
    }
}
if {$data eq ""} {
    fail "values.csv: no amplitude row at tt"
}
spill [file join $work amplitude_tran.dat] $data
gnuplot "$style
set output '[file join $root doc amplitude_rm.png]'
set title 'Regulated amplitude against Rm, tt, Q 200 (model and osc bench)'
set xlabel 'Rm (kOhm)'
set ylabel 'amplitude (mV peak differential)'
set yrange \[200:400\]
plot 240 with lines dt 2 lc rgb '#808080' title 'limits', 360 with lines dt 2 lc rgb '#808080' notitle, \
     '[file join $work amplitude_model.dat]' with linespoints lw 2 title 'model', \
     '[file join $work amplitude_tran.dat]' with points pt 7 ps 1.5 title 'transistors'
"
puts "plots: wrote doc/zt_vctrl.png, doc/startup.png, doc/amplitude_rm.png"
