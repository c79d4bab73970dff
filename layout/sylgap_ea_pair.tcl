# sylgap_ea_pair layout

set cell sylgap_ea_pair

source layout/draw.tcl

# Paint a single-cut via or contact centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place one generated device with its own origin on a point
#   The generators put the lower-left of the bounding box on the box, so the offset of the
#   origin from that corner is given per variant and checked against the placed box.
proc device {generator name params bbox x y {rotation 0}} {
    lassign $bbox left bottom right top
    box values [grid [expr {$x + $left}]] [grid [expr {$y + $bottom}]] \
        [grid [expr {$x + $left}]] [grid [expr {$y + $bottom}]]
    magic::gencell $generator $name {*}$params
    if {$rotation != 0} {
        select cell $name
        rotate $rotation
    }
    select cell $name
    set placed [box values]
    select clear
    set expected [lmap v [list [expr {$x + $left}] [expr {$y + $bottom}] \
        [expr {$x + $right}] [expr {$y + $top}]] {grid $v}]
    foreach got $placed want $expected {
        if {abs($got - $want) > 0.001} {
            error "$name placed at {$placed}, expected {$expected}"
        }
    }
}

# Draw a substrate or well tie strip: diffusion, contacts and metal1
#   The contacts stop short of the strip's ends so that strips can cross at corners.
proc tie {diffusion contact x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $diffusion [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
        rect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.08}] [expr {$x2 - 0.5}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $diffusion [expr {$x - 0.18}] [expr {$y1 - 0.18}] [expr {$x + 0.18}] [expr {$y2 + 0.18}]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.5}] [expr {$x + 0.08}] [expr {$y2 - 0.5}]
    }
}

