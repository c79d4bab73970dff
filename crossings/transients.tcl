#!/usr/bin/env tclsh
# Transients of the whole reference with a user's own options
#   Run outside CI: signoff sim crossings/sylgap.toml transients --corner CORNER
#   Each case is a deck of the kind a user writes, with its own reltol of 1e-4 and gear on
#   top of the configuration's spice options, at mid-scale code. A case that stops with a
#   timestep too small prints how far it came and counts as not finished.

source [file join [file dirname [info script]] .. benches lib run.tcl]

# name, supply source, analysis, load current source
set supply [::run::env SIGNOFF_VDD]
set cases [list \
    ramp_10us "pwl(0 0 10u $supply)" "tran 100n 200u" "0" \
    ramp_1ms "pwl(0 0 1m $supply)" "tran 1u 1.2m 0 1u" "0" \
    ramp_10ms "pwl(0 0 10m $supply)" "tran 1u 10.1m 0 10u" "0" \
    step_2v3_3v6 "pwl(0 0 10u 2.3 40u 2.3 41u 3.6)" "tran 100n 100u" "0" \
    dip_1v5 "pwl(0 0 10u $supply 40u $supply 41u 1.5 51u 1.5 52u $supply)" "tran 100n 150u" "0" \
    load_step "pwl(0 0 10u $supply)" "tran 100n 120u" "pulse(0 20u 50u 100n 100n 30u 1)"]

set dir [::run::env SIGNOFF_DIR]
set finished 0
set count 0
if {[catch {
    ::run::write_spiceinit $dir
    foreach {name source analysis load} $cases {
        set body [list \
            "Vsupply supply 0 $source" \
            "Rsupply supply vdd 10" \
            "Rload vref 0 50k" \
            "Cload vref 0 10p" \
            "Iload vref 0 $load" \
            "Rtrim0 0 trim0 1k" \
            "Rtrim1 0 trim1 1k" \
            "Rtrim2 0 trim2 1k" \
            "Rtrim3 0 trim3 1k" \
            "Rtrim4 supply trim4 1k" \
            "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap" \
            ".option reltol=1e-4 method=gear"]
        set end [lindex $analysis 2]
        set control [list $analysis "meas tran vref_end find v(vref) at=$end"]
        ::run::write_deck [file join $dir $name.sp] "sylgap transient $name" \
            [join [list [::run::top_level 1] {*}$body] \n] [join $control \n]
        incr count
        set start [clock milliseconds]
        if {[catch {::run::ngspice $dir $name.sp} message]} {
            set reached "-"
            regexp {time = (\S+?),} [::run::read_file [file join $dir $name.log]] -> reached
            puts "transients: $name stopped at $reached s: $message"
            continue
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        if {![regexp -line {^vref_end\s*=\s*(\S+)} [::run::read_file [file join $dir $name.log]] -> vref]} {
            error "$name printed no vref_end"
        }
        puts [format "transients: %s finished, Vref %.3f mV at the end, %.1f s" $name [expr {$vref * 1e3}] $seconds]
        incr finished
    }
    puts "cases_finished = $finished"
    puts "cases_run = $count"
} message]} {
    puts stderr "transients: $message"
    exit 1
}
