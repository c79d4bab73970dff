# Trim search and temperature sweep of one case

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] run.tcl]

namespace eval ::trimflow {
    variable target 0.5
    variable midCode 16
    variable codes 32

    # Iptat design value and R1 nominal, for the check that the core runs
    variable iptatDesign 4.0e-6
    variable r1Nominal 13681.0

    # probed nets: vref, Q1 emitter, R1 top, Q2 emitter
    variable probes {v(vref) v(xdut.na) v(xdut.nb) v(xdut.xcore.ne2)}
}

# Return the control lines that write the probes after one analysis
proc ::trimflow::write_probes {file} {
    variable probes
    return "wrdata $file [join $probes { }]"
}

# Turn wrdata rows into lists of temperature, vref, vbe1, vbe2 and iptat
proc ::trimflow::columns {rows} {
    variable r1Nominal
    set result [dict create temp {} vref {} vbe1 {} vbe2 {} iptat {}]
    foreach row $rows {
        lassign $row t vref - na - nb - ne2
        dict lappend result temp $t
        dict lappend result vref $vref
        dict lappend result vbe1 $na
        dict lappend result vbe2 $ne2
        dict lappend result iptat [expr {($nb - $ne2) / $r1Nominal}]
    }
    return $result
}

# Fail unless the core runs at every point
proc ::trimflow::require_running {data what} {
    variable iptatDesign
    foreach t [dict get $data temp] vref [dict get $data vref] iptat [dict get $data iptat] {
        if {![::measure::core_running $vref $iptat $iptatDesign]} {
            error [format "trimflow: core not running in %s at %s C (vref %.4f V, iptat %.3g A)" \
                $what $t $vref $iptat]
        }
    }
}

# Steps of the temperature sweeps, each tried in turn while the operating point is lost
# between points (doc/notes/running_state.rst)
set ::trimflow::sweepSteps {5 1 0.25}

# Tell whether a failed session lost the operating point
#   The model's warnings can run into ngspice's notes on one line, so a lost point may
#   first show as the transient fallback's timestep too small.
proc ::trimflow::lost_point {message} {
    return [expr {[string match "*operating point*" $message]
                  || [string match "*Transient op*" $message]}]
}

# Run one DC deck, again at each finer step while it loses the operating point
#   builder is a command prefix that takes the step and returns the control lines.
proc ::trimflow::run_with_steps {dir deck title circuit steps builder} {
    foreach step $steps {
        ::run::write_deck [file join $dir $deck] $title $circuit [join [{*}$builder $step] \n]
        if {![catch {::run::ngspice $dir $deck} message]} {
            return $step
        }
        if {![lost_point $message] || $step == [lindex $steps end]} {
            error $message
        }
        puts "trimflow: $deck in steps of $step lost the operating point; trying the next step"
    }
}

# Control lines of the code scan as one DC sweep of the code node
#   Steps of 0.05 cross each bit edge in eight steps, and the sweep ends just past the
#   last code, because the sum of the steps passes 31 by a rounding error. Only the
#   integer codes are kept.
proc ::trimflow::sweep_scan_control {file step} {
    variable codes
    return [list "dc vcode 0 [expr {$codes - 1 + 0.02}] $step temp 27 27 1" [write_probes $file]]
}

# Steps of the code scan's sweep, each tried in turn while the operating point is lost
set ::trimflow::scanSteps {0.05 0.01}

# Control lines of the code scan with every code solved on its own
#   Each code is an operating point of its own, solved from the running state of the
#   power-up. A DC sweep of the code drags each bit through its inverter's threshold,
#   where a device on the pin or a half-on switch can lose Newton, so this scan stands in
#   wherever the sweep loses the operating point. Each code prints one scan_row line.
proc ::trimflow::scan_control {} {
    variable codes
    variable probes
    set lines [list "let code = 0" "while code < $codes" \
        "  alter vcode dc = \$&code" "  op"]
    set values {}
    foreach probe $probes index {1 2 3 4} {
        lappend lines "  let probe$index = $probe"
        lappend values "\$&probe$index"
    }
    lappend lines "  echo \"scan_row \$&code [join $values { }]\"" "  let code = code + 1" "end"
    return $lines
}

