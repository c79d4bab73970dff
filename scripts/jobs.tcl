# Background runs, a few at a time

namespace eval ::jobs {}

# Run every job of a queue, at most `limit` at once
#   A job is a list {name command}. When a job ends, done is called with its name, ok or
#   failed, its whole output and its time in seconds. The command's standard error is
#   merged into its output.
proc ::jobs::run_all {queue limit done} {
    variable running [dict create]
    variable finished 0
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $limit} {
            set queue [lassign $queue job]
            ::jobs::start {*}$job $done
        }
        vwait ::jobs::finished
    }
}

# Start one job in the background
proc ::jobs::start {name command done} {
    variable running
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create name $name text "" start [clock seconds] done $done]
    fileevent $channel readable [list ::jobs::collect $channel]
}

# Gather a job's output, and hand it over when the job ends
proc ::jobs::collect {channel} {
    variable running
    variable finished
    dict with running $channel {
        append text [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel}]} {
        set status failed
    }
    set job [dict get $running $channel]
    dict unset running $channel
    set seconds [expr {[clock seconds] - [dict get $job start]}]
    {*}[dict get $job done] [dict get $job name] $status [dict get $job text] $seconds
    incr finished
}
