#!/usr/bin/env tclsh
# tcltest suites of the bench scripts

set here [file dirname [file normalize [info script]]]

# read the listed misses, cases that fail today and stay in
set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set handle [open $listed r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

# Parts of a suite that run side by side: its file and tcltest's own options
#   fit.test checks each wrong parameter in Icarus, so its scaled cases are split by
#   factor.
set parts {}
foreach suite [lsort [glob -directory $here *.test]] {
    if {[file tail $suite] eq "fit.test"} {
        foreach options {{-match check-[st]*-2} {-match check-[lv]*-2} {-match check-*--1}
                         {-match check-*-0.5} {-skip {check-*-2 check-*--1 check-*-0.5}}} {
            lappend parts [list $suite $options]
        }
    } else {
        lappend parts [list $suite {}]
    }
}

# Read the verdicts of one part when it ends
proc finished {name status output seconds} {
    global passed failures broken counts
    puts "tests: $name ($seconds s)"
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total ok skipped bad]} {
        lappend broken $name
        return
    }
    incr passed $ok
    set suite [lindex $name 0]
    set ran [expr {$ok + $bad}]
    if {[dict exists $counts $suite]} {
        set ran [expr {$ran + [lindex [dict get $counts $suite] 1]}]
    }
    dict set counts $suite [list $total $ran]
    set failedHere [lsort -unique [lmap line [split $output \n] {
        if {![regexp {^==== (\S+) .* FAILED$} $line - test]} continue
        set test
    }]]
    lappend failures {*}$failedHere
    if {$bad != [llength $failedHere]} {
        lappend broken "$name failure count"
    }
}

# run the parts, as many at once as there are cores
source [file join $here .. scripts jobs.tcl]
set passed 0
set failures {}
set broken {}
set counts [dict create]
set jobs {}
foreach part $parts {
    lassign $part suite options
    set name [string trim "[file tail $suite] $options"]
    lappend jobs [list $name [list [info nameofexecutable] $suite -verbose pe {*}$options]]
}
set cores [expr {[catch {exec nproc} count] ? 2 : $count}]
puts "tests: [llength $jobs] parts, $cores at once"
::jobs::run_all $jobs $cores finished

# every test of a suite must have run in exactly one of its parts
dict for {suite tally} $counts {
    lassign $tally total ran
    if {$ran != $total} {
        lappend broken "$suite ran $ran of its $total tests"
    }
}

# sort failures into listed misses and new ones
set unexpected {}
set missed {}
foreach test $failures {
    if {$test in $misses} {
        lappend missed $test
    } else {
        lappend unexpected $test
    }
}
foreach test $misses {
    if {$test ni $failures} {
        puts "tests: listed miss $test now passes; take it off tests/misses"
        lappend unexpected $test
    }
}
foreach test $missed {
    puts "tests: listed miss $test"
}
foreach item $broken {
    puts "tests: suite did not report: $item"
}
puts "tests: [expr {$passed}] passed, [llength $failures] failed"
exit [expr {[llength $unexpected] + [llength $broken] > 0}]
