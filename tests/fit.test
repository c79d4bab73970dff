# Model parameter fit tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]

set cases [file normalize [file join [file dirname [info script]] cases model]]
set ::fit::verbose 0

# Keep the scratch folders out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fit_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

# Known parameters in the magnitudes of the typical corner, each temperature term
# large enough to move the curve by a fifth of its bow or more, a supply path that
# differs at every point of the grid, with a line gain of each sign, and a start-up that
# is slower at a lower supply
set truth [dict merge [::model::defaults] [dict create \
    temp_nominal_c 27 vdd_nominal_v 3.3 vref_code0_v 0.4705 trim_step_v 0.00197 \
    tc1_per_c 1.5e-6 tc2_per_c2 -4e-8 tc3_per_c3 2e-10 tc4_per_c4 -3e-12 \
    vcurve_per_c 0 vcurve_temp_c 27 \
    supply_low_v 2.3 supply_mid_v 3.3 supply_high_v 3.6 temp_cold_c -40 temp_mild_c 45 temp_warm_c 60 temp_hot_c 125 \
    line_gain_cold_low_v_per_v 2e-5 line_gain_cold_mid_v_per_v 5e-5 line_gain_cold_high_v_per_v 7e-5 \
    line_gain_room_low_v_per_v 1.4e-4 line_gain_room_mid_v_per_v 1e-4 line_gain_room_high_v_per_v 1.3e-4 \
    line_gain_mild_low_v_per_v 1.2e-4 line_gain_mild_mid_v_per_v 8e-5 line_gain_mild_high_v_per_v 1.1e-4 \
    line_gain_warm_low_v_per_v 1.1e-4 line_gain_warm_mid_v_per_v 6e-5 line_gain_warm_high_v_per_v 9e-5 \
    line_gain_hot_low_v_per_v -3e-5 line_gain_hot_mid_v_per_v 1e-5 line_gain_hot_high_v_per_v 2e-5 \
    supply_gain_hf_cold_low_v_per_v 0.03 supply_gain_hf_cold_mid_v_per_v 0.033 \
    supply_gain_hf_cold_high_v_per_v 0.035 \
    supply_gain_hf_room_low_v_per_v 0.04 supply_gain_hf_room_mid_v_per_v 0.043 \
    supply_gain_hf_room_high_v_per_v 0.045 \
    supply_gain_hf_mild_low_v_per_v 0.045 supply_gain_hf_mild_mid_v_per_v 0.048 \
    supply_gain_hf_mild_high_v_per_v 0.05 \
    supply_gain_hf_warm_low_v_per_v 0.06 supply_gain_hf_warm_mid_v_per_v 0.064 \
    supply_gain_hf_warm_high_v_per_v 0.066 \
    supply_gain_hf_hot_low_v_per_v 0.05 supply_gain_hf_hot_mid_v_per_v 0.053 \
    supply_gain_hf_hot_high_v_per_v 0.055 \
    supply_pole_cold_low_hz 3e5 supply_pole_cold_mid_hz 3.5e5 supply_pole_cold_high_hz 4e5 \
    supply_pole_room_low_hz 5e5 supply_pole_room_mid_hz 5.5e5 supply_pole_room_high_hz 6e5 \
    supply_pole_mild_low_hz 5.6e5 supply_pole_mild_mid_hz 5.8e5 supply_pole_mild_high_hz 6.1e5 \
    supply_pole_warm_low_hz 6.2e5 supply_pole_warm_mid_hz 6.6e5 supply_pole_warm_high_hz 6.8e5 \
    supply_pole_hot_low_hz 7e5 supply_pole_hot_mid_hz 7.5e5 supply_pole_hot_high_hz 8e5 \
    vdd_min_v 1.5 vdd_on_v 1.8 startup_delay_low_s 5e-5 startup_delay_mid_s 3.4e-5 \
    startup_delay_high_s 3e-5]]
set truth [::fit::ordered $truth]
set code 15

# Draw Gaussian noise of unit sigma
proc gauss {} {
    set u [expr {max(rand(), 1e-12)}]
    return [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
}

# Write rows under a header line
proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle "# written by tests/fit.test"
    puts $handle "# $header"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.10e $value}] "  "]
    }
    close $handle
}

# Inverted V with a sharp kink at 27 C and some bow, as the V-curve cell leaves it
proc realistic_shape {dT} {
    return [expr {-1.0e-6 * $dT - 4.0e-6 * sqrt($dT ** 2 + 4.0) - 1.0e-8 * $dT ** 2}]
}

