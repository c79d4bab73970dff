# Mismatch budget of the TC spread, one device group at a time
#   usage: tclsh scripts/mismatch_budget.tcl SAMPLEFOLDER FIRST-LAST JOBS OUTFILE ?GROUP ...?
#   SAMPLEFOLDER is one sample's folder of a mismatch run of the trim bench at typical
#   (signoff sim ... trim --samples 2), whose cells.spice and header.spice are reused.
#   The seeds FIRST to LAST run for each group named, or for every group; the table then
#   covers every seed that has run so far in build/budget.
#   Each group keeps the kit's mismatch on its own devices and has mm_ok=0 on all others.
#   The groups' draws are independent, so their variances add up, and the sum can be
#   compared with the group in which every device has its mismatch.

source [file join [file dirname [info script]] jobs.tcl]

if {$argc < 4 || ![regexp {^(\d+)-(\d+)$} [lindex $argv 1] -> firstSeed lastSeed]} {
    puts stderr "usage: mismatch_budget.tcl SAMPLEFOLDER FIRST-LAST JOBS OUTFILE ?GROUP ...?"
    exit 2
}
set chosen [lassign $argv sampleFolder seeds limit outFile]
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize build/budget]

# device groups: the subcircuits whose devices keep their mismatch, and the device kinds
set groups {
    npn     {sylgap_qr npn13g2}
    r1_r2   {sylgap_qr rppd}
    mirror  {sylgap_mirror mos}
    ea      {{sylgap_ea_pair sylgap_ea_stage} mos}
    ea_ctat {{sylgap_ea_pair_ctat sylgap_ea_ctat_stage} mos}
    rref    {sylgap_rtrim {rppd mos}}
    vcurve  {sylgap_vcurve mos}
    buffer  {{sylgap_buf sylgap_startup} mos}
    all     {* *}
}

# Return the device kind of an instance line, or an empty string
proc device_kind {line} {
    foreach word [lrange $line 1 end] {
        switch -- [string tolower $word] {
            sg13_hv_nmos - sg13_hv_pmos { return mos }
            rppd { return rppd }
            npn13g2 { return npn13g2 }
        }
    }
    return ""
}

# Return the netlist with mm_ok=0 on every device outside one group
#   The CTAT amplifier's pair becomes a copy of its own, sylgap_ea_pair_ctat, so that the
#   two amplifiers' pairs can be told apart.
proc group_netlist {text cells kinds} {
    set pairCopy {}
    set inPair 0
    set lines {}
    set subckt ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]} {
            set inPair [expr {$subckt eq "sylgap_ea_pair"}]
        }
        set pairLine $line
        set kind [device_kind $line]
        if {$kind ne "" && [string match -nocase x* $line]} {
            set keep [expr {($cells eq "*" || $subckt in $cells) && ($kinds eq "*" || $kind in $kinds)}]
            set keepCopy [expr {($cells eq "*" || "sylgap_ea_pair_ctat" in $cells) && ($kinds eq "*" || $kind in $kinds)}]
            if {!$keep} {
                append line " mm_ok=0"
            }
            if {!$keepCopy} {
                append pairLine " mm_ok=0"
            }
        }
        if {$inPair} {
            lappend pairCopy [string map {sylgap_ea_pair sylgap_ea_pair_ctat} $pairLine]
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inPair 0
        }
        lappend lines $line
    }
    if {[llength $pairCopy] == 0} {
        error "budget: no sylgap_ea_pair in the netlist"
    }
    return [join [concat $lines $pairCopy] \n]
}

