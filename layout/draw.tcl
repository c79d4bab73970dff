# Drawing helpers shared by the layout scripts

# Snap a coordinate in um to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one layer over a box in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Label the ports in order, from a list of name, layer, x and y
proc label_ports {ports} {
    set ::ports $ports
    set index 0
    foreach {name layer x y} $ports {
        incr index
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        label $name c $layer
        port make $index
    }
}

# Report the size, measure LU.b and the wide-line spaces on a flat copy, then write the GDS
#   The GDS is written last, so that it exists only once every check has passed.
proc finish_cell {cell} {
    select top cell
    lassign [box values] left bottom right top
    puts [format "%s: %.2f by %.2f um" $cell [expr {$right - $left}] [expr {$top - $bottom}]]
    select clear

    # report each port from the lower left corner
    foreach {name layer x y} $::ports {
        puts [format "%s: port %s on %s at %.2f, %.2f um" $cell $name $layer \
            [expr {[grid $x] - $left}] [expr {[grid $y] - $bottom}]]
    }

    file mkdir build/layout build/gds
    flatten ${cell}_flat
    load ${cell}_flat
    cif write build/layout/${cell}_flat
    ::rules::enforce build/layout/${cell}_flat.cif
    load $cell

    gds write build/gds/$cell.gds
    puts "$cell: wrote build/gds/$cell.gds"
}