# Value of the truth at one grid temperature, linear in the supply between the grid's
# supplies and held beyond them
proc grid_value {row key unit vdd} {
    global truth
    set low [dict get $truth ${key}_${row}_low$unit]
    set mid [dict get $truth ${key}_${row}_mid$unit]
    set high [dict get $truth ${key}_${row}_high$unit]
    if {$vdd <= 2.3} {
        return $low
    } elseif {$vdd <= 3.3} {
        return [expr {$low + ($mid - $low) * ($vdd - 2.3)}]
    } elseif {$vdd <= 3.6} {
        return [expr {$mid + ($high - $mid) * ($vdd - 3.3) / 0.3}]
    }
    return $high
}

# Value of the truth at any supply and temperature, linear between the grid's rows
proc truth_value {key unit vdd temp} {
    foreach {row0 t0 row1 t1} {cold -40 room 27 room 27 mild 45 mild 45 warm 60 warm 60 hot 125} {
        if {$temp <= $t1} break
    }
    set temp [expr {min(max($temp, -40.0), 125.0)}]
    set y0 [grid_value $row0 $key $unit $vdd]
    set y1 [grid_value $row1 $key $unit $vdd]
    return [expr {$y0 + ($y1 - $y0) * max(0.0, $temp - $t0) / ($t1 - $t0)}]
}

# Line gain of the truth at one grid temperature and its integral from the nominal supply
proc line_gain {row vdd} {
    return [grid_value $row line_gain _v_per_v $vdd]
}
proc line_shift {row vdd} {
    set sum 0.0
    set steps 400
    set width [expr {($vdd - 3.3) / $steps}]
    for {set k 0} {$k < $steps} {incr k} {
        set sum [expr {$sum + $width * [line_gain $row [expr {3.3 + ($k + 0.5) * $width}]]}]
    }
    return $sum
}

# Supply gain of the truth at any supply and temperature
proc truth_gain {vdd temp frequency} {
    return [::fit::supply_gain [truth_value line_gain _v_per_v $vdd $temp] \
        [truth_value supply_gain_hf _v_per_v $vdd $temp] [truth_value supply_pole _hz $vdd $temp] \
        $frequency]
}

# Start-up delay of the truth at one supply
proc truth_delay {vdd} {
    global truth
    set low [dict get $truth startup_delay_low_s]
    set mid [dict get $truth startup_delay_mid_s]
    set high [dict get $truth startup_delay_high_s]
    if {$vdd <= 2.3} {
        return $low
    } elseif {$vdd <= 3.3} {
        return [expr {$low + ($mid - $low) * ($vdd - 2.3)}]
    } elseif {$vdd <= 3.6} {
        return [expr {$mid + ($high - $mid) * ($vdd - 3.3) / 0.3}]
    }
    return $high
}

# Settling time of the truth's start-up on a ramp from 0 V, in 10 ns steps as the model
# takes them: from vdd_on_v up, each step adds its share of the delay at that supply
proc truth_settling {supply duration} {
    global truth
    set step 1e-8
    set progress 0.0
    set time 0.0
    set on 0
    while {$progress < 1.0} {
        set time [expr {$time + $step}]
        set vdd [expr {min($supply * $time / $duration, $supply)}]
        if {$vdd >= [dict get $truth vdd_on_v]} {
            set on 1
        }
        if {$on} {
            set progress [expr {$progress + $step / [truth_delay $vdd]}]
        }
    }
    return $time
}

