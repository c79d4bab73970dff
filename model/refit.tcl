#!/usr/bin/env tclsh
# Refit of the model's defaults

source [file join [file dirname [info script]] fit.tcl]
source [file join $::model::root benches lib measure.tcl]

namespace eval ::refit {
    variable root $::model::root
    variable model [file join $root model sylgap.sv]
    variable bench [file join $root tests model sylgap_tb.sv]
    variable bugs [file join $root tests cases model bugs]
    variable run [file join $root build model_tt]
    variable runFolders [file join spec model tt_27C_3v3_temp_27*]

    # Wrong copies of the model that its testbench must catch: name, what the slip does,
    # and the edit that makes it, as a regular expression and its replacement over the
    # model's text. {key * factor} scales a default by the factor.
    variable slips {
        vref_code0_high
        "vref_code0_v defaults to about ten millivolts above the circuit's trim line."
        {key vref_code0_v + 0.0095}

        tc2_sign_flipped
        "tc2_per_c2 defaults to the fitted value with its sign flipped, so the bow of Vref against temperature turns over."
        {key tc2_per_c2 * -1}

        startup_delay_short
        "startup_delay_mid_s defaults to a tenth of the fitted value, so settled rises long before the circuit's Vref has settled."
        {key startup_delay_mid_s * 0.1}

        vdd_on_low
        "vdd_on_v defaults to 16 % below the fitted value, so the core starts early on slow ramps and settled rises before the circuit's Vref has settled."
        {key vdd_on_v * 0.84}

        hot_poles_doubled
        "the supply poles of the hot row default to twice their fitted values, which halves the supply gain above the zero at 125 C."
        {key supply_pole_hot_low_hz * 2 supply_pole_hot_mid_hz * 2 supply_pole_hot_high_hz * 2}

        upper_segment_span
        "the upper segment of the supply interpolation divides by the whole supply span instead of its own, so every quantity of the supply path lags between supply_mid_v and supply_high_v."
        {text {return between\(supply_v, supply_mid_v, mid, supply_high_v, high\);}
              {return mid + (high - mid) * (supply_v - supply_mid_v) / (supply_high_v - supply_low_v);}}
    }
}