# Read the scan_row lines of a scan's log into rows of the probes' wrdata layout
proc ::trimflow::scan_rows {log} {
    set rows {}
    foreach line [split $log \n] {
        if {![regexp {^scan_row\s+(.*)$} $line -> fields]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $fields]
        if {[llength $fields] != 5} {
            error "trimflow: garbled scan row: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "trimflow: garbled scan row: $line"
            }
        }
        set code [lindex $fields 0]
        set row [list $code]
        foreach value [lrange $fields 1 end] {
            lappend row $value $code
        }
        lappend rows [lrange $row 0 end-1]
    }
    if {[llength $rows] == 0} {
        error "trimflow: the scan printed no scan row"
    }
    return $rows
}

# Steps of the walk from code 0 to a chosen code, each tried in turn while the operating
# point is lost between points
set ::trimflow::walkSteps {0.05 0.01}

# Control lines that walk the code from 0 to one code at 27 C and keep that state
#   A single operating point at the code, from the power-up's state at code 0, fails
#   Newton at the slow corner, 2.3 V, so the code is walked up in small steps.
proc ::trimflow::code_state_control {code icFile step} {
    return [list "dc vcode 0 $code $step temp 27 27 1" "wrnodev $icFile"]
}

# Control lines of one temperature half at one step, with the 27 C point first where asked
#   A half in steps of 5 C starts at 25 C, so that every point lies on the grid; Newton
#   reaches it from the 27 C state.
proc ::trimflow::half_control {code stop file pointFile step} {
    set lines [list [::run::apply_code $code]]
    if {$pointFile ne ""} {
        lappend lines [sweep_analysis 27 27 1] [write_probes $pointFile]
    }
    lappend lines [sweep_analysis [sweep_start $step] $stop $step] [write_probes $file]
    return $lines
}

# Return the first temperature of a half, the last point of the step's grid at or below 27 C
proc ::trimflow::sweep_start {step} {
    set start [expr {$step * floor(27.0 / $step + 1e-9)}]
    return [expr {$start == round($start) ? int(round($start)) : $start}]
}

# Count the fallbacks to gmin or source stepping in the log of one session
proc ::trimflow::fallback_count {dir deck} {
    set log [::run::read_file [file join $dir [file rootname $deck].log]]
    return [llength [regexp -all -inline -line {^.*Starting (dynamic gmin|true gmin|source) stepping.*$} $log]]
}

# Return the control line of a temperature sweep from start to stop at one step
proc ::trimflow::sweep_analysis {start stop step} {
    if {$start == $stop} {
        return "dc temp $start $stop 1"
    }
    if {$stop < $start} {
        set step -$step
    }
    return "dc temp $start $stop $step"
}

# Keep the rows of a sweep that lie on the 5 C grid
proc ::trimflow::grid_rows {rows} {
    set kept {}
    foreach row $rows {
        set t [lindex $row 0]
        if {abs($t / 5.0 - round($t / 5.0)) < 1e-6} {
            lappend kept $row
        }
    }
    return $kept
}

# Read both halves of a sweep into one on the 5 C grid, in rising temperature
#   Both halves may hold 25 C, so the cold half gives the points below 27 C and the hot
#   half those above.
proc ::trimflow::read_sweep {dir prefix} {
    set hot [lmap row [grid_rows [::measure::read_columns [file join $dir ${prefix}_hot.txt] 8 20]] {
        if {[lindex $row 0] < 27.0} continue
        set row
    }]
    set cold [lmap row [grid_rows [::measure::read_columns [file join $dir ${prefix}_cold.txt] 8 14]] {
        if {[lindex $row 0] > 27.0} continue
        set row
    }]
    if {[llength $hot] != 20 || [llength $cold] != 14} {
        error "trimflow: $prefix sweep holds [llength $cold] cold and [llength $hot] hot points, expected 14 and 20"
    }
    set rows [lreverse $cold]
    lappend rows {*}$hot
    set previous {}
    foreach row $rows {
        if {$previous ne "" && abs([lindex $row 0] - $previous - 5.0) > 1e-6} {
            error "trimflow: $prefix sweep does not rise in steps of 5 C at [lindex $row 0] C"
        }
        set previous [lindex $row 0]
    }
    return [columns $rows]
}

