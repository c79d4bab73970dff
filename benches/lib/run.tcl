# Deck writing and ngspice runs for the command benches

namespace eval ::run {}

set ::run::root [file normalize [file join [file dirname [info script]] .. ..]]

# Require an environment variable
proc ::run::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "run: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Write the start-up file that loads the kit's compiled models
#   ngspice reads .spiceinit from the folder it starts in, and the run folder has none.
proc ::run::write_spiceinit {dir} {
    set kit [file join [::run::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $kit $model.osdi]
        if {![file exists $path]} {
            error "run: compiled model missing: $path"
        }
        puts $handle "osdi $path"
    }
    close $handle
}

# Return the top level and the levels below it, with or without the V-curve cell
#   Without it, the ivp and ivc copies of the core are left open and fall out of
#   saturation, which takes their current to zero. The levels hold instances only, and
#   signoff supplies the leaf cells.
proc ::run::top_level {withVcurve} {
    set text [::run::level_text sylgap]
    if {!$withVcurve} {
        set kept {}
        set removed 0
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*x\S*\s.*\ssylgap_vcurve\s*$} $line]} {
                incr removed
                continue
            }
            lappend kept $line
        }
        if {$removed != 1} {
            error "run: expected one sylgap_vcurve instance in the top level, found $removed"
        }
        set text [join $kept \n]
    }
    foreach level $::run::levels {
        if {$level ne "sylgap"} {
            append text \n [::run::level_text $level]
        }
    }
    return $text
}

# Levels of the hierarchy above the leaf cells
set ::run::levels {sylgap sylgap_core sylgap_ea sylgap_ea_ctat}

# Return the text of one level
proc ::run::level_text {level} {
    return [::run::read_file [file join $::run::root cells $level.spice]]
}

# Return the level of one trim bit, as a function of the code node
#   At an integer code the bit takes its exact level. Between codes k and k+1 it moves
#   linearly from its level at k to its level at k+1 over the middle 0.4 of the interval,
#   so a DC sweep of the code crosses each edge in small steps.
proc ::run::bit_expression {bit code} {
    set low "floor($code)"
    set weight [expr {1 << $bit}]
    set level [list]
    foreach at [list $low "$low + 1"] {
        lappend level "(floor(($at) / $weight) - 2 * floor(($at) / [expr {2 * $weight}]))"
    }
    lassign $level here next
    return "($here + ($next - $here) * min(max(($code - $low - 0.3) / 0.4, 0), 1))"
}

# Return the bench around the whole reference
#   vdd comes through 10 Ohm, each trim pin through 1 kOhm from a source that follows the
#   code node, and vref carries the specified load. A nodeset file from power_up_state,
#   where given, selects the running state of both loops.
proc ::run::bench_body {{nodeset ""}} {
    set lines {
        "* supply, load and trim pins"
        "Vsupply supply 0 {vdd}"
        "Rsupply supply vdd 10"
        "Rload vref 0 50k"
        "Cload vref 0 10p"
        "Vcode code 0 0"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "Btrim$bit trim${bit}_drive 0 V = {vdd} * [::run::bit_expression $bit v(code)]"
        lappend lines "Rtrim$bit trim${bit}_drive trim$bit 1k"
    }
    lappend lines \
        "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref sylgap" \
        ".option reltol=1e-5 vntol=1e-9 method=gear"
    if {$nodeset ne ""} {
        lappend lines ".include $nodeset"
    }
    return [join $lines \n]
}

# Return the control line that applies one trim code
proc ::run::apply_code {code} {
    return "alter vcode dc=$code"
}

