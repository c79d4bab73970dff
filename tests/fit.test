# Model parameter fit tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit.tcl]

set cases [file normalize [file join [file dirname [info script]] cases model]]
set ::fit::verbose 0

# Keep the scratch folders out of the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fit_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Known parameters in the magnitudes of the typical corner, each temperature term
# large enough to move the curve by a fifth of its bow or more
set truth [dict create \
    temp_nominal_c 27 vdd_nominal_v 3.3 vref_code0_v 0.4705 trim_step_v 0.00197 \
    tc1_per_c 1.5e-6 tc2_per_c2 -4e-8 tc3_per_c3 2e-10 tc4_per_c4 -3e-12 \
    vcurve_per_c 0 vcurve_temp_c 27 \
    line_sensitivity_v_per_v 1.5e-5 supply_gain_hf_v_per_v 0.03 supply_pole_hz 3e5 \
    vdd_min_v 1.4 vdd_on_v 1.55 startup_delay_s 3e-5]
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

# Write the five blocks of a run folder
#   kind is exact (the model's own equations), noisy (the same with noise from a fixed
#   seed) or realistic (shapes the model only approximates).
proc make_blocks {dir kind} {
    global truth code
    expr {srand(4711)}
    set sigma [expr {$kind eq "noisy" ? 2e-7 : 0.0}]
    set gainSigma [expr {$kind eq "noisy" ? 0.01 : 0.0}]
    set v0 [dict get $truth vref_code0_v]
    set step [dict get $truth trim_step_v]
    set a0 [dict get $truth line_sensitivity_v_per_v]
    set gainHf [dict get $truth supply_gain_hf_v_per_v]
    set pole [dict get $truth supply_pole_hz]
    set vddOn [dict get $truth vdd_on_v]
    set delay [dict get $truth startup_delay_s]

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
        set vref [::fit::model_vref $truth 27 $vdd $code]
        if {$kind eq "realistic"} {
            set vref [expr {$vref + 2e-6 * ($vdd - 3.3) ** 2}]
            if {$vdd > 1.2} {
                set vref [expr {$vref - 0.47 * exp(-($vdd - 1.2) / 0.04)}]
            } else {
                set vref [expr {0.1 * $vdd}]
            }
        }
        lappend rows [list $vdd [expr {$vref + $sigma * [gauss]}]]
    }
    write_table [file join $dir supply.txt] "vdd (V), vref (V)" $rows

    # sweep the supply gain, with a second pole at 3 MHz in the realistic case
    set rows {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        set gain [::fit::supply_gain $a0 $gainHf $pole $f]
        if {$kind eq "realistic"} {
            set gain [expr {$gain / sqrt(1.0 + ($f / 3e6) ** 2)}]
        }
        lappend rows [list $f [expr {$gain * (1.0 + $gainSigma * [gauss])}]]
    }
    write_table [file join $dir psrr.txt] "frequency (Hz), gain (V/V)" $rows

    # ramp the supply and start the reference
    #   The realistic start-up waits 2 us, rings at 125 kHz and is sampled unevenly.
    set rows {}
    set tau [expr {$delay / log(1000.0)}]
    set on [expr {1e-5 * $vddOn / 3.3}]
    set t 0.0
    while {$t <= 200e-6 + 1e-12} {
        set vdd [expr {$t < 1e-5 ? 3.3 * $t / 1e-5 : 3.3}]
        set vref 0.0
        if {$kind ne "realistic" && $t >= $on} {
            set target [::fit::model_vref $truth 27 $vdd $code]
            set vref [expr {$target * (1.0 - exp(-($t - $on) / $tau))}]
        } elseif {$kind eq "realistic" && $t >= $on + 2e-6} {
            set target [::fit::model_vref $truth 27 $vdd $code]
            set age [expr {$t - $on - 2e-6}]
            set vref [expr {$target * (1.0 - exp(-$age / $tau) * cos(6.283185307179586 * 125e3 * $age))}]
        }
        lappend rows [list $t $vdd [expr {$vref + $sigma * [gauss]}]]
        if {$kind eq "realistic"} {
            set t [expr {$t + ($t < 12e-6 ? 2e-8 : 1.3e-7)}]
        } else {
            set t [expr {$t + 5e-8}]
        }
    }
    write_table [file join $dir startup.txt] "time (s), vdd (V), vref (V)" $rows

    # ramp the supply slowly: the core starts at vdd_on_v, and the realistic one creeps
    # up from 0.3 V before it
    set rows {}
    for {set k 0} {$k <= 2100} {incr k} {
        set t [expr {$k * 5e-7}]
        set vdd [expr {min(3.3 * $t / 1e-3, 3.3)}]
        set vref 0.0
        if {$vdd >= $vddOn} {
            set vref [::fit::model_vref $truth 27 $vdd $code]
        } elseif {$kind eq "realistic" && $vdd > 0.3} {
            set vref [expr {0.02 * ($vdd - 0.3)}]
        }
        lappend rows [list $t $vdd [expr {$vref + $sigma * [gauss]}]]
    }
    write_table [file join $dir ramp.txt] "time (s), vdd (V), vref (V)" $rows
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