# Write the blocks of a run folder
#   kind is exact (the model's own equations), noisy (the same with noise from a fixed
#   seed) or realistic (shapes the model only approximates).
proc make_blocks {dir kind} {
    global truth code
    expr {srand(4711)}
    set sigma [expr {$kind eq "noisy" ? 2e-7 : 0.0}]
    set gainSigma [expr {$kind eq "noisy" ? 0.01 : 0.0}]
    set v0 [dict get $truth vref_code0_v]
    set step [dict get $truth trim_step_v]

    # scan the codes
    set rows {}
    for {set c 0} {$c < 32} {incr c} {
        set vref [::fit::model_vref $truth 27 3.3 $c]
        if {$kind eq "realistic"} {
            set vref [expr {$vref + 2e-6 * sin($c)}]
        }
        lappend rows [list $c [expr {$vref + $sigma * [gauss]}]]
    }
    write_table [file join $dir scan.txt] "code, vref (V)" $rows

    # sweep the temperature
    set rows {}
    for {set t -40} {$t <= 125} {incr t 5} {
        if {$kind eq "realistic"} {
            set level [expr {$v0 + $step * $code + 2e-5}]
            set vref [expr {$level * (1.0 + [realistic_shape [expr {$t - 27.0}]])}]
        } else {
            set vref [::fit::model_vref $truth $t 3.3 $code]
        }
        lappend rows [list $t [expr {$vref + $sigma * [gauss]}]]
    }
    write_table [file join $dir sweep.txt] "temp (C), vref (V)" $rows

    # step the supply down
    set rows {}
    for {set k 0} {$k <= 52} {incr k} {
        set vdd [format %.2f [expr {3.6 - 0.05 * $k}]]
        set vref [expr {[::fit::model_vref $truth 27 $vdd $code] + [line_shift room $vdd]}]
        if {$kind eq "realistic"} {
            if {$vdd > 1.2} {
                set vref [expr {$vref - 0.47 * exp(-($vdd - 1.2) / 0.04)}]
            } else {
                set vref [expr {0.1 * $vdd}]
            }
        }
        lappend rows [list $vdd [expr {$vref + $sigma * [gauss]}]]
    }
    write_table [file join $dir supply.txt] "vdd (V), vref (V)" $rows

    # sweep the supply gain on the grid and at the points held out of it, with a second
    # pole at 3 MHz in the realistic case
    set points [lmap point [::fit::supply_points] {
        lassign $point name vdd temp
        list psrr_$name $vdd $temp
    }]
    foreach point $::fit::heldOutGains {
        lappend points [list [::fit::held_out_block {*}$point] {*}$point]
    }
    foreach point $points {
        lassign $point name vdd temp
        set rows {}
        set sign [expr {[truth_value line_gain _v_per_v $vdd $temp] < 0 ? -1.0 : 1.0}]
        for {set k 0} {$k <= 70} {incr k} {
            set f [expr {10.0 ** ($k / 10.0)}]
            set gain [truth_gain $vdd $temp $f]
            if {$kind eq "realistic"} {
                set gain [expr {$gain / sqrt(1.0 + ($f / 3e6) ** 2)}]
            }
            set gain [expr {$gain * (1.0 + $gainSigma * [gauss])}]
            lappend rows [list $f $gain [expr {$sign * $gain}]]
        }
        write_table [file join $dir $name.txt] "frequency (Hz), gain (V/V), real part (V/V)" $rows
    }

    # ramp the supply from 0 V and hold it 100 us
    #   Vref enters its band at the truth's settling time and lies 1 % low before it; the
    #   realistic one rings at 125 kHz on its way in.
    foreach ramp [concat $::fit::fitRamps $::fit::checkRamps] {
        lassign $ramp supply us
        set duration [expr {$us * 1e-6}]
        set settled [truth_settling $supply $duration]
        set end [expr {$duration + 100e-6}]
        set dt [expr {max(1e-7, $end / 2000.0)}]
        set final [expr {[::fit::model_vref $truth 27 3.3 $code] + [line_shift room $supply]}]
        set rows {}
        for {set t 0.0} {$t <= $end + 1e-12} {set t [expr {$t + $dt}]} {
            set vdd [expr {min($supply * $t / $duration, $supply)}]
            if {$t >= $settled} {
                set vref [expr {[::fit::model_vref $truth 27 3.3 $code] + [line_shift room $vdd]}]
                if {$kind eq "realistic"} {
                    set vref [expr {$vref + 2e-4 * $final * exp(-($t - $settled) / 2e-6)
                                    * cos(6.283185307179586 * 125e3 * ($t - $settled))}]
                }
            } elseif {$vdd >= [dict get $truth vdd_min_v]} {
                set vref [expr {0.99 * $final}]
            } else {
                set vref 0.0
            }
            lappend rows [list $t $vdd [expr {$vref + $sigma * [gauss]}]]
        }
        write_table [file join $dir [::fit::ramp_block $supply $us].txt] "time (s), vdd (V), vref (V)" $rows
    }
    return $dir
}

# Make the three folders once
foreach kind {exact noisy realistic} {
    set folder($kind) [make_blocks [makeDirectory blocks_$kind] $kind]
}

# Fit a folder once and keep the result
proc fitted {kind} {
    global folder code
    variable cache
    if {![info exists cache($kind)]} {
        set cache($kind) [::fit::fit_blocks $folder($kind) $code 3.3 27]
    }
    return $cache($kind)
}

# List the parameters outside their tolerance, relative unless given as abs
proc misses {params expected tolerances} {
    set missed {}
    dict for {key tolerance} $tolerances {
        set value [dict get $params $key]
        set want [dict get $expected $key]
        if {[lindex $tolerance 0] eq "abs"} {
            set allowed [lindex $tolerance 1]
        } else {
            set allowed [expr {$tolerance * abs($want)}]
        }
        if {!(abs($value - $want) <= $allowed)} {
            lappend missed [format "%s %.6g, expected %.6g" $key $value $want]
        }
    }
    return $missed
}

# Run the check on one folder's fit with one parameter scaled
proc check_scaled {kind key factor} {
    global folder code
    set params [fitted $kind]
    dict set params $key [expr {[dict get $params $key] * $factor}]
    if {[catch {::fit::check $params $folder($kind) $code} message]} {
        return $message
    }
    return passed
}

