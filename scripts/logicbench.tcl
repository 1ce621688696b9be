#!/usr/bin/env tclsh
#==============================================================================
# logicbench.tcl   Runs the logic bench in Icarus
#==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_folder {root} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    set folder [file join $root build logicbench]
    file mkdir $folder
    return $folder
}

proc source_files {root model} {
    set files {}
    foreach path [list benches/logicbench.sv $model rtl/phasetia_ctrl.sv] {
        set path [file join $root $path]
        if {![file exists $path]} {
            error "logicbench.tcl: no file $path"
        }
        lappend files $path
    }
    return $files
}

# A model other than model/phasetia.sv may be named on the command line
set model [expr {$argc > 0 ? [lindex $argv 0] : "model/phasetia.sv"}]

if {[catch {
    set folder [run_folder $root]
    set image  [file join $folder logicbench.vvp]
    file delete $image
    exec iverilog -g2012 -s logicbench -I [file join $root model] -o $image {*}[source_files $root $model] 2>@1
} message]} {
    puts $message
    puts "logicbench.tcl: the bench did not compile"
    exit 1
}

if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts "logicbench.tcl: vvp stopped with an error"
    exit 1
}
puts $output

# The bench prints its count last; without it the run did not finish
if {![regexp -line {^failures = \d+$} $output]} {
    puts "logicbench.tcl: the bench printed no failures line"
    exit 1
}
