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

# find the simulator, the patch tool and the sources
foreach tool {iverilog vvp patch} {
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

# Compile and run the testbench on one model, logging every line and, with echo, printing
# it too
#   Returns a dict: status (compile, crash, fail or pass), the names of the failed checks
#   and the failure lines.
proc run_bench {model bench out {echo 1}} {
    file mkdir $out
    set image [file join $out sylgap_tb.vvp]
    file delete $image
    puts "model-test: compiling $model"
    if {[catch {exec iverilog -g2012 -Wall -o $image $model $bench 2>@1} output]} {
        puts $output
        puts "model-test: compilation failed"
        return [dict create status compile failed {} lines {}]
    }
    if {$output ne "" && $echo} {
        puts $output
    }

    puts "model-test: running [file tail $image]"
    set logName [file join $out sylgap_tb.log]
    set log [open $logName w]
    puts $log "# written by tests/model/run.tcl from $model"
    set pipe [open |[list vvp -N $image 2>@1] r]
    set passLine 0
    set failed {}
    set lines {}
    while {[gets $pipe line] >= 0} {
        if {$echo} {
            puts $line
        }
        puts $log $line
        if {[regexp {^sylgap_tb: PASS, all \d+ model checks and \d+ helper checks$} $line]} {
            set passLine 1
        }
        if {[regexp {^sylgap_tb: FAIL  ([^:]+):} $line -> name]} {
            lappend failed $name
            lappend lines $line
        }
    }
    close $log
    set crashed [catch {close $pipe} message]

    # judge by the exit status, the failure lines and the pass line
    if {[llength $failed] > 0} {
        if {$echo} {
            puts "model-test: [llength $failed] failure lines, log in $logName"
        }
        return [dict create status fail failed $failed lines $lines]
    }
    if {$crashed} {
        puts "model-test: vvp failed: [lindex [split $message \n] end]"
        return [dict create status crash failed {} lines {}]
    }
    if {!$passLine} {
        puts "model-test: the testbench did not print its pass line"
        return [dict create status crash failed {} lines {}]
    }
    puts "model-test: pass, log in $logName"
    return [dict create status pass failed {} lines {}]
}

# run the model itself, which must pass
set result [run_bench $model $bench $out]
if {[dict get $result status] ne "pass"} {
    exit 1
}

# Run each wrong copy of the model, which must compile, run and fail a check of the model
# itself, never one of the testbench's helpers. A copy's output goes to its log, and its
# failure lines follow the verdict, so that its warnings never read as this test's own.
set wrong 0
set patches [lsort [glob -nocomplain -directory [file join $root tests cases model bugs] *.patch]]
if {[llength $patches] < 6} {
    puts "model-test: [llength $patches] wrong copies in tests/cases/model/bugs, expected 6"
    exit 1
}
foreach patchFile $patches {
    set name [file rootname [file tail $patchFile]]
    set copyDir [file join $out bugs $name]
    file delete -force $copyDir
    file mkdir $copyDir
    set copy [file join $copyDir sylgap.sv]
    file copy $model $copy
    puts "model-test: wrong copy $name, from [file tail $patchFile]"
    if {[catch {exec patch --no-backup-if-mismatch -s $copy < $patchFile 2>@1} message]} {
        puts "model-test: $name: the patch does not apply: $message"
        incr wrong
        continue
    }
    set result [run_bench $copy $bench $copyDir 0]
    set modelFailures [lmap check [dict get $result failed] {
        if {[string match "helper *" $check]} continue
        set check
    }]
    if {[dict get $result status] eq "fail" && [llength $modelFailures] > 0} {
        puts "model-test: wrong copy $name fails as it must, log in [file join $copyDir sylgap_tb.log]"
    } else {
        puts "model-test: wrong copy $name was not caught ([dict get $result status])"
        incr wrong
    }
    foreach line [dict get $result lines] {
        puts "    $line"
    }
}
if {$wrong > 0} {
    puts "model-test: $wrong wrong copies not caught"
    exit 1
}
puts "model-test: the model passes and every wrong copy fails"