# Copy the exact blocks with one file replaced by a case, or removed
proc broken_blocks {block case} {
    global folder cases
    set dir [makeDirectory broken_$block]
    foreach file [glob -directory $folder(exact) *.txt] {
        file copy -force $file $dir
    }
    set target [file join $dir $block.txt]
    if {$case eq "missing"} {
        file delete $target
    } else {
        file copy -force [file join $cases $case] $target
    }
    return $dir
}

# read_table
test table-good {comments and blank lines are skipped, values read as numbers} -body {
    ::fit::read_table [file join $cases good.txt] 2
} -result {{-40.0 0.500895302} {27.0 0.5} {125.0 0.498483417}}

test table-missing {a missing file fails} -body {
    ::fit::read_table [file join $cases absent.txt] 2
} -returnCodes error -match glob -result {fit: no such file: *absent.txt}

test table-empty {an empty file fails} -body {
    ::fit::read_table [file join $cases empty.txt] 2
} -returnCodes error -match glob -result {*empty.txt holds no rows}

test table-comments-only {a file of comments alone fails} -body {
    ::fit::read_table [makeFile "# vdd (V), vref (V)\n" comments.txt] 2
} -returnCodes error -match glob -result {*holds no rows}

test table-garbled {a garbled line fails, naming the line} -body {
    ::fit::read_table [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result {*garbled.txt line 2: expected 2 columns, got 5}

test table-nan {a NaN fails} -body {
    ::fit::read_table [file join $cases nan.txt] 2
} -returnCodes error -match glob -result {*nan.txt line 2: not a finite number: nan}

test table-inf {an Inf or an overflow fails} -body {
    list [catch {::fit::read_table [makeFile "1.0 -Inf\n" inf.txt] 2} message] $message \
        [catch {::fit::read_table [makeFile "1.0 1e999\n" huge.txt] 2} message] $message
} -match glob -result {1 {*not a finite number: -Inf} 1 {*not a finite number: 1e999}}

test table-hex {a hex number fails} -body {
    ::fit::read_table [makeFile "1.0 0x1f\n" hex.txt] 2
} -returnCodes error -match glob -result {*not a finite number: 0x1f}

test table-short {a table with too few rows fails} -body {
    ::fit::read_table [file join $cases short.txt] 2 8
} -returnCodes error -match glob -result {*short.txt holds 3 rows, expected at least 8}

test table-short-row {a row with a missing column fails} -body {
    ::fit::read_table [file join $cases short_row.txt] 2
} -returnCodes error -match glob -result {*short_row.txt line 2: expected 2 columns, got 1}

# single blocks
test trim-line {a line through the codes returns its intercept and step} -body {
    set codes {}
    set vrefs {}
    for {set c 0} {$c < 32} {incr c} {
        lappend codes $c
        lappend vrefs [expr {0.4705 + 0.00197 * $c}]
    }
    set line [::fit::trim_line $codes $vrefs]
    list [format %.9f [dict get $line vref_code0_v]] [format %.9f [dict get $line trim_step_v]]
} -result {0.470500000 0.001970000}

test temperature-quartic {a quartic about 27 C returns its relative coefficients} -body {
    set temps {}
    set vrefs {}
    for {set t -40} {$t <= 125} {incr t 5} {
        set dT [expr {$t - 27.0}]
        lappend temps $t
        lappend vrefs [expr {0.5 * (1 + 1.5e-6 * $dT - 4e-8 * $dT ** 2 + 2e-10 * $dT ** 3
            - 3e-12 * $dT ** 4)}]
    }
    misses [::fit::temperature_shape $temps $vrefs 27] \
        {tc1_per_c 1.5e-6 tc2_per_c2 -4e-8 tc3_per_c3 2e-10 tc4_per_c4 -3e-12} \
        {tc1_per_c 1e-6 tc2_per_c2 1e-6 tc3_per_c3 1e-6 tc4_per_c4 1e-6}
} -result {}

test temperature-few {four points cannot give a quartic} -body {
    ::fit::temperature_shape {0 10 20 30} {0.5 0.5 0.5 0.5} 27
} -returnCodes error -match glob -result {*at least 5 points*}

test line-range {only supplies from low to high count} -body {
    set supplies {3.6 3.3 3.0 2.6 2.3 2.0 1.5}
    set vrefs [lmap vdd $supplies {expr {0.5 + 1.5e-5 * ($vdd - 3.3)}}]
    lset vrefs end 0.3
    lset vrefs end-1 0.49
    format %.6g [::fit::line_sensitivity $supplies $vrefs 2.3 3.6]
} -result 1.5e-05

test line-empty {a range without two supplies fails} -body {
    ::fit::line_sensitivity {3.6 2.0} {0.5 0.5} 2.3 3.5
} -returnCodes error -match glob -result {*fewer than two supplies*}

test supply-minimum {the lowest supply of an unbroken run within 1 %} -body {
    ::fit::supply_minimum {3.6 3.0 2.0 1.6 1.5 1.4 1.3 1.2} \
        {0.5 0.5 0.5 0.498 0.496 0.49 0.3 0.0} 0.5 0.01
} -result 1.5

test supply-minimum-dip {a dip above a good supply ends the run} -body {
    ::fit::supply_minimum {3.6 3.0 2.0 1.6 1.5} {0.5 0.5 0.48 0.5 0.5} 0.5 0.01
} -result 3.0

test supply-minimum-none {Vref outside the band at the highest supply fails} -body {
    ::fit::supply_minimum {3.6 3.0} {0.45 0.5} 0.5 0.01
} -returnCodes error -match glob -result {*highest supply*}

test rejection-fit {a supply gain of known form gives its signed line gain, Ahf and pole} -body {
    set freqs {}
    set gains {}
    set reals {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        set gain [::fit::supply_gain -3e-5 0.04 5e5 $f]
        lappend freqs $f
        lappend gains $gain
        lappend reals [expr {-$gain}]
    }
    set result [::fit::supply_rejection $freqs $gains $reals]
    list [format %.4g [dict get $result line_gain]] \
        [format %.3g [dict get $result supply_gain_hf]] \
        [expr {abs([dict get $result supply_pole] / 5e5 - 1) < 0.01}] \
        [expr {abs([dict get $result worst_error_db]) < 0.05}]
} -result {-3e-05 0.04 1 1}

test rejection-zero {a gain of zero in the checked range fails} -body {
    ::fit::supply_rejection {1 100 1000 10000 100000} {1.5e-5 1.5e-5 0 1e-4 1e-3} {1 1 1 1 1}
} -returnCodes error -match glob -result {*expected positive values}

test rejection-few {a run with too few points in the checked range fails} -body {
    ::fit::supply_rejection {1 10 1e6} {1e-5 1e-5 1e-2} {1 1 1}
} -returnCodes error -match glob -result {*fewer than three points*}

test settle-time {the entry into the band for good, interpolated} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set vrefs {0 0.2 0.49 0.502 0.4994 0.5 0.5 0.5 0.5 0.5 0.5}
    format %.3f [::fit::settle_time $times $vrefs 0.001]
} -result 4.167

test settle-dead {a reference that stays at 0 fails} -body {
    ::fit::settle_time {0 1 2 3} {0 0 0 0} 0.001
} -returnCodes error -match glob -result {*did not start*}

test settle-late {a reference still moving at the end fails} -body {
    set times {}
    set vrefs {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 2e-6}]
        lappend vrefs [expr {0.5 * (1.0 - exp(-$k / 20.0))}]
    }
    ::fit::settle_time $times $vrefs 0.001
} -returnCodes error -match glob -result {*too late*}

