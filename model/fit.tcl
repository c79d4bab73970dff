# Parameter fit of the sylgap model

source [file join [file dirname [info script]] simulate.tcl]
source [file join [file dirname [info script]] .. benches lib textfile.tcl]

package require math::linearalgebra
package require math::interpolate

namespace eval ::fit {
    namespace export read_table trim_line temperature_shape line_sensitivity \
        supply_minimum supply_rejection settle_time startup_time startup_fit model_vref \
        fit_static fit_blocks check write_params read_params

    # parameter file keys, in file order
    variable keys $::model::keys
    variable title "# sylgap model parameters, fitted by model/fit.tcl"

    # conditions of the blocks
    variable codes 32
    variable lineLow 2.3
    variable lineHigh 3.6
    variable dropoutTolerance 0.01
    variable settleTolerance 0.001

    # supply ramps from 0 V of the start-up fit and of its held-out check, each a final
    # supply (V) and a ramp time (us)
    variable fitRamps {{3.3 10} {3.3 300} {2.3 10} {3.6 10}}
    variable checkRamps {{3.3 85} {2.3 50} {2.3 300} {3.6 50}}

    # The model's settled output must follow the circuit's entry into its band by this
    # share of the circuit's time plus a fixed margin on every ramp of the fit, so that
    # a ramp between two of them is not early either.
    variable settleMargin 0.05
    variable settleMarginS 2e-6

    # Supply grid: columns of supply (V) and rows of temperature (C), the room row at
    # the nominal temperature. A supply of 3.3 V sits between the ends, because the line
    # gain dips there. The supply gain steps up by about 3.7 dB between 52 and 60 C at
    # 3.3 V, and the mild and warm rows bracket that step. Inside it the model, linear
    # between the rows, reads up to about 1.8 dB high.
    variable supplyColumns {low 2.3 mid 3.3 high 3.6}
    variable temperatureRows {cold -40 room 27 mild 45 warm 60 hot 125}

    # points off the grid at which the supply gain is checked, each a supply and a
    # temperature
    variable heldOutGains {{3.3 90}}

    # range and tolerance of the supply gain check
    variable rejectionFrom 100
    variable rejectionTo 1e5
    variable rejectionTolerance 1.5

    # least rows of each block file
    variable minimumRows {scan 32 sweep 8 supply 8 psrr 8 ramp 20}

    # set to 0 to keep the fit and the check quiet
    variable verbose 1
}

# Return the points of the supply grid as lists of name, supply and temperature
proc ::fit::supply_points {} {
    variable supplyColumns
    variable temperatureRows
    set points {}
    foreach {row temp} $temperatureRows {
        foreach {column supply} $supplyColumns {
            lappend points [list ${row}_$column $supply $temp]
        }
    }
    return $points
}

# Return the name of the block of a supply gain off the grid
proc ::fit::held_out_block {supply temp} {
    return psrr_[string map {. v - m} [format %.1f $supply]]_[string map {- m} [format %g $temp]]c
}

# Return the name of the block of one supply ramp
proc ::fit::ramp_block {supply us} {
    return ramp_[string map {. v} [format %.1f $supply]]_${us}us
}

# Print one progress line
proc ::fit::note {message} {
    variable verbose
    if {$verbose} {
        puts "fit: $message"
    }
}

# Return the line number and the fields of each line of a file that holds data
#   Blank lines and # comments hold none.
proc ::fit::data_lines {path} {
    set lines {}
    set text [::textfile::contents fit $path]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend lines [list $lineno [regexp -all -inline {\S+} $line]]
    }
    return $lines
}

