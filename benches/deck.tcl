#!/usr/bin/env tclsh
# Deck bench from the running state

source [file join [file dirname [info script]] lib trimflow.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: deck.tcl BENCH ?SUPPLY?"
    exit 2
}
lassign $argv bench supply

# Split a deck into its title, circuit and control block
#   Each level above the leaf cells is read in place of its .include, and the deck's
#   analysis cards are kept apart, so that the power-up can run the same circuit without
#   them. A card ".loop_break NAME INSTANCE PIN" opens one loop of the top level for a
#   probe (break_loop).
proc split_deck {text} {
    set lines [split $text \n]
    set title [string trimleft [lindex $lines 0] "* "]
    set breaks {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.loop_break\s+(\w+)\s+(\w+)\s+(\d+)\s*$} $line -> name instance pin]} {
            lappend breaks [list $name $instance $pin]
        }
    }
    set circuit [list "* temperature of the run, for a deck's .if" ".param temp_c = [::run::env SIGNOFF_TEMP]"]
    set analyses {}
    set control {}
    set inControl 0
    set included 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$inControl} {
            if {$word eq ".endc"} {
                set inControl 0
            } else {
                lappend control $line
            }
            continue
        }
        switch -- $word {
            .control { set inControl 1 }
            .end - .loop_break {}
            .nodeset { error "deck: $::bench: the running state sets the nodeset, so the deck must hold none" }
            .tran - .ac - .dc - .op - .noise { lappend analyses $line }
            .include {
                if {![regexp {cells/(\w+)\.spice\s*$} $line -> level]
                        || $level ni $::run::levels} {
                    error "deck: $::bench: unexpected include: $line"
                }
                set levelText [::run::level_text $level]
                if {$level eq "sylgap"} {
                    incr included
                    foreach loop $breaks {
                        set levelText [break_loop $levelText {*}$loop]
                    }
                }
                lappend circuit $levelText
            }
            default { lappend circuit $line }
        }
    }
    if {[llength $control] == 0} {
        error "deck: $::bench: no control block"
    }
    if {[llength $breaks] > 0 && !$included} {
        error "deck: $::bench: a loop break needs the top level"
    }
    return [dict create title $title circuit [join $circuit \n] \
        analyses [join $analyses \n] control [join $control \n] top [expr {$included > 0}]]
}

# Open one loop of the top level for Tian's probe
#   The net on pin PIN (counted from 1) of INSTANCE moves to NAME_drive, and a 0 V source
#   from the net to NAME_drive and a current source into the net, both named after NAME,
#   join the two sides again inside the top level.
proc break_loop {text name instance pin} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            if {$pin < 1 || $pin >= [llength $words] - 1} {
                error "deck: $::bench: $instance has no pin $pin"
            }
            set net [lindex $words $pin]
            lset words $pin ${name}_drive
            set line [join $words " "]
            incr found
        }
        if {[regexp -nocase {^\s*\.ends\M} $line] && $found == 1} {
            lappend lines "Vprobe_$name $net ${name}_drive dc 0 ac 0" "Iprobe_$name 0 $net dc 0 ac 0"
            incr found
        }
        lappend lines $line
    }
    if {$found != 2} {
        error "deck: $::bench: no single instance $instance in the top level"
    }
    return [join $lines \n]
}

