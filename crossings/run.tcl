# sylgap crossing runs
#   tclsh crossings/run.tcl ?JOBS?

set config crossings/sylgap.toml
set out build/crossings
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 4}]

set corners {
    ss_m40C_2v3_typ
    ff_125C_2v3
    tt_27C_3v3_hbt_wcs_res_bcs
    tt_27C_3v3_hbt_bcs_res_wcs
    ss_m40C_2v3_res_bcs_cap_bcs
    ff_125C_3v6_res_wcs_cap_wcs
}

# Shortest bench of each block: trim for the core, trim string and V-curve cell (it
# sweeps the temperature itself), stab for the three amplifiers, startup for the start-up
# cell and psrr for the gate lines and the buffer
set queue {}
foreach corner $corners {
    lappend queue [list $corner trim {}]
    foreach temperature {-40 125} {
        lappend queue [list $corner stab $temperature]
        lappend queue [list $corner psrr $temperature]
        lappend queue [list $corner startup $temperature]
    }
}

# Start one run in the background
proc start {job} {
    global config out running
    lassign $job corner bench temperature
    set name [join [list $corner $bench {*}$temperature] _]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out/$name]
    if {$temperature ne ""} {
        lappend command --at temp=$temperature
    }
    if {$bench eq "startup"} {
        lappend command --at tramp=1e-5
    }
    puts "crossings: start $name"
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create name $name text "" start [clock seconds]]
    fileevent $channel readable [list collect $channel]
}

# Gather a run's output and record it when it ends
proc collect {channel} {
    global running results
    dict with running $channel {
        append text [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status failed
    }
    set run [dict get $running $channel]
    dict unset running $channel
    set lines {}
    foreach line [split [dict get $run text] \n] {
        if {[regexp {^(row |\S+ \S+.*: \S+=)|error|Error|ERROR} $line]} {
            lappend lines "    $line"
        }
    }
    set seconds [expr {[clock seconds] - [dict get $run start]}]
    lappend results "[dict get $run name] ($status, $seconds s)\n[join $lines \n]"
    puts "crossings: [dict get $run name] $status after $seconds s"
    set ::wake 1
}

# Run the queue with a fixed number of runs at once
file mkdir $out
set running [dict create]
set results {}
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait ::wake
}

# Write every run's figures and verdicts, failures too
set handle [open $out/results.txt w]
puts $handle "# sylgap crossing runs, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
puts $handle [join [lsort $results] \n]
close $handle
puts "crossings: results in $out/results.txt"
