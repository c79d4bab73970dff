# Layout rule measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout rules.tcl]

set cases [file normalize [file join [file dirname [info script]] cases rules]]

# Return rule names and messages of one case
proc measure {name} {
    lmap violation [::rules::check [file join $::cases $name.cif]] {
        list [lindex $violation 0] [lindex $violation 2]
    }
}

# latch-up
test latchup-near {N+ whose far end is 19.9 um from the tie passes} -body {
    measure latchup_near
} -result {}

test latchup-far {N+ whose far end is 20.1 um from the tie fails} -body {
    measure latchup_far
} -match glob -result {{LU.b {*(21.10, *) lies 20.10 um*}}}

test latchup-two-ties {the nearer of two ties covers the N+, whichever comes first} -body {
    list [measure latchup_two_ties] [measure latchup_two_ties_swapped]
} -result {{} {}}

test latchup-middle {a strip with both ends near a tie fails in its middle} -body {
    measure latchup_middle
} -match glob -result {{LU.b {*(16.00, 20.50) lies 24.60 um*}}}

test latchup-well {an n-tap inside the well is no N+ area to tie} -body {
    measure latchup_well
} -result {}

test latchup-pmos {P+ inside the well is no substrate tie} -body {
    llength [measure latchup_pmos_only]
} -result 1

# wide lines
test wide-close {0.20 um beside a 0.5 um Metal1 line over 2 um fails} -body {
    measure wide_m1_close
} -match glob -result {{M1.e {0.200 um beside a 0.50 um wide line over a 2.00 um run*}}}

test wide-close-swapped {the same pair in the other order fails the same way} -body {
    measure wide_m1_close_swapped
} -match glob -result {{M1.e {0.200 um beside a 0.50 um wide line*}}}

test wide-spaced {0.22 um beside the same line passes} -body {
    measure wide_m1_spaced
} -result {}

test narrow-close {0.20 um beside a 0.28 um line is no wide-line case} -body {
    measure narrow_m1_close
} -result {}

test wide-short-run {a 0.9 um run is too short for the rule} -body {
    measure wide_m1_short_run
} -result {}

test wide-split {two abutting boxes make one wide line} -body {
    measure wide_m1_split
} -match glob -result {{M1.e {0.200 um beside a 0.50 um wide line*}}}

test wide-metal2 {0.23 um beside a 0.4 um Metal2 line fails} -body {
    measure wide_m2_close
} -match glob -result {{M2.e {0.230 um beside a 0.40 um wide line over a 2.00 um run*}}}

test wide-metal3-very {0.5 um beside an 11 um Metal3 plate over 11 um fails the 0.6 um rule} -body {
    measure wide_m3_very
} -match glob -result {{M3.f {0.500 um beside a 11.00 um wide line over a 11.00 um run (at least 0.60)}}}

test wide-topmetal2 {4 um beside a 6 um TopMetal2 line over 60 um fails} -body {
    measure wide_tm2_close
} -match glob -result {{TM2.c1 {4.000 um beside a 6.00 um wide line over a 60.00 um run*}}}

# inputs that must fail
test missing-file {a missing file fails} -body {
    measure no_such_case
} -returnCodes error -match glob -result {*no such file*}

test garbled {a line that does not parse fails} -body {
    measure garbled
} -returnCodes error -match glob -result {*cannot read*}

test polygon {a polygon fails rather than being skipped} -body {
    measure polygon
} -returnCodes error -match glob -result {*polygon*}

test hierarchy {a call of another cell fails} -body {
    measure hierarchy
} -returnCodes error -match glob -result {*flatten*}

test root-call {the call that places the one cell after its DF is read} -body {
    measure root_call
} -result {}

test root-call-twice {a second call after the DF fails} -body {
    measure root_call_twice
} -returnCodes error -match glob -result {*flatten*}

test root-call-other {a call of a cell that is not defined fails} -body {
    measure root_call_other
} -returnCodes error -match glob -result {*flatten*}

test polygon-unmeasured {a polygon on a layer that no rule measures is read and left out} -body {
    measure polygon_unmeasured
} -result {}

test polygon-garbled {a polygon whose points do not parse fails, whatever its layer} -body {
    measure polygon_garbled
} -returnCodes error -match glob -result {*P 0 0 100 x 100 100}

test cut-short {a file with no End fails} -body {
    measure cut_short
} -returnCodes error -match glob -result {*no End*}

test enforce-fails {enforce ends in an error on a violation} -body {
    ::rules::enforce [file join $::cases wide_m1_close.cif]
} -returnCodes error -match glob -result {*1 violations*}

# centroids
test centroid-quad {A B B A above B A A B shares one centroid} -body {
    ::rules::enforce_centroids quad {
        A {{0 0} {3 0} {1 1} {2 1}}
        B {{1 0} {2 0} {0 1} {3 1}}
    } 0.01
} -match glob -output {*centroid of B at (1.500, 0.500)*} -result {}

test centroid-off {Q1 one site off the centre fails, whichever group comes first} -body {
    set centre {{7 7}}
    set ring {{6 6} {6 7} {6 8} {7 6} {7 8} {8 6} {8 7} {8 8}}
    set off {{8 7}}
    list [catch {::rules::enforce_centroids array [dict create q1 $off q2 $ring] 0.5}] \
        [catch {::rules::enforce_centroids array [dict create q2 $ring q1 $off] 0.5}] \
        [catch {::rules::enforce_centroids array [dict create q1 $centre q2 $ring] 0.5}]
} -output {*} -match glob -result {1 1 0}

test centroid-garbled {a point that is no number fails} -body {
    ::rules::centroid {{1 one}}
} -returnCodes error -match glob -result {*not a point*}

test centroid-empty {no points fails} -body {
    ::rules::centroid {}
} -returnCodes error -match glob -result {*no points*}

cleanupTests
