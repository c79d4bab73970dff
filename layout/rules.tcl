# Latch-up and wide-line spacing rules

source [file join [file dirname [info script]] .. benches lib textfile.tcl]

namespace eval ::rules {
    # LU.b: any part of N+ active in the p-substrate within this distance of a substrate tie
    variable tieReach 20.0

    # Step of the points sampled inside an N+ box that no single tie covers
    variable sampleStep 0.1

    # Spacing beside wide lines: CIF layer, least width exceeded, least run exceeded, space
    variable wideRules {
        {M1.e MET1 0.3 1.0 0.22}
        {M1.f MET1 10.0 10.0 0.6}
        {M2.e MET2 0.39 1.0 0.24}
        {M2.f MET2 10.0 10.0 0.6}
        {M3.e MET3 0.39 1.0 0.24}
        {M3.f MET3 10.0 10.0 0.6}
        {M4.e MET4 0.39 1.0 0.24}
        {M4.f MET4 10.0 10.0 0.6}
        {M5.e MET5 0.39 1.0 0.24}
        {M5.f MET5 10.0 10.0 0.6}
        {TM2.c1 MET7 5.0 50.0 5.0}
    }

    # Shapes closer than this are taken as touching (half the 5 nm grid)
    variable epsilon 0.0025
}

# CIF layers that some rule here measures
proc ::rules::measured_layers {} {
    variable wideRules
    set names {DIFF PSD NWELL}
    foreach rule $wideRules {
        lappend names [lindex $rule 1]
    }
    return [lsort -unique $names]
}

# Read a flat CIF file as Magic writes it
#   Returns a dict from CIF layer name to a list of boxes {x1 y1 x2 y2} in um. Anything
#   but boxes on a measured layer (a polygon, a wire, a call of another cell) or a line
#   that does not parse is an error, so that no shape is left out of the measurement.
#   Two things Magic writes are let through: the call of the one defined cell after its
#   DF, which places the cell at the top, and a polygon on a layer that no rule here
#   measures (the kit's npn13G2 draws octagons on DNWELL, NSDBLOCK and DIFFMASK).
proc ::rules::read_cif {path} {
    set text [::textfile::contents rules $path]

    # drop comments, then split into commands
    regsub -all {\([^)]*\);} $text {} text
    set layers [dict create]
    set layer ""
    set unit ""
    set cell ""
    set defined 0
    set placed 0
    set ended 0
    foreach command [split $text ";"] {
        set command [string trim $command]
        if {$command eq ""} {
            continue
        }
        if {$ended} {
            error "rules: text after End in $path: $command"
        }
        switch -regexp -matchvar match -- $command {
            {^DS\s+(\d+)\s+(\d+)\s+(\d+)$} {
                if {$unit ne ""} {
                    error "rules: $path holds more than one cell; flatten it first"
                }
                lassign [lrange $match 1 end] cell scale divisor
                set unit [expr {0.01 * $scale / double($divisor)}]
            }
            {^DF$} {
                set defined 1
            }
            {^C\s+(\d+)$} {
                if {!$defined || $placed || [lindex $match 1] != $cell} {
                    error "rules: $path calls another cell; flatten it first"
                }
                set placed 1
            }
            {^End$} {
                set ended 1
            }
            {^9\s+\S+$} {}
            {^94\s} {}
            {^L\s+(\S+)$} {
                set layer [lindex $match 1]
            }
            {^B\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} {
                if {$unit eq "" || $layer eq ""} {
                    error "rules: box before its cell or layer in $path"
                }
                lassign [lrange $match 1 end] width height cx cy
                dict lappend layers $layer [list \
                    [expr {($cx - $width / 2.0) * $unit}] [expr {($cy - $height / 2.0) * $unit}] \
                    [expr {($cx + $width / 2.0) * $unit}] [expr {($cy + $height / 2.0) * $unit}]]
            }
            {^C\s} {
                error "rules: $path calls another cell; flatten it first"
            }
            {^P(\s+-?\d+)+$} {
                if {$layer in [::rules::measured_layers]} {
                    error "rules: $path holds a polygon or wire, which is not measured: $command"
                }
            }
            {^[PW]\s} {
                error "rules: $path holds a polygon or wire, which is not measured: $command"
            }
            default {
                error "rules: cannot read '$command' in $path"
            }
        }
    }
    if {!$ended} {
        error "rules: $path has no End, so it may be cut short"
    }
    if {$unit eq ""} {
        error "rules: $path holds no cell"
    }
    return $layers
}

