#!/usr/bin/env tclsh
# V-curve replica ratio at 27 C
#   Usage: vcurve_ratio.tcl RUN_FOLDER...
#   Each folder is one corner of a trim run (signoff sim ... trim --out DIR puts them in
#   DIR/spec/trim/CORNER). The circuit of its hot sweep, at the trimmed code and from that
#   code's 27 C state, is solved once more at 27 C, and the ratio c of the current that
#   the replica sinks from ref to the current of the selector's PTAT diode is printed.

source [file join [file dirname [info script]] .. benches lib run.tcl]

# Return the instances of the V-curve cell as {name drain gate source}
proc vcurve_devices {} {
    set devices {}
    set inside 0
    foreach line [split [::run::read_file [file join $::run::root cells sylgap_vcurve.spice]] \n] {
        set words [regexp -all -inline {\S+} [string tolower [regsub {;.*$} $line {}]]]
        switch -glob -- [lindex $words 0] {
            .subckt { set inside 1 }
            .ends { set inside 0 }
            x* {
                if {$inside} {
                    lappend devices [list [lindex $words 0] {*}[lrange $words 1 3] [lindex $words 5]]
                }
            }
        }
    }
    return $devices
}

if {[llength $argv] == 0} {
    puts stderr "usage: vcurve_ratio.tcl RUN_FOLDER..."
    exit 2
}
set devices [vcurve_devices]
set replica [lsearch -all -inline -index 1 $devices ref]
set diode {}
foreach device $devices {
    lassign $device name drain gate
    if {$drain eq "ivp" && $gate eq "ivp"} {
        lappend diode $device
    }
}
if {[llength $replica] == 0 || [llength $diode] == 0} {
    puts stderr "vcurve_ratio: no replica or PTAT diode found in sylgap_vcurve"
    exit 1
}

foreach dir $argv {
    set dir [file normalize $dir]
    set sweep [file join $dir trim_hot_sweep.sp]
    if {![file exists $sweep]} {
        puts stderr "vcurve_ratio: no trim_hot_sweep.sp in $dir"
        exit 1
    }

    # keep the circuit and the code of the sweep, and solve it at 27 C
    set text [::run::read_file $sweep]
    if {![regexp -line {^alter vcode dc=\S+$} $text alter]} {
        puts stderr "vcurve_ratio: no trim code in $sweep"
        exit 1
    }
    regsub {\n\.control\n.*$} $text {} circuit
    set control [list $alter "option temp=27" op]
    foreach device [concat $replica $diode] {
        lassign $device name drain gate source model
        lappend control "print @n.xdut.xvcurve.$name.n$model\[ids\]"
    }
    set deck [file join $dir vcurve_ratio.sp]
    set handle [open $deck w]
    puts $handle $circuit
    puts $handle ".control\n[join $control \n]\nquit 0\n.endc\n.end"
    close $handle
    puts "vcurve_ratio: solving [file tail $dir] at 27 C"
    set here [pwd]
    cd $dir
    catch {exec ngspice -b vcurve_ratio.sp 2>@1} log
    cd $here

    # add up each side
    set sums {}
    foreach group [list $replica $diode] {
        set sum 0.0
        foreach device $group {
            lassign $device name drain gate source model
            set pattern "^@n\\.xdut\\.xvcurve\\.$name\\.n$model\\\[ids\\\] = (\\S+)"
            if {![regexp -line -nocase $pattern $log -> value] || ![string is double -strict $value]} {
                puts stderr "vcurve_ratio: no current of $name in [file tail $dir]\n$log"
                exit 1
            }
            set sum [expr {$sum + abs($value)}]
        }
        lappend sums $sum
    }
    lassign $sums sink ptat
    puts [format "%s: replica %.2f nA, PTAT diode %.1f nA, c = 1/%.1f" \
        [file tail $dir] [expr {$sink * 1e9}] [expr {$ptat * 1e9}] [expr {$ptat / $sink}]]
}