# Write a file
proc ::refit::save {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a real as the model's sources do, with a point or an exponent
proc ::refit::real {value} {
    set text [format %.6g $value]
    if {![regexp {[.e]} $text]} {
        append text .0
    }
    return $text
}

# Set the default of one parameter in the model's text
proc ::refit::set_default {text key value} {
    set pattern "(\\n\\s*parameter real $key = )\[^,\\s\]+"
    if {[regsub $pattern $text "\\1[real $value]" text] != 1} {
        error "refit: no default of $key in the model"
    }
    return $text
}

# Set one localparam of the testbench, keeping the column of the comment after it
proc ::refit::set_figure {text name value} {
    set pattern "(\\n\\s*localparam real $name = )(\[^;\]+;)( *)"
    if {![regexp -indices $pattern $text - head old spaces]} {
        error "refit: no localparam $name in the testbench"
    }
    set width [expr {[lindex $spaces 1] - [lindex $old 0] + 1}]
    set field "[real $value];"
    set field [format "%-*s" [expr {max($width, [string length $field] + 1)}] $field]
    return [string replace $text [lindex $old 0] [lindex $spaces 1] $field]
}

# Return the circuit's figures that the testbench checks the defaults against
proc ::refit::circuit_figures {dir} {
    set blocks [::fit::read_blocks $dir 1]
    lassign [dict get $blocks scan] codes vrefs
    lassign [dict get $blocks sweep] temps sweep
    set room [::fit::interpolate $temps $sweep 27]
    set figures [dict create \
        circuit_vref_code15_v [::fit::interpolate $codes $vrefs 15] \
        circuit_trim_step_v [dict get [::fit::trim_line $codes $vrefs] trim_step_v] \
        circuit_tc_ppm [::measure::box_tc $temps $sweep $room] \
        circuit_cold_shift_v [expr {[::fit::interpolate $temps $sweep -40] - $room}] \
        circuit_hot_shift_v [expr {[::fit::interpolate $temps $sweep 125] - $room}]]
    set ramps {{3.3 10} {3.3 300} {2.3 10} {2.3 300}}
    foreach ramp $ramps triple [::fit::ramp_settling $blocks $ramps] {
        dict set figures circuit_settle_[string range [::fit::ramp_block {*}$ramp] 5 end]_s [lindex $triple 2]
    }
    foreach point {room_mid room_low hot_mid} {
        lassign [dict get $blocks psrr_$point] freqs gains
        dict set figures circuit_gain_${point}_v_per_v [::fit::interpolate $freqs $gains 1e4]
    }
    return $figures
}

# Write each wrong copy's patch against the model as it stands
proc ::refit::write_slips {} {
    variable model
    variable bugs
    variable slips
    set original [::textfile::contents refit $model]
    variable root
    set scratch [file join $root build refit]
    file mkdir $scratch
    set before [file join $scratch sylgap.sv]
    save $before $original
    foreach {name description edit} $slips {
        set text $original
        if {[lindex $edit 0] eq "key"} {
            foreach {key operator operand} [lrange $edit 1 end] {
                regexp "\\n\\s*parameter real $key = (\[^,\\s\]+)" $text - value
                set text [set_default $text $key [expr "$value $operator $operand"]]
            }
        } elseif {[regsub [lindex $edit 1] $text [lindex $edit 2] text] != 1} {
            error "refit: the slip $name finds no place in the model"
        }
        set after [file join $scratch $name.sv]
        save $after $text
        # diff exits with 1 when the files differ, which exec reports as an error
        catch {exec diff -u --label a/model/sylgap.sv --label b/model/sylgap.sv $before $after} diff
        regsub {\nchild process exited abnormally$} $diff {} diff
        if {![string match "*@@*" $diff]} {
            error "refit: the slip $name leaves the model unchanged"
        }
        set header [wrap "Deliberate test bug: $description"]
        save [file join $bugs $name.patch] "$header\n$diff\n"
        puts "refit: wrote tests/cases/model/bugs/$name.patch"
    }
}

# Wrap a sentence at 90 characters
proc ::refit::wrap {sentence} {
    set lines {}
    set line ""
    foreach word [split $sentence " "] {
        if {$line ne "" && [string length "$line $word"] > 90} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# read the options
set usage "usage: refit.tcl ?-from run folder?"
if {[llength $argv] ni {0 2} || ([llength $argv] == 2 && [lindex $argv 0] ne "-from")} {
    puts stderr $usage
    exit 1
}

if {[catch {
    # run the model bench at typical, 27 C, unless a run is given
    if {[llength $argv] == 2} {
        set run [file normalize [lindex $argv 1]]
    } else {
        set run $::refit::run
        puts "refit: model bench at typical, 27 C, into $run (several minutes)"
        exec signoff sim [file join $::refit::root signoff sylgap.toml] model --corner tt_27C_3v3 \
            --at temp=27 --samples 0 --out $run >@ stdout 2>@ stderr
    }
    set dir $run
    set folders [glob -nocomplain -types d [file join $run $::refit::runFolders]]
    if {[llength $folders] == 1} {
        set dir [lindex $folders 0]
    }

    # take the fitted parameters as the model's defaults
    set params [::fit::read_params [file join $dir model_params.txt]]
    set text [::textfile::contents refit $::refit::model]
    dict for {key value} $params {
        set text [::refit::set_default $text $key $value]
    }
    ::refit::save $::refit::model $text
    puts "refit: wrote the defaults of model/sylgap.sv from $dir"

    # type the circuit's figures of the same run into the testbench
    set text [::textfile::contents refit $::refit::bench]
    dict for {name value} [::refit::circuit_figures $dir] {
        set text [::refit::set_figure $text $name $value]
    }
    # name the commit where this command ran the bench, and the time of a given run
    set made [clock format [file mtime [file join $dir model_params.txt]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set run "model bench at typical, 27 C, $made"
    if {[llength $argv] == 0} {
        append run ", commit [exec git -C $::refit::root rev-parse --short HEAD]"
    }
    if {[regsub {(\n\s*// run: )[^\n]*} $text "\\1$run" text] != 1} {
        error "refit: no run line in the testbench"
    }
    ::refit::save $::refit::bench $text
    puts "refit: wrote the circuit's figures of tests/model/sylgap_tb.sv"

    # regenerate the wrong copies against the new defaults
    ::refit::write_slips
} message]} {
    puts stderr "refit: $message"
    exit 1
}
puts "refit: done; run make test"