test rejection-top {points above the largest gain are left out} -body {
    set freqs {}
    set gains {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        lappend freqs $f
        set gain [::fit::supply_gain 1.5e-5 0.03 3e5 $f]
        # fall steeply above 1 MHz
        if {$f > 1.001e6} {
            set gain [expr {$gain * (1e6 / $f) ** 3}]
        }
        lappend gains $gain
    }
    # Ahf is the largest gain, below the asymptote here, so the zero is what must match
    set result [::fit::supply_rejection $freqs $gains 1.5e-5]
    set zero [expr {[dict get $result supply_pole_hz] * 1.5e-5
                    / [dict get $result supply_gain_hf_v_per_v]}]
    list [format %.4g [dict get $result supply_gain_hf_v_per_v]] \
        [expr {abs($zero / 150.0 - 1) < 0.01}] \
        [format %.0f [dict get $result top_hz]] \
        [expr {abs([dict get $result worst_error_db]) < 1.0}]
} -result {0.02873 1 1000000 1}

test rejection-zero {a gain of zero fails} -body {
    ::fit::supply_rejection {1 10 100 1000} {1.5e-5 0 1e-4 1e-3} 1.5e-5
} -returnCodes error -match glob -result {*expected positive values}

test supply-on {the first supply within the band of the final value} -body {
    ::fit::supply_on {0 1 2 3 4} {0.5 1.0 1.5 2.0 2.5} {0 0.2 0.497 0.5 0.5} 0.01
} -result 1.5

test supply-on-overshoot {a pass through the band before an overshoot does not count} -body {
    ::fit::supply_on {0 1 2 3 4} {1.2 1.25 1.3 1.35 1.4} {0.3 0.5 0.62 0.502 0.5} 0.01
} -result 1.35

test supply-on-never {a reference that never reaches its band fails} -body {
    ::fit::supply_on {0 1 2} {1.0 2.0 3.0} {0 0 0.05} 0.01
} -returnCodes error -match glob -result {*did not start*}

test startup-never {a supply that never reaches the minimum fails} -body {
    ::fit::startup {0 1e-5 2e-5} {0 1.0 1.0} {0 0 0} 1.4 0.001
} -returnCodes error -match glob -result {*never reaches 1.4 V*}

test startup-dead {a reference that stays at 0 fails} -body {
    ::fit::startup {0 1e-5 2e-5 3e-5} {0 3.3 3.3 3.3} {0 0 0 0} 1.4 0.001
} -returnCodes error -match glob -result {*did not start*}

test startup-late {a reference still moving at the end fails} -body {
    set times {}
    set vdds {}
    set vrefs {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 2e-6}]
        lappend vdds 3.3
        lappend vrefs [expr {0.5 * (1.0 - exp(-$k / 20.0))}]
    }
    ::fit::startup $times $vdds $vrefs 1.4 0.001
} -returnCodes error -match glob -result {*too late*}

test model-vref {the DC equation at a point, and off below vdd_min_v} -body {
    set params [dict merge $truth {tc2_per_c2 0 tc3_per_c3 0 tc4_per_c4 0}]
    list [format %.9f [::fit::model_vref $params 37 3.6 15]] \
        [::fit::model_vref $params 27 1.3 15]
} -result [list [format %.9f [expr {(0.4705 + 0.00197 * 15) * (1 + 1.5e-5) + 1.5e-5 * 0.3}]] 0.0]

# fit of whole run folders
test fit-exact {every parameter is recovered from noise-free blocks} -body {
    misses [fitted exact] $truth {
        temp_nominal_c {abs 0} vdd_nominal_v {abs 0}
        vref_code0_v 1e-8 trim_step_v 1e-6
        tc1_per_c 1e-6 tc2_per_c2 1e-6 tc3_per_c3 1e-6 tc4_per_c4 1e-6
        line_sensitivity_v_per_v 1e-6 supply_gain_hf_v_per_v 0.005 supply_pole_hz 0.005
        vdd_min_v {abs 1e-9} vdd_on_v {abs 2e-3} startup_delay_s 1e-3
    }
} -result {}

