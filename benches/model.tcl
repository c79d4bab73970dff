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
#   is the 10 us start-up record. It then steps to 3.6 V and down to 1.0 V in 0.1 V steps
#   of 21 us, and Vref is read 0.5 us before the end of each step.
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
#   The largest step is a thousandth of the record, and never below 100 ns.
proc supply_transient {dir name title circuit pwl} {
    global tempNominal
    set end [lindex $pwl end-1]
    set control [list \
        "option temp=$tempNominal" \
        "alter vsupply pwl = \[ $pwl \]" \
        "tran 10n $end 0 [expr {max(100e-9, $end / 1000.0)}]" \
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

# Run the supply gain from the running state at one supply and temperature
#   The running state comes from a power-up at the given nodeset, or at this supply where
#   none is given or Newton does not reach a running core from it. The real part of the
#   gain at the lowest frequency gives the sign of the line gain. Returns the rows and the
#   nodeset used.
proc supply_ac {dir name code supply temp {nodeset ""}} {
    foreach attempt {given own} {
        if {$attempt eq "given" && $nodeset eq ""} continue
        if {$attempt eq "own"} {
            set state [::run::power_up_state $dir $name [circuit_at_code $code] \
                v(vref) "v(xdut.nb) - v(xdut.xcore.ne2)" $supply $temp]
            set nodeset [dict get $state nodeset]
        }
        set control [list \
            "option temp=$temp" \
            "op" \
            "let running = (v(vref) gt 0.45) and (v(vref) lt 0.55) and ((v(xdut.nb) - v(xdut.xcore.ne2)) gt 0.027)" \
            "echo \"state_running = \$&running\"" \
            "ac dec 5 1 10meg" \
            "let gain = vm(vref) / vm(vdd)" \
            "let gain_real = real(v(vref) / v(vdd))" \
            "wrdata $name.dat gain gain_real"]
        set body [string map [list "Vsupply supply 0 dc {vdd}" "Vsupply supply 0 dc $supply"] \
            [circuit_at_code $code $nodeset]]
        ::run::write_deck [file join $dir $name.sp] "sylgap supply rejection at $supply V, $temp C" \
            $body [join $control \n]
        file delete -force [file join $dir $name.dat]
        if {[catch {::run::ngspice $dir $name.sp} message]} {
            if {$attempt eq "own"} {
                error $message
            }
            puts "model: $name from the given state failed ($message); powering up at $supply V"
            continue
        }
        set log [::run::read_file [file join $dir $name.log]]
        if {[regexp -line {^state_running = 1\s*$} $log]} {
            break
        }
        if {$attempt eq "own"} {
            error "model: $name: the core is not running at $supply V, $temp C"
        }
        puts "model: $name from the given state is not running; powering up at $supply V"
    }
    set rows [lmap row [::fit::read_table [file join $dir $name.dat] 4 30] {
        list [lindex $row 0] [lindex $row 1] [lindex $row 3]
    }]
    return [list $rows $nodeset]
}

set dir [::run::env SIGNOFF_DIR]
set vdd [::run::env SIGNOFF_VDD]
set benchTemp [::run::env SIGNOFF_TEMP]
set tempNominal 27

# The runs at other temperatures compare the static curve alone, which the trim scan and
# the temperature sweep give. The supply steps, ramps and AC runs of the dynamic fit run
# at 27 C only, and the model keeps its default dynamic parameters elsewhere.
set full [expr {$benchTemp == $tempNominal}]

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

    if {$full} {
        # ramp the supply up in 10 us, then step it down, at 27 C and the trimmed code
        #   Under the configuration's first-order integration, reltol 1e-4 gives the same
        #   settling times as 1e-5 in half the time.
        set circuit [join [list [circuit_at_code $code] ".option reltol=1e-4 method=gear"] \n]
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
        write_table [file join $dir [::fit::ramp_block $vdd 10].txt] \
            "time (s), vdd (V), vref (V): ramp to $vdd V in 10 us" $rows
        set rows {}
        set start $holdEnd
        foreach level [staircase_levels] {
            set start [expr {$start + $stepLength}]
            lappend rows [list $level [sample_at $times $vrefs [expr {$start - 0.5e-6}]]]
        }
        write_table [file join $dir supply.txt] "vdd (V), settled vref (V) at code $code and $tempNominal C" $rows

        # ramp the supply from the unpowered state, each ramp held 100 us at its end
        foreach ramp [concat $::fit::fitRamps $::fit::checkRamps] {
            lassign $ramp supply us
            if {$supply == $vdd && $us == 10} continue
            set end [expr {$us * 1e-6}]
            set block [::fit::ramp_block $supply $us]
            write_table [file join $dir $block.txt] "time (s), vdd (V), vref (V): ramp to $supply V in $us us" \
                [supply_transient $dir model_$block "sylgap supply ramp to $supply V in $us us" $circuit \
                    [list 0 0 $end $supply [expr {$end + 100e-6}] $supply]]
        }

        # Run the supply rejection from the running state on the supply grid and at the
        # points held out of it. The first point starts Newton from the trim scan's
        # power-up at 27 C, and every other point from the state before it, powering up
        # again only where that state does not lead to a running core, because a power-up
        # takes four times as long as an AC run. The walk starts at 27 C, takes the cold
        # row next and then the warmer ones upwards, and runs up and down the supply in
        # turn, so that each point lies close to the one before.
        set blocks {}
        foreach point [::fit::supply_points] {
            lassign $point name supply temp
            lappend blocks [list psrr_$name $supply $temp]
        }
        foreach point $::fit::heldOutGains {
            lappend blocks [list [::fit::held_out_block {*}$point] {*}$point]
        }
        set rows [dict create $tempNominal {}]
        foreach block [lsort -real -index 2 [lsort -real -index 1 $blocks]] {
            dict lappend rows [lindex $block 2] $block
        }
        set points {}
        set reverse 0
        dict for {temp row} $rows {
            lappend points {*}[expr {$reverse ? [lreverse $row] : $row}]
            set reverse [expr {!$reverse}]
        }
        set nodeset [file join $dir model_state.nodeset]
        if {![file exists $nodeset]} {
            set nodeset ""
        }
        foreach point $points {
            lassign $point block supply temp
            lassign [supply_ac $dir model_ac_$block $code $supply $temp $nodeset] rows nodeset
            write_table [file join $dir $block.txt] \
                "frequency (Hz), |vref/vdd|, re(vref/vdd) at code $code, $supply V and $temp C" $rows
        }
    }

    # Take the circuit's Vref at the bench's temperature from the scan at 27 C or the
    # temperature sweep, which solve the running circuit at the trimmed code in DC.
    if {$benchTemp == $tempNominal} {
        set circuitVref [lindex [dict get $trim scan] [lsearch -exact [::trimflow::code_list] $code]]
    } else {
        set circuitVref [::measure::value_at [dict get $trim temps] [dict get $trim sweep] $benchTemp]
    }

    # fit the parameters, then check the model in Icarus against every block
    if {$full} {
        set params [::fit::fit_blocks $dir $code $vdd $tempNominal]
    } else {
        set params [::fit::fit_static $dir $code $vdd $tempNominal]
    }
    ::fit::write_params [file join $dir model_params.txt] $params
    set summary [::fit::check $params $dir $code $full]

    # run the model in Icarus at the bench's temperature, then over temperature
    set model [::model::run $dir $params $code $vdd $benchTemp]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# report the comparison and the model's own figures, all from its Icarus runs
set modelVref [dict get $model vref]
figure vref_err_mv [expr {abs($modelVref - $circuitVref) * 1e3}]
figure model_vref_mv [expr {$modelVref * 1e3}]
figure circuit_vref_mv [expr {$circuitVref * 1e3}]
figure trim_code $code %d
figure tc_ppm [::measure::box_tc [dict get $model temps] [dict get $model sweep] \
    [dict get $model nominal]] %.3f
figure trim_step_mv [expr {[dict get $summary figures trim_step_v] * 1e3}]
if {$full} {
    set figures [dict get $summary figures]
    figure line_sensitivity_uv_per_v [expr {[dict get $figures line_sensitivity_v_per_v] * 1e6}] %.3f
    figure psrr_10k_db [dict get $figures psrr_10k_db] %.2f
    figure supply_err_db [dict get $figures supply_err_db] %.3f
    figure vdd_min_v [dict get $figures vdd_min_v] %.3f
    foreach ramp $::fit::fitRamps {
        lassign $ramp supply us
        figure settled_[string range [::fit::ramp_block $supply $us] 5 end] \
            [expr {[dict get $figures settled_s $supply $us] * 1e6}] %.3f
    }
    figure settled_early_us [expr {[dict get $figures settled_early_s] * 1e6}] %.3f
}
