#==============================================================================
# files.tcl   Whole-file reading and writing for the scripts
#==============================================================================

namespace eval files {}

proc files::read_text {path} {
    if {![file exists $path]} {
        error "$path: not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc files::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# for the scripts' top level: a clear message and exit status 1
proc files::read_or_exit {path who} {
    if {[catch {read_text $path} text]} {
        puts stderr "$who: $text"
        exit 1
    }
    return $text
}