if {[catch {
    source layout/rules.tcl
    load $cell

    # Floorplan in um
    set pitchP 9.2
    set pitchN 3.0
    set xMid 29.0
    set yTop 34.54
    set yBottom 25.54
    set yNmos 9.2
    set ringX 5.2
    set ringY 6.2
    for {set i 0} {$i < 6} {incr i} {
        lappend xP [expr {$xMid + ($i - 2.5) * $pitchP}]
        lappend xN [expr {$xMid + ($i - 2.5) * $pitchN}]
    }
    set ringLeft [expr {[lindex $xP 0] - $ringX}]
    set ringRight [expr {[lindex $xP 5] + $ringX}]
    set ringTop [expr {$yTop + $ringY}]
    set ringBottom [expr {$yBottom - $ringY}]

    # Metal2 tracks: tail, d1 and d2 across each PMOS row, gates beyond it
    set track(tail,top) [expr {$yTop + 1.2}]
    set track(d1,top) [expr {$yTop + 0.4}]
    set track(d2,top) [expr {$yTop - 0.4}]
    set track(inp,top) [expr {$yTop + 4.75}]
    set track(inn,top) [expr {$yTop + 5.45}]
    set track(tail,bottom) [expr {$yBottom - 1.2}]
    set track(d1,bottom) [expr {$yBottom - 0.4}]
    set track(d2,bottom) [expr {$yBottom + 0.4}]
    set track(inp,bottom) [expr {$yBottom - 4.75}]
    set track(inn,bottom) [expr {$yBottom - 5.45}]
    set track(d2,nmos) [expr {$yNmos + 8.82}]
    set track(d1,nmos) [expr {$yNmos + 9.52}]
    set tieY [expr {$yNmos - 9.02}]

    # Metal3 columns that join the rows
    set column(inp) [lindex $xP 0]
    set column(inn) [lindex $xP 5]
    set column(d1) [expr {$xMid - 0.3}]
    set column(d2) [expr {$xMid + 0.3}]

    # Device variants: parameters and bounding box about the origin
    set pmosBase {w 8 l 8 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
    set nmosBase {w 2 l 16 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
    set pmosTop [list {*}$pmosBase topc 1 botc 0]
    set pmosBottom [list {*}$pmosBase topc 0 botc 1]
    set boxTop {-4.96 -4.715 4.96 4.525}
    set boxBottom {-4.96 -4.525 4.96 4.715}
    set boxNmos {-1.275 -8.34 1.275 8.34}

    # Place the quad
    #   Every device has its drain on the left, so current runs the same way in all of them.
    puts "$cell: placing the input quad"
    set rowTop {dummy M1 M2 M2 M1 dummy}
    set rowBottom {dummy M2 M1 M1 M2 dummy}
    set sites [dict create M1 {} M2 {} MN1 {} MN2 {}]
    foreach row {top bottom} y [list $yTop $yBottom] roles [list $rowTop $rowBottom] \
            params [list $pmosTop $pmosBottom] bbox [list $boxTop $boxBottom] {
        foreach role $roles x $xP index {0 1 2 3 4 5} {
            device sg13g2::sg13_hv_pmos p_${row}_$index $params $bbox $x $y
            if {$role ne "dummy"} {
                dict lappend sites $role [list $x $y]
            }
            lappend quad [list $row $index $role $x $y]
        }
    }

    # Place the load mirror
    #   The devices are turned a quarter so that the 16 um gates stand upright and the row
    #   stays narrower than the quad.
    puts "$cell: placing the load mirror"
    set rowNmos {dummy MN1 MN2 MN2 MN1 dummy}
    foreach role $rowNmos x $xN index {0 1 2 3 4 5} {
        device sg13g2::sg13_hv_nmos n_$index $nmosBase $boxNmos $x $yNmos 270
        if {$role ne "dummy"} {
            dict lappend sites $role [list $x $yNmos]
        }
    }

    # Check the common centroids
    ::rules::enforce_centroids "input quad" [dict create M1 [dict get $sites M1] \
        M2 [dict get $sites M2]] 0.05
    ::rules::enforce_centroids "load mirror" [dict create MN1 [dict get $sites MN1] \
        MN2 [dict get $sites MN2]] 0.05

    # Draw the metal2 tracks
    puts "$cell: wiring the quad"
    set trackLeft [expr {[lindex $xP 0] - 4.5}]
    set trackRight [expr {[lindex $xP 5] + 4.5}]
    foreach row {top bottom} {
        foreach net {d1 d2 inp inn} {
            rect metal2 $trackLeft [expr {$track($net,$row) - 0.15}] \
                $trackRight [expr {$track($net,$row) + 0.15}]
        }
        rect metal2 [expr {$ringLeft - 0.15}] [expr {$track(tail,$row) - 0.15}] \
            [expr {$ringRight + 0.15}] [expr {$track(tail,$row) + 0.15}]
        cut via1 $ringLeft $track(tail,$row)
        cut via1 $ringRight $track(tail,$row)
    }

    # Connect the quad
    #   The generator puts the gate metal 4.045 to 4.205 um from the origin on the contact
    #   side and the diffusion metal 4.06 to 4.32 um to either side.
    set gateNet [dict create M1 inp M2 inn]
    set drainNet [dict create M1 d1 M2 d2]
    foreach site $quad {
        lassign $site row index role x y
        set side [expr {$row eq "top" ? 1 : -1}]
        set gateNear [expr {$y + $side * 4.045}]
        set gateFar [expr {$y + $side * 4.205}]
        set stripEnd [expr {$y + $side * 3.835}]
        if {$role eq "dummy"} {
            rect metal1 [expr {$x - 4.32}] [expr {min($gateNear, $gateFar)}] \
                [expr {$x + 4.32}] [expr {max($gateNear, $gateFar)}]
            foreach edge {-4.32 4.06} {
                rect metal1 [expr {$x + $edge}] [expr {min($stripEnd, $gateFar)}] \
                    [expr {$x + $edge + 0.26}] [expr {max($stripEnd, $gateFar)}]
            }
            cut via1 [expr {$x - 4.19}] $track(tail,$row)
            cut via1 [expr {$x + 4.19}] $track(tail,$row)
            continue
        }
        set gateTrack $track([dict get $gateNet $role],$row)
        rect metal1 [expr {$x - 0.15}] [expr {min($gateNear, $gateTrack - 0.15)}] \
            [expr {$x + 0.15}] [expr {max($gateNear, $gateTrack + 0.15)}]
        cut via1 $x $gateTrack
        cut via1 [expr {$x - 4.19}] $track([dict get $drainNet $role],$row)
        cut via1 [expr {$x + 4.19}] $track(tail,$row)
    }

    # Draw the n-well, its tail ring and the substrate tie
    puts "$cell: drawing the well and the ties"
    rect nwell [expr {$ringLeft - 0.8}] [expr {$ringBottom - 0.8}] \
        [expr {$ringRight + 0.8}] [expr {$ringTop + 0.8}]
    tie hvnsd hvnsc $ringLeft $ringBottom $ringLeft $ringTop
    tie hvnsd hvnsc $ringRight $ringBottom $ringRight $ringTop
    tie hvnsd hvnsc $ringLeft $ringTop $ringRight $ringTop
    tie hvnsd hvnsc $ringLeft $ringBottom $ringRight $ringBottom
    tie hvpsd hvpsc [expr {[lindex $xN 0] - 1.7}] $tieY [expr {[lindex $xN 5] + 1.7}] $tieY

    # Connect the load mirror
    #   After the turn the diffusion metal lies -0.835 to 1.025 um across and 8.06 to
    #   8.32 um above and below the origin, and the gate metal -1.205 to -1.045 um across.
    #   The lower diffusion is the source.
    puts "$cell: wiring the load mirror"
    set mirrorLeft [expr {[lindex $xN 0] - 1.4}]
    set mirrorRight [expr {[lindex $xN 5] + 1.4}]
    foreach net {d1 d2} {
        rect metal2 $mirrorLeft [expr {$track($net,nmos) - 0.15}] \
            $mirrorRight [expr {$track($net,nmos) + 0.15}]
    }
    foreach role $rowNmos x $xN {
        rect metal1 [expr {$x - 0.835}] [expr {$tieY + 0.15}] [expr {$x + 1.025}] [expr {$yNmos - 8.06}]
        if {$role eq "dummy"} {
            rect metal1 [expr {$x - 1.205}] [expr {$yNmos - 8.32}] [expr {$x - 1.045}] [expr {$yNmos + 8.32}]
            rect metal1 [expr {$x - 1.205}] [expr {$yNmos + 8.06}] [expr {$x + 1.025}] [expr {$yNmos + 8.32}]
            rect metal1 [expr {$x - 1.205}] [expr {$yNmos - 8.32}] [expr {$x + 1.025}] [expr {$yNmos - 8.06}]
            continue
        }
        set drainTrack $track([expr {$role eq "MN1" ? "d1" : "d2"}],nmos)
        rect metal1 [expr {$x - 0.055}] [expr {$yNmos + 8.06}] [expr {$x + 0.245}] [expr {$drainTrack + 0.15}]
        cut via1 [expr {$x + 0.095}] $drainTrack
        rect metal1 [expr {$x - 1.205}] [expr {$yNmos + 7.98}] [expr {$x - 1.045}] [expr {$track(d2,nmos) - 0.15}]
        rect metal1 [expr {$x - 1.275}] [expr {$track(d2,nmos) - 0.15}] [expr {$x - 0.975}] [expr {$track(d2,nmos) + 0.15}]
        cut via1 [expr {$x - 1.125}] $track(d2,nmos)
    }

    # Join the rows in metal3
    puts "$cell: joining the rows"
    foreach net {inp inn} {
        set x $column($net)
        rect metal3 [expr {$x - 0.15}] [expr {$track($net,bottom) - 0.15}] \
            [expr {$x + 0.15}] [expr {$track($net,top) + 0.15}]
        cut via2 $x $track($net,bottom)
        cut via2 $x $track($net,top)
    }
    foreach net {d1 d2} {
        set x $column($net)
        rect metal3 [expr {$x - 0.15}] [expr {$track($net,nmos) - 0.15}] \
            [expr {$x + 0.15}] [expr {$track($net,top) + 0.15}]
        foreach row {nmos bottom top} {
            cut via2 $x $track($net,$row)
        }
    }

    # Label the ports
    set yLabel [expr {($yTop + $yBottom) / 2.0}]
    set ports [list \
        vss metal1 [expr {[lindex $xN 0] - 1.5}] $tieY \
        tail metal2 [expr {$ringLeft + 0.5}] $track(tail,top) \
        inp metal3 $column(inp) $yLabel \
        inn metal3 $column(inn) $yLabel \
        d1 metal3 $column(d1) $yLabel \
        d2 metal3 $column(d2) $yLabel]
    label_ports $ports

    # Measure and write
    finish_cell $cell
} message]} {
    puts "$cell: $message"
    exit 1
}
quit -noprompt
