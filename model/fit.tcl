# Parameter fit of the sylgap model

namespace eval ::fit {
    namespace export read_table trim_line temperature_shape line_sensitivity \
        supply_minimum supply_rejection startup model_vref fit_blocks check \
        write_params read_params

    # parameter file keys, in file order
    variable keys {
        temp_nominal_c vdd_nominal_v vref_code0_v trim_step_v
        tc1_per_c tc2_per_c2 tc3_per_c3 tc4_per_c4 vcurve_per_c vcurve_temp_c
        line_sensitivity_v_per_v supply_gain_hf_v_per_v supply_pole_hz
        vdd_min_v vdd_on_v startup_delay_s
    }
    variable title "# sylgap model parameters, fitted by model/fit.tcl"

    # conditions of the blocks
    variable codes 32
    variable lineLow 2.3
    variable lineHigh 3.6
    variable dropoutTolerance 0.01
    variable settleTolerance 0.001

    # least rows of each block file
    variable minimumRows {scan 32 sweep 8 supply 8 psrr 8 startup 20 ramp 20}

    # set to 0 to keep the fit and the check quiet
    variable verbose 1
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
    if {![file exists $path]} {
        error "fit: no such file: $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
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
    set result {}
    set ncols [llength [lindex $rows 0]]
    for {set column 0} {$column < $ncols} {incr column} {
        lappend result [lmap row $rows {lindex $row $column}]
    }
    return $result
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

# Solve A x = b by Gaussian elimination with partial pivoting
proc ::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }

    for {set column 0} {$column < $size} {incr column} {
        # pick the largest pivot
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit: singular normal equations"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap

        # eliminate below the pivot
        set pivotRow [lindex $matrix $column]
        set pivotValue [lindex $pivotRow $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $matrix $row]
            set factor [expr {[lindex $current $column] / $pivotValue}]
            set updated {}
            foreach a $current p $pivotRow {
                lappend updated [expr {$a - $factor * $p}]
            }
            lset matrix $row $updated
        }
    }

    # substitute back
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least-squares line, returned as intercept and slope
proc ::fit::line {xs ys} {
    require_pairs $xs $ys 2 "a line"
    set n [llength $xs]
    set xMean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set yMean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xMean) ** 2}]
        set sxy [expr {$sxy + ($x - $xMean) * ($y - $yMean)}]
    }
    if {$sxx <= 0} {
        error "fit: a line needs two or more distinct points"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$yMean - $slope * $xMean}] $slope]
}

# Interpolate y at x, in either order of xs
proc ::fit::interpolate {xs ys x} {
    set pairs [lsort -real -index 0 [lmap a $xs b $ys {list $a $b}]]
    lassign [lindex $pairs 0] xLow yLow
    if {$x < $xLow || $x > [lindex $pairs end 0]} {
        error "fit: $x lies outside the table, $xLow to [lindex $pairs end 0]"
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair xHigh yHigh
        if {$x <= $xHigh} {
            if {$xHigh == $xLow} {
                return $yHigh
            }
            return [expr {$yLow + ($yHigh - $yLow) * ($x - $xLow) / ($xHigh - $xLow)}]
        }
        lassign $pair xLow yLow
    }
    return $yLow
}

# Trim scan: vref = vref_code0_v + trim_step_v * code
proc ::fit::trim_line {codes vrefs} {
    lassign [line $codes $vrefs] code0 step
    return [dict create vref_code0_v $code0 trim_step_v $step]
}