# Ahf is the largest gain, so 1 % noise on the gains moves Ahf and the pole by up to 3 %,
# and the realistic second pole at 3 MHz puts the peak about 10 % under the asymptote.
test fit-noisy {every parameter is recovered from blocks with 0.2 uV and 1 % noise} -body {
    misses [fitted noisy] $truth {
        temp_nominal_c {abs 0} vdd_nominal_v {abs 0}
        vref_code0_v 1e-6 trim_step_v 1e-5
        tc1_per_c 0.02 tc2_per_c2 0.02 tc3_per_c3 0.02 tc4_per_c4 0.02
        line_sensitivity_v_per_v 0.03 supply_gain_hf_v_per_v 0.03 supply_pole_hz 0.03
        vdd_min_v {abs 1e-9} vdd_on_v {abs 2e-3} startup_delay_s 0.002
    }
} -result {}

test fit-keys {the fit returns every key in file order} -body {
    expr {[dict keys [fitted exact]] eq [lrange $::fit::keys 0 end]}
} -result 1

test check-exact {the fit of noise-free blocks passes the check} -body {
    dict size [::fit::check [fitted exact] $folder(exact) $code]
} -result 7

test check-noisy {the fit of noisy blocks passes the check} -body {
    dict size [::fit::check [fitted noisy] $folder(noisy) $code]
} -result 7

test check-realistic {the fit of realistic blocks passes the check} -body {
    dict size [::fit::check [fitted realistic] $folder(realistic) $code]
} -result 7

test fit-realistic {the realistic blocks give the values they were drawn around} -body {
    misses [fitted realistic] $truth {
        vref_code0_v 1e-5 trim_step_v 1e-4 vdd_min_v {abs 1e-9}
        supply_gain_hf_v_per_v 0.1 supply_pole_hz 0.15 startup_delay_s 0.1
        vdd_on_v {abs 2e-3}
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
#   in a magnitude, and the check holds it to the fit's positive convention.
foreach {group key factors} {
    {trim scan} vref_code0_v {2 -1}
    {trim scan} trim_step_v {2 -1}
    {temperature sweep} tc1_per_c {2 -1}
    {temperature sweep} tc2_per_c2 {2 -1}
    {temperature sweep} tc3_per_c3 {2 -1}
    {temperature sweep} tc4_per_c4 {2 -1}
    {line sensitivity} line_sensitivity_v_per_v {2 0.5 -1}
    {supply minimum} vdd_min_v {2 -1}
    {supply on} vdd_on_v {2 -1}
    {supply rejection} supply_gain_hf_v_per_v {2 0.5 -1}
    {supply rejection} supply_pole_hz {2 0.5}
    {start-up delay} startup_delay_s {2 0.5 -1}
} {
    foreach factor $factors {
        test check-$key-$factor "$key times $factor fails the $group" -body {
            check_scaled exact $key $factor
        } -match glob -result "fit: check failed:*$group (*"
    }
}

# broken run folders
foreach {block case result} {
    scan missing {fit: no such file: *scan.txt}
    sweep garbled.txt {*sweep.txt line 2: expected 2 columns, got 5}
    supply nan.txt {*supply.txt line 2: not a finite number: nan}
    psrr short.txt {*psrr.txt holds 3 rows, expected at least 8}
    startup empty.txt {*startup.txt holds no rows}
    ramp missing {fit: no such file: *ramp.txt}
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
    dict size [::fit::check [::fit::read_params $path] $folder(realistic) $code]
} -result 7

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
    ::fit::read_params [edited_params {^(startup_delay_s .*)$} "\\1\nsettle_time_s 1e-5"]
} -returnCodes error -match glob -result {*unknown parameter settle_time_s}

test params-duplicate {a key given twice fails} -body {
    ::fit::read_params [edited_params {^(trim_step_v .*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {*trim_step_v given twice}

test params-text {a value that is not a number fails} -body {
    ::fit::read_params [edited_params {^(tc2_per_c2) .*$} "\\1 -4e-8x"]
} -returnCodes error -match glob -result {*tc2_per_c2 is not a number: -4e-8x}

test params-nan {a NaN value fails} -body {
    ::fit::read_params [edited_params {^(supply_pole_hz) .*$} "\\1 nan"]
} -returnCodes error -match glob -result {*supply_pole_hz is not a number: nan}

test params-garbled {a line without its value fails} -body {
    ::fit::read_params [edited_params {^(vref_code0_v) .*$} "\\1"]
} -returnCodes error -match glob -result {*expected a name and a value}

test params-write-incomplete {writing a dict without every key fails} -body {
    ::fit::write_params [file join [makeDirectory params] short.params] \
        [dict remove $truth tc4_per_c4]
} -returnCodes error -result {fit: parameter tc4_per_c4 is missing}

cleanupTests
file delete -force $scratch