# Read a table of numbers, skipping blank lines and # comments
proc ::fit::read_table {path ncols {minrows 1}} {
    set rows {}
    foreach entry [data_lines $path] {
        lassign $entry lineno fields
        if {[llength $fields] != $ncols} {
            error "fit: $path line $lineno: expected $ncols columns, got [llength $fields]"
        }
        set row {}
        foreach field $fields {
            if {![is_number $field]} {
                error "fit: $path line $lineno: not a finite number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }

    if {[llength $rows] == 0} {
        error "fit: $path holds no rows"
    }
    if {[llength $rows] < $minrows} {
        error "fit: $path holds [llength $rows] rows, expected at least $minrows"
    }
    return $rows
}

# Accept a decimal number that a double holds, never NaN, Inf or hex
proc ::fit::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

# Split rows into lists of their columns
proc ::fit::columns {rows} {
    return [::math::linearalgebra::transpose $rows]
}

# Fail unless two lists pair up with enough points
proc ::fit::require_pairs {xs ys least what} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: $what needs lists of equal length"
    }
    if {[llength $xs] < $least} {
        error "fit: $what needs at least $least points, got [llength $xs]"
    }
}

# Least squares over any basis: each row of samples holds the basis values of one point
proc ::fit::least_squares {samples ys} {
    return [::math::linearalgebra::leastSquaresSVD $samples $ys]
}

# Sum of squared errors of a linear fit over its samples
proc ::fit::squared_error {samples coefficients ys} {
    set residual [::math::linearalgebra::sub [::math::linearalgebra::matmul $samples $coefficients] $ys]
    return [::math::linearalgebra::dotproduct $residual $residual]
}

# Least-squares line, returned as intercept and slope
proc ::fit::line {xs ys} {
    require_pairs $xs $ys 2 "a line"
    if {[tcl::mathfunc::min {*}$xs] == [tcl::mathfunc::max {*}$xs]} {
        error "fit: a line needs two or more distinct points"
    }
    return [least_squares [lmap x $xs {list 1.0 $x}] $ys]
}

# Interpolate y at x, in either order of xs
proc ::fit::interpolate {xs ys x} {
    set pairs [lsort -real -index 0 [lmap a $xs b $ys {list $a $b}]]
    set low [lindex $pairs 0 0]
    set high [lindex $pairs end 0]
    if {$x < $low || $x > $high} {
        error "fit: $x lies outside the table, $low to $high"
    }
    return [::math::interpolate::interp-linear [concat {*}$pairs] $x]
}

# Trim scan: vref = vref_code0_v + trim_step_v * code
proc ::fit::trim_line {codes vrefs} {
    lassign [line $codes $vrefs] code0 step
    return [dict create vref_code0_v $code0 trim_step_v $step]
}

# Temperature sweep:
#   vref = V0 * (1 + tc1 dT + tc2 dT^2 + tc3 dT^3 + tc4 dT^4
#                + vcurve (|T - Tv| - |T0 - Tv|))
#   The last term is the V-curve cell's inverted V, whose vertex Tv lies where its PTAT
#   and CTAT copies cross. The vertex is searched in 0.5 C steps, at least 5 C inside the
#   sweep, and kept only where it cuts the squared error of the plain quartic to a quarter
#   or less, so that noise on a smooth curve never buys a vertex. The fit runs in
#   dT / 100 C, because in plain degrees the columns of the basis span some eight decades
#   and the small terms are lost.
proc ::fit::temperature_shape {temps vrefs tempNominal} {
    require_pairs $temps $vrefs 5 "the temperature shape"
    set scale 100.0
    set xs [lmap t $temps {expr {($t - $tempNominal) / $scale}}]
    set quartic [lmap x $xs {list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}] [expr {$x ** 4}]}]
    set coefficients [least_squares $quartic $vrefs]
    set best [list [squared_error $quartic $coefficients $vrefs] {} $coefficients]
    set plainError [lindex $best 0]

    # search the vertex of the inverted V
    set low [expr {[tcl::mathfunc::min {*}$temps] + 5.0}]
    set high [expr {[tcl::mathfunc::max {*}$temps] - 5.0}]
    if {[llength $temps] >= 8} {
        for {set vertex $low} {$vertex <= $high + 1e-9} {set vertex [expr {$vertex + 0.5}]} {
            set samples {}
            foreach row $quartic t $temps {
                lappend samples [concat $row [expr {abs($t - $vertex) / $scale}]]
            }
            set trial [least_squares $samples $vrefs]
            set error [squared_error $samples $trial $vrefs]
            if {$error < [lindex $best 0]} {
                set best [list $error $vertex $trial]
            }
        }
    }
    lassign $best error vertex coefficients
    if {$vertex ne "" && $error > 0.25 * $plainError} {
        set vertex {}
        set coefficients [least_squares $quartic $vrefs]
    }

    # divide by the value at the nominal temperature
    set vcurve 0.0
    set v0 [lindex $coefficients 0]
    if {$vertex ne ""} {
        set vcurve [lindex $coefficients 5]
        set v0 [expr {$v0 + $vcurve * abs($tempNominal - $vertex) / $scale}]
    } else {
        set vertex $tempNominal
    }
    if {$v0 == 0} {
        error "fit: the temperature shape is zero at $tempNominal C"
    }
    set shape {}
    foreach key {tc1_per_c tc2_per_c2 tc3_per_c3 tc4_per_c4} k {1 2 3 4} {
        dict set shape $key [expr {[lindex $coefficients $k] / $v0 / $scale ** $k}]
    }
    dict set shape vcurve_per_c [expr {$vcurve / $v0 / $scale}]
    dict set shape vcurve_temp_c $vertex
    return $shape
}

# Line sensitivity: slope of vref against vdd from low to high
proc ::fit::line_sensitivity {supplies vrefs low high} {
    require_pairs $supplies $vrefs 2 "the line sensitivity"
    set inside {}
    set values {}
    foreach vdd $supplies vref $vrefs {
        if {$vdd >= $low - 1e-9 && $vdd <= $high + 1e-9} {
            lappend inside $vdd
            lappend values $vref
        }
    }
    if {[llength $inside] < 2} {
        error "fit: fewer than two supplies from $low to $high V"
    }
    return [lindex [line $inside $values] 1]
}

# Supply minimum: lowest supply from which up Vref stays within tolerance of reference
proc ::fit::supply_minimum {supplies vrefs reference tolerance} {
    require_pairs $supplies $vrefs 1 "the supply minimum"
    set band [expr {$tolerance * abs($reference)}]
    set pairs [lsort -real -decreasing -index 0 [lmap a $supplies b $vrefs {list $a $b}]]

    set lowest {}
    foreach pair $pairs {
        lassign $pair vdd vref
        if {abs($vref - $reference) > $band} break
        set lowest $vdd
    }
    if {$lowest eq ""} {
        error "fit: Vref at the highest supply lies outside [expr {$tolerance * 100}] % of $reference V"
    }
    return $lowest
}

