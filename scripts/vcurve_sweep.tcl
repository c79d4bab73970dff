#!/usr/bin/env tclsh
# V-curve weight and crossing sweep
#   Usage: vcurve_sweep.tcl ?JOBS? ?VARIANT...?
#   Each variant is a V-curve cell with its own CTAT diode (sets where the two copies
#   cross) and replica strings (set the weight c = 1/(string * 10)). Each runs the trim
#   bench at the three corners at their own supply in a copy of the project under
#   build/vcurve_sweep, and the TCs and codes are printed as a table.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts jobs.tcl]
set out [file join $root build vcurve_sweep]
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 2}]

# name, CTAT diode units, units in each replica string
set variants {
    d10_s4 10 4
    d10_s5 10 5
    d9_s4 9 4
    d8_s4 8 4
    d8_s3 8 3
    d9_s3 9 3
    d8_s5 8 5
}
if {$argc > 1} {
    set chosen {}
    foreach {name diode string} $variants {
        if {$name in [lrange $argv 1 end]} {
            lappend chosen $name $diode $string
        }
    }
    set variants $chosen
}

set corners {ss_m40C_2v3 2.3 tt_27C_3v3 3.3 ff_125C_3v6 3.6}

# Return the text of a V-curve cell
proc cell_text {diode string} {
    set lines [list "* sylgap V-curve cell, sweep variant" ".subckt sylgap_vcurve vdd vss ivp ivc ref"]
    set unit "sg13_hv_nmos w=1u l=4u"
    for {set i 1} {$i <= $diode} {incr i} {
        lappend lines "XMC1_$i ivc ivc vss vss $unit"
    }
    for {set i 1} {$i <= 10} {incr i} {
        lappend lines "XMP1_$i ivp ivp mid vss $unit"
    }
    for {set i 1} {$i <= 10} {incr i} {
        lappend lines "XMC2_$i mid ivc vss vss $unit"
    }
    set nets [list ref]
    for {set i 1} {$i < $string} {incr i} {
        lappend nets rp$i
    }
    lappend nets rmid
    for {set i 1} {$i <= $string} {incr i} {
        lappend lines "XRP_$i [lindex $nets [expr {$i - 1}]] ivp [lindex $nets $i] vss $unit"
    }
    set nets [list rmid]
    for {set i 1} {$i < $string} {incr i} {
        lappend nets rc$i
    }
    lappend nets vss
    for {set i 1} {$i <= $string} {incr i} {
        lappend lines "XRC_$i [lindex $nets [expr {$i - 1}]] ivc [lindex $nets $i] vss $unit"
    }
    lappend lines ".ends sylgap_vcurve"
    return [join $lines \n]
}

# Copy the project with one variant of the cell
proc prepare {name diode string} {
    global root out
    set copy [file join $out $name project]
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -directory $root -nocomplain *] {
        if {[file tail $entry] ne "build"} {
            file copy $entry $copy
        }
    }
    file mkdir [file join $copy build]
    foreach folder {gds pex extracted layout} {
        if {[file exists [file join $root build $folder]]} {
            file copy [file join $root build $folder] [file join $copy build]
        }
    }
    set handle [open [file join $copy cells sylgap_vcurve.spice] w]
    puts $handle [cell_text $diode $string]
    close $handle
    return $copy
}

# Return the job of one trim run, in the variant's own copy of the project
proc trim_job {name copy corner supply} {
    global out
    set folder [file join $out $name $corner]
    puts "vcurve_sweep: queue $name $corner"
    return [list $name/$corner [list env -C $copy signoff sim signoff/sylgap.toml trim \
        --corner $corner --samples 0 --at vdd=$supply --out $folder]]
}

# Keep a run's figures when it ends
proc finished {job status text seconds} {
    global results out
    lassign [split $job /] name corner
    set tc "-"
    set code "-"
    regexp {tc_ppm=(\S+?),} $text -> tc
    regexp {trim_code=(\S+?),} $text -> code
    set handle [open [file join $out $name $corner.out] w]
    puts $handle $text
    close $handle
    dict set results $name $corner [list $tc $code $status $seconds]
    puts "vcurve_sweep: $name $corner $status, tc $tc ppm/C, code $code, $seconds s"
}

# run every variant at every corner, a fixed number at once
set queue {}
foreach {name diode string} $variants {
    set copy [prepare $name $diode $string]
    foreach {corner supply} $corners {
        lappend queue [trim_job $name $copy $corner $supply]
    }
}
set results [dict create]
::jobs::run_all $queue $jobs finished

# print the table
puts [format "%-8s %6s %6s %14s %14s %14s" variant diode c ss_2.3V tt_3.3V ff_3.6V]
foreach {name diode string} $variants {
    set row [format "%-8s %6d %6s" $name $diode 1/[expr {$string * 10}]]
    foreach {corner supply} $corners {
        lassign [dict get $results $name $corner] tc code status
        append row [format " %14s" "$tc ($code)"]
    }
    puts $row
}
