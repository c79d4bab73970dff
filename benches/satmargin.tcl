#!/usr/bin/env tclsh
# Saturation margin bench

source [file join [file dirname [info script]] lib trimflow.tcl]

# Blocks whose devices are judged
#   The start-up and the V-curve cell are left out: both switch devices out of saturation
#   by design.
set judged {sylgap_mirror sylgap_ea_pair sylgap_ea_stage sylgap_ea_ctat_stage sylgap_buf}
set mosModels {sg13_hv_nmos sg13_hv_pmos}
set midCode 16

# Return the lines of a netlist without comments, each continuation joined
proc netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read a netlist into its subcircuits
#   Returns a dict from each subcircuit's name to its list of X instances, each as
#   {name nets model}.
proc read_subcircuits {text} {
    set lines [netlist_lines $text]
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set cells $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    continue
                }
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    error "satmargin: cannot read instance: $line"
                }
                dict lappend cells $current [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
        }
    }
    return $cells
}

# Read the ports of every subcircuit
proc read_ports {text} {
    set ports [dict create]
    foreach line [netlist_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set list {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend list $word
            }
            dict set ports [lindex $words 1] $list
        }
    }
    return $ports
}

# List every MOS below one instance, with the leaf cell that holds it
#   Each entry is {path cell drain gate source model global}, the nets named inside the
#   leaf cell and then the drain, gate and source as nets of the whole circuit. nets maps
#   the cell's ports to those.
proc mos_below {cells cell path nets} {
    set found {}
    foreach instance [dict get $cells $cell] {
        lassign $instance name local model
        set global {}
        foreach net $local {
            if {[dict exists $nets $net]} {
                lappend global [dict get $nets $net]
            } else {
                lappend global $path.$net
            }
        }
        if {$model in $::mosModels} {
            lassign $local drain gate source
            lappend found [list $path.$name $cell $drain $gate $source $model [lrange $global 0 2]]
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $::ports $model]
            if {[llength $ports] != [llength $global]} {
                error "instance $path.$name of $model has [llength $global] nets for [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $global {
                dict set inner $port $net
            }
            lappend found {*}[mos_below $cells $model $path.$name $inner]
        }
    }
    return $found
}

# Tell whether a device is the lower one of a series stack
#   Its drain feeds only the sources of devices with the same gate, besides its own
#   parallel twins, so the stack acts as one long device and every device but the top one
#   sits in triode by design (the start-up sense pair XMSU1 and XMSU2, the replicas that
#   set the cascode lines).
proc stack_lower {device devices} {
    lassign $device path cell drain gate source
    set parent [file rootname $path]
    set upper 0
    set others 0
    foreach other $devices {
        lassign $other otherPath otherCell otherDrain otherGate otherSource
        if {$otherPath eq $path || [file rootname $otherPath] ne $parent} {
            continue
        }
        if {$otherSource eq $drain && $otherGate eq $gate} {
            incr upper
        } elseif {$otherDrain eq $drain && $otherGate eq $gate && $otherSource eq $source} {
            continue
        } elseif {$drain in [list $otherDrain $otherGate $otherSource]} {
            incr others
        }
    }
    return [expr {$upper > 0 && $others == 0}]
}

# Return the devices that feed the inputs of the V-curve cell
#   The cell passes the smaller of its two input copies, so the mirror's copy of the larger
#   one leaves saturation by design. Its inputs are the nets that gate its devices, and
#   the copies are traced up from them through each cascode to the supply.
proc vcurve_feeds {devices} {
    set nets {}
    foreach device $devices {
        lassign $device path cell drain gate source model global
        if {$cell eq "sylgap_vcurve"} {
            lappend nets [lindex $global 1]
        }
    }
    set feeds {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device path cell drain gate source model global
            if {$cell eq "sylgap_vcurve" || $path in $feeds || [lindex $global 0] ni $nets} {
                continue
            }
            lappend feeds $path
            if {[lindex $global 2] ni {vdd vss}} {
                lappend nets [lindex $global 2]
            }
            set grown 1
        }
    }
    return $feeds
}

