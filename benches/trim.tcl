#!/usr/bin/env tclsh
# Trim bench

source [file join [file dirname [info script]] lib trimflow.tcl]

# Print one figure for signoff
proc figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

set dir [::run::env SIGNOFF_DIR]
set typical [expr {[::run::env SIGNOFF_CORNER] eq "tt_27C_3v3" && [::run::env SIGNOFF_VDD] == 3.3
                   && (![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq "")}]

# run the case, with both end codes at typical only
if {[catch {::trimflow::trim_case $dir trim 1 $typical} result]} {
    puts stderr "trim: $result"
    exit 1
}

# report the trim
set stats [dict get $result stats]
figure vref_mv [expr {[dict get $result vref] * 1e3}]
figure vref_untrim_mv [expr {[dict get $result untrimmed] * 1e3}]
figure tc_ppm [dict get $result tc] %.3f
figure trim_code [dict get $result code] %d
figure code0_mv [expr {[dict get $stats low] * 1e3}]
figure code31_mv [expr {[dict get $stats high] * 1e3}]
figure span_mv [expr {([dict get $stats high] - [dict get $stats low]) * 1e3}]
figure span_pct [expr {([dict get $stats high] - [dict get $stats low])
                       / (([dict get $stats high] + [dict get $stats low]) / 2) * 100}] %.3f
figure step_least_mv [expr {[dict get $stats least] * 1e3}]
figure step_largest_mv [expr {[dict get $stats largest] * 1e3}]
figure codes_in_order [dict get $stats in_order] %d
figure iptat_ua [expr {[dict get $result iptat_27] * 1e6}] %.3f

# log VBE of Q1 and Q2 at both ends and at 27 C
set temps [dict get $result temps]
foreach end {-40 125} label {m40 125} {
    figure vbe_q1_${label}_mv [expr {[::measure::value_at $temps [dict get $result vbe1] $end] * 1e3}] %.2f
    figure vbe_q2_${label}_mv [expr {[::measure::value_at $temps [dict get $result vbe2] $end] * 1e3}] %.2f
}
figure vbe_q1_27_mv [expr {[dict get $result vbe1_27] * 1e3}] %.2f
figure vbe_q2_27_mv [expr {[dict get $result vbe2_27] * 1e3}] %.2f
figure dvbe_mv [expr {([dict get $result vbe1_27] - [dict get $result vbe2_27]) * 1e3}] %.3f

# compare the array's VBE difference with kT/q ln 8 at both ends and at 27 C
#   A ratio of 1 means the npn13G2 model stays ideal where it runs below its stated VBE and
#   VCE range.
set boltzmannOverCharge 8.617333e-5
foreach end {-40 125 27} label {m40 125 27} {
    if {$end == 27} {
        set drop [expr {[dict get $result vbe1_27] - [dict get $result vbe2_27]}]
    } else {
        set drop [expr {[::measure::value_at $temps [dict get $result vbe1] $end]
                        - [::measure::value_at $temps [dict get $result vbe2] $end]}]
    }
    set ideal [expr {$boltzmannOverCharge * ($end + 273.15) * log(8.0)}]
    figure dvbe_${label}_mv [expr {$drop * 1e3}] %.3f
    figure dvbe_ideal_ratio_${label} [expr {$drop / $ideal}] %.5f
}

# compare the TC at both ends of the trim range
if {$typical} {
    figure tc_code0_ppm [dict get $result tc_code0] %.3f
    figure tc_code31_ppm [dict get $result tc_code31] %.3f
    figure tc_code_spread_ppm [expr {abs([dict get $result tc_code31] - [dict get $result tc_code0])}] %.3f
}

# keep the sweep for plots
set handle [open [file join $dir trim_vref.dat] w]
foreach t $temps v [dict get $result sweep] {
    puts $handle "$t $v"
}
close $handle
