# Netlist of a drawn cell for the benches: its extraction without inert dummies
#   tclsh layout/pex.tcl CELL
#   Reads build/extracted/CELL.spice, which `signoff extract signoff/CELL.toml CELL`
#   writes, and writes build/pex/CELL.spice with every device whose terminals all lie on
#   one net left out. Such a device carries no current, and its capacitances join that
#   net to itself, so the circuit is the same. The npn13G2 dummies of sylgap_qr are such
#   devices, and ngspice fails Newton on every npn13G2 in cutoff. Each npn13G2 also gets
#   the schematic's selft=0, which no drawing carries (doc/notes/layout_checks.rst).

source [file join [file dirname [info script]] netlist.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh layout/pex.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]
if {[catch {
    file mkdir build/pex
    ::netlist::write_without_dummies build/extracted/$cell.spice build/pex/$cell.spice $cell
} message]} {
    puts stderr "pex: $message"
    exit 1
}
