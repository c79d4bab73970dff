# sylgap crossing runs
#   tclsh crossings/run.tcl ?JOBS?

source [file join [file dirname [info script]] .. scripts jobs.tcl]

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

# Return the job of one run
proc crossing_job {job} {
    global config out
    lassign $job corner bench temperature
    set name [join [list $corner $bench {*}$temperature] _]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out/$name]
    if {$temperature ne ""} {
        lappend command --at temp=$temperature
    }
    if {$bench eq "startup"} {
        lappend command --at tramp=1e-5
    }
    return [list $name $command]
}

# Record a run's figures and verdicts when it ends
proc finished {name status text seconds} {
    global results
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(row |\S+ \S+.*: \S+=)|error|Error|ERROR} $line]} {
            lappend lines "    $line"
        }
    }
    lappend results "$name ($status, $seconds s)\n[join $lines \n]"
    puts "crossings: $name $status after $seconds s"
}

# Run the queue with a fixed number of runs at once
file mkdir $out
set results {}
set jobList {}
foreach job $queue {
    lappend jobList [crossing_job $job]
}
::jobs::run_all $jobList $jobs finished

# Write every run's figures and verdicts, failures too
set handle [open $out/results.txt w]
puts $handle "# sylgap crossing runs, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
puts $handle [join [lsort $results] \n]
close $handle
puts "crossings: results in $out/results.txt"