test startup-time {the start-up time of the fit meets the model's stepped law} -body {
    lmap ramp {{3.3 10} {3.3 300} {2.3 10} {2.3 300} {3.6 10} {3.6 50}} {
        lassign $ramp supply us
        set duration [expr {$us * 1e-6}]
        expr {abs([::fit::startup_time $truth $supply $duration] - [truth_settling $supply $duration]) < 2e-8}
    }
} -result {1 1 1 1 1 1}

test startup-time-low {a ramp that ends below vdd_on_v never starts} -body {
    ::fit::startup_time $truth 1.7 1e-5
} -result Inf

test startup-fit {the start-up fit is never early on its ramps and follows the law closely} -body {
    set ramps [lmap ramp $::fit::fitRamps {
        lassign $ramp supply us
        list $supply [expr {$us * 1e-6}] [truth_settling $supply [expr {$us * 1e-6}]]
    }]
    set params [dict merge $truth [::fit::startup_fit $truth $ramps 1.5]]
    lmap ramp [concat $::fit::fitRamps $::fit::checkRamps] {
        lassign $ramp supply us
        set duration [expr {$us * 1e-6}]
        set model [::fit::startup_time $params $supply $duration]
        set settled [truth_settling $supply $duration]
        expr {$model >= $settled && $model <= 1.1 * $settled + 3e-6}
    }
} -result {1 1 1 1 1 1 1 1}

test startup-fit-supply {ramps that miss a supply of the grid cannot fit the start-up} -body {
    ::fit::startup_fit $truth {{3.3 1e-5 3.5e-5} {3.6 1e-5 3.4e-5}} 1.5
} -returnCodes error -result {fit: the start-up needs a ramp to 2.3 V}

test model-vref {the static equation at a point, and off below vdd_min_v} -body {
    set params [dict merge $truth {tc2_per_c2 0 tc3_per_c3 0 tc4_per_c4 0}]
    list [format %.9f [::fit::model_vref $params 37 3.6 15]] \
        [::fit::model_vref $params 27 1.3 15]
} -result [list [format %.9f [expr {(0.4705 + 0.00197 * 15) * (1 + 1.5e-5)}]] 0.0]

