#!/usr/bin/env tclsh
# npn13G2 Newton study
#   Usage: tclsh crossings/npn_newton.tcl
#   One diode-connected npn13G2 (nx=1, selft=0, substrate at 0 V) takes 40 nA or 1 uA,
#   about the current of one unit of the array, with a .nodeset at its own solution.
#   Each case runs Newton alone (no gmin or source stepping) and prints whether it
#   converged or ngspice had to fall back to its transient operating point. The last
#   cases repeat 125 C with a copy of the kit's model card in which one parameter is
#   set to zero.

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set work [file join [pwd] build npn_newton]
file mkdir $work

# Write and run one deck, and return its state and the diode voltage
proc run_case {name corner temperature current model parameter} {
    global kit work
    set lines [list "* npn13G2 Newton, $name"]
    if {$model eq ""} {
        lappend lines ".lib [file join $kit cornerHBT.lib] $corner"
        set device npn13g2
    } else {
        lappend lines ".param vbic_cje=1 vbic_cjc=1 vbic_cjcp=1 vbic_is=1 vbic_ibei=1 vbic_re=1 vbic_rcx=1 vbic_rbx=1 vbic_tf=1" \
            ".include $model"
        set device npn_copy
    }
    lappend lines ".temp $temperature" ".option reltol=1e-5 vntol=1e-9" \
        "I1 0 c $current" "X1 c c 0 0 $device nx=1 selft=0" \
        ".nodeset v(c)=[expr {$temperature > 100 ? 0.41 : 0.55}]" \
        ".control" "optran 1 0 0 1n 2n 0" "op" "print v(c)" "quit 0" ".endc" ".end"
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    set state converged
    if {[string match "*Transient op started*" $output]} {
        set state failed
    }
    set voltage "-"
    regexp -line {^v\(c\) = (\S+)} $output -> voltage
    return [list $state $voltage]
}

# Write a copy of the kit's npn13G2 card with one parameter set to zero
proc model_copy {parameter} {
    global kit work
    set text [read [set handle [open [file join $kit sg13g2_hbt_mod.lib]]]]
    close $handle
    set start [string first ".subckt npn13G2 " $text]
    set end [string first ".ends npn13G2" $text $start]
    set card [string range $text $start [expr {$end + [string length ".ends npn13G2"] - 1}]]
    set card [string map {".subckt npn13G2 " ".subckt npn_copy " ".ends npn13G2" ".ends npn_copy"} $card]
    if {![regsub -line "^\\+ $parameter = .*\$" $card "+ $parameter = 0" card]} {
        error "no parameter $parameter in the npn13G2 card"
    }
    set path [file join $work npn_copy_$parameter.lib]
    set handle [open $path w]
    puts $handle $card
    close $handle
    return $path
}

# sweep temperature at every npn corner
puts [format "%-8s %6s %8s %-10s %s" corner temp current Newton "v(c)"]
foreach corner {hbt_typ hbt_wcs hbt_bcs} {
    foreach temperature {27 85 100 105 110 125} {
        foreach current {40n 1u} {
            lassign [run_case ${corner}_${temperature}_$current $corner $temperature $current "" ""] state voltage
            puts [format "%-8s %6s %8s %-10s %s" $corner $temperature $current $state $voltage]
        }
    }
}

# one parameter at a time off, typical card, 125 C
foreach parameter {ibcip rci vo isp} {
    set model [model_copy $parameter]
    lassign [run_case no_$parameter hbt_typ 125 40n $model $parameter] state voltage
    puts [format "%-8s %6s %8s %-10s %s" "$parameter=0" 125 40n $state $voltage]
}