# Write a deck from its parts
proc ::run::write_deck {path title circuit control} {
    set handle [open $path w]
    puts $handle "* $title"
    puts $handle ".include [::run::env SIGNOFF_HEADER]"
    puts $handle ".include [::run::env SIGNOFF_NETLIST]"
    puts $handle $circuit
    puts $handle ".control"
    puts $handle $control
    puts $handle "quit 0"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# Run one ngspice session and fail on any error
#   An operating point from ngspice's transient fallback counts as an error, because it
#   keeps whatever state the fallback's 10 us leave, unless the caller studies that point.
#   A DC sweep whose points each fall back to gmin stepping, source stepping and a
#   transient operating point can run for hours, so the session is ended once the
#   fallbacks have started more than maxFallbacks times.
proc ::run::ngspice {dir deck {maxFallbacks 3} {fallbackAllowed 0}} {
    set log [file rootname $deck].log
    puts "run: ngspice $deck"
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set channel [open "|ngspice -b $deck 2>@1" r]
    cd $here
    set output [open [file join $dir $log] w]
    set fallbacks 0
    set errors {}
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[string match "*Starting true gmin stepping*" $line]} {
            incr fallbacks
        }
        if {[regexp -nocase {^\s*(error|fatal)|singular matrix|timestep too small|no convergence} $line]} {
            lappend errors $line
        }
        if {!$fallbackAllowed && [string match "*Transient op started*" $line]} {
            catch {exec kill [pid $channel]}
            lappend errors "operating point found only by the transient fallback; session ended"
            break
        }
        if {$fallbacks > $maxFallbacks} {
            catch {exec kill [pid $channel]}
            lappend errors "operating point not found by gmin stepping $fallbacks times; session ended"
            break
        }
    }
    close $output
    set failed [catch {close $channel} message]
    if {[llength $errors] > 0} {
        error "run: ngspice $deck: [lindex $errors 0]"
    }
    if {$failed} {
        error "run: ngspice $deck failed: $message"
    }
    puts [format "run: %s took %.1f s" $deck [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Accuracy and largest step of the power-up, tried in turn while ngspice stops with a
# timestep too small (doc/notes/running_state.rst)
set ::run::powerUpSteps {{1e-3 100n} {1e-4 20n} {1e-4 5n}}

# The slower, settled power-up, for a bench whose Newton fails from the quick one's
# state: reltol 1e-5, largest step 20 ns, 200 us
set ::run::settledPowerUp {{1e-5 20n}}

# Power the circuit up and keep its settled state as a nodeset
#   From a nodeset on the gate lines alone, Newton, gmin stepping and source stepping all
#   fail at 2.3 V, and ngspice's transient fallback ends after 10 us with the start-up still
#   under way. The bench's own circuit is therefore powered up by a 10 us ramp from 0 V
#   and run until it settles. Every net of the last point becomes a .nodeset, from which
#   Newton converges in the next session without stepping. The ramp stops with a
#   timestep too small in the npn array in some cases, at one accuracy or another and
#   never in all, so the settings of powerUpSteps are tried in turn; the nodeset only has
#   to start Newton near the running state.
#   With settled set, the ramp runs once at settledPowerUp to 200 us instead: a bench
#   whose Newton fails from the quick state runs again from this one.
#   Returns a dict with the nodeset file, vref and the PTAT drop at the end.
proc ::run::power_up_state {dir name circuit vrefProbe ptatProbe {supply ""} {temperature ""} {settled 0}} {
    if {$supply eq ""} {
        set supply [::run::env SIGNOFF_VDD]
    }
    set control {}
    if {$temperature ne ""} {
        lappend control "option temp=$temperature"
    }
    set attempts $::run::powerUpSteps
    set end 80u
    if {$settled} {
        set attempts $::run::settledPowerUp
        set end 200u
    }
    foreach attempt $attempts {
        lassign $attempt reltol step
        set deckControl [concat $control [list \
            "alter vsupply pwl = \[ 0 0 10u $supply \]" \
            "tran 10n $end 0 $step" \
            "let ptat_state = $ptatProbe" \
            "meas tran vref_state find $vrefProbe at=$end" \
            "meas tran ptat_end find ptat_state at=$end" \
            "echo \"state_vref = \$&vref_state\"" \
            "echo \"state_ptat = \$&ptat_end\"" \
            "wrnodev ${name}_state.ic"]]
        set deckCircuit [join [list $circuit ".option reltol=$reltol method=gear"] \n]
        file delete -force [file join $dir ${name}_state.ic]
        ::run::write_deck [file join $dir ${name}_state.sp] "sylgap power-up to the running state" \
            $deckCircuit [join $deckControl \n]
        if {![catch {::run::ngspice $dir ${name}_state.sp} message]} {
            break
        }
        if {![string match -nocase "*timestep too small*" $message] || $attempt eq [lindex $attempts end]} {
            error $message
        }
        puts "run: $name power-up at reltol $reltol, largest step $step stopped with a timestep too small; trying the next"
    }

    # read the end of the ramp
    set log [::run::read_file [file join $dir ${name}_state.log]]
    set state [dict create]
    foreach key {vref ptat} {
        if {![regexp -line "^state_$key = (\\S+)\\s*\$" $log -> value]
                || ![string is double -strict $value]} {
            error "run: $name power-up printed no state_$key"
        }
        dict set state $key $value
    }

    # turn the initial conditions into a nodeset
    ::run::ic_to_nodeset [file join $dir ${name}_state.ic] [file join $dir ${name}_state.nodeset]
    dict set state nodeset [file join $dir ${name}_state.nodeset]
    puts [format "run: %s powered up to vref %.4f V, PTAT drop %.2f mV" \
        $name [dict get $state vref] [expr {[dict get $state ptat] * 1e3}]]
    return $state
}

# Return a control block whose operating point is the running state held by a transient
#   The kit's npn13G2 fails Newton above about 105 C even from its own solution
#   (doc/notes/operating_point.rst), so Newton, gmin and source stepping are skipped and
#   ngspice holds the nodeset's state for 50 us at the full supply instead, for the op
#   and for the operating point of every later AC or noise analysis. The hold runs with
#   ngspice's own chgtol and second order, because the configuration's 1e-16 and first
#   order make it twenty times slower and end in the same state. The state after the
#   first op is printed for check_held. A deck that runs a transient afterwards, such as
#   the start-up deck's power-up from 0 V, finds its operating point in the usual way.
proc ::run::held_control {control vrefProbe ptatProbe} {
    set lines [list "option chgtol=1e-14 maxord=2" "optran 0 0 0 100n 50u 0"]
    set marked 0
    set transient [regexp -nocase -line {^\s*(run|tran)\M} $control]
    foreach line [split $control \n] {
        lappend lines $line
        if {!$marked && [regexp -nocase {^\s*op\s*$} $line]} {
            lappend lines "let held_vref = $vrefProbe" "let held_ptat = $ptatProbe" \
                "echo \"held state: vref \$&held_vref ptat \$&held_ptat\""
            if {$transient} {
                set restored {}
                foreach {name value} {chgtol 1e-14 maxord 2} {
                    regexp -line "^\\.option\\M.*\\m$name=(\\S+)" \
                        [::run::read_file [::run::env SIGNOFF_HEADER]] -> value
                    lappend restored $name=$value
                }
                lappend lines "option [join $restored]" "optran 1 1 1 100n 10u 0"
            }
            incr marked
        }
    }
    if {!$marked} {
        error "run: no op line to hold"
    }
    return [join $lines \n]
}

# Fail unless a held state is the power-up's running state
#   It must lie within 0.5 mV of Vref and 1 % of the PTAT drop, the spread of the quick
#   power-up at reltol 1e-3.
proc ::run::check_held {log state name} {
    if {![regexp -line {^held state: vref (\S+) ptat (\S+)\s*$} [::run::read_file $log] -> vref ptat]
            || ![string is double -strict $vref] || ![string is double -strict $ptat]} {
        error "run: no held state in [file tail $log]"
    }
    set vrefError [expr {abs($vref - [dict get $state vref])}]
    set ptatError [expr {abs($ptat / [dict get $state ptat] - 1)}]
    puts [format "%s: held state vref %.4f mV, PTAT drop %.3f mV, %.1f uV and %.2f %% from the power-up" \
        $name [expr {$vref * 1e3}] [expr {$ptat * 1e3}] [expr {$vrefError * 1e6}] [expr {$ptatError * 100}]]
    if {$vrefError > 5e-4 || $ptatError > 0.01} {
        error "run: the held state left the running state of the power-up"
    }
}

# Turn the .ic lines that wrnodev writes into a .nodeset file
proc ::run::ic_to_nodeset {icFile nodesetFile} {
    set lines {}
    foreach line [split [::run::read_file $icFile] \n] {
        if {[regexp {^\.ic\s+(.*)$} $line -> rest]} {
            lappend lines ".nodeset $rest"
        }
    }
    if {[llength $lines] < 10} {
        error "run: [file tail $icFile] holds [llength $lines] nets, too few for a nodeset"
    }
    set handle [open $nodesetFile w]
    puts $handle [join $lines \n]
    close $handle
}

# Return the whole text of a file
source [file join [file dirname [info script]] textfile.tcl]
interp alias {} ::run::read_file {} ::textfile::contents run
