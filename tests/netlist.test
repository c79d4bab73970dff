# Tests of the extracted netlist without inert dummies

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout netlist.tcl]

set cases [file normalize [file join [file dirname [info script]] cases pex]]

# Filter one case and return its ports, kept device names and dropped counts
proc filtered {name} {
    lassign [::netlist::filter [::netlist::read_lines [file join $::cases $name.spice]] cellx] \
        ports kept dropped
    list $ports [lmap line $kept {lindex $line 0}] $dropped
}

test inert-dropped {devices with every terminal on one net are left out, the rest kept} -body {
    filtered array
} -result {{vss na ne2} {X0 X1 X3 Cw0 Rfloat0} {npn13g2 1 rppd 1 sg13_hv_pmos 1}}

test ground {a resistor to ground keeps node 0} -body {
    lassign [::netlist::filter [::netlist::read_lines [file join $::cases array.spice]] cellx] \
        ports kept dropped
    lindex $kept end
} -result {Rfloat0 net_0_98 0 1e15}

test selft {an npn13G2 gets selft=0 where the extraction gives none} -body {
    lassign [::netlist::filter [::netlist::read_lines [file join $::cases array.spice]] cellx] \
        ports kept dropped
    lindex $kept 0
} -result {X0 na na vss vss npn13g2 nx=1 selft=0}

test continuation {a continued line is read whole} -body {
    lindex [::netlist::read_lines [file join $::cases array.spice]] 5
} -result {X4 vss vss vss rppd l=5u w=1u}

test written {the written netlist keeps the ports and says what it left out} -body {
    set target [makeFile {} written.spice]
    ::netlist::write_without_dummies [file join $::cases array.spice] $target cellx
    set lines [::netlist::read_lines $target]
    list [lindex $lines 0] [llength $lines] \
        [string match {*Left out*npn13g2 1*} [::run_text $target]]
} -setup {
    proc ::run_text {path} {set h [open $path]; set t [read $h]; close $h; return $t}
} -result {{.subckt cellx vss na ne2} 7 1}

test unknown-device {a device of a kind not known fails} -body {
    filtered unknown
} -returnCodes error -match glob -result {*unknown device*}

test garbled {a line that is no X, C or R line fails} -body {
    filtered garbled
} -returnCodes error -match glob -result {*cannot read*}

test missing-cell {a netlist without the cell fails} -body {
    filtered other
} -returnCodes error -match glob -result {*no subcircuit cellx*}

test missing-file {a missing file fails} -body {
    filtered no_such_case
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
