#!/usr/bin/env tclsh
# DC states of the reference

source [file join [file dirname [info script]] lib trimflow.tcl]

# Print one figure for signoff
proc figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Read one echoed value from a log
proc echoed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" [::run::read_file $log] -> value]
            || ![string is double -strict $value]} {
        error "opstate: $log printed no $name"
    }
    return $value
}

set dir [::run::env SIGNOFF_DIR]
set vdd [::run::env SIGNOFF_VDD]
set ptatProbe "v(xdut.nb) - v(xdut.xcore.ne2)"

if {[catch {
    ::run::write_spiceinit $dir
    set circuit [join [list [::run::top_level 1] [::run::bench_body]] \n]

    # sweep the supply up from 0 V with the start-up cell in place
    #   A DC sweep follows one branch of solutions, so a state with the core off that
    #   exists at the supply's end would be reached here from the off state at 0 V.
    #   Points where Newton fails from the last one fall back to a transient, and their
    #   count is printed.
    set control [list "dc vsupply 0 $vdd 0.02" \
        "wrdata opstate_sweep.txt v(vref) v(xdut.nb) v(xdut.xcore.ne2)"]
    ::run::write_deck [file join $dir opstate_sweep.sp] "sylgap supply sweep from 0 V" \
        $circuit [join $control \n]
    #   A sweep that stops (a point whose transient fallback fails too) is reported with
    #   the supply it reached, and the runs below go on.
    set sweepStopped [catch {::run::ngspice $dir opstate_sweep.sp 1000 1} sweepMessage]
    set fallbacks [regexp -all {Transient op started} [::run::read_file [file join $dir opstate_sweep.log]]]
    if {$sweepStopped} {
        puts "opstate: supply sweep stopped: $sweepMessage"
        set rows [::measure::read_columns [file join $dir opstate_sweep.txt] 6 1]
        figure sweep_stopped_at_v [lindex $rows end 0] %.2f
        set vdd [lindex $rows end 0]
    } else {
        set rows [::measure::read_columns [file join $dir opstate_sweep.txt] 6 10]
    }
    set on ""
    set off ""
    foreach row $rows {
        lassign $row supply vref - nb - ne2
        set iptat [expr {($nb - $ne2) / $::trimflow::r1Nominal}]
        if {$on eq "" && $iptat > 0.5 * $::trimflow::iptatDesign} {
            set on $supply
        }
        if {$on ne "" && $off eq "" && $iptat < 0.5 * $::trimflow::iptatDesign} {
            set off $supply
        }
    }
    if {$off ne ""} {
        figure sweep_off_again_v $off %.2f
    }
    lassign [lindex $rows end] supply vref - nb - ne2
    if {abs($supply - $vdd) > 1e-6} {
        error "opstate: supply sweep ends at $supply V, not $vdd V"
    }
    set vdd [::run::env SIGNOFF_VDD]
    figure sweep_fallback_points $fallbacks %d
    figure sweep_vref_mv [expr {$vref * 1e3}] %.3f
    figure sweep_ptat_mv [expr {($nb - $ne2) * 1e3}] %.3f
    if {$on eq ""} {
        puts "opstate: the core never runs in the supply sweep"
    } else {
        figure sweep_on_supply_v $on %.2f
    }

    # take the point that ngspice's transient fallback leaves
    #   The default fallback runs 10 us from the supply switched on at once.
    set control [list "op" \
        "let fallback_vref = v(vref)" "let fallback_ptat = $ptatProbe" \
        "echo \"fallback_vref = \$&fallback_vref\"" "echo \"fallback_ptat = \$&fallback_ptat\"" \
        "wrnodev opstate_fallback.ic"]
    ::run::write_deck [file join $dir opstate_fallback.sp] "sylgap operating point by the fallback" \
        $circuit [join $control \n]
    ::run::ngspice $dir opstate_fallback.sp 1000 1
    set log [file join $dir opstate_fallback.log]
    figure fallback_vref_mv [expr {[echoed $log fallback_vref] * 1e3}] %.3f
    figure fallback_ptat_mv [expr {[echoed $log fallback_ptat] * 1e3}] %.3f

    # run on from that point
    #   Every net starts at the fallback's value; if that point were a DC state, the
    #   transient would stay there.
    set start [::run::read_file [file join $dir opstate_fallback.ic]]
    set control [list "tran 10n 300u 0 50n uic" \
        "meas tran tran_vref_50u find v(vref) at=50u" \
        "meas tran tran_vref_300u find v(vref) at=300u" \
        "let ptat_run = $ptatProbe" \
        "meas tran tran_ptat_300u find ptat_run at=300u" \
        "echo \"tran_vref_50u = \$&tran_vref_50u\"" \
        "echo \"tran_vref_300u = \$&tran_vref_300u\"" \
        "echo \"tran_ptat_300u = \$&tran_ptat_300u\""]
    ::run::write_deck [file join $dir opstate_run_on.sp] "sylgap transient from the fallback's point" \
        [join [list $circuit $start] \n] [join $control \n]
    ::run::ngspice $dir opstate_run_on.sp
    set log [file join $dir opstate_run_on.log]
    foreach name {tran_vref_50u tran_vref_300u tran_ptat_300u} {
        figure ${name}_mv [expr {[echoed $log $name] * 1e3}] %.3f
    }
} message]} {
    puts stderr "opstate: $message"
    exit 1
}
