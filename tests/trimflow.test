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
} -returnCodes error -match glob -result {*no such file*trim_scan.txt}

test ngspice-silent-code-scan {a scan of single codes after a lost sweep, with no data, fails the run} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_power_up.sh {
        ::trimflow::trim_case $dir trim 1
    } sweep_lost
} -returnCodes error -match glob -result {*printed no scan row*}

test power-up-retry {a power-up that stops with a timestep too small is run at the next accuracy} -body {
    set dir [fake_environment]
    with_fake fake_ngspice_power_up.sh {
        catch {::trimflow::trim_case $dir trim 1} message
    } stiff
    list [string match {*no such file*trim_scan.txt} $message] \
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
    list [string match {*no such file*trim_scan.txt} $message] \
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

test columns-known {a row of probes gives Q1 and Q2 VBE and 4.000 uA from the R1 drop} -body {
    set data [::trimflow::columns {{27 0.5012 27 0.7010 27 0.7987240 27 0.7440000}}]
    list [dict get $data vbe1] [dict get $data vbe2] \
        [format %.3f [expr {[lindex [dict get $data iptat] 0] * 1e6}]]
} -result {0.7010 0.7440000 4.000}

test scan-rows {scan rows come back in the probes' wrdata layout, other lines ignored} -body {
    ::trimflow::scan_rows "Circuit: x\nscan_row 3 0.5 0.6 0.55 0.6\nscan_row 4 0.502 0.6 0.55 0.6"
} -result {{3 0.5 3 0.6 3 0.55 3 0.6} {4 0.502 4 0.6 4 0.55 4 0.6}}

test scan-rows-garbled {a scan row with a missing value fails} -body {
    ::trimflow::scan_rows "scan_row 3 0.5 0.6 0.55"
} -returnCodes error -match glob -result {*garbled scan row*}

test scan-each-code {the scan solves every code from the power-up state, no sweep} -body {
    set control [join [::trimflow::scan_control] \n]
    list [regexp {while code < 32} $control] [regexp {alter vcode dc = \$&code} $control] \
        [regexp -line {^\s*op$} $control] [regexp {dc vcode} $control]
} -result {1 1 1 0}

test lost-point-merged {a fallback merged into a warning line counts as a lost operating point} -body {
    list [::trimflow::lost_point "run: ngspice x.sp: Warning: source stepping failedNote: Transient op startedError: Transient op failed, timestep too small"] \
        [::trimflow::lost_point "run: ngspice x.sp: Error: unknown subckt"]
} -result {1 0}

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

test half-steps {a half in 5 C steps starts on the grid at 25 C, finer ones at 27 C} -body {
    list [::trimflow::sweep_start 5] [::trimflow::sweep_start 1] [::trimflow::sweep_start 0.25] \
        [lrange [::trimflow::half_control 12 125 hot.txt point.txt 5] 1 2] \
        [lindex [::trimflow::half_control 12 -40 cold.txt "" 1] 1]
} -result {25 27 27 {{dc temp 27 27 1} {wrdata point.txt v(vref) v(xdut.na) v(xdut.nb) v(xdut.xcore.ne2)}} {dc temp 27 -40 -1}}

# Write one half of a sweep as wrdata would, vref rising 10 uV/C from 500 mV at 27 C
proc write_half {path start stop step} {
    set handle [open $path w]
    set count [expr {int(round(abs($stop - $start) / $step))}]
    set sign [expr {$stop < $start ? -1 : 1}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $sign * $i * $step}]
        set vref [expr {0.5 + 10e-6 * ($t - 27)}]
        puts $handle [format "%.8e %.8e %.8e 0.7 %.8e 0.75 %.8e 0.69" $t $vref $t $t $t]
    }
    close $handle
}

test sweep-join-tc {halves in 5 C steps join to 34 points and a box TC of 20.00 ppm/C} -body {
    set dir [makeDirectory joined]
    write_half [file join $dir trim_hot.txt] 25 125 5
    write_half [file join $dir trim_cold.txt] 25 -40 5
    set sweep [::trimflow::read_sweep $dir trim]
    set temps [dict get $sweep temp]
    list [llength $temps] [lindex $temps 0] [lindex $temps end] \
        [format %.2f [::measure::box_tc $temps [dict get $sweep vref] 0.5]]
} -result {34 -4.00000000e+01 1.25000000e+02 20.00}

test sweep-join-fine {halves in 1 C steps from 27 C give the same 34 points} -body {
    set dir [makeDirectory joinedfine]
    write_half [file join $dir trim_hot.txt] 27 125 1
    write_half [file join $dir trim_cold.txt] 27 -40 1
    set sweep [::trimflow::read_sweep $dir trim]
    list [llength [dict get $sweep temp]] \
        [format %.2f [::measure::box_tc [dict get $sweep temp] [dict get $sweep vref] 0.5]]
} -result {34 20.00}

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
