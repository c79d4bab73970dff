#!/usr/bin/env tclsh
# Model bench

source [file join [file dirname [info script]] lib trimflow.tcl]
source [file join $::run::root model fit.tcl]
source [file join $::run::root model simulate.tcl]

# Print one figure for signoff
proc figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Write rows of numbers as a table with a title comment
proc write_table {path title rows} {
    set handle [open $path w]
    puts $handle "# $title"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Return the bench around the whole reference at one code, with ripple on the supply
#   The trim pins follow the supply, as CMOS levels of vdd do, because the supply ramps
#   and steps here.
proc circuit_at_code {code {nodeset ""}} {
    set body [::run::bench_body $nodeset]
    foreach {old new} [list "Vsupply supply 0 {vdd}" "Vsupply supply 0 dc {vdd} ac 1" \
                            "Vcode code 0 0" "Vcode code 0 $code" \
                            "V = {vdd} *" "V = v(supply) *"] {
        if {[string first $old $body] < 0} {
            error "model: bench body lacks \"$old\""
        }
        set body [string map [list $old $new] $body]
    }
    return [join [list [::run::top_level 1] $body] \n]
}

# Return the supply levels of the staircase, from 3.6 V down to 1.0 V in 0.1 V steps
proc staircase_levels {} {
    set levels {}
    for {set step 0} {$step <= 26} {incr step} {
        lappend levels [format %.1f [expr {3.6 - 0.1 * $step}]]
    }
    return $levels
}

# Start-up ramp and supply staircase in one transient
#   The supply ramps from 0 V to the nominal supply in 10 us and holds until 200 us, which
#   is the start-up record. It then steps to 3.6 V and down to 1.0 V in 0.1 V steps of
#   21 us, and Vref is read 0.5 us before the end of each step.
set rampEnd 10e-6
set holdEnd 200e-6
set stepLength 21e-6

proc staircase_pwl {vdd} {
    global rampEnd holdEnd stepLength
    set points [list 0 0 $rampEnd $vdd $holdEnd $vdd]
    set start $holdEnd
    foreach level [staircase_levels] {
        lappend points [expr {$start + 1e-6}] $level [expr {$start + $stepLength}] $level
        set start [expr {$start + $stepLength}]
    }
    return $points
}

# Run one transient of the supply at 27 C and return its rows of time, supply and Vref
proc supply_transient {dir name title circuit pwl} {
    global tempNominal
    set control [list \
        "option temp=$tempNominal" \
        "alter vsupply pwl = \[ $pwl \]" \
        "tran 10n [lindex $pwl end-1] 0 100n" \
        "wrdata $name.dat v(supply) v(vref)"]
    ::run::write_deck [file join $dir $name.sp] $title $circuit [join $control \n]
    ::run::ngspice $dir $name.sp
    set wave {}
    foreach row [::fit::read_table [file join $dir $name.dat] 4 100] {
        lappend wave [list [lindex $row 0] [lindex $row 1] [lindex $row 3]]
    }
    return $wave
}

# Return the value of a sampled waveform at one time, by linear interpolation
proc sample_at {times values at} {
    set index 0
    set count [llength $times]
    while {$index < $count - 1 && [lindex $times [expr {$index + 1}]] < $at} {
        incr index
    }
    if {$index >= $count - 1} {
        error "model: waveform ends before [format %.3g $at] s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 <= $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

set dir [::run::env SIGNOFF_DIR]
set vdd [::run::env SIGNOFF_VDD]
set benchTemp [::run::env SIGNOFF_TEMP]
set tempNominal 27

if {[catch {
    ::run::write_spiceinit $dir

    # scan the codes at 27 C and sweep temperature at the trimmed code
    set trim [::trimflow::trim_case $dir model 1]
    set code [dict get $trim code]
    set rows {}
    foreach scanCode [::trimflow::code_list] value [dict get $trim scan] {
        lappend rows [list $scanCode $value]
    }
    write_table [file join $dir scan.txt] "code, vref (V) at $tempNominal C and $vdd V" $rows
    set rows {}
    foreach temp [dict get $trim temps] value [dict get $trim sweep] {
        lappend rows [list $temp $value]
    }
    write_table [file join $dir sweep.txt] "temperature (C), vref (V) at code $code and $vdd V" $rows

    # ramp the supply up, then step it down, at 27 C and the trimmed code
    set circuit [join [list [circuit_at_code $code] ".option reltol=1e-5 method=gear"] \n]
    set wave [supply_transient $dir model_wave "sylgap start-up and supply steps" $circuit \
        [staircase_pwl $vdd]]
    set times [lmap row $wave {lindex $row 0}]
    set vrefs [lmap row $wave {lindex $row 2}]
    set rows {}
    foreach row $wave {
        if {[lindex $row 0] > $holdEnd} {
            break
        }
        lappend rows $row
    }
    write_table [file join $dir startup.txt] "time (s), vdd (V), vref (V): ramp to $vdd V in 10 us" $rows
    set rows {}
    set start $holdEnd
    foreach level [staircase_levels] {
        set start [expr {$start + $stepLength}]
        lappend rows [list $level [sample_at $times $vrefs [expr {$start - 0.5e-6}]]]
    }
    write_table [file join $dir supply.txt] "vdd (V), settled vref (V) at code $code and $tempNominal C" $rows

    # ramp the supply slowly from the unpowered state, to see where the core starts
    write_table [file join $dir ramp.txt] "time (s), vdd (V), vref (V): ramp to $vdd V in 1 ms" \
        [supply_transient $dir model_ramp "sylgap slow supply ramp" $circuit \
            [list 0 0 1e-3 $vdd 1.05e-3 $vdd]]

    # supply rejection from the running state at 27 C
    set state [::run::power_up_state $dir model_ac [circuit_at_code $code] \
        v(vref) "v(xdut.nb) - v(xdut.xcore.ne2)" $vdd $tempNominal]
    set control [list \
        "option temp=$tempNominal" \
        "ac dec 10 1 10meg" \
        "let gain = vm(vref) / vm(vdd)" \
        "wrdata model_ac.dat gain"]
    ::run::write_deck [file join $dir model_ac.sp] "sylgap supply rejection" \
        [circuit_at_code $code [dict get $state nodeset]] [join $control \n]
    ::run::ngspice $dir model_ac.sp
    set rows {}
    foreach row [::fit::read_table [file join $dir model_ac.dat] 2 60] {
        lappend rows $row
    }
    write_table [file join $dir psrr.txt] "frequency (Hz), |vref/vdd| at code $code and $tempNominal C" $rows

    # fit the parameters and check them against every block
    set params [::fit::fit_blocks $dir $code $vdd $tempNominal]
    ::fit::check $params $dir $code
    ::fit::write_params [file join $dir model_params.txt] $params

    # run the whole circuit at the bench's temperature and the trimmed code
    set state [::run::power_up_state $dir model_point [circuit_at_code $code] \
        v(vref) "v(xdut.nb) - v(xdut.xcore.ne2)" $vdd]
    ::run::write_deck [file join $dir model_point.sp] "sylgap at the bench temperature" \
        [circuit_at_code $code [dict get $state nodeset]] \
        [join [list "op" "print v(vref)"] \n]
    ::run::ngspice $dir model_point.sp
    set log [::run::read_file [file join $dir model_point.log]]
    if {![regexp -line {^v\(vref\)\s*=\s*(\S+)\s*$} $log -> circuitVref]
            || ![string is double -strict $circuitVref]} {
        error "model: the circuit's operating point printed no Vref"
    }

    # run the model in Icarus at the same point, then over temperature
    set model [::model::run $dir $params $code $vdd $benchTemp]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# report the comparison and the model's own figures
set modelVref [dict get $model vref]
figure vref_err_mv [expr {abs($modelVref - $circuitVref) * 1e3}]
figure model_vref_mv [expr {$modelVref * 1e3}]
figure circuit_vref_mv [expr {$circuitVref * 1e3}]
figure trim_code $code %d
figure tc_ppm [::measure::box_tc [dict get $model temps] [dict get $model sweep] \
    [dict get $model nominal]] %.3f
figure trim_step_mv [expr {[dict get $params trim_step_v] * 1e3}]
figure line_sensitivity_uv_per_v [expr {[dict get $params line_sensitivity_v_per_v] * 1e6}] %.3f
figure supply_pole_khz [expr {[dict get $params supply_pole_hz] * 1e-3}] %.3f
figure vdd_min_v [dict get $params vdd_min_v] %.3f
figure vdd_on_v [dict get $params vdd_on_v] %.3f
figure startup_delay_us [expr {[dict get $params startup_delay_s] * 1e6}] %.3f