# Supply gain |H(f)| of A0 + (Ahf - A0) s / (s + wp)
#   |H|^2 = (A0^2 fp^2 + Ahf^2 f^2) / (f^2 + fp^2), so the sign of Ahf never shows.
proc ::fit::supply_gain {a0 gainHf pole frequency} {
    set f2 [expr {$frequency * $frequency}]
    set p2 [expr {$pole * $pole}]
    return [expr {sqrt(($a0 * $a0 * $p2 + $gainHf * $gainHf * $f2) / ($f2 + $p2))}]
}

# Worst and summed squared error in dB of the supply gain over the points given
proc ::fit::rejection_error {freqs gains a0 gainHf pole} {
    set worst 0.0
    set sum 0.0
    foreach f $freqs g $gains {
        set error [expr {20.0 * log10([supply_gain $a0 $gainHf $pole $f] / $g)}]
        set sum [expr {$sum + $error * $error}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [list $worst $sum]
}

# Keep the points of a supply gain that lie in the checked range
proc ::fit::rejection_range {freqs gains} {
    variable rejectionFrom
    variable rejectionTo
    set kept {}
    foreach f $freqs g $gains {
        if {$f >= $rejectionFrom * (1 - 1e-9) && $f <= $rejectionTo * (1 + 1e-9)} {
            if {$g <= 0} {
                error "fit: supply gain $g at $f Hz, expected positive values"
            }
            lappend kept [list $f $g]
        }
    }
    if {[llength $kept] < 3} {
        error "fit: fewer than three points of the supply gain lie from $rejectionFrom to $rejectionTo Hz"
    }
    return [columns $kept]
}

# Supply rejection at one point of the grid
#   The line gain is the gain at the lowest frequency, with the sign of its real part.
#   Ahf is the largest gain of the run, so that the model bounds the ripple above its
#   pole, where the circuit's loop peaks and then falls. The pole is fitted to log|H|
#   over the checked range on a log grid, refined twice about its best point.
proc ::fit::supply_rejection {freqs gains reals} {
    require_pairs $freqs $gains 3 "the supply rejection"
    set rows [lsort -real -index 0 [lmap f $freqs g $gains r $reals {list $f $g $r}]]
    lassign [lindex $rows 0] - lowest real
    if {$lowest <= 0} {
        error "fit: supply gain $lowest at the lowest frequency, expected a positive value"
    }
    set a0 [expr {$real < 0 ? -$lowest : $lowest}]
    set gainHf [tcl::mathfunc::max {*}$gains]
    lassign [rejection_range $freqs $gains] freqs gains
    set poleFrom [expr {log10([lindex $freqs 0]) - 1}]
    set poleTo [expr {log10([tcl::mathfunc::max {*}[lmap row $rows {lindex $row 0}]]) + 2}]
    set points 81
    foreach pass {coarse fine finest} {
        set poleStep [expr {($poleTo - $poleFrom) / ($points - 1)}]
        set best {}
        for {set j 0} {$j < $points} {incr j} {
            set logPole [expr {$poleFrom + $j * $poleStep}]
            lassign [rejection_error $freqs $gains $a0 $gainHf [expr {10.0 ** $logPole}]] - sum
            if {$best eq "" || $sum < [lindex $best 1]} {
                set best [list $logPole $sum]
            }
        }

        # narrow to one step either side of the best point
        set logPole [lindex $best 0]
        set poleFrom [expr {$logPole - $poleStep}]
        set poleTo [expr {$logPole + $poleStep}]
    }

    set pole [expr {10.0 ** $logPole}]
    lassign [rejection_error $freqs $gains $a0 $gainHf $pole] worst
    return [dict create line_gain $a0 supply_gain_hf $gainHf supply_pole $pole worst_error_db $worst]
}

# Time at which Vref enters the band about its final value for good
#   The final value is the last sample, and the settled stretch must cover the last tenth
#   of the record at least, so that the last sample can stand for it.
proc ::fit::settle_time {times vrefs tolerance} {
    require_pairs $times $vrefs 2 "the start-up"
    set final [lindex $vrefs end]
    set band [expr {$tolerance * abs($final)}]
    if {abs($final) < 0.1} {
        error "fit: Vref ends at $final V, the reference did not start"
    }

    # find the last sample outside the band
    set last {}
    for {set i [expr {[llength $vrefs] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $vrefs $i] - $final) > $band} {
            set last $i
            break
        }
    }
    if {$last eq ""} {
        error "fit: Vref lies within its band from the first sample on"
    }

    # interpolate the entry into the band
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set e0 [expr {abs([lindex $vrefs $last] - $final)}]
    set e1 [expr {abs([lindex $vrefs $last+1] - $final)}]
    set settled [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]

    set record [expr {[lindex $times end] - [lindex $times 0]}]
    if {[lindex $times end] - $settled < 0.1 * $record} {
        error [format "fit: Vref settles at %.3g s, too late in a record of %.3g s to know its final value" \
            $settled $record]
    }
    return $settled
}

# Start-up delay of the model at one supply, linear between the supplies of the grid
proc ::fit::startup_delay {params vdd} {
    dict with params {}
    if {$vdd <= $supply_mid_v} {
        set points [list $supply_low_v $startup_delay_low_s $supply_mid_v $startup_delay_mid_s]
    } else {
        set points [list $supply_mid_v $startup_delay_mid_s $supply_high_v $startup_delay_high_s]
    }
    return [::math::interpolate::interp-linear $points $vdd]
}

# Time at which the model's start-up completes on a supply ramp from 0 V
#   From vdd_on_v up, the start-up advances by dt / delay(vdd). Across each stretch of
#   supply over which the delay runs linearly, d = d0 + k (v - v0), the ramp of slope s
#   gains ln(d1 / d0) / (k s), so the start-up is timed exactly, as the model's update
#   step resolves it. The fast path's wait is left out.
proc ::fit::startup_time {params final duration} {
    set on [dict get $params vdd_on_v]
    if {$final < $on} {
        return Inf
    }
    set slope [expr {$final / $duration}]
    set knots [list $on]
    foreach key {supply_low_v supply_mid_v supply_high_v} {
        set supply [dict get $params $key]
        if {$supply > $on && $supply < $final} {
            lappend knots $supply
        }
    }
    lappend knots $final

    set progress 0.0
    foreach v0 [lrange $knots 0 end-1] v1 [lrange $knots 1 end] {
        if {$v1 <= $v0} continue
        set d0 [startup_delay $params $v0]
        set d1 [startup_delay $params $v1]
        set k [expr {($d1 - $d0) / ($v1 - $v0)}]
        if {abs($d1 - $d0) <= 1e-12 * $d0} {
            set gain [expr {($v1 - $v0) / ($slope * $d0)}]
        } else {
            set gain [expr {log($d1 / $d0) / ($k * $slope)}]
        }
        if {$progress + $gain >= 1.0} {
            set rest [expr {1.0 - $progress}]
            if {abs($d1 - $d0) <= 1e-12 * $d0} {
                set vdd [expr {$v0 + $rest * $slope * $d0}]
            } else {
                set vdd [expr {$v0 + $d0 * (exp($rest * $k * $slope) - 1.0) / $k}]
            }
            return [expr {$vdd / $slope}]
        }
        set progress [expr {$progress + $gain}]
    }
    return [expr {$duration + (1.0 - $progress) * [startup_delay $params $final]}]
}

# Start-up on supply ramps from 0 V
#   ramps is a list of final supply, ramp time and settling time triples. vdd_on_v is
#   searched in 10 mV steps from vddMin up to 0.1 V below the lowest final supply, so
#   that a supply at the low end of its range starts the core with room. For each, the
#   delay at the low supply is the least that keeps the model a margin behind the circuit
#   on the ramps that end there, and the delays at the middle and high supplies follow in
#   turn on the ramps that end at or below them, by bisection, because each ramp's time
#   rises with every delay. The threshold with the least summed lateness, relative to the
#   circuit's times, wins.
proc ::fit::startup_fit {params ramps vddMin} {
    variable settleMargin
    variable settleMarginS
    set finals [lsort -real -unique [lmap ramp $ramps {lindex $ramp 0}]]
    dict with params {}
    foreach {supply name} [list $supply_low_v low $supply_mid_v mid $supply_high_v high] {
        if {[lsearch -real $finals $supply] < 0} {
            error "fit: the start-up needs a ramp to $supply V"
        }
    }
    set steps [expr {int(floor(([lindex $finals 0] - 0.1 - $vddMin) / 0.01 + 1e-9))}]
    set best {}
    for {set i 0} {$i <= $steps} {incr i} {
        set trial [dict merge $params [dict create vdd_on_v [expr {$vddMin + 0.01 * $i}]]]
        foreach {supply name} [list $supply_low_v low $supply_mid_v mid $supply_high_v high] {
            set key startup_delay_${name}_s
            dict set trial $key 0.0
            set least 1e-7
            foreach ramp $ramps {
                lassign $ramp final duration settled
                if {abs($final - $supply) > 1e-9} continue
                set target [expr {$settled * (1.0 + $settleMargin) + $settleMarginS}]
                set low $least
                set high 1e-2
                dict set trial $key $low
                if {[startup_time $trial $final $duration] >= $target} continue
                for {set pass 0} {$pass < 50} {incr pass} {
                    set middle [expr {0.5 * ($low + $high)}]
                    dict set trial $key $middle
                    if {[startup_time $trial $final $duration] >= $target} {
                        set high $middle
                    } else {
                        set low $middle
                    }
                }
                set least $high
            }
            dict set trial $key $least
        }
        set cost 0.0
        foreach ramp $ramps {
            lassign $ramp final duration settled
            set cost [expr {$cost + ([startup_time $trial $final $duration] - $settled) / $settled}]
        }
        if {$best eq "" || $cost < [lindex $best 0] - 1e-12} {
            set best [list $cost $trial]
        }
    }
    return [dict filter [lindex $best 1] key vdd_on_v startup_delay_*]
}

# Static equation of the model, used to write test blocks
proc ::fit::model_vref {params temp vdd code} {
    dict with params {}
    if {$vdd < $vdd_min_v} {
        return 0.0
    }
    set dT [expr {$temp - $temp_nominal_c}]
    set shape [expr {1.0 + $tc1_per_c * $dT + $tc2_per_c2 * $dT ** 2
        + $tc3_per_c3 * $dT ** 3 + $tc4_per_c4 * $dT ** 4
        + $vcurve_per_c * (abs($temp - $vcurve_temp_c) - abs($temp_nominal_c - $vcurve_temp_c))}]
    return [expr {($vref_code0_v + $trim_step_v * $code) * $shape}]
}

# Read the block files of a run folder: the scan and sweep, and with full the supply
# steps, the supply gains and the ramps
proc ::fit::read_blocks {dir full} {
    variable codes
    variable minimumRows
    variable fitRamps
    variable checkRamps
    set files {scan scan 2 sweep sweep 2}
    if {$full} {
        lappend files supply supply 2
        foreach point [supply_points] {
            lappend files psrr_[lindex $point 0] psrr 3
        }
        foreach point $::fit::heldOutGains {
            lappend files [held_out_block {*}$point] psrr 3
        }
        foreach ramp [concat $fitRamps $checkRamps] {
            lappend files [ramp_block {*}$ramp] ramp 3
        }
    }
    set blocks {}
    foreach {block kind ncols} $files {
        set rows [read_table [file join $dir $block.txt] $ncols [dict get $minimumRows $kind]]
        dict set blocks $block [columns $rows]
    }

    # require every code once
    set found [lsort -integer [lmap code [lindex [dict get $blocks scan] 0] {
        if {$code != round($code)} {
            error "fit: scan code $code is not an integer"
        }
        expr {round($code)}
    }]]
    for {set code 0} {$code < $codes} {incr code} {
        if {[lindex $found $code] != $code} {
            error "fit: the scan lacks code $code or repeats one"
        }
    }
    if {[llength $found] != $codes} {
        error "fit: the scan holds [llength $found] codes, expected $codes"
    }
    return $blocks
}

# Fail unless the sweep, the supply steps and the start-up ran at the scan's code
#   Each must meet the scan's Vref at that code within half a step where their
#   conditions meet, which catches a wrong code or files of another run.
proc ::fit::require_code {blocks code vddNominal tempNominal} {
    lassign [dict get $blocks scan] codes vrefs
    set expected [interpolate $codes $vrefs $code]
    set halfStep [expr {abs([lindex $vrefs end] - [lindex $vrefs 0]) / ([llength $vrefs] - 1) / 2}]

    lassign [dict get $blocks sweep] temps sweepVrefs
    set meeting [dict create "the sweep at $tempNominal C" [interpolate $temps $sweepVrefs $tempNominal]]
    if {[dict exists $blocks supply]} {
        lassign [dict get $blocks supply] supplies supplyVrefs
        dict set meeting "the supply steps at $vddNominal V" [interpolate $supplies $supplyVrefs $vddNominal]
        dict set meeting "the 10 us ramp's final value" \
            [lindex [dict get $blocks [ramp_block $vddNominal 10]] 2 end]
    }
    dict for {what vref} $meeting {
        if {abs($vref - $expected) > $halfStep} {
            error [format "fit: %s gives %.6f V, not the scan's %.6f V at code %s" \
                $what $vref $expected $code]
        }
    }
}

# Fit the static curve from the scan and sweep in dir, leaving the other parameters at
# the model's defaults
proc ::fit::fit_static {dir code vddNominal tempNominal {blocks ""}} {
    if {$blocks eq ""} {
        set blocks [read_blocks $dir 0]
        require_code $blocks $code $vddNominal $tempNominal
    }
    set params [dict merge [::model::defaults] \
        [dict create temp_nominal_c $tempNominal vdd_nominal_v $vddNominal]]

    # fit the trim line
    lassign [dict get $blocks scan] codes vrefs
    set params [dict merge $params [trim_line $codes $vrefs]]
    note [format "trim scan: code 0 at %.6f V, step %.4f mV" \
        [dict get $params vref_code0_v] [expr {[dict get $params trim_step_v] * 1e3}]]

    # fit the temperature shape
    lassign [dict get $blocks sweep] temps vrefs
    set params [dict merge $params [temperature_shape $temps $vrefs $tempNominal]]
    note [format "temperature sweep: tc1 %.4g /C, tc2 %.4g /C^2, V-curve %.4g /C from %.1f C" \
        [dict get $params tc1_per_c] [dict get $params tc2_per_c2] \
        [dict get $params vcurve_per_c] [dict get $params vcurve_temp_c]]
    return [ordered $params]
}

# Return params in the order of the keys, without update_step_s
proc ::fit::ordered {params} {
    variable keys
    return [dict create {*}[concat {*}[lmap key $keys {list $key [dict get $params $key]}]]]
}

# Return the settling time of each ramp block, as triples of final supply, ramp time and
# settling time
proc ::fit::ramp_settling {blocks ramps} {
    variable settleTolerance
    set result {}
    foreach ramp $ramps {
        lassign $ramp supply us
        lassign [dict get $blocks [ramp_block $supply $us]] times vdds vrefs
        lappend result [list $supply [expr {$us * 1e-6}] [settle_time $times $vrefs $settleTolerance]]
    }
    return $result
}

# Fit every parameter from the blocks in dir
proc ::fit::fit_blocks {dir code vddNominal tempNominal} {
    variable supplyColumns
    variable temperatureRows
    variable dropoutTolerance
    variable fitRamps
    set blocks [read_blocks $dir 1]
    require_code $blocks $code $vddNominal $tempNominal
    set params [fit_static $dir $code $vddNominal $tempNominal $blocks]

    # fit the supply path at each point of the grid
    foreach {column supply} $supplyColumns {
        dict set params supply_${column}_v $supply
    }
    foreach {row temp} $temperatureRows {
        if {$row eq "room"} {
            if {$temp != $tempNominal} {
                error "fit: the grid's room row lies at $temp C, not at $tempNominal C"
            }
            continue
        }
        dict set params temp_${row}_c $temp
    }
    foreach point [supply_points] {
        set name [lindex $point 0]
        lassign [dict get $blocks psrr_$name] freqs gains reals
        set rejection [supply_rejection $freqs $gains $reals]
        dict set params line_gain_${name}_v_per_v [dict get $rejection line_gain]
        dict set params supply_gain_hf_${name}_v_per_v [dict get $rejection supply_gain_hf]
        dict set params supply_pole_${name}_hz [dict get $rejection supply_pole]
        note [format "supply gain at %s: line %.4g V/V, Ahf %.4g V/V, pole %.4g Hz, worst %.2f dB" \
            $name [dict get $rejection line_gain] [dict get $rejection supply_gain_hf] \
            [dict get $rejection supply_pole] [dict get $rejection worst_error_db]]
    }

    # fit the supply minimum from the steps
    lassign [dict get $blocks supply] supplies vrefs
    set reference [interpolate $supplies $vrefs $vddNominal]
    dict set params vdd_min_v [supply_minimum $supplies $vrefs $reference $dropoutTolerance]
    note [format "supply: runs down to %.3f V" [dict get $params vdd_min_v]]

    # fit the start-up on the ramps of the fit
    set settling [ramp_settling $blocks $fitRamps]
    set params [dict merge $params [startup_fit $params $settling [dict get $params vdd_min_v]]]
    note [format "start-up: on at %.3f V, delays %.4g, %.4g and %.4g s at %s V" \
        [dict get $params vdd_on_v] [dict get $params startup_delay_low_s] \
        [dict get $params startup_delay_mid_s] [dict get $params startup_delay_high_s] \
        [join [dict values $supplyColumns] {, }]]
    foreach triple $settling {
        lassign $triple supply duration settled
        note [format "start-up: ramp to %.1f V in %.0f us, circuit settled at %.2f us, model at %.2f us" \
            $supply [expr {$duration * 1e6}] [expr {$settled * 1e6}] \
            [expr {[startup_time $params $supply $duration] * 1e6}]]
    }
    return [ordered $params]
}

# Fail unless params holds every key and only numbers
proc ::fit::require_params {params} {
    variable keys
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "fit: parameter $key is missing"
        }
        if {![is_number [dict get $params $key]]} {
            error "fit: parameter $key is not a number: [dict get $params $key]"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "fit: unknown parameter $key"
        }
    }
}