# Return the boxes of one layer, none where it is absent
proc ::rules::layer {layers name} {
    if {[dict exists $layers $name]} {
        return [dict get $layers $name]
    }
    return {}
}

# Cut one box by another and return what is left (up to four boxes)
proc ::rules::subtract_box {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} {
        return [list $a]
    }
    set pieces {}
    if {$by1 > $ay1} {
        lappend pieces [list $ax1 $ay1 $ax2 $by1]
    }
    if {$by2 < $ay2} {
        lappend pieces [list $ax1 $by2 $ax2 $ay2]
    }
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$bx1 > $ax1} {
        lappend pieces [list $ax1 $y1 $bx1 $y2]
    }
    if {$bx2 < $ax2} {
        lappend pieces [list $bx2 $y1 $ax2 $y2]
    }
    return $pieces
}

# Return the parts of boxes a that no box of b covers
proc ::rules::subtract {as bs} {
    foreach b $bs {
        set left {}
        foreach a $as {
            lappend left {*}[::rules::subtract_box $a $b]
        }
        set as $left
    }
    return $as
}

# Return the overlaps of boxes a with boxes b
proc ::rules::intersect {as bs} {
    set result {}
    foreach a $as {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $bs {
            lassign $b bx1 by1 bx2 by2
            set x1 [expr {max($ax1, $bx1)}]
            set y1 [expr {max($ay1, $by1)}]
            set x2 [expr {min($ax2, $bx2)}]
            set y2 [expr {min($ay2, $by2)}]
            if {$x2 > $x1 && $y2 > $y1} {
                lappend result [list $x1 $y1 $x2 $y2]
            }
        }
    }
    return $result
}

# Distance from a point to a box, zero inside
proc ::rules::distance {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# Return the points of a box farther than reach from every tie
#   The distance to one tie is convex, so a box whose four corners lie within reach of
#   one tie is covered whole. Any other box is sampled on a grid that includes its edges.
proc ::rules::uncovered_points {box ties reach} {
    variable sampleStep
    lassign $box x1 y1 x2 y2
    foreach tie $ties {
        set inside 1
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            if {[::rules::distance $x $y $tie] > $reach} {
                set inside 0
                break
            }
        }
        if {$inside} {
            return {}
        }
    }
    set nx [expr {max(1, int(ceil(($x2 - $x1) / $sampleStep)))}]
    set ny [expr {max(1, int(ceil(($y2 - $y1) / $sampleStep)))}]
    set far {}
    for {set i 0} {$i <= $nx} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * $i / double($nx)}]
        for {set j 0} {$j <= $ny} {incr j} {
            set y [expr {$y1 + ($y2 - $y1) * $j / double($ny)}]
            set nearest Inf
            foreach tie $ties {
                set nearest [expr {min($nearest, [::rules::distance $x $y $tie])}]
                if {$nearest <= $reach} {
                    break
                }
            }
            if {$nearest > $reach} {
                lappend far [list $x $y $nearest]
            }
        }
    }
    return $far
}

# Check LU.b: every part of N+ active outside a well within reach of a substrate tie
#   N+ active is DIFF not under PSD, a substrate tie DIFF under PSD, both outside NWELL.
#   Returns one violation a box, with the farthest point found.
proc ::rules::check_latchup {layers} {
    variable tieReach
    set diff [::rules::layer $layers DIFF]
    set psd [::rules::layer $layers PSD]
    set nwell [::rules::layer $layers NWELL]
    set nplus [::rules::subtract [::rules::subtract $diff $psd] $nwell]
    set ties [::rules::subtract [::rules::intersect $diff $psd] $nwell]

    set violations {}
    foreach box $nplus {
        set far [::rules::uncovered_points $box $ties $tieReach]
        if {[llength $far] == 0} {
            continue
        }
        set worst [lindex [lsort -real -decreasing -index 2 $far] 0]
        lassign $worst x y distance
        lappend violations [list LU.b $box [format \
            "N+ active at (%.2f, %.2f) lies %.2f um from the nearest substrate tie (at most %.1f)" \
            $x $y $distance $tieReach]]
    }
    return $violations
}

