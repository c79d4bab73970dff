# Trim and TC measurements

source [file join [file dirname [info script]] textfile.tcl]

namespace eval ::measure {
    namespace export read_columns nearest_code box_tc value_at trim_stats core_running
}

# Read a numeric table written by ngspice's wrdata
#   Every line must hold exactly $ncols numbers; anything else is an error, because a
#   half-written or garbled file must never turn into a figure.
proc ::measure::read_columns {path ncols {minrows 1}} {
    set text [::textfile::contents measure $path]

    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "measure: $path line $lineno: expected $ncols columns, got [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "measure: $path line $lineno: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $minrows} {
        error "measure: $path holds [llength $rows] rows, expected at least $minrows"
    }
    return $rows
}

# Pick the code whose value lies nearest the target
#   On a tie the lower code wins, so the choice never depends on list order.
proc ::measure::nearest_code {codes values target} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $values]} {
        error "measure: nearest_code needs equal, non-empty lists"
    }
    set best {}
    foreach code $codes value $values {
        set distance [expr {abs($value - $target)}]
        if {$best eq "" || $distance < $bestDistance
                || ($distance == $bestDistance && $code < $best)} {
            set best $code
            set bestDistance $distance
        }
    }
    return $best
}

# Return the value at one temperature of a sweep
proc ::measure::value_at {temps values temp {tolerance 1e-6}} {
    foreach t $temps v $values {
        if {abs($t - $temp) <= $tolerance} {
            return $v
        }
    }
    error "measure: no point at $temp in the sweep"
}

# Box TC in ppm/C over the sweep's whole range
#   (Vmax - Vmin) / (V at the reference temperature * temperature span)
proc ::measure::box_tc {temps values reference} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $values]} {
        error "measure: box_tc needs two or more points"
    }
    set tmin [tcl::mathfunc::min {*}$temps]
    set tmax [tcl::mathfunc::max {*}$temps]
    set vmin [tcl::mathfunc::min {*}$values]
    set vmax [tcl::mathfunc::max {*}$values]
    if {$reference <= 0 || $tmax <= $tmin} {
        error "measure: box_tc needs a positive reference and a temperature span"
    }
    return [expr {($vmax - $vmin) / ($reference * ($tmax - $tmin)) * 1e6}]
}

# Span, least and largest step, and order of a code scan
#   Values are listed by code. A step is value(code+1) - value(code), so a reversed
#   bus gives negative steps and order 0.
proc ::measure::trim_stats {values} {
    if {[llength $values] < 2} {
        error "measure: trim_stats needs two or more codes"
    }
    set steps {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        lappend steps [expr {[lindex $values $i] - [lindex $values $i-1]}]
    }
    set inOrder 1
    foreach step $steps {
        if {$step <= 0} {
            set inOrder 0
        }
    }
    return [dict create \
        low [lindex $values 0] high [lindex $values end] \
        least [tcl::mathfunc::min {*}$steps] largest [tcl::mathfunc::max {*}$steps] \
        in_order $inOrder]
}

# Decide whether the core runs
#   Vref between 450 and 550 mV and Iptat above half its design value.
proc ::measure::core_running {vref iptat iptatDesign} {
    return [expr {$vref > 0.45 && $vref < 0.55 && $iptat > 0.5 * $iptatDesign}]
}