# Largest absolute value of a list
proc ::fit::largest {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Residuals less their mean
proc ::fit::centred {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [lmap value $values {expr {$value - $mean}}]
}

# Run the model in Icarus against every block in dir and fail on a residual beyond its
# tolerance
#   With full, the supply steps, supply gains and ramps are compared too. Returns a dict
#   with the worst residual and tolerance of each group (groups) and the model's own
#   figures from those runs (figures).
proc ::fit::check {params dir code {full 1}} {
    variable lineLow
    variable lineHigh
    variable dropoutTolerance
    variable settleTolerance
    variable fitRamps
    variable checkRamps
    variable rejectionTolerance
    require_params $params
    set blocks [read_blocks $dir $full]
    set tempNominal [dict get $params temp_nominal_c]
    set vddNominal [dict get $params vdd_nominal_v]
    require_code $blocks $code $vddNominal $tempNominal
    set results {}
    set figures {}

    # run the scan, the sweep and the supply steps in Icarus
    lassign [dict get $blocks scan] codes scanVrefs
    lassign [dict get $blocks sweep] temps sweepVrefs
    set points {}
    foreach c $codes {
        lappend points [list [expr {int($c)}] $vddNominal $tempNominal]
    }
    foreach t $temps {
        lappend points [list $code $vddNominal $t]
    }
    if {$full} {
        lassign [dict get $blocks supply] supplies supplyVrefs
        foreach vdd $supplies {
            lappend points [list $code $vdd $tempNominal]
        }
    }
    set readings [::model::run_points $dir check_points $params $points 0 20]
    set values [lmap reading $readings {dict get $reading vref}]
    set unsettled {}
    foreach reading [lrange $readings 0 [expr {[llength $codes] + [llength $temps] - 1}]] {
        if {[dict get $reading settled] != 1} {
            set unsettled [format "the model is not settled at code %d, %s V, %s C" \
                [dict get $reading code] [dict get $reading vdd] [dict get $reading temp]]
            break
        }
    }
    set scanModel [lrange $values 0 [llength $codes]-1]
    set sweepModel [lrange $values [llength $codes] [expr {[llength $codes] + [llength $temps] - 1}]]
    set supplyModel [lrange $values [expr {[llength $codes] + [llength $temps]}] end]

    # Trim scan: within a tenth of the data's mean step. The string is linear to a few uV,
    # and a step off by 2 misses by up to 31 steps.
    set errors [lmap m $scanModel v $scanVrefs {expr {$m - $v}}]
    set step [expr {abs([lindex $scanVrefs end] - [lindex $scanVrefs 0]) / ([llength $scanVrefs] - 1)}]
    lappend results "trim scan (vref_code0_v, trim_step_v)" \
        [expr {$unsettled eq "" ? [largest $errors] : Inf}] [expr {0.1 * $step}] V $unsettled
    dict set figures trim_step_v [dict get [trim_line $codes $scanModel] trim_step_v]

    # Temperature sweep: worst residual within a tenth of the data's spread of that of the
    # least-squares fit of the same law. The quartic with its vertex still misses the
    # circuit's sweeps by some 20 uV, so the best fit's residual sets the floor. The mean
    # residual is the scan's share and is taken out, as it can be as large as the bow.
    set best [dict merge $params [temperature_shape $temps $sweepVrefs $tempNominal]]
    set bestWorst [largest [centred [lmap t $temps v $sweepVrefs {
        expr {[model_vref $best $t $vddNominal $code] - $v}
    }]]]
    set modelWorst [largest [centred [lmap m $sweepModel v $sweepVrefs {expr {$m - $v}}]]]
    set spread [expr {[tcl::mathfunc::max {*}$sweepVrefs] - [tcl::mathfunc::min {*}$sweepVrefs]}]
    lappend results "temperature sweep (tc1_per_c .. tc4_per_c4, vcurve_per_c, vcurve_temp_c)" \
        $modelWorst [expr {$bestWorst + 0.1 * $spread}] V {}

    if {$full} {
        # Line sensitivity: slope of the residual within a quarter of the data's own slope,
        # and never below 1e-6 V/V, about 1 uV over the range. Half the slope is off by 50 %.
        set slope [line_sensitivity $supplies $supplyVrefs $lineLow $lineHigh]
        set errors [lmap m $supplyModel v $supplyVrefs {expr {$m - $v}}]
        set residual [line_sensitivity $supplies $errors $lineLow $lineHigh]
        lappend results "line sensitivity (line_gain_room_low_v_per_v .. line_gain_room_high_v_per_v)" \
            [expr {abs($residual)}] [expr {max(0.25 * abs($slope), 1e-6)}] V/V {}
        dict set figures line_sensitivity_v_per_v \
            [line_sensitivity $supplies $supplyModel $lineLow $lineHigh]

        # Supply minimum: within one supply step of the data's, since the dropout lies
        # somewhere in the step below the last supply that holds Vref.
        set reference [interpolate $supplies $supplyVrefs $vddNominal]
        set measured [supply_minimum $supplies $supplyVrefs $reference $dropoutTolerance]
        set below [lmap vdd $supplies {if {$vdd < $measured} {set vdd} continue}]
        if {[llength $below] > 0} {
            set allowed [expr {$measured - [tcl::mathfunc::max {*}$below]}]
        } else {
            set above [lmap vdd $supplies {if {$vdd > $measured} {set vdd} continue}]
            set allowed [expr {[tcl::mathfunc::min {*}$above] - $measured}]
        }
        set group "supply minimum (vdd_min_v)"
        set modelReference [interpolate $supplies $supplyModel $vddNominal]
        if {[catch {supply_minimum $supplies $supplyModel $modelReference $dropoutTolerance} modelMinimum]} {
            lappend results $group Inf $allowed V $modelMinimum
        } else {
            lappend results $group [expr {abs($modelMinimum - $measured)}] $allowed V {}
            dict set figures vdd_min_v $modelMinimum
        }

        # Supply rejection: within the tolerance over the checked range at every point of the
        # grid and at the held-out points, where Ahf or the pole off by 2 gives 6 dB. The
        # figure is the worst of the grid's corners and the held-out points.
        set gainPoints {}
        foreach point [supply_points] {
            lassign $point name supply temp
            set corner [regexp {^(cold|hot)_(low|high)$} $name]
            lappend gainPoints [list $supply $temp psrr_$name $corner \
                " (line_gain, supply_gain_hf, supply_pole)"]
        }
        foreach point $::fit::heldOutGains {
            lappend gainPoints [list {*}$point [held_out_block {*}$point] 1 ", held out"]
        }
        set frequencies {}
        foreach f [lindex [dict get $blocks psrr_room_mid] 0] {
            if {$f >= $::fit::rejectionFrom * (1 - 1e-9) && $f <= $::fit::rejectionTo * (1 + 1e-9)} {
                lappend frequencies $f
            }
        }
        if {[lsearch -real $frequencies 1e4] < 0} {
            lappend frequencies 1e4
        }
        set gains [::model::supply_gain $dir check_supply $params $code \
            [lmap point $gainPoints {lrange $point 0 1}] $frequencies]
        set cornerWorst 0.0
        foreach point $gainPoints modelGains $gains {
            lassign $point supply temp block corner suffix
            lassign [dict get $blocks $block] freqs circuitGains
            set worst 0.0
            foreach pair $modelGains {
                lassign $pair f modelGain
                if {$f < $::fit::rejectionFrom || $f > $::fit::rejectionTo} continue
                set error [expr {20.0 * log10($modelGain / [interpolate $freqs $circuitGains $f])}]
                if {abs($error) > abs($worst)} {
                    set worst $error
                }
            }
            if {$block eq "psrr_room_mid"} {
                foreach pair $modelGains {
                    if {abs([lindex $pair 0] - 1e4) < 1e-6} {
                        dict set figures psrr_10k_db [expr {-20.0 * log10([lindex $pair 1])}]
                    }
                }
            }
            if {$corner} {
                set cornerWorst [expr {max($cornerWorst, abs($worst))}]
            }
            lappend results "supply rejection at $supply V, $temp C$suffix" [expr {abs($worst)}] \
                $rejectionTolerance dB {}
        }
        dict set figures supply_err_db $cornerWorst

        # Start-up: on every ramp of the fit, settled rises no earlier than Vref enters its
        # band and no later than half the circuit's time after the later of that entry and
        # the end of the ramp, because the supply's fast path holds settled to the end of a
        # fast ramp. On every ramp, Vref stays in the band while settled is high. The
        # held-out ramps give the largest lead of the model.
        set ramps [concat $fitRamps $checkRamps]
        set modelRamps [::model::ramps $dir check_ramps $params $code $tempNominal $ramps]
        set settling [ramp_settling $blocks $ramps]
        set early -Inf
        foreach ramp $ramps reading $modelRamps triple $settling {
            lassign $ramp supply us
            set circuit [lindex $triple 2]
            set model [dict get $reading settled_s]
            dict set figures settled_s $supply $us $model
            dict set figures circuit_settled_s $supply $us $circuit
            set name "the $us us ramp to $supply V"
            if {$ramp in $fitRamps} {
                set group "start-up on $name (vdd_on_v, startup_delay_low_s .. startup_delay_high_s)"
                if {$model < $circuit} {
                    lappend results $group [expr {$circuit - $model}] 0.0 s "settled rises early"
                } else {
                    set latest [expr {max($circuit, $us * 1e-6) + 0.5 * $circuit}]
                    lappend results $group [expr {$model - $circuit}] [expr {$latest - $circuit}] s {}
                }
            } elseif {$model == Inf} {
                lappend results "start-up on $name, held out" Inf 0.0 s "settled never rises"
            } else {
                set early [expr {max($early, $circuit - $model)}]
            }
            lappend results "band while settled on $name" [dict get $reading error_v] \
                [expr {$settleTolerance * abs([dict get $reading final])}] V {}
        }
        dict set figures settled_early_s $early
    }

    # report each group and fail on any beyond its tolerance
    set failed {}
    set summary {}
    foreach {group worst allowed unit reason} $results {
        set line [format "%s: worst %.4g, allowed %.4g %s" $group $worst $allowed $unit]
        if {$reason ne ""} {
            append line " ($reason)"
        }
        if {!($worst <= $allowed)} {
            lappend failed $line
            note "FAIL $line"
        } else {
            note "pass $line"
        }
        dict set summary $group [list $worst $allowed]
    }
    if {[llength $failed] > 0} {
        error "fit: check failed: [join $failed {; }]"
    }
    return [dict create groups $summary figures $figures]
}

# Write the parameter file
proc ::fit::write_params {path params} {
    variable keys
    variable title
    require_params $params
    set handle [open $path w]
    puts $handle $title
    foreach key $keys {
        puts $handle [format "%s %.9g" $key [dict get $params $key]]
    }
    close $handle
}

# Read the parameter file, in file order
proc ::fit::read_params {path} {
    variable keys
    set params {}
    foreach entry [data_lines $path] {
        lassign $entry lineno fields
        if {[llength $fields] != 2} {
            error "fit: $path line $lineno: expected a name and a value"
        }
        lassign $fields key value
        if {$key ni $keys} {
            error "fit: $path line $lineno: unknown parameter $key"
        }
        if {[dict exists $params $key]} {
            error "fit: $path line $lineno: $key given twice"
        }
        if {![is_number $value]} {
            error "fit: $path line $lineno: $key is not a number: $value"
        }
        dict set params $key $value
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "fit: $path lacks parameter $key"
        }
    }
    return [dict create {*}[concat {*}[lmap key $keys {list $key [dict get $params $key]}]]]
}