# fit of whole run folders
#   Ahf is the largest gain of the run, which lies a little under the asymptote at 10 MHz,
#   and the line gain is read at 1 Hz, a little above the zero.
set startupKeys {vdd_on_v startup_delay_low_s startup_delay_mid_s startup_delay_high_s}
test fit-exact {every parameter but the start-up's is recovered from noise-free blocks} -body {
    set tolerances [dict map {key value} [dict remove $truth {*}$startupKeys] {
        switch -glob -- $key {
            line_gain_* { expr {1e-4} }
            supply_gain_hf_* - supply_pole_* { expr {0.005} }
            default { expr {1e-6} }
        }
    }]
    misses [fitted exact] $truth [dict merge $tolerances {
        temp_nominal_c {abs 0} vdd_nominal_v {abs 0} vcurve_per_c {abs 1e-12}
        vcurve_temp_c {abs 0} vdd_min_v {abs 1e-9}
    }]
} -result {}

# Ahf is the largest gain, so 1 % noise on the gains moves Ahf and the pole by up to 3 %,
# and the realistic second pole at 3 MHz puts the peak up to a fifth under the asymptote.
test fit-noisy {every parameter is recovered from blocks with 0.2 uV and 1 % noise} -body {
    misses [fitted noisy] $truth {
        vref_code0_v 1e-6 trim_step_v 1e-5
        tc1_per_c 0.02 tc2_per_c2 0.02 tc3_per_c3 0.02 tc4_per_c4 0.02
        line_gain_room_low_v_per_v 0.03 supply_gain_hf_room_high_v_per_v 0.03
        supply_pole_room_high_hz 0.05 supply_pole_hot_low_hz 0.05
        vdd_min_v {abs 1e-9}
    }
} -result {}

test fit-startup {the fitted start-up is never early on the truth's ramps} -body {
    set params [fitted exact]
    lmap ramp {{3.3 10} {3.3 30} {3.3 85} {3.3 300} {2.3 10} {2.3 50} {3.6 10} {3.6 50}} {
        lassign $ramp supply us
        set duration [expr {$us * 1e-6}]
        expr {[::fit::startup_time $params $supply $duration] >= [truth_settling $supply $duration]}
    }
} -result {1 1 1 1 1 1 1 1}

test fit-keys {the fit returns the model's parameters in the model's order} -body {
    set handle [open [file join $::model::root model sylgap.sv] r]
    set text [read $handle]
    close $handle
    set names [lmap {- name} [regexp -all -inline -line {^\s*parameter real (\w+) =} $text] {
        if {$name eq "update_step_s"} continue
        set name
    }]
    expr {[dict keys [fitted exact]] eq $names}
} -result 1

test fit-static {a fit of the scan and sweep alone gives the static curve of the blocks} -body {
    set params [::fit::fit_static $folder(exact) $code 3.3 27]
    misses $params $truth {
        vref_code0_v 1e-6 trim_step_v 1e-6
        tc1_per_c 1e-4 tc2_per_c2 1e-4 tc3_per_c3 1e-4 tc4_per_c4 1e-4
    }
} -result {}

test check-exact {the fit of noise-free blocks passes the check in Icarus} -body {
    dict size [dict get [::fit::check [fitted exact] $folder(exact) $code] groups]
} -result 32

test check-noisy {the fit of noisy blocks passes the check} -body {
    dict size [dict get [::fit::check [fitted noisy] $folder(noisy) $code] groups]
} -result 32

test check-realistic {the fit of realistic blocks passes the check} -body {
    dict size [dict get [::fit::check [fitted realistic] $folder(realistic) $code] groups]
} -result 32

test check-static {a check of the scan and sweep alone compares those two} -body {
    set params [::fit::fit_static $folder(exact) $code 3.3 27]
    dict keys [dict get [::fit::check $params $folder(exact) $code 0] groups]
} -result {{trim scan (vref_code0_v, trim_step_v)} {temperature sweep (tc1_per_c .. tc4_per_c4, vcurve_per_c, vcurve_temp_c)}}

test check-figures {the figures of the check come from the model's Icarus runs} -body {
    set figures [dict get [::fit::check [fitted exact] $folder(exact) $code] figures]
    list [expr {abs([dict get $figures trim_step_v] / 0.00197 - 1) < 1e-4}] \
        [expr {abs([dict get $figures psrr_10k_db] + 20 * log10([truth_gain 3.3 27 1e4])) < 0.1}] \
        [expr {[dict get $figures supply_err_db] < 0.1}] \
        [expr {[dict get $figures settled_early_s] < 0}] \
        [dict get $figures vdd_min_v] [lsort [dict keys [dict get $figures settled_s]]]
} -result {1 1 1 1 1.5 {2.3 3.3 3.6}}

