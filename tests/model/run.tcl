#!/usr/bin/env tclsh
# sylgap model testbench in Icarus

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set bench [file join $here sylgap_tb.sv]
set model [file join $root model sylgap.sv]
set out [file join $root build model]

# read the options
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: run.tcl ?-model file? ?-out folder?"
    exit 1
}
foreach {option value} $argv {
    switch -- $option {
        -model { set model [file normalize $value] }
        -out { set out [file normalize $value] }
        default {
            puts stderr "usage: run.tcl ?-model file? ?-out folder?"
            exit 1
        }
    }
}

# find the simulator and the sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "model-test: $tool is missing"
        exit 1
    }
}
foreach file [list $model $bench] {
    if {![file isfile $file]} {
        puts "model-test: $file is missing"
        exit 1
    }
}

# compile the model with its testbench
file mkdir $out
set image [file join $out sylgap_tb.vvp]
file delete $image
puts "model-test: compiling $model"
if {[catch {exec iverilog -g2012 -Wall -o $image $model $bench 2>@1} output]} {
    puts $output
    puts "model-test: compilation failed"
    exit 1
}
if {$output ne ""} {
    puts $output
}

# run it, echoing and logging every line
puts "model-test: running [file tail $image]"
set logName [file join $out sylgap_tb.log]
set log [open $logName w]
puts $log "# written by tests/model/run.tcl from $model"
set pipe [open |[list vvp -N $image 2>@1] r]
set passLine 0
set failLines 0
while {[gets $pipe line] >= 0} {
    puts $line
    puts $log $line
    if {[regexp {^sylgap_tb: PASS, all \d+ checks$} $line]} {
        set passLine 1
    }
    if {[string match "sylgap_tb: FAIL*" $line]} {
        incr failLines
    }
}
close $log
set failed [catch {close $pipe} message]

# judge by the exit status, the failure lines and the pass line
if {$failed} {
    puts "model-test: vvp failed: [lindex [split $message \n] end]"
    exit 1
}
if {$failLines > 0} {
    puts "model-test: $failLines failure lines"
    exit 1
}
if {!$passLine} {
    puts "model-test: the testbench did not print its pass line"
    exit 1
}
puts "model-test: pass, log in $logName"
