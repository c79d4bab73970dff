#!/usr/bin/env tclsh
# Cascode replica study
#   Usage: cascode_study.tcl PROCESS TEMP CURRENT SUPPLY ?CASCODE_WIDTH?
#   One reference diode, one output copy and one replica of the mirror's cascode bias are
#   built for each length of the replica's triode string, at one process corner,
#   temperature and unit current. The script prints VDS - VDSAT of the output's bottom
#   device and of the reference diode's cascode for each length.

if {[llength $argv] < 4 || [llength $argv] > 5} {
    puts stderr "usage: cascode_study.tcl PROCESS TEMP CURRENT SUPPLY ?CASCODE_WIDTH?"
    exit 2
}
lassign $argv process temp current supply cascodeWidth
if {$cascodeWidth eq ""} {
    set cascodeWidth 3u
}
set lengths {1 2 3 4 5 6 8}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set dir [file join build cascode_study ${process}_${temp}_$current]
file mkdir $dir

# load the kit's compiled models
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi [file join $kit osdi $model.osdi]"
}
close $handle

# write one reference, output and replica per string length
set lines [list "* cascode replica study" \
    ".lib [file join $kit models cornerMOShv.lib] mos_$process" ".temp $temp" "Vdd vdd 0 $supply"]
set control [list op]
foreach length $lengths {
    lappend lines \
        "Iref_$length pg$length 0 $current" \
        "XMD_$length sd$length pg$length vdd vdd sg13_hv_pmos w=3u l=6u" \
        "XMDC_$length pg$length vc$length sd$length vdd sg13_hv_pmos w=$cascodeWidth l=2u" \
        "XMO_$length so$length pg$length vdd vdd sg13_hv_pmos w=3u l=6u" \
        "XMOC_$length out$length vc$length so$length vdd sg13_hv_pmos w=$cascodeWidth l=2u" \
        "Vout_$length out$length 0 0.8"
    set previous vdd
    for {set unit 1} {$unit <= $length} {incr unit} {
        lappend lines "XMR${length}_$unit r${length}_$unit vc$length $previous vdd sg13_hv_pmos w=3u l=6u"
        set previous r${length}_$unit
    }
    lappend lines \
        "XMRC_$length vc$length vc$length $previous vdd sg13_hv_pmos w=$cascodeWidth l=2u" \
        "Ir_$length vc$length 0 $current"
    foreach device [list xmo_$length xmdc_$length] {
        lappend control "print @n.$device.nsg13_hv_pmos\[vds\] @n.$device.nsg13_hv_pmos\[vdss\]"
    }
}
set handle [open [file join $dir study.sp] w]
puts $handle [join $lines \n]
puts $handle ".control\n[join $control \n]\nquit 0\n.endc\n.end"
close $handle

# run it and print the margins
puts "cascode_study: running $dir/study.sp"
set here [pwd]
cd $dir
if {[catch {exec ngspice -b study.sp 2>@1} log]} {
    puts stderr "cascode_study: ngspice failed\n$log"
    exit 1
}
cd $here
puts [format "%6s %14s %16s" string bottom_margin cascode_margin]
foreach length $lengths {
    set margins {}
    foreach device [list xmo_$length xmdc_$length] {
        set values {}
        foreach parameter {vds vdss} {
            set pattern "^@n\\.$device\\.nsg13_hv_pmos\\\[$parameter\\\] = (\\S+)"
            if {![regexp -line $pattern $log -> value] || ![string is double -strict $value]} {
                puts stderr "cascode_study: no $parameter of $device"
                exit 1
            }
            lappend values $value
        }
        lappend margins [expr {[lindex $values 0] - [lindex $values 1]}]
    }
    puts [format "%6d %14.3f %16.3f" $length {*}$margins]
}