test fit-realistic {the realistic blocks give the values they were drawn around} -body {
    misses [fitted realistic] $truth {
        vref_code0_v 1e-5 trim_step_v 1e-4
        supply_gain_hf_room_low_v_per_v 0.25 supply_pole_room_low_hz 0.25
        supply_gain_hf_hot_high_v_per_v 0.25 supply_pole_hot_high_hz 0.25
    }
} -result {}

# The vertex term takes up most of the kinked curve, so its bow is small and half of it
# stays within the check's tenth of the spread; a bow doubled or swapped does not.
test check-realistic-bow {on the kinked curve a bow off by 2 or swapped fails too} -body {
    lmap factor {2 -1} {
        string match "*temperature sweep*" [check_scaled realistic tc2_per_c2 $factor]
    }
} -result {1 1}

test check-realistic-vcurve {on the kinked curve a V-curve term off by 2 or swapped fails} -body {
    lmap factor {2 0.5 -1} {
        string match "*temperature sweep*" [check_scaled realistic vcurve_per_c $factor]
    }
} -result {1 1 1}

test temperature-vertex {the vertex of a kinked curve is found} -body {
    set temps {}
    set vrefs {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temps $t
        lappend vrefs [expr {0.5 * (1 + 1e-6 * ($t - 27) - 2e-8 * ($t - 27) ** 2
            + 2e-5 * (abs($t - 40.0) - 13.0))}]
    }
    set shape [::fit::temperature_shape $temps $vrefs 27]
    list [dict get $shape vcurve_temp_c] [format %.3g [dict get $shape vcurve_per_c]] \
        [format %.3g [dict get $shape tc1_per_c]]
} -result {40.0 2e-05 1e-06}

test temperature-smooth {a smooth curve gets no vertex} -body {
    set temps {}
    set vrefs {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temps $t
        lappend vrefs [expr {0.5 * (1 + 1e-6 * ($t - 27) - 2e-8 * ($t - 27) ** 2)}]
    }
    set shape [::fit::temperature_shape $temps $vrefs 27]
    list [dict get $shape vcurve_temp_c] [dict get $shape vcurve_per_c]
} -result {27 0.0}

# parameters off by 2 or with the sign swapped
#   A pole frequency has no sign, so it is scaled both ways. The sign of Ahf does not show
#   in a magnitude, and neither does that of a line gain at one supply. A start-up delay
#   halved is early and one doubled is too late on its own ramp. A start-up threshold
#   halved lies below vdd_min_v, so the model restarts on the supply steps below it.
foreach {group key factors} {
    {trim scan} vref_code0_v {2 -1}
    {trim scan} trim_step_v {2 -1}
    {temperature sweep} tc1_per_c {2 -1}
    {temperature sweep} tc2_per_c2 {2 -1}
    {temperature sweep} tc3_per_c3 {2 -1}
    {temperature sweep} tc4_per_c4 {2 -1}
    {line sensitivity} line_gain_room_low_v_per_v {2 -1}
    {line sensitivity} line_gain_room_mid_v_per_v {-1}
    {supply minimum} vdd_min_v {2 -1}
    {supply rejection at 2.3 V, -40 C} line_gain_cold_low_v_per_v {2}
    {supply rejection at 3.6 V, 125 C} supply_gain_hf_hot_high_v_per_v {2 0.5}
    {supply rejection at 2.3 V, 125 C} supply_pole_hot_low_hz {2 0.5}
    {supply rejection at 3.6 V, -40 C} supply_pole_cold_high_hz {2 0.5}
    {supply rejection at 3.3 V, 60 C} supply_pole_warm_mid_hz {2 0.5}
    {supply rejection at 2.3 V, 45 C} line_gain_mild_low_v_per_v {2}
    {supply rejection at 3.3 V, 90 C, held out} supply_gain_hf_warm_mid_v_per_v {2 0.5}
    {start-up on the 10 us ramp to 2.3 V} startup_delay_low_s {2 0.5}
    {start-up on the 10 us ramp to 3.3 V} startup_delay_mid_s {2 0.5}
    {start-up on the 10 us ramp to 3.6 V} startup_delay_high_s {2 0.5}
    {supply minimum} vdd_on_v {0.5}
} {
    foreach factor $factors {
        test check-$key-$factor "$key times $factor fails the $group" -body {
            check_scaled exact $key $factor
        } -match glob -result "fit: check failed:*$group*"
    }
}

test check-vdd_on_v-2 {a start-up threshold doubled, above 2.3 V, stops the check} -body {
    check_scaled exact vdd_on_v 2
} -match glob -result {model: vvp failed: *copy 0 not running before the step*}

