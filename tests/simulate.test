# Model runner tests in Icarus

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. model simulate.tcl]
set ::fit::verbose 0

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] simulate_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Parameters in the magnitudes of the typical corner
set params [dict create \
    temp_nominal_c 27 vdd_nominal_v 3.3 vref_code0_v 0.4708 trim_step_v 0.00195 \
    tc1_per_c -3.6e-6 tc2_per_c2 -2.9e-7 tc3_per_c3 2.4e-10 tc4_per_c4 1.1e-11 \
    vcurve_per_c 1.8e-5 vcurve_temp_c 28 \
    line_sensitivity_v_per_v 1.1e-5 supply_gain_hf_v_per_v 0.059 supply_pole_hz 1.08e6 \
    vdd_min_v 1.3 vdd_on_v 1.55 startup_delay_s 3e-5]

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

test run-equation {Icarus gives the DC equation at each point} -body {
    set dir [makeDirectory equation]
    set points {{0 3.3 27} {31 3.3 27} {15 3.3 -40} {15 3.3 125} {15 2.3 27} {15 3.6 100}}
    set readings [::model::run_points $dir equation $params $points]
    lmap reading $readings point $points {
        lassign $point code vdd temp
        expr {abs([dict get $reading vref] - [::fit::model_vref $params $temp $vdd $code]) < 1e-8}
    }
} -result {1 1 1 1 1 1}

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