# Join boxes that abut along a whole common side into one
proc ::rules::merge {boxes} {
    variable epsilon
    set changed 1
    while {$changed} {
        set changed 0
        set count [llength $boxes]
        for {set i 0} {$i < $count && !$changed} {incr i} {
            lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $boxes $j] bx1 by1 bx2 by2
                set sameX [expr {abs($ax1 - $bx1) < $epsilon && abs($ax2 - $bx2) < $epsilon}]
                set sameY [expr {abs($ay1 - $by1) < $epsilon && abs($ay2 - $by2) < $epsilon}]
                set touchY [expr {$by1 <= $ay2 + $epsilon && $ay1 <= $by2 + $epsilon}]
                set touchX [expr {$bx1 <= $ax2 + $epsilon && $ax1 <= $bx2 + $epsilon}]
                if {($sameX && $touchY) || ($sameY && $touchX)} {
                    set joined [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
                    set boxes [lreplace $boxes $j $j]
                    set boxes [lreplace $boxes $i $i $joined]
                    set changed 1
                    break
                }
            }
        }
    }
    return $boxes
}

# Check the space beside wide lines on one layer
#   A line is wide when both sides of its box exceed width. Every other box that faces it
#   over a common run longer than run must stand at least space away. Boxes that touch or
#   overlap it belong to the same shape and are not measured.
proc ::rules::check_wide {name boxes width run space} {
    variable epsilon
    set boxes [::rules::merge $boxes]
    set violations {}
    foreach wide $boxes {
        lassign $wide ax1 ay1 ax2 ay2
        if {$ax2 - $ax1 <= $width + $epsilon || $ay2 - $ay1 <= $width + $epsilon} {
            continue
        }
        foreach other $boxes {
            if {$other eq $wide} {
                continue
            }
            lassign $other bx1 by1 bx2 by2
            set gapX [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gapY [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$gapX <= $epsilon && $gapY <= $epsilon} {
                continue
            }
            set runX [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set runY [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$runX > $run + $epsilon && $gapY > $epsilon && $gapY < $space - $epsilon} {
                lappend violations [list $name $other [format \
                    "%.3f um beside a %.2f um wide line over a %.2f um run (at least %.2f)" \
                    $gapY [expr {min($ax2 - $ax1, $ay2 - $ay1)}] $runX $space]]
            } elseif {$runY > $run + $epsilon && $gapX > $epsilon && $gapX < $space - $epsilon} {
                lappend violations [list $name $other [format \
                    "%.3f um beside a %.2f um wide line over a %.2f um run (at least %.2f)" \
                    $gapX [expr {min($ax2 - $ax1, $ay2 - $ay1)}] $runY $space]]
            }
        }
    }
    return $violations
}

# Check every rule on a flat CIF file and return the violations
#   Each violation is {rule box message}, with the box in um.
proc ::rules::check {path} {
    variable wideRules
    set layers [::rules::read_cif $path]
    set violations [::rules::check_latchup $layers]
    foreach rule $wideRules {
        lassign $rule name layer width run space
        lappend violations {*}[::rules::check_wide $name [::rules::layer $layers $layer] \
            $width $run $space]
    }
    return $violations
}

# Check a flat CIF file, print every violation and fail on any
proc ::rules::enforce {path} {
    puts "rules: measuring LU.b and the wide-line spaces in [file tail $path]"
    set violations [::rules::check $path]
    foreach violation $violations {
        lassign $violation name box message
        puts [format "rules: %s at {%s}: %s" $name [join [lmap v $box {format %.3f $v}] " "] $message]
    }
    if {[llength $violations] > 0} {
        error "rules: [llength $violations] violations in [file tail $path]"
    }
    puts "rules: no violation in [file tail $path]"
}

# Return the centroid of a list of points {x y}
proc ::rules::centroid {points} {
    if {[llength $points] == 0} {
        error "rules: centroid of no points"
    }
    set sumX 0.0
    set sumY 0.0
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "rules: not a point: $point"
        }
        lassign $point x y
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    return [list [expr {$sumX / [llength $points]}] [expr {$sumY / [llength $points]}]]
}

# Fail unless the centroids of matched groups lie within tolerance of the first group's
#   groups is a dict from group name to its device positions, in um.
proc ::rules::enforce_centroids {what groups tolerance} {
    set reference ""
    dict for {name points} $groups {
        lassign [::rules::centroid $points] x y
        puts [format "rules: %s centroid of %s at (%.3f, %.3f) from %d devices" \
            $what $name $x $y [llength $points]]
        if {$reference eq ""} {
            set reference [list $name $x $y]
            continue
        }
        lassign $reference first x0 y0
        set offset [expr {hypot($x - $x0, $y - $y0)}]
        if {$offset > $tolerance} {
            error [format "rules: %s centroid of %s lies %.3f um from that of %s (at most %.3f)" \
                $what $name $offset $first $tolerance]
        }
    }
}
