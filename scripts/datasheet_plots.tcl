#!/usr/bin/env tclsh
# Datasheet plots

cd [file normalize [file join [file dirname [info script]] ..]]
source benches/lib/trimflow.tcl
source scripts/jobs.tcl
fconfigure stdout -buffering line

set config signoff/sylgap.toml
set out build/plots
set jobs 3
set started [clock seconds]

set startupTemperature 27

# Bench runs, longest first: name, bench, corner and the settings given with --at
set queue [list \
    {trim_tt trim tt_27C_3v3 vdd=3.3} \
    {vcurve vcurve tt_27C_3v3} \
    [list startup_10us startup tt_27C_3v3 temp=$startupTemperature tramp=1e-5] \
    {trim_ss trim ss_m40C_2v3 vdd=2.3} \
    {trim_ff trim ff_125C_3v6 vdd=3.6} \
    [list startup_1ms startup tt_27C_3v3 temp=$startupTemperature tramp=1e-3] \
    {psrr_tt psrr tt_27C_3v3 temp=27} \
    {psrr_ss psrr ss_m40C_2v3 temp=27} \
    {psrr_ff psrr ff_125C_3v6 temp=27} \
    {noise noise tt_27C_3v3 temp=27}]

# Return the job of one bench run
#   -j 1 keeps each run to one ngspice at a time.
proc bench_job {job} {
    global config out
    set settings [lassign $job name bench corner]
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out/$name]
    foreach setting $settings {
        lappend command --at $setting
    }
    puts "datasheet_plots: queue $name ([join [list $bench at $corner {*}$settings] { }])"
    return [list $name $command]
}

# Note a run's end
#   A run that ends with a missed row still wrote its data, because signoff sim judges the
#   rows only after every run; only a run that never got that far counts as failed.
proc finished {name status text seconds} {
    global failed
    if {$status ne "ok"} {
        set status failed
        if {[string match "*Not a sign-off.*" $text]} {
            set status "done, with a row missed"
        }
    } else {
        set status done
    }
    puts "datasheet_plots: $name $status after $seconds s"
    foreach line [split [string trim $text] \n] {
        puts "    $line"
    }
    if {$status eq "failed"} {
        lappend failed $name
    }
}

# Return the one run folder of a bench run
proc run_folder {name bench} {
    global out
    set folders [glob -nocomplain -type d -directory [file join $out $name spec $bench] *]
    if {[llength $folders] != 1} {
        error "$name: expected one run folder in [file join $out $name spec $bench], found [llength $folders]"
    }
    return [lindex $folders 0]
}

# Fail unless a run simulated the extracted npn array and input pairs
#   Every plot's title says so, and signoff names the source of each cell in cells.spice.
proc require_extracted {name folder} {
    set text [::run::read_file [file join $folder cells.spice]]
    foreach cell {sylgap_qr sylgap_ea_pair} {
        if {![regexp -line "^\\* $cell, extracted" $text]} {
            error "$name: [file join $folder cells.spice] does not hold the extracted $cell"
        }
    }
}

# Read one data file of a run, which must hold rows of numbers only
proc require_data {name folder file columns rows} {
    set path [file join $folder $file]
    if {![file exists $path]} {
        error "$name: $path is missing"
    }
    if {[file size $path] == 0} {
        error "$name: $path is empty"
    }
    set data [::measure::read_columns $path $columns $rows]
    puts "datasheet_plots: $name: $file holds [llength $data] rows of numbers"
    return $data
}

# Draw one plot, failing on any message from gnuplot
proc draw {plot variables} {
    global started
    set png doc/plots/$plot.png
    set settings {}
    foreach {variable value} $variables {
        lappend settings "$variable='$value'"
    }
    puts "datasheet_plots: drawing $png"
    if {[catch {exec gnuplot -e [join $settings {; }] doc/plots/$plot.gp} message]} {
        error "gnuplot $plot.gp: $message"
    }
    if {![file exists $png] || [file mtime $png] < $started} {
        error "gnuplot $plot.gp did not write $png"
    }
    if {[file size $png] > 60000} {
        error "$png is [file size $png] bytes, over 60 kB"
    }
}

# run the benches, at most three at once
set failed {}
puts "datasheet_plots: [llength $queue] bench runs into $out, $jobs at once"
set jobList {}
foreach job $queue {
    lappend jobList [bench_job $job]
}
::jobs::run_all $jobList $jobs finished
if {[llength $failed] > 0} {
    puts stderr "datasheet_plots: failed runs: [join $failed {, }]; no plot drawn"
    exit 1
}

if {[catch {
    # find the run folders and check their data
    set benches {
        trim_tt trim trim_ss trim trim_ff trim vcurve vcurve
        startup_10us startup startup_1ms startup
        psrr_tt psrr psrr_ss psrr psrr_ff psrr noise noise
    }
    foreach {name bench} $benches {
        set folder($name) [run_folder $name $bench]
        require_extracted $name $folder($name)
        puts "datasheet_plots: $name ran in $folder($name)"
    }
    foreach name {trim_tt trim_ss trim_ff} {
        require_data $name $folder($name) trim_vref.dat 2 34
    }
    ::trimflow::integer_rows [require_data trim_tt $folder(trim_tt) trim_scan.txt 8 $::trimflow::codes]
    foreach file {vref_with.dat vref_without.dat} {
        require_data vcurve $folder(vcurve) $file 2 34
    }
    foreach name {startup_10us startup_1ms} {
        require_data $name $folder($name) startup_wave.dat 4 100
    }
    foreach name {psrr_tt psrr_ss psrr_ff} {
        require_data $name $folder($name) psrr_ac.dat 4 81
    }
    require_data noise $folder(noise) noise_spectrum.dat 2 61

    # draw the plots
    draw vref_corners [list tt $folder(trim_tt) ss $folder(trim_ss) ff $folder(trim_ff)]
    draw vref_vs_temperature [list dir $folder(vcurve)]
    draw vref_vs_code [list dir $folder(trim_tt)]
    draw psrr [list tt $folder(psrr_tt) ss $folder(psrr_ss) ff $folder(psrr_ff)]
    draw startup [list fast $folder(startup_10us) slow $folder(startup_1ms) temperature $startupTemperature]
    draw noise [list dir $folder(noise)]
} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
puts "datasheet_plots: six plots in doc/plots after [expr {[clock seconds] - $started}] s"
