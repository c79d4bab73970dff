# Model runner tests in Icarus

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. model simulate.tcl]
set ::fit::verbose 0

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] simulate_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Parameters in the magnitudes of the typical corner, with one supply path everywhere
set params [dict merge [::model::defaults] [dict create \
    temp_nominal_c 27 vdd_nominal_v 3.3 vref_code0_v 0.4708 trim_step_v 0.00195 \
    tc1_per_c -3.6e-6 tc2_per_c2 -2.9e-7 tc3_per_c3 2.4e-10 tc4_per_c4 1.1e-11 \
    vcurve_per_c 1.8e-5 vcurve_temp_c 28 \
    vdd_min_v 1.3 vdd_on_v 1.55 startup_delay_low_s 4e-5 startup_delay_mid_s 3e-5 \
    startup_delay_high_s 2.5e-5]]
foreach key [dict keys $params line_gain_*] {
    dict set params $key 1.1e-5
}
foreach key [dict keys $params supply_gain_hf_*] {
    dict set params $key 0.059
}
foreach key [dict keys $params supply_pole_*] {
    dict set params $key 1.08e6
}
set params [::fit::ordered $params]

test defaults-keys {the model's defaults hold every key and the update step} -body {
    set defaults [::model::defaults]
    list [lmap key $::model::keys {dict exists $defaults $key}] [dict get $defaults update_step_s]
} -result [list [lrepeat [llength $::model::keys] 1] 10e-9]

test instance-keys {the instance sets every parameter} -body {
    set text [::model::instance $params]
    lmap key $::model::keys {expr {[string first ".$key\(" $text] >= 0}}
} -result [lrepeat [llength $::model::keys] 1]

test instance-missing {a missing parameter fails} -body {
    ::model::instance [dict remove $params vcurve_temp_c]
} -returnCodes error -result {model: parameter vcurve_temp_c missing}

test points-code-range {a code beyond 31 fails} -body {
    ::model::top_text $params {{32 3.3 27}}
} -returnCodes error -result {model: code 32 out of range}

test points-none {an empty list of points fails} -body {
    ::model::top_text $params {}
} -returnCodes error -result {model: no points to run}

test run-equation {Icarus gives the static equation at each point of the nominal supply} -body {
    set dir [makeDirectory equation]
    set points {{0 3.3 27} {31 3.3 27} {15 3.3 -40} {15 3.3 125} {15 3.3 100}}
    set readings [::model::run_points $dir equation $params $points]
    lmap reading $readings point $points {
        lassign $point code vdd temp
        expr {abs([dict get $reading vref] - [::fit::model_vref $params $temp $vdd $code]) < 1e-8}
    }
} -result {1 1 1 1 1}

test run-line {away from the nominal supply the line gain adds its integral} -body {
    set dir [makeDirectory line]
    set points {{15 2.3 27} {15 3.6 27} {15 1.8 27}}
    set readings [::model::run_points $dir line $params $points 0]
    lmap reading $readings point $points {
        lassign $point code vdd temp
        set expected [expr {[::fit::model_vref $params $temp 3.3 $code] + 1.1e-5 * ($vdd - 3.3)}]
        expr {abs([dict get $reading vref] - $expected) < 1e-9}
    }
} -result {1 1 1}

test supply-gain {the stepped model's gain meets its continuous form within 0.05 dB} -body {
    set dir [makeDirectory supply]
    set frequencies {100 1e3 1e4 1e5 1e6}
    set gains [::model::supply_gain $dir supply $params 15 {{3.3 27} {2.3 -40}} $frequencies]
    lmap point $gains {
        lmap pair $point {
            lassign $pair f gain
            expr {abs(20 * log10($gain / [::fit::supply_gain 1.1e-5 0.059 1.08e6 $f])) < 0.05}
        }
    }
} -result {{1 1 1 1 1} {1 1 1 1 1}}

# On the 100 us ramp the supply's fast path moves Vref by 0.29 mV, more than a quarter of
# the band, so settled waits for the end of the ramp and a few time constants of the pole.
test ramps {settled rises as the start-up law gives it, or once a fast ramp has ended} -body {
    set dir [makeDirectory ramps]
    set result [::model::ramps $dir ramps $params 15 27 {{3.3 10} {2.3 10} {3.3 100}}]
    lassign $result fast low slow
    list [expr {abs([dict get $fast settled_s] - [::fit::startup_time $params 3.3 10e-6]) < 2e-8}] \
        [expr {abs([dict get $low settled_s] - (10e-6 + 4e-5 * (1 - 0.75 / 2.3 * 10 / 40))) < 2e-8}] \
        [expr {[dict get $slow settled_s] > 100e-6 && [dict get $slow settled_s] < 101e-6}] \
        [lmap reading $result {expr {[dict get $reading error_v] <= 1e-3 * [dict get $reading final]}}]
} -result {1 1 1 {1 1 1}}

test run-sweep {the sweep runs from -40 to 125 C and reads the nominal point} -body {
    set dir [makeDirectory sweep]
    set result [::model::run $dir $params 15 3.3 -40]
    list [llength [dict get $result temps]] [lindex [dict get $result temps] 0] \
        [lindex [dict get $result temps] end] \
        [expr {abs([dict get $result nominal] - (0.4708 + 15 * 0.00195)) < 1e-8}] \
        [expr {[dict get $result vref] == [lindex [dict get $result sweep] 0]}]
} -result {34 -40 125 1 1}

test run-not-settled {a supply below vdd_min_v fails the reading} -body {
    set dir [makeDirectory low]
    ::model::run_points $dir low $params {{15 1.2 27}}
} -returnCodes error -match glob -result {model: not settled at: point 15 1.200*}

test run-no-icarus {a PATH without iverilog fails} -body {
    set dir [makeDirectory noicarus]
    set saved $env(PATH)
    set env(PATH) [makeDirectory emptybin]
    set code [catch {::model::run_points $dir none $params {{15 3.3 27}}} message]
    set env(PATH) $saved
    list $code $message
} -result {1 {model: iverilog is not on the PATH}}

cleanupTests
file delete -force $scratch