# Return the 27 C point of a sweep, written by its hot half
proc ::trimflow::read_point {dir prefix} {
    set first [lindex [::measure::read_columns [file join $dir ${prefix}_point.txt] 8 1] 0]
    if {abs([lindex $first 0] - 27.0) > 1e-6} {
        error "trimflow: $prefix sweep starts at [lindex $first 0] C, not 27 C"
    }
    return [columns [list $first]]
}

# Run one trimmed case in ngspice sessions of its own
#   The first powers the bench up at 27 C and code 0 and keeps its settled state as a
#   nodeset. The second scans every code at 27 C from that state and the script picks
#   the code nearest the target. The third walks the code from 0 to the chosen one and
#   keeps that state.
#   Two more sweep temperature from it, up and down from 27 C, on the same netlist and
#   seed, and the 27 C point must equal the scan's, which shows that all saw the same
#   mismatch.
proc ::trimflow::trim_case {dir name withVcurve {endCodes 0}} {
    variable codes
    variable target
    variable midCode
    variable iptatDesign
    variable r1Nominal

    set topLevel [::run::top_level $withVcurve]
    ::run::write_spiceinit $dir

    # power up to the running state; where Newton is lost from the quick power-up's state
    # at every step, power up settled and run the scan and sweeps once more
    foreach settled {0 1} {
        set state [::run::power_up_state $dir $name [join [list $topLevel [::run::bench_body]] \n] \
            v(vref) "v(xdut.nb) - v(xdut.xcore.ne2)" "" 27 $settled]
        if {![::measure::core_running [dict get $state vref] [expr {[dict get $state ptat] / $r1Nominal}] $iptatDesign]} {
            error [format "trimflow: core not running after the power-up of %s (vref %.4f V)" $name [dict get $state vref]]
        }
        set circuit [join [list $topLevel [::run::bench_body [dict get $state nodeset]]] \n]
        if {![catch {
            # scan the codes at 27 C, each code on its own where the sweep loses the point
            set scanDeck ${name}_scan.sp
            set scanFile ${name}_scan.txt
            file delete -force [file join $dir $scanFile]
            variable scanSteps
            if {![catch {run_with_steps $dir $scanDeck "sylgap trim scan" $circuit $scanSteps \
                    [list ::trimflow::sweep_scan_control $scanFile]} message]} {
                set rows [integer_rows [::measure::read_columns [file join $dir $scanFile] 8 $codes]]
            } elseif {[lost_point $message]} {
                puts "trimflow: $scanDeck lost the operating point; solving each code on its own"
                ::run::write_deck [file join $dir $scanDeck] "sylgap trim scan" $circuit \
                    [join [scan_control] \n]
                ::run::ngspice $dir $scanDeck
                set log [::run::read_file [file join $dir [file rootname $scanDeck].log]]
                set rows [integer_rows [scan_rows $log]]
            } else {
                error $message
            }
            set scan [columns $rows]
            if {[llength [dict get $scan vref]] != $codes} {
                error "trimflow: scan holds [llength [dict get $scan vref]] codes, expected $codes"
            }
            set scanValues [dict get $scan vref]
            set untrimmed [lindex $scanValues $midCode]
            set chosen [::measure::nearest_code [::trimflow::code_list] $scanValues $target]
            puts "trimflow: $name picks code $chosen"

            # sweep temperature at the chosen code, and at both end codes where asked
            #   Each sweep starts from the state at its own code and 27 C, found by walking the
            #   code up from the power-up state, and runs up and down in 5 C steps. A half
            #   that loses the operating point runs again alone at the next finer step.
            foreach file [glob -nocomplain -directory $dir ${name}_*.txt] {
                if {$file ne [file join $dir $scanFile]} {
                    file delete -force $file
                }
            }
            set sweeps [list $name $chosen]
            if {$endCodes} {
                lappend sweeps ${name}_code0 0 ${name}_code[expr {$codes - 1}] [expr {$codes - 1}]
            }
            variable sweepSteps
            foreach {prefix code} $sweeps {
                set ic ${prefix}_start.ic
                file delete -force [file join $dir $ic]
                variable walkSteps
                run_with_steps $dir ${prefix}_start.sp "sylgap state at code $code" $circuit $walkSteps \
                    [list ::trimflow::code_state_control $code $ic]
                ::run::ic_to_nodeset [file join $dir $ic] [file join $dir ${prefix}_start.nodeset]
                set start [join [list $topLevel [::run::bench_body [file join $dir ${prefix}_start.nodeset]]] \n]
                foreach {half stop point} [list hot 125 ${prefix}_point.txt cold -40 ""] {
                    set deck ${prefix}_${half}_sweep.sp
                    set step [run_with_steps $dir $deck "sylgap temperature sweep" $start \
                        $sweepSteps [list ::trimflow::half_control $code $stop ${prefix}_$half.txt $point]]
                    puts "trimflow: $deck ran in steps of $step C with [fallback_count $dir $deck] fallbacks to gmin or source stepping"
                }
            }
        } message]} {
            break
        }
        if {$settled || ![lost_point $message]} {
            error $message
        }
        puts "trimflow: $name lost the operating point from the quick power-up; powering up settled"
    }
    set sweep [read_sweep $dir $name]
    set point [read_point $dir $name]
    foreach iptat [dict get $scan iptat] {
        if {$iptat < 0.5 * $iptatDesign} {
            error [format "trimflow: core not running in the %s scan (iptat %.3g A)" $name $iptat]
        }
    }
    require_running $point "$name at 27 C"
    require_running $sweep "$name sweep"

    # check both sessions saw one circuit
    set trimmed [lindex [dict get $point vref] 0]
    set scanned [lindex $scanValues $chosen]
    if {abs($trimmed - $scanned) > 20e-6} {
        error [format "trimflow: 27 C point %.6f V differs from the scan's %.6f V at code %d" \
            $trimmed $scanned $chosen]
    }

    set result [dict create \
        code $chosen vref $trimmed untrimmed $untrimmed scan $scanValues \
        temps [dict get $sweep temp] sweep [dict get $sweep vref] \
        tc [::measure::box_tc [dict get $sweep temp] [dict get $sweep vref] $trimmed] \
        stats [::measure::trim_stats $scanValues] \
        vbe1 [dict get $sweep vbe1] vbe2 [dict get $sweep vbe2] \
        vbe1_27 [lindex [dict get $point vbe1] 0] vbe2_27 [lindex [dict get $point vbe2] 0] \
        iptat_27 [lindex [dict get $point iptat] 0]]

    # measure the TC at both ends of the trim range
    if {$endCodes} {
        foreach code [list 0 [expr {$codes - 1}]] {
            set endSweep [read_sweep $dir ${name}_code$code]
            set endPoint [read_point $dir ${name}_code$code]
            require_running $endSweep "$name code $code"
            dict set result tc_code$code [::measure::box_tc [dict get $endSweep temp] \
                [dict get $endSweep vref] [lindex [dict get $endPoint vref] 0]]
        }
    }
    return $result
}

# Keep the rows of a code scan that fall on integer codes, in code order
#   The first column is the code. Each code must appear exactly once.
proc ::trimflow::integer_rows {rows} {
    variable codes
    set kept [dict create]
    foreach row $rows {
        set code [lindex $row 0]
        set nearest [expr {round($code)}]
        if {abs($code - $nearest) < 1e-6} {
            if {[dict exists $kept $nearest]} {
                error "trimflow: code $nearest appears twice in the scan"
            }
            dict set kept $nearest $row
        }
    }
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $kept $code]} {
            error "trimflow: code $code is missing from the scan"
        }
        lappend result [dict get $kept $code]
    }
    return $result
}

# Return the codes in scan order
proc ::trimflow::code_list {} {
    variable codes
    set list {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend list $code
    }
    return $list
}
