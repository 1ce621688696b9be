#==============================================================================
# sweeps.tcl   Corner configurations and parallel runs outside CI
#==============================================================================

namespace eval sweeps {}

# JOBS from the environment, 4 if unset
proc sweeps::jobs {who} {
    set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "$who: JOBS must be a positive integer"
    }
    return $jobs
}

# signoff/phasetia.toml without its locked limits, so that its benches run
# at corners that the sign-off does not hold
proc sweeps::base {who} {
    set channel [open signoff/phasetia.toml r]
    set base [read $channel]
    close $channel
    if {![regsub {(?n)^include\s*=.*$} $base "" base]} {
        error "$who: signoff/phasetia.toml has no include line"
    }
    return $base
}

# A configuration of kind models with the given [[corner]] text
proc sweeps::write_config {path corners who} {
    set channel [open $path w]
    puts $channel "kind = \"models\""
    puts $channel "kit  = \"sky130\""
    puts $channel "\[models\]"
    puts $channel "no_liberty = \"$who runs of analog benches\""
    puts -nonewline $channel $corners
    puts $channel [base $who]
    close $channel
}

# Runs each {key command} of jobs, a few at a time. Returns a dict of the
# keys whose command failed, each with the last line it printed.
proc sweeps::run {jobs count who} {
    variable running [dict create]
    variable failed [dict create]
    variable finished 0
    set queue $jobs
    while {$finished < [llength $jobs]} {
        while {[dict size $running] < $count && [llength $queue] > 0} {
            lassign [lindex $queue 0] key command
            set queue [lrange $queue 1 end]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sweeps::finished $channel $key]
            dict set running $channel 1
            puts "$who: $key"
        }
        vwait sweeps::finished
    }
    return $failed
}

# a signoff sim whose rows miss exits non-zero, so the status alone says little
proc sweeps::finished {channel key} {
    variable running
    variable failed
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set failed $key [lindex [split [string trim $message] "\n"] end]
    }
    dict unset running $channel
    incr finished
}
