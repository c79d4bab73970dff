# Trim flow tests with stand-ins for ngspice

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib trimflow.tcl]

set cases [file normalize [file join [file dirname [info script]] cases]]

# Put one stand-in first on PATH under the name ngspice, with an optional FAKE_MODE
proc with_fake {script body {mode ""}} {
    set ::env(FAKE_MODE) $mode
    set bin [makeDirectory fakebin]
    file copy -force [file join $::cases $script] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set code [catch {uplevel 1 $body} result]
    set ::env(PATH) $saved
    file delete -force $bin
    return -code $code $result
}

# Give the flow the environment that signoff would
proc fake_environment {} {
    set dir [makeDirectory rundir]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 3.3
    set ::env(SIGNOFF_HEADER) [makeFile "* header" header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells" cells.spice]
    return $dir
}

test ngspice-error {an error line with exit 0 fails the run} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_error.sh {
        ::trimflow::trim_case $dir trim 1
    }
} -returnCodes error -match glob -result {*unknown subckt*}

test ngspice-crash {a crash fails the run} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_crash.sh {
        ::trimflow::trim_case $dir trim 1
    }
} -returnCodes error -match glob -result {*failed*}

test ngspice-silent {a power-up with a clean exit and no data fails the run} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_silent.sh {
        ::trimflow::trim_case $dir trim 1
    }
} -returnCodes error -match glob -result {*printed no state_vref*}

test ngspice-silent-scan {a trim scan with a clean exit and no data fails the run} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_power_up.sh {
        ::trimflow::trim_case $dir trim 1
    }
} -returnCodes error -match glob -result {*no such file*}

test power-up-retry {a power-up that stops with a timestep too small is run at the next accuracy} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_power_up.sh {
        catch {::trimflow::trim_case $dir trim 1} message
    } stiff
    list [string match {*no such file*} $message] \
        [string match {*reltol=1e-4 method=gear*} [::run::read_file [file join $dir trim_state.sp]]]
} -result {1 1}

test power-up-retry-ends {a power-up that stops at every accuracy fails the run} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_stiff_always.sh {
        ::trimflow::trim_case $dir trim 1
    }
} -returnCodes error -match glob -result {*Timestep too small*}

test power-up-settled {a scan lost from the quick power-up's state runs again from a settled one} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_power_up.sh {
        catch {::trimflow::trim_case $dir trim 1} message
    } quick_lost
    list [string match {*no such file*} $message] \
        [string match {*tran 10n 200u*} [::run::read_file [file join $dir trim_state.sp]]]
} -result {1 1}

# Evaluate the bench's bit source at one code, as ngspice would
proc bit_at {bit code} {
    expr [string map [list v(code) $code] [::run::bit_expression $bit v(code)]]
}

test bits-at-code {code 19 sets bits 0, 1 and 4, and no others} -body {
    lmap bit {0 1 2 3 4} {bit_at $bit 19.0}
} -result {1.0 1.0 0.0 0.0 1.0}

test bits-at-code-six {code 6 sets bits 1 and 2, so a swapped bit order shows} -body {
    lmap bit {0 1 2 3 4} {bit_at $bit 6.0}
} -result {0.0 1.0 1.0 0.0 0.0}

test bits-mid-edge {halfway from 15 to 16 every bit sits at half level} -body {
    lmap bit {0 1 2 3 4} {bit_at $bit 15.5}
} -result {0.5 0.5 0.5 0.5 0.5}

test bits-before-edge {at 15.2 the bits still hold code 15} -body {
    lmap bit {0 1 2 3 4} {bit_at $bit 15.2}
} -result {1.0 1.0 1.0 1.0 0.0}

test apply-code {a code is applied through the code source} -body {
    ::run::apply_code 19
} -result "alter vcode dc=19"

test integer-rows {integer codes are kept in code order, fractions dropped} -body {
    set ::trimflow::codes 3
    set rows {{2.0 c} {0.1 x} {0.0 a} {1.0000001 b} {1.5 y}}
    set kept [::trimflow::integer_rows $rows]
    set ::trimflow::codes 32
    set kept
} -result {{0.0 a} {1.0000001 b} {2.0 c}}

test integer-rows-missing {a scan that lacks a code fails} -body {
    set ::trimflow::codes 3
    catch {::trimflow::integer_rows {{0.0 a} {2.0 c}}} message
    set ::trimflow::codes 32
    set message
} -result {trimflow: code 1 is missing from the scan}

test sweep-down {a half that runs down steps down} -body {
    list [::trimflow::sweep_analysis 25 -40 5] [::trimflow::sweep_analysis 25 125 1] \
        [::trimflow::sweep_analysis 27 27 5]
} -result {{dc temp 25 -40 -5} {dc temp 25 125 1} {dc temp 27 27 1}}

test grid-rows {a sweep in steps of 1 C keeps the 5 C grid, below zero too} -body {
    set rows {}
    for {set t 25} {$t >= -40} {incr t -1} {
        lappend rows [list [format %.8e $t] x]
    }
    set kept [::trimflow::grid_rows $rows]
    list [llength $kept] [lindex $kept 0 0] [lindex $kept end 0]
} -result {14 2.50000000e+01 -4.00000000e+01}

test top-without {the V-curve instance alone is removed} -body {
    set with [split [::run::top_level 1] \n]
    set without [split [::run::top_level 0] \n]
    list [expr {[llength $with] - [llength $without]}] \
         [llength [lsearch -all -regexp $without {sylgap_vcurve\s*$}]]
} -result {1 0}

cleanupTests