# broken run folders
foreach {block case result} {
    scan missing {fit: no such file: *scan.txt}
    sweep garbled.txt {*sweep.txt line 2: expected 2 columns, got 5}
    supply nan.txt {*supply.txt line 2: not a finite number: nan}
    psrr_room_mid short.txt {*psrr_room_mid.txt line 1: expected 3 columns, got 2}
    psrr_hot_high missing {fit: no such file: *psrr_hot_high.txt}
    psrr_3v3_90c missing {fit: no such file: *psrr_3v3_90c.txt}
    ramp_3v3_300us empty.txt {*ramp_3v3_300us.txt holds no rows}
    ramp_2v3_50us missing {fit: no such file: *ramp_2v3_50us.txt}
} {
    test fit-broken-$block "a $block block from $case fails the fit" -body {
        ::fit::fit_blocks [broken_blocks $block $case] $code 3.3 27
    } -returnCodes error -match glob -result $result
}

test fit-scan-gap {a scan that repeats a code in place of another fails} -body {
    set dir [broken_blocks scan missing]
    set rows {}
    for {set c 0} {$c < 32} {incr c} {
        lappend rows [list [expr {$c == 7 ? 8 : $c}] [expr {0.4705 + 0.00197 * $c}]]
    }
    write_table [file join $dir scan.txt] "code, vref (V)" $rows
    ::fit::fit_blocks $dir $code 3.3 27
} -returnCodes error -result {fit: the scan lacks code 7 or repeats one}

test fit-wrong-code {blocks fitted under another code fail} -body {
    ::fit::fit_blocks $folder(exact) 16 3.3 27
} -returnCodes error -match glob -result {fit: the sweep at 27 C gives 0.500050 V, not the scan's 0.502020 V at code 16}

test check-broken {a broken block fails the check too} -body {
    ::fit::check [fitted exact] [broken_blocks sweep nan.txt] $code
} -returnCodes error -match glob -result {*sweep.txt line 2: not a finite number: nan}

# parameter file
test params-round-trip {a written file reads back as the same dict} -body {
    set path [file join [makeDirectory params] sylgap.params]
    ::fit::write_params $path $truth
    set back [::fit::read_params $path]
    list [expr {[dict keys $back] eq [lrange $::fit::keys 0 end]}] \
        [lmap key $::fit::keys {expr {[dict get $back $key] == [dict get $truth $key]}}]
} -result [list 1 [lrepeat [llength $::fit::keys] 1]]

test params-fitted {fitted values survive the file to nine digits} -body {
    set path [file join [makeDirectory params] fitted.params]
    ::fit::write_params $path [fitted exact]
    set back [::fit::read_params $path]
    misses $back [fitted exact] [dict map {key value} $back {expr {1e-8}}]
} -result {}

test params-check {the parameters read back from their file pass the check} -body {
    set path [file join [makeDirectory params] realistic.params]
    ::fit::write_params $path [fitted realistic]
    dict size [dict get [::fit::check [::fit::read_params $path] $folder(realistic) $code] groups]
} -result 32

test params-title {the file begins with its title line} -body {
    set path [file join [makeDirectory params] sylgap.params]
    ::fit::write_params $path $truth
    set handle [open $path r]
    set first [gets $handle]
    close $handle
    set first
} -result {# sylgap model parameters, fitted by model/fit.tcl}

# Write a parameter file and edit its text
proc edited_params {from to} {
    global truth
    set path [file join [makeDirectory params] edited.params]
    ::fit::write_params $path $truth
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line $from $text $to]
    close $handle
    return $path
}

test params-missing {a missing key fails} -body {
    ::fit::read_params [edited_params {^vdd_min_v .*$} ""]
} -returnCodes error -match glob -result {*lacks parameter vdd_min_v}

test params-unknown {an unknown key fails} -body {
    ::fit::read_params [edited_params {^(startup_delay_mid_s .*)$} "\\1\nsettle_time_s 1e-5"]
} -returnCodes error -match glob -result {*unknown parameter settle_time_s}

test params-duplicate {a key given twice fails} -body {
    ::fit::read_params [edited_params {^(trim_step_v .*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {*trim_step_v given twice}

test params-text {a value that is not a number fails} -body {
    ::fit::read_params [edited_params {^(tc2_per_c2) .*$} "\\1 -4e-8x"]
} -returnCodes error -match glob -result {*tc2_per_c2 is not a number: -4e-8x}

test params-nan {a NaN value fails} -body {
    ::fit::read_params [edited_params {^(supply_pole_room_low_hz) .*$} "\\1 nan"]
} -returnCodes error -match glob -result {*supply_pole_room_low_hz is not a number: nan}

test params-garbled {a line without its value fails} -body {
    ::fit::read_params [edited_params {^(vref_code0_v) .*$} "\\1"]
} -returnCodes error -match glob -result {*expected a name and a value}

test params-write-incomplete {writing a dict without every key fails} -body {
    ::fit::write_params [file join [makeDirectory params] short.params] \
        [dict remove $truth tc4_per_c4]
} -returnCodes error -result {fit: parameter tc4_per_c4 is missing}

cleanupTests
file delete -force $scratch