# Copy the benches and the levels into a root of the group's own
proc group_root {group} {
    global root out
    set groupRoot [file join $out $group root]
    file delete -force $groupRoot
    file mkdir [file join $groupRoot cells]
    file copy [file join $root benches] [file join $groupRoot benches]
    foreach level {sylgap sylgap_core sylgap_ea sylgap_ea_ctat} {
        set handle [open [file join $root cells $level.spice] r]
        set text [read $handle]
        close $handle
        if {$level eq "sylgap_ea_ctat"} {
            set text [string map {" sylgap_ea_pair\n" " sylgap_ea_pair_ctat\n"} $text]
            if {![string match "*sylgap_ea_pair_ctat*" $text]} {
                error "budget: the CTAT amplifier holds no sylgap_ea_pair instance"
            }
        }
        set handle [open [file join $groupRoot cells $level.spice] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $groupRoot
}

# Write a file
proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Return a file's text
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Return the least-squares slope of Vref over temperature, in ppm/C of its mean
proc slope_ppm {path} {
    set temps {}
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[llength $line] == 2} {
            lappend temps [lindex $line 0]
            lappend values [lindex $line 1]
        }
    }
    set count [llength $temps]
    if {$count < 10} {
        error "budget: $path holds $count points"
    }
    set meanT 0.0
    set meanV 0.0
    foreach t $temps v $values {
        set meanT [expr {$meanT + $t / $count}]
        set meanV [expr {$meanV + $v / $count}]
    }
    set covariance 0.0
    set variance 0.0
    foreach t $temps v $values {
        set covariance [expr {$covariance + ($t - $meanT) * ($v - $meanV)}]
        set variance [expr {$variance + ($t - $meanT) ** 2}]
    }
    return [expr {$covariance / $variance / $meanV * 1e6}]
}

# Record one run's figures
proc finished {name status text seconds} {
    global out
    lassign [split $name /] group seed
    set folder [file join $out $group seed$seed]
    write_text [file join $folder bench.txt] $text
    if {$status ne "ok" || ![regexp -line {^tc_ppm = (\S+)} $text -> tc]} {
        puts "budget: $name failed after $seconds s"
        return
    }
    if {[catch {slope_ppm [file join $folder trim_vref.dat]} slope]} {
        puts "budget: $name: $slope"
        return
    }
    puts [format "budget: %s TC %.2f ppm/C, slope %+.2f ppm/C, %d s" $name $tc $slope $seconds]
}

# write each group's netlist and queue its runs
set netlist [read_text [file join $sampleFolder cells.spice]]
set header [read_text [file join $sampleFolder header.spice]]
if {![regexp -line {_mismatch\s*$} $header]} {
    error "budget: $sampleFolder/header.spice loads no mismatch libraries"
}
set queue {}
foreach {group selection} $groups {
    if {[llength $chosen] > 0 && $group ni $chosen} {
        continue
    }
    lassign $selection cells kinds
    set groupRoot [group_root $group]
    write_text [file join $out $group cells.spice] [group_netlist $netlist $cells $kinds]
    for {set seed $firstSeed} {$seed <= $lastSeed} {incr seed} {
        set folder [file join $out $group seed$seed]
        file delete -force $folder
        file mkdir $folder
        regsub -line {seed=\d+} $header "seed=$seed" seedHeader
        write_text [file join $folder header.spice] $seedHeader
        set command [list env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
            SIGNOFF_NETLIST=[file join $out $group cells.spice] SIGNOFF_CORNER=tt_27C_3v3 \
            SIGNOFF_VDD=3.3 SIGNOFF_SEED=$seed tclsh [file join $groupRoot benches trim.tcl]]
        lappend queue [list $group/$seed $command]
    }
}

# run them
puts "budget: [llength $queue] trim runs, $limit at once"
::jobs::run_all $queue $limit finished

# sigma of the slope and the worst box TC of each group, over every seed run so far
set lines [list "# sylgap mismatch budget, typical, 3.3 V (scripts/mismatch_budget.tcl)" \
    "# group  runs  sigma_slope_ppm  mean_slope_ppm  worst_tc_ppm  failed"]
foreach {group selection} $groups {
    set slopes {}
    set worst 0
    set failed 0
    foreach folder [glob -nocomplain -type d -directory [file join $out $group] seed*] {
        if {![file exists [file join $folder bench.txt]]} {
            continue
        }
        if {![regexp -line {^tc_ppm = (\S+)} [read_text [file join $folder bench.txt]] -> tc]
                || [catch {slope_ppm [file join $folder trim_vref.dat]} slope]} {
            incr failed
            continue
        }
        lappend slopes $slope
        set worst [expr {max($worst, $tc)}]
    }
    set count [llength $slopes]
    if {$count == 0} {
        lappend lines [format "%-8s %4d %8s %8s %8s %4d" $group 0 - - - $failed]
        continue
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$slopes] / $count}]
    set sum 0.0
    foreach slope $slopes {
        set sum [expr {$sum + ($slope - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0}]
    lappend lines [format "%-8s %4d %8.2f %8.2f %8.2f %4d" $group $count $sigma $mean $worst $failed]
}
write_text $outFile [join $lines \n]
puts [join $lines \n]
