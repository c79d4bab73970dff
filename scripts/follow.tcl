# Run a command and print the progress lines of the bench logs it writes
#   usage: tclsh scripts/follow.tcl RUNFOLDER COMMAND ...
#   signoff sim keeps each bench's output in its run folder until the run ends, so the
#   lines that the benches print as they go are read from their command.log files.

if {[llength $argv] < 2} {
    puts stderr "usage: follow.tcl RUNFOLDER COMMAND ..."
    exit 2
}
set argv [lassign $argv folder]

# print the new progress lines of every command.log under the run folder
proc poll {folder} {
    global seen
    foreach log [glob -nocomplain -directory $folder -- spec/*/*/command.log] {
        if {[catch {open $log r} handle]} {
            continue
        }
        set lines [split [read $handle] \n]
        close $handle
        if {![info exists seen($log)]} {
            set seen($log) 0
        }
        foreach line [lrange $lines $seen($log) end-1] {
            if {[regexp {^(run|trimflow|[a-z]+): } $line]} {
                puts "  $line"
            }
        }
        set seen($log) [expr {[llength $lines] - 1}]
    }
    after 2000 [list poll $folder]
}

# echo the command's own output and keep its exit status
proc finish {channel} {
    global status
    if {[gets $channel line] >= 0} {
        puts $line
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel}] ? 1 : 0}]
}

set channel [open "|$argv 2>@1" r]
fconfigure $channel -blocking 0
fileevent $channel readable [list finish $channel]
after 2000 [list poll $folder]
vwait status
poll $folder
exit $status