# Least squares over any basis: each row of samples holds the basis values of one point
proc ::fit::least_squares {samples ys} {
    set size [llength [lindex $samples 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $samples y $ys {
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $row $i]
            lset vector $i [expr {[lindex $vector $i] + $bi * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $row $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# Temperature sweep:
#   vref = V0 * (1 + tc1 dT + tc2 dT^2 + tc3 dT^3 + tc4 dT^4
#                + vcurve (|T - Tv| - |T0 - Tv|))
#   The last term is the V-curve cell's inverted V, whose vertex Tv lies where its PTAT
#   and CTAT copies cross. The vertex is searched in 0.5 C steps, at least 5 C inside the
#   sweep, and kept only where it cuts the squared error of the plain quartic to a quarter
#   or less, so that noise on a smooth curve never buys a vertex. The fit runs in
#   dT / 100 C, because in plain degrees the normal equations span some sixteen decades
#   and lose the small terms.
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

# Sum of squared errors of a linear fit over its samples
proc ::fit::squared_error {samples coefficients ys} {
    set sum 0.0
    foreach row $samples y $ys {
        set value 0.0
        foreach b $row c $coefficients {
            set value [expr {$value + $b * $c}]
        }
        set sum [expr {$sum + ($value - $y) ** 2}]
    }
    return $sum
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

# Keep the points of the rising supply gain
#   Returns the frequencies and gains from where the gain passes three times its value at
#   the lowest frequency up to its largest value, that largest gain, and the points of
#   that range whose gain is at most a tenth of the largest. Above the zero the gain of
#   the model is Ahf f / fp whatever A0, so this range sets the pole; below it the DC line
#   sensitivity rules, which the supply steps give over 2.3 to 3.6 V and which can differ
#   from the small-signal gain at one supply. The loop's peaking lies above a tenth of the
#   largest gain, where one pole cannot follow it.
proc ::fit::rejection_range {freqs gains} {
    require_pairs $freqs $gains 3 "the supply rejection"
    set pairs [lsort -real -index 0 [lmap f $freqs g $gains {list $f $g}]]
    set top 0
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        if {[lindex $pairs $i 1] > [lindex $pairs $top 1]} {
            set top $i
        }
    }
    set kept [lrange $pairs 0 $top]
    if {[llength $kept] < 3} {
        error "fit: the supply gain peaks at [lindex $pairs $top 0] Hz, fewer than three points in range"
    }
    foreach pair $kept {
        lassign $pair f g
        if {$f <= 0 || $g <= 0} {
            error "fit: supply gain $g at $f Hz, expected positive values"
        }
    }
    set largest [lindex $pairs $top 1]
    set floor [expr {3.0 * [lindex $kept 0 1]}]
    set rising {}
    set checked {}
    foreach pair $kept {
        if {[lindex $pair 1] < $floor} {
            continue
        }
        lappend rising $pair
        if {[lindex $pair 1] <= 0.1 * $largest} {
            lappend checked $pair
        }
    }
    if {[llength $checked] < 3} {
        error "fit: fewer than three points of the supply gain lie between three times its\
            lowest-frequency value and a tenth of its largest"
    }
    return [list {*}[columns $rising] $largest {*}[columns $checked]]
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

# Supply rejection: Ahf is the largest gain, and the pole is fitted to log|H| as it rises to it
#   Taking Ahf at the peak makes the model bound the ripple above the pole, where the
#   circuit's loop peaks and then falls. A log grid of the pole is searched, then refined
#   twice about its best point. The magnitude cannot tell the sign of Ahf, so it is taken
#   positive, as capacitive coupling from vdd gives.
proc ::fit::supply_rejection {freqs gains a0} {
    lassign [rejection_range $freqs $gains] freqs gains gainHf
    set poleFrom [expr {log10([lindex $freqs 0]) - 1}]
    set poleTo [expr {log10([lindex $freqs end]) + 2}]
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
    return [dict create supply_gain_hf_v_per_v $gainHf supply_pole_hz $pole \
        worst_error_db $worst top_hz [lindex $freqs end]]
}

# Supply on a slow ramp from which Vref stays within tolerance of its final value
#   Vref can pass through the band on its way to an overshoot, so the band is entered for
#   good after the last sample outside it.
proc ::fit::supply_on {times vdds vrefs tolerance} {
    require_pairs $times $vdds 2 "the slow ramp"
    require_pairs $times $vrefs 2 "the slow ramp"
    set final [lindex $vrefs end]
    if {abs($final) < 0.1} {
        error "fit: Vref ends at $final V on the slow ramp, the reference did not start"
    }
    set entry {}
    foreach vdd $vdds vref $vrefs {
        if {abs($vref - $final) > $tolerance * abs($final)} {
            set entry {}
        } elseif {$entry eq ""} {
            set entry $vdd
        }
    }
    return $entry
}

# Time at which a column first reaches a level, interpolated between samples
proc ::fit::first_crossing {times values level} {
    set previous {}
    foreach t $times v $values {
        if {$v >= $level} {
            if {$previous eq ""} {
                return $t
            }
            lassign $previous t0 v0
            return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
        }
        set previous [list $t $v]
    }
    return {}
}

# Start-up: from vdd reaching vddMin to Vref staying within tolerance of its final value
#   The settled stretch must cover the last tenth of the record at least, so that the last
#   sample can stand for the final value.
proc ::fit::startup {times vdds vrefs vddMin tolerance} {
    require_pairs $times $vdds 2 "the start-up"
    require_pairs $times $vrefs 2 "the start-up"

    set start [first_crossing $times $vdds $vddMin]
    if {$start eq ""} {
        error "fit: the supply never reaches $vddMin V in the start-up"
    }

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
    if {$settled < $start} {
        error [format "fit: Vref settles at %.3g s, before the supply reaches %s V at %.3g s" \
            $settled $vddMin $start]
    }
    return [expr {$settled - $start}]
}

# DC equation of the model
proc ::fit::model_vref {params temp vdd code} {
    dict with params {}
    if {$vdd < $vdd_min_v} {
        return 0.0
    }
    set dT [expr {$temp - $temp_nominal_c}]
    set shape [expr {1.0 + $tc1_per_c * $dT + $tc2_per_c2 * $dT ** 2
        + $tc3_per_c3 * $dT ** 3 + $tc4_per_c4 * $dT ** 4
        + $vcurve_per_c * (abs($temp - $vcurve_temp_c) - abs($temp_nominal_c - $vcurve_temp_c))}]
    set static [expr {($vref_code0_v + $trim_step_v * $code) * $shape}]
    return [expr {$static + $line_sensitivity_v_per_v * ($vdd - $vdd_nominal_v)}]
}

# Read the five block files of a run folder
proc ::fit::read_blocks {dir} {
    variable codes
    variable minimumRows
    set blocks {}
    foreach {block ncols} {scan 2 sweep 2 supply 2 psrr 2 startup 3 ramp 3} {
        set rows [read_table [file join $dir $block.txt] $ncols [dict get $minimumRows $block]]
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
    lassign [dict get $blocks supply] supplies supplyVrefs
    set meeting [dict create \
        "the sweep at $tempNominal C" [interpolate $temps $sweepVrefs $tempNominal] \
        "the supply steps at $vddNominal V" [interpolate $supplies $supplyVrefs $vddNominal] \
        "the start-up's final value" [lindex [dict get $blocks startup] 2 end]]
    dict for {what vref} $meeting {
        if {abs($vref - $expected) > $halfStep} {
            error [format "fit: %s gives %.6f V, not the scan's %.6f V at code %s" \
                $what $vref $expected $code]
        }
    }
}

# Fit every parameter from the blocks in dir
proc ::fit::fit_blocks {dir code vddNominal tempNominal} {
    variable keys
    variable lineLow
    variable lineHigh
    variable dropoutTolerance
    variable settleTolerance
    set blocks [read_blocks $dir]
    require_code $blocks $code $vddNominal $tempNominal
    set params [dict create temp_nominal_c $tempNominal vdd_nominal_v $vddNominal]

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

    # fit the supply's DC effects
    lassign [dict get $blocks supply] supplies vrefs
    set a0 [line_sensitivity $supplies $vrefs $lineLow $lineHigh]
    dict set params line_sensitivity_v_per_v $a0
    set reference [interpolate $supplies $vrefs $vddNominal]
    dict set params vdd_min_v [supply_minimum $supplies $vrefs $reference $dropoutTolerance]
    note [format "supply: line sensitivity %.3g V/V, runs from %.3f V" \
        $a0 [dict get $params vdd_min_v]]

    # fit the supply rejection
    lassign [dict get $blocks psrr] freqs gains
    set rejection [supply_rejection $freqs $gains $a0]
    foreach key {supply_gain_hf_v_per_v supply_pole_hz} {
        dict set params $key [dict get $rejection $key]
    }
    note [format "supply rejection: Ahf %.4g V/V, pole %.4g Hz, worst %.2f dB up to %.4g Hz" \
        [dict get $rejection supply_gain_hf_v_per_v] [dict get $rejection supply_pole_hz] \
        [dict get $rejection worst_error_db] [dict get $rejection top_hz]]

    # fit the start-up on a slow ramp, never below the supply that keeps the core running
    lassign [dict get $blocks ramp] times vdds vrefs
    dict set params vdd_on_v [expr {max([supply_on $times $vdds $vrefs $dropoutTolerance],
                                        [dict get $params vdd_min_v])}]

    # fit the start-up delay
    lassign [dict get $blocks startup] times vdds vrefs
    dict set params startup_delay_s \
        [startup $times $vdds $vrefs [dict get $params vdd_on_v] $settleTolerance]
    note [format "start-up: runs from %.3f V on a slow ramp, delay %.4g s" \
        [dict get $params vdd_on_v] [dict get $params startup_delay_s]]

    return [dict create {*}[concat {*}[lmap key $keys {list $key [dict get $params $key]}]]]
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

# Compare the model with each block's data and fail on a residual beyond its tolerance
proc ::fit::check {params dir code} {
    variable lineLow
    variable lineHigh
    variable dropoutTolerance
    variable settleTolerance
    require_params $params
    set blocks [read_blocks $dir]
    set tempNominal [dict get $params temp_nominal_c]
    set vddNominal [dict get $params vdd_nominal_v]
    require_code $blocks $code $vddNominal $tempNominal
    set results {}

    # Trim scan: within a tenth of the data's mean step. The string is linear to a few uV,
    # and a step off by 2 misses by up to 31 steps.
    lassign [dict get $blocks scan] codes vrefs
    set errors [lmap c $codes v $vrefs {
        expr {[model_vref $params $tempNominal $vddNominal $c] - $v}
    }]
    set step [expr {abs([lindex $vrefs end] - [lindex $vrefs 0]) / ([llength $vrefs] - 1)}]
    lappend results "trim scan (vref_code0_v, trim_step_v)" \
        [largest $errors] [expr {0.1 * $step}] V {}

    # Temperature sweep: worst residual within a tenth of the data's spread of that of the
    # least-squares fit of the same law. The quartic with its vertex still misses the
    # circuit's sweeps by some 20 uV, so the best fit's residual sets the floor. The mean
    # residual is the scan's share and is taken out, as it can be as large as the bow.
    lassign [dict get $blocks sweep] temps vrefs
    set best [dict merge $params [temperature_shape $temps $vrefs $tempNominal]]
    foreach candidate {params best} {
        set sweepWorst($candidate) [largest [centred [lmap t $temps v $vrefs {
            expr {[model_vref [set $candidate] $t $vddNominal $code] - $v}
        }]]]
    }
    set spread [expr {[tcl::mathfunc::max {*}$vrefs] - [tcl::mathfunc::min {*}$vrefs]}]
    lappend results "temperature sweep (tc1_per_c .. tc4_per_c4, vcurve_per_c, vcurve_temp_c)" \
        $sweepWorst(params) [expr {$sweepWorst(best) + 0.1 * $spread}] V {}

    # Line sensitivity: slope of the residual within a quarter of the data's own slope, and
    # never below 1e-6 V/V, about 1 uV over the range. Half the slope is off by 50 %.
    lassign [dict get $blocks supply] supplies vrefs
    set slope [line_sensitivity $supplies $vrefs $lineLow $lineHigh]
    set errors [lmap vdd $supplies v $vrefs {
        expr {[model_vref $params $tempNominal $vdd $code] - $v}
    }]
    set residual [line_sensitivity $supplies $errors $lineLow $lineHigh]
    lappend results "line sensitivity (line_sensitivity_v_per_v)" \
        [expr {abs($residual)}] [expr {max(0.25 * abs($slope), 1e-6)}] V/V {}

    # Supply minimum: within one supply step of the data's, since the dropout lies
    # somewhere in the step below the last supply that holds Vref.
    set reference [interpolate $supplies $vrefs $vddNominal]
    set measured [supply_minimum $supplies $vrefs $reference $dropoutTolerance]
    set below [lmap vdd $supplies {if {$vdd < $measured} {set vdd} continue}]
    if {[llength $below] > 0} {
        set allowed [expr {$measured - [tcl::mathfunc::max {*}$below]}]
    } else {
        set above [lmap vdd $supplies {if {$vdd > $measured} {set vdd} continue}]
        set allowed [expr {[tcl::mathfunc::min {*}$above] - $measured}]
    }
    lappend results "supply minimum (vdd_min_v)" \
        [expr {abs([dict get $params vdd_min_v] - $measured)}] $allowed V {}

    # Supply rejection: within 3 dB from three times the lowest-frequency gain up to a
    # tenth of the largest, half the 6 dB that Ahf or the pole off by 2 gives there. Ahf
    # and the pole must be positive, because the magnitude shows neither sign and the fit
    # takes both positive.
    lassign [dict get $blocks psrr] freqs gains
    lassign [rejection_range $freqs $gains] - - - freqs gains
    set gainHf [dict get $params supply_gain_hf_v_per_v]
    set pole [dict get $params supply_pole_hz]
    set group "supply rejection (supply_gain_hf_v_per_v, supply_pole_hz)"
    if {$gainHf > 0 && $pole > 0} {
        lassign [rejection_error $freqs $gains [dict get $params line_sensitivity_v_per_v] \
            $gainHf $pole] worst
        lappend results $group [expr {abs($worst)}] 3.0 dB {}
    } else {
        lappend results $group Inf 3.0 dB "Ahf and the pole must be positive"
    }

    # Supply on: within 2 % of the supply at which the slow ramp brings Vref within 1 % of
    # its end, or of vdd_min_v where that lies higher. The ramp moves some 3 mV a sample.
    lassign [dict get $blocks ramp] times vdds vrefs
    set group "supply on (vdd_on_v)"
    if {[catch {supply_on $times $vdds $vrefs $dropoutTolerance} measured]} {
        lappend results $group Inf 0.0 V $measured
    } else {
        set measured [expr {max($measured, [dict get $params vdd_min_v])}]
        lappend results $group [expr {abs([dict get $params vdd_on_v] - $measured)}] \
            [expr {0.02 * $measured}] V {}
    }

    # Start-up delay: within 10 % of the delay measured from the data at vdd_on_v, by the
    # same rule as the model's settled output. Only the sampling of the record separates
    # a good fit from the data, and a delay off by 2 is 50 % or 100 % away.
    lassign [dict get $blocks startup] times vdds vrefs
    set group "start-up delay (startup_delay_s)"
    if {[catch {startup $times $vdds $vrefs [dict get $params vdd_on_v] $settleTolerance} \
            measured]} {
        lappend results $group Inf 0.0 s $measured
    } else {
        lappend results $group [expr {abs([dict get $params startup_delay_s] - $measured)}] \
            [expr {0.1 * $measured}] s {}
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
    return $summary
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
