# sylgap_qr layout

set cell sylgap_qr

source layout/draw.tcl

# Queue a via area, painted after all metal
#   Magic fills the area with as many cuts as fit, so the metal around it must reach at
#   least 0.06 um past every side.
proc via {layer x1 y1 x2 y2} {
    lappend ::vias [list $layer $x1 $y1 $x2 $y2]
}

# Draw a substrate tie strip: diffusion, contacts and metal1
proc tie {x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect ptap [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
        rect metal1 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
        rect ptapc [expr {$x1 + 0.5}] [expr {$y - 0.08}] [expr {$x2 - 0.5}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect ptap [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
        rect metal1 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
        rect ptapc [expr {$x - 0.08}] [expr {$y1 + 0.5}] [expr {$x + 0.08}] [expr {$y2 - 0.5}]
    }
}

if {[catch {
    source layout/rules.tcl
    random seed 1
    set vias {}

    # Read the kit's npn13G2 as drawn
    #   Magic's own npn generator writes GDS that the kit's deck refuses.
    puts "$cell: reading the kit's npn13G2"
    gds readonly true
    gds rescale false
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load $cell

    # Floorplan in um
    #   Two rows of 71 rppd segments below a 14 by 14 npn array, both centred on xMid.
    #   Every wire of the resistor array runs in three channels: above row A, between the
    #   rows and below row B. Tracks are Metal2 and tabs from the pads Metal1.
    set xMid 0.0
    set pitchR 1.48
    set columns 71
    set rowY(B) 0.0
    set rowY(A) 10.0
    set pitchX 6.70
    set pitchY 7.11
    set sites 14
    set npnY0 [expr {$rowY(A) + 8.13}]
    for {set k 0} {$k < $columns} {incr k} {
        set xr($k) [expr {$xMid + ($k - 35) * $pitchR}]
    }
    for {set i 0} {$i < $sites} {incr i} {
        set xn($i) [expr {$xMid + ($i - 6.5) * $pitchX}]
        set yn($i) [expr {$npnY0 + $i * $pitchY}]
    }
    set ringLeft [expr {$xr(0) - 1.9}]
    set ringRight [expr {$xr(70) + 1.9}]
    set ringBottom [expr {$rowY(B) - 6.6}]
    set ringTop [expr {$yn(13) + 3.78 + 1.2}]

    # Tracks: bottom and top edge
    set track(top) [list [expr {$rowY(A) + 3.8}] [expr {$rowY(A) + 4.3}]]
    set track(midA) [list [expr {$rowY(A) - 3.7}] [expr {$rowY(A) - 3.2}]]
    set track(mid) [list [expr {$rowY(A) - 5.6}] [expr {$rowY(A) - 4.1}]]
    set track(midB) [list [expr {$rowY(A) - 6.5}] [expr {$rowY(A) - 6.0}]]
    set track(bottom1) [list [expr {$rowY(B) - 4.9}] [expr {$rowY(B) - 3.4}]]
    set track(bottom2) [list [expr {$rowY(B) - 5.8}] [expr {$rowY(B) - 5.3}]]

    # Place the npn array
    #   Q1 is the centre position of 4 by 4, Q2 the eight around it, and the outer ring of
    #   sites holds dummies.
    puts "$cell: placing 196 npn13G2"
    set npnGroups [dict create Q1 {} Q2 {}]
    for {set j 0} {$j < $sites} {incr j} {
        for {set i 0} {$i < $sites} {incr i} {
            if {$i == 0 || $j == 0 || $i == 13 || $j == 13} {
                set role($i,$j) dummy
            } elseif {$i >= 5 && $i <= 8 && $j >= 5 && $j <= 8} {
                set role($i,$j) Q1
            } else {
                set role($i,$j) Q2
            }
            box values [grid $xn($i)] [grid $yn($j)] [grid $xn($i)] [grid $yn($j)]
            getcell npn13G2 child 0 0 parent [grid $xn($i)] [grid $yn($j)]
            if {$role($i,$j) ne "dummy"} {
                dict lappend npnGroups $role($i,$j) [list $xn($i) $yn($j)]
            }
        }
    }
    select top cell
    lassign [box values] left bottom right top
    if {abs($right - $left - $sites * $pitchX) > 0.2 || abs($top - $bottom - $sites * $pitchY) > 0.2} {
        error "npn array spans {$left $bottom $right $top}, not 14 sites a side"
    }
    select clear

    # Place both resistor rows
    puts "$cell: placing 142 rppd segments"
    foreach row {A B} {
        set x [expr {$xr(0) - 0.5}]
        set y [expr {$rowY($row) - 2.93}]
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        magic::gencell sg13g2::rppd row$row w 1 l 5 nx $columns bar 0 guard 0 vias 0
        select cell row$row
        set placed [box values]
        set expected [lmap v [list $x $y [expr {$xr(70) + 0.5}] [expr {$rowY($row) + 2.93}]] {grid $v}]
        foreach got $placed want $expected {
            if {abs($got - $want) > 0.001} {
                error "row $row placed at {$placed}, expected {$expected}"
            }
        }
        select clear
    }

    # Add the EXTBlock layer to each resistor cell
    #   Magic writes rppd without EXTBlock (111/0), so it goes in as a mask hint over the
    #   poly grown by 0.18 um, inside the generated cell where the poly is.
    foreach child [cellname list children $cell] {
        if {![string match rppd_* $child]} {
            continue
        }
        load $child
        select top cell
        lassign [box values] x1 y1 x2 y2
        property MASKHINTS_EXTBLOCK [join [lmap v [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] \
            [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {grid $v}] " "]
        puts "$cell: EXTBlock over $child"
    }
    load $cell

    # Assign the resistor segments
    #   Row A: dummies, R2, P (R1 in parallel), R2, P, R2, dummies. Row B: dummies, R2,
    #   S (R1 in series), R2, S, R2, dummies. Both rows are symmetric about column 35 and
    #   hold ten R1 segments each, so R1's centroid lies on R2's.
    set layoutA [concat {D D} [lrepeat 12 R2] [lrepeat 5 P] [lrepeat 33 R2] [lrepeat 5 P] \
        [lrepeat 12 R2] {D D}]
    set layoutB [concat {D D} [lrepeat 11 R2] [lrepeat 5 S] [lrepeat 35 R2] [lrepeat 5 S] \
        [lrepeat 11 R2] {D D}]
    set resGroups [dict create R1 {} R2 {}]
    foreach row {A B} roles [list $layoutA $layoutB] {
        if {[llength $roles] != $columns} {
            error "row $row holds [llength $roles] segments, not $columns"
        }
        for {set k 0} {$k < $columns} {incr k} {
            set seg($row,$k) [lindex $roles $k]
            switch [lindex $roles $k] {
                R2 {dict lappend resGroups R2 [list $xr($k) $rowY($row)]}
                P - S {dict lappend resGroups R1 [list $xr($k) $rowY($row)]}
            }
        }
    }

    # Walk the series chains and name the net of every pad
    #   A segment leaves on the side opposite its entry. The next one enters on the same
    #   side in the same row, or from the channel between the rows.
    proc walk {chain nodes side} {
        upvar #0 pad pad
        set last ""
        foreach segment $chain first [lrange $nodes 0 end-1] second [lrange $nodes 1 end] {
            lassign $segment row k
            if {$last ne "" && $last ne $row} {
                if {$side ne "bottom"} {
                    error "chain leaves row $last from the $side"
                }
                set side top
            }
            set exit [expr {$side eq "top" ? "bottom" : "top"}]
            set pad($row,$k,$side) $first
            set pad($row,$k,$exit) $second
            set side $exit
            set last $row
        }
    }
    set chainR2 {}
    foreach row {A B} order [list [lsort -integer -increasing [array names xr]] \
            [lsort -integer -decreasing [array names xr]]] {
        foreach k $order {
            if {$seg($row,$k) eq "R2"} {
                lappend chainR2 [list $row $k]
            }
        }
    }
    set nodesR2 nc
    for {set n 1} {$n <= 113} {incr n} {
        lappend nodesR2 r2_$n
    }
    lappend nodesR2 vss
    walk $chainR2 $nodesR2 top
    set chainR1 {}
    for {set k 0} {$k < $columns} {incr k} {
        if {$seg(B,$k) eq "S"} {
            lappend chainR1 [list B $k]
        }
    }
    walk $chainR1 {nb r1_1 r1_2 r1_3 r1_4 r1_5 r1_6 r1_7 r1_8 r1_9 r1_10} top
    for {set k 0} {$k < $columns} {incr k} {
        foreach row {A B} {
            switch $seg($row,$k) {
                P {
                    set pad($row,$k,top) ne2
                    set pad($row,$k,bottom) r1_10
                }
                D {
                    set pad($row,$k,top) vss
                    set pad($row,$k,bottom) vss
                }
            }
        }
    }
    if {[llength $chainR2] != 114 || [llength $chainR1] != 10 || [array size pad] != 4 * $columns} {
        error "chains hold [llength $chainR2] R2 and [llength $chainR1] R1 segments"
    }

    # Pad edges: the kit's pads are 0.16 um tall; each gets Metal1 from 0.23 um inside the
    # poly end to 0.2 um past it
    proc padSpan {row side} {
        upvar #0 rowY rowY
        if {$side eq "top"} {
            return [list [expr {$rowY($row) + 2.70}] [expr {$rowY($row) + 3.13}]]
        }
        return [list [expr {$rowY($row) - 3.13}] [expr {$rowY($row) - 2.70}]]
    }

    # Strap neighbouring pads of one net
    puts "$cell: strapping the pads"
    foreach row {A B} {
        foreach side {top bottom} {
            lassign [padSpan $row $side] y1 y2
            set start 0
            for {set k 1} {$k <= $columns} {incr k} {
                if {$k < $columns && $pad($row,$k,$side) eq $pad($row,$start,$side)} {
                    continue
                }
                set x1 [expr {$xr($start) - 0.48}]
                set x2 [expr {$xr([expr {$k - 1}]) + 0.48}]
                if {$pad($row,$start,$side) eq "vss"} {
                    if {$start == 0} {
                        set x1 $ringLeft
                    }
                    if {$k == $columns} {
                        set x2 $ringRight
                    }
                }
                rect metal1 $x1 $y1 $x2 $y2
                set start $k
            }
        }
    }

    # Join pads across a channel on a Metal2 track
    #   Each pad is a {row first last side} group whose Metal1 tab runs out to the track.
    proc jump {name groups} {
        upvar #0 xr xr pad pad track track
        lassign $track($name) y1 y2
        lassign [lindex $groups 0] row first
        set net $pad($row,$first,[lindex $groups 0 3])
        set xs {}
        foreach group $groups {
            lassign $group row first last side
            for {set k $first} {$k <= $last} {incr k} {
                if {$pad($row,$k,$side) ne $net} {
                    error "pad $row $k $side is $pad($row,$k,$side), not $net"
                }
            }
            set left [expr {$xr($first) - 0.48}]
            set right [expr {$xr($last) + 0.48}]
            lassign [padSpan $row $side] p1 p2
            rect metal1 $left [expr {min($p1, $y1)}] $right [expr {max($p2, $y2)}]
            via via1 [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
            lappend xs $left $right
        }
        rect metal2 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
        puts "sylgap_qr: $net on the $name track"
    }
    puts "$cell: routing the channels"
    jump top {{A 13 13 top} {A 19 19 top}}
    jump midA {{A 51 51 bottom} {A 57 57 bottom}}
    jump bottom2 {{B 58 58 bottom} {B 52 52 bottom}}
    jump midB {{B 18 18 top} {B 12 12 top}}
    jump bottom1 {{B 17 17 bottom} {B 53 53 bottom}}
    jump mid {{B 57 57 top} {A 53 55 bottom} {A 15 17 bottom}}

    # Run R2 from row A to row B at its right end
    if {$pad(A,68,bottom) ne "r2_57" || $pad(B,68,top) ne "r2_57"} {
        error "column 68 does not carry r2_57 between the rows"
    }
    rect metal1 [expr {$xr(68) - 0.48}] [lindex [padSpan B top] 0] \
        [expr {$xr(68) + 0.48}] [lindex [padSpan A bottom] 1]

    # Bring nb out to the left on the middle track
    if {$pad(B,13,top) ne "nb"} {
        error "row B column 13 top is $pad(B,13,top), not nb"
    }
    lassign $track(mid) y1 y2
    rect metal1 [expr {$xr(13) - 0.48}] [lindex [padSpan B top] 0] [expr {$xr(13) + 0.48}] $y2
    via via1 [expr {$xr(13) - 0.38}] [expr {$y1 + 0.1}] [expr {$xr(13) + 0.38}] [expr {$y2 - 0.1}]
    rect metal2 [expr {$ringLeft - 0.3}] $y1 [expr {$xr(13) + 0.48}] $y2
    set portAt(nb) [list metal2 [expr {$xr(4)}] [expr {($y1 + $y2) / 2.0}]]

    # Take nc from the top pad of row A column 2
    if {$pad(A,2,top) ne "nc"} {
        error "row A column 2 top is $pad(A,2,top), not nc"
    }
    rect metal1 [expr {$xr(2) - 0.48}] [lindex [padSpan A top] 0] \
        [expr {$xr(2) + 0.48}] [lindex $track(top) 1]
    set portAt(nc) [list metal1 $xr(2) [lindex $track(top) 0]]

    # Stack ne2 from the parallel segments up to Metal4
    #   One Metal4 strap over each group of five runs up through the npn array and joins
    #   the ne2 track of every row there.
    set ne2Straps {}
    foreach first {14 52} {
        set last [expr {$first + 4}]
        set middle [expr {$first + 2}]
        set x1 [expr {$xr($first) - 0.48}]
        set x2 [expr {$xr($last) + 0.48}]
        set y1 [expr {$rowY(A) + 2.70}]
        set y2 [expr {$rowY(A) + 3.50}]
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] $y2
        rect metal3 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] $y2
        via via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
        via via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
        via via3 [expr {$xr($middle) - 0.65}] [expr {$y1 + 0.1}] [expr {$xr($middle) + 0.65}] [expr {$y2 - 0.06}]
        lappend ne2Straps $xr($middle)
        set strapBottom($xr($middle)) $y1
    }

    # Wire the npn sites
    #   A Metal1 strap beside the emitter joins collector and base bars. It runs on to a
    #   via stack on Metal3: up to the na track for Q1, down to the ne2 track for Q2. A
    #   dummy's strap also reaches over to its emitter. The emitters of each row share one
    #   Metal2 stripe to the ring.
    puts "$cell: wiring the npn array"
    for {set j 0} {$j < $sites} {incr j} {
        set cy $yn($j)
        for {set i 0} {$i < $sites} {incr i} {
            set cx $xn($i)
            switch $role($i,$j) {
                dummy {
                    rect metal1 [expr {$cx + 0.80}] [expr {$cy - 1.26}] [expr {$cx + 1.40}] [expr {$cy + 1.25}]
                    rect metal1 [expr {$cx + 0.30}] [expr {$cy - 0.40}] [expr {$cx + 0.85}] [expr {$cy + 0.40}]
                }
                Q1 {
                    rect metal1 [expr {$cx + 0.80}] [expr {$cy - 1.26}] [expr {$cx + 1.40}] [expr {$cy + 2.48}]
                    rect metal2 [expr {$cx + 0.84}] [expr {$cy + 1.72}] [expr {$cx + 1.36}] [expr {$cy + 2.48}]
                    via via1 [expr {$cx + 0.90}] [expr {$cy + 1.78}] [expr {$cx + 1.30}] [expr {$cy + 2.42}]
                    via via2 [expr {$cx + 0.90}] [expr {$cy + 1.78}] [expr {$cx + 1.30}] [expr {$cy + 2.42}]
                }
                Q2 {
                    rect metal1 [expr {$cx + 0.80}] [expr {$cy - 2.48}] [expr {$cx + 1.40}] [expr {$cy + 1.25}]
                    rect metal2 [expr {$cx + 0.84}] [expr {$cy - 2.48}] [expr {$cx + 1.36}] [expr {$cy - 1.72}]
                    via via1 [expr {$cx + 0.90}] [expr {$cy - 2.42}] [expr {$cx + 1.30}] [expr {$cy - 1.78}]
                    via via2 [expr {$cx + 0.90}] [expr {$cy - 2.42}] [expr {$cx + 1.30}] [expr {$cy - 1.78}]
                }
            }
        }
        rect metal2 [expr {$ringLeft - 0.3}] [expr {$cy - 0.785}] [expr {$ringRight + 0.3}] [expr {$cy + 0.77}]
        foreach x [list $ringLeft $ringRight] {
            via via1 [expr {$x - 0.2}] [expr {$cy - 0.6}] [expr {$x + 0.2}] [expr {$cy + 0.6}]
        }
    }

    # Metal3 tracks: na across Q1 in rows 5 to 8, ne2 across rows 1 to 12
    for {set j 1} {$j <= 12} {incr j} {
        set cy $yn($j)
        rect metal3 [expr {$xn(1) + 0.84}] [expr {$cy - 2.48}] [expr {$xn(12) + 1.36}] [expr {$cy - 1.72}]
        if {$j >= 5 && $j <= 8} {
            rect metal3 [expr {$xn(5) + 0.84}] [expr {$cy + 1.72}] [expr {$xn(8) + 1.36}] [expr {$cy + 2.48}]
        }
    }

    # Metal4 straps that join the rows: ne2 from the resistor array, na at the centre
    foreach x $ne2Straps {
        rect metal4 [expr {$x - 0.75}] [expr {$strapBottom($x) + 0.04}] [expr {$x + 0.75}] [expr {$yn(12) - 1.72}]
        for {set j 1} {$j <= 12} {incr j} {
            via via3 [expr {$x - 0.6}] [expr {$yn($j) - 2.36}] [expr {$x + 0.6}] [expr {$yn($j) - 1.84}]
        }
    }
    rect metal4 [expr {$xMid - 0.75}] [expr {$yn(5) + 1.72}] [expr {$xMid + 0.75}] [expr {$yn(8) + 2.48}]
    for {set j 5} {$j <= 8} {incr j} {
        via via3 [expr {$xMid - 0.6}] [expr {$yn($j) + 1.84}] [expr {$xMid + 0.6}] [expr {$yn($j) + 2.36}]
    }

    # Substrate tie ring around both arrays, on vss
    tie $ringLeft $ringBottom $ringLeft $ringTop
    tie $ringRight $ringBottom $ringRight $ringTop
    tie $ringLeft $ringBottom $ringRight $ringBottom
    tie $ringLeft $ringTop $ringRight $ringTop

    # Paint the queued vias over the finished metal
    foreach entry $vias {
        lassign $entry layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }

    # Label the ports
    set portAt(vss) [list metal1 $ringLeft [expr {($ringBottom + $ringTop) / 2.0}]]
    set portAt(na) [list metal4 $xMid [expr {($yn(6) + $yn(7)) / 2.0}]]
    set portAt(ne2) [list metal4 [lindex $ne2Straps 0] [expr {$rowY(A) + 6.0}]]
    set ports {}
    foreach name {vss na nb nc ne2} {
        lappend ports $name {*}$portAt($name)
    }
    label_ports $ports

    # Check the matched groups from their placement
    ::rules::enforce_centroids "npn array" $npnGroups 0.05
    ::rules::enforce_centroids "resistor array" $resGroups 0.05

    # Measure and write
    finish_cell $cell
} message]} {
    puts "$cell: $message"
    exit 1
}
quit -noprompt