# Return control lines with every DC sweep in steps ten times finer
proc finer_sweeps {control} {
    set lines {}
    foreach line [split $control \n] {
        if {[regexp -nocase {^(\s*dc\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$} $line -> head step]
                && [string is double -strict $step]} {
            set line "$head[expr {$step / 10.0}]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Tell whether a control block ramps the supply from 0 V before its analysis
proc powers_up {control} {
    return [regexp -nocase -line {^\s*alter\s+vsupply\s+pwl\s*=\s*\[\s*0\s+0\s} $control]
}

# Copy the figures and the bench's own messages from a log to signoff
proc report {log} {
    set count 0
    foreach line [split [::run::read_file $log] \n] {
        if {[regexp {^([A-Za-z]\w*) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
            incr count
        } elseif {[string match "$::bench: *" $line]} {
            puts $line
        }
    }
    return $count
}

set dir [::run::env SIGNOFF_DIR]
if {[catch {
    ::run::write_spiceinit $dir
    set deck [split_deck [::run::read_file [file join $::run::root benches $bench.sp]]]

    # run a deck that powers its circuit up from 0 V itself as it stands
    if {[powers_up [dict get $deck control]]} {
        ::run::write_deck [file join $dir $bench.sp] [dict get $deck title] \
            [join [list [dict get $deck circuit] [dict get $deck analyses]] \n] \
            [dict get $deck control]
        ::run::ngspice $dir $bench.sp
        if {[report [file join $dir $bench.log]] == 0} {
            puts "$bench: no figure printed"
        }
        exit 0
    }

    # probe the PTAT drop inside the top level, or in the bench's own wiring of the blocks
    set prefix [expr {[dict get $deck top] ? "xdut." : ""}]
    set state [::run::power_up_state $dir $bench [dict get $deck circuit] \
        v(vref) "v(${prefix}nb) - v(${prefix}xcore.ne2)" $supply]

    # run the deck from that state
    set iptat [expr {[dict get $state ptat] / $::trimflow::r1Nominal}]
    if {![::measure::core_running [dict get $state vref] $iptat $::trimflow::iptatDesign]} {
        puts "$bench: core not running after the power-up from 0 V"
    } else {
        set circuit [join [list [dict get $deck circuit] [dict get $deck analyses] \
            ".include [dict get $state nodeset]"] \n]
        # where Newton fails, run every DC sweep in steps ten times finer, then also
        # from a settled power-up; hold a single point's state instead
        set control [dict get $deck control]
        set finer [finer_sweeps $control]
        set attempts [list quick $finer settled $finer]
        #   A deck that runs a transient keeps the settled power-up, because a held state
        #   takes the time-zero value of its supply's ramp, which is 0 V.
        set transient [regexp -nocase -line {^\s*\.?(run|tran)\M} "$control\n[dict get $deck analyses]"]
        if {$finer eq $control && !$transient} {
            set attempts [list held [::run::held_control $control v(vref) "v(${prefix}nb) - v(${prefix}xcore.ne2)"]]
        } elseif {$finer eq $control} {
            set attempts [list settled $control]
        }
        # end a single point's Newton once gmin stepping has failed, which holding mends
        set fallbacks [expr {[lindex $attempts 0] eq "held" ? 0 : 3}]
        set held 0
        ::run::write_deck [file join $dir $bench.sp] [dict get $deck title] $circuit $control
        while {[catch {::run::ngspice $dir $bench.sp $fallbacks $held} message]} {
            # a transient that stops with a timestep too small runs once more at a tenth of
            # its reltol
            if {[string match -nocase "*timestep too small*" $message]
                    && [regexp -line {^\.option reltol=1e-4 } $circuit]} {
                puts "$bench: timestep too small at reltol 1e-4; running again at reltol 1e-5"
                regsub -line {^\.option reltol=1e-4 } $circuit {.option reltol=1e-5 } circuit
                ::run::write_deck [file join $dir $bench.sp] [dict get $deck title] $circuit $control
                continue
            }
            if {![string match "*operating point*" $message] || [llength $attempts] == 0} {
                error $message
            }
            set attempts [lassign $attempts start control]
            switch -- $start {
                settled {
                    puts "$bench: operating point lost; powering up settled"
                    set state [::run::power_up_state $dir $bench [dict get $deck circuit] \
                        v(vref) "v(${prefix}nb) - v(${prefix}xcore.ne2)" $supply "" 1]
                }
                held {
                    puts "$bench: Newton failed from the running state; holding that state by a transient"
                    set held 1
                }
                default {
                    puts "$bench: operating point lost in a DC sweep; sweeping in finer steps"
                }
            }
            ::run::write_deck [file join $dir $bench.sp] [dict get $deck title] $circuit $control
        }
        if {$held} {
            ::run::check_held [file join $dir $bench.log] $state $bench
        }
        if {[report [file join $dir $bench.log]] == 0} {
            puts "$bench: no figure printed"
        }
    }
} message]} {
    puts stderr "$bench: $message"
    exit 1
}