set dir [::run::env SIGNOFF_DIR]
if {[catch {
    ::run::write_spiceinit $dir

    # find the judged devices from the netlist
    set text [join [list [::run::read_file [::run::env SIGNOFF_NETLIST]] [::run::top_level 1]] \n]
    set cells [read_subcircuits $text]
    set ::ports [read_ports $text]
    if {![dict exists $cells sylgap]} {
        error "no subcircuit sylgap in the netlist"
    }
    set devices {}
    set skipped 0
    set top [dict create]
    foreach port [dict get $::ports sylgap] {
        dict set top $port $port
    }
    set all [mos_below $cells sylgap xdut $top]
    set feeds [vcurve_feeds $all]
    foreach device $all {
        lassign $device path cell drain gate source
        if {$cell ni $judged} {
            continue
        }
        # leave out shorted dummies, which carry no current, the lower devices of series
        # stacks and the copies into the V-curve cell, which are in triode by design
        if {$drain eq $source || [stack_lower $device $all] || $path in $feeds} {
            puts "satmargin: left out $path"
            incr skipped
            continue
        }
        lappend devices $device
    }
    foreach cell $judged {
        if {[llength [lsearch -all -index 1 $devices $cell]] == 0} {
            error "no device found in $cell"
        }
    }
    puts "satmargin: [llength $devices] devices judged, $skipped left out"

    # power up at mid-scale and solve the operating point from that state
    set body [::run::bench_body]
    if {![regsub -line {^Vcode code 0 0$} $body "Vcode code 0 $midCode" body]} {
        error "bench body holds no code source"
    }
    set circuit [join [list [::run::top_level 1] $body] \n]
    set control [list op]
    foreach device $devices {
        lassign $device path cell drain gate source model
        set handle "@n.$path.n$model"
        lappend control "print ${handle}\[vds\] ${handle}\[vdss\]"
    }
    lappend control "print v(vref)"
    set ptatProbe "v(xdut.nb) - v(xdut.xcore.ne2)"
    set state [::run::power_up_state $dir satmargin $circuit v(vref) $ptatProbe]
    set iptat [expr {[dict get $state ptat] / $::trimflow::r1Nominal}]
    if {![::measure::core_running [dict get $state vref] $iptat $::trimflow::iptatDesign]} {
        error "core not running after the power-up from 0 V"
    }
    set circuit [join [list $circuit ".include [dict get $state nodeset]"] \n]
    ::run::write_deck [file join $dir satmargin.sp] "sylgap saturation margin" $circuit [join $control \n]
    if {[catch {::run::ngspice $dir satmargin.sp 0} message]} {
        if {![string match "*operating point*" $message]} {
            error $message
        }
        # hold the running state where Newton fails from it
        puts "satmargin: Newton failed from the running state; holding that state by a transient"
        ::run::write_deck [file join $dir satmargin.sp] "sylgap saturation margin" $circuit \
            [::run::held_control [join $control \n] v(vref) $ptatProbe]
        ::run::ngspice $dir satmargin.sp 3 1
        ::run::check_held [file join $dir satmargin.log] $state satmargin
    }

    # read VDS and VDSAT of each device
    set log [::run::read_file [file join $dir satmargin.log]]
    if {![regexp -line {^v\(vref\) = (\S+)} $log -> vref] || ![string is double -strict $vref]} {
        error "no vref in satmargin.log"
    }
    set least ""
    set leastBottom ""
    foreach device $devices {
        lassign $device path cell drain gate source model
        set values {}
        foreach parameter {vds vdss} {
            set pattern "^@n\\.[string map {. \\.} $path]\\.n${model}\\\[$parameter\\\] = (\\S+)"
            if {![regexp -line -nocase $pattern $log -> value] || ![string is double -strict $value]} {
                error "no $parameter of $path in satmargin.log"
            }
            lappend values $value
        }
        lassign $values vds vdsat
        set margin [expr {$vds - $vdsat}]
        puts [format "satmargin: %-44s vds %.3f vdsat %.3f margin %+.3f" $path $vds $vdsat $margin]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $path $margin $vds $vdsat]
        }
        # the mirror's bottom devices are its sources on vdd, gated by a mirror gate line
        if {$cell eq "sylgap_mirror" && $source eq "vdd" && $gate in {pg1 pg2}} {
            if {$leastBottom eq "" || $margin < [lindex $leastBottom 1]} {
                set leastBottom [list $path $margin $vds $vdsat]
            }
        }
    }
    if {$leastBottom eq ""} {
        error "no bottom device of the mirror found"
    }

    # report the least margins
    puts [format "satmargin: least margin at %s (vds %.3f V, vdsat %.3f V)" \
        [lindex $least 0] [lindex $least 2] [lindex $least 3]]
    puts [format "satmargin: least bottom margin at %s (vds %.3f V, vdsat %.3f V)" \
        [lindex $leastBottom 0] [lindex $leastBottom 2] [lindex $leastBottom 3]]
    puts [format "sat_margin_min_v = %.4f" [lindex $least 1]]
    puts [format "sat_margin_bottom_min_v = %.4f" [lindex $leastBottom 1]]
    puts [format "vref_mv = %.3f" [expr {$vref * 1e3}]]
} message]} {
    puts stderr "satmargin: $message"
    exit 1
}
