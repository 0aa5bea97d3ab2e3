# shared drawing procedures for the leaf cells
# every coordinate is in micrometres, snapped to the 5 nm internal grid

proc um {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc erase_rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

# label a port on metal in the top cell
proc pin {name layer x0 y0 x1 y1 {class inout} {use signal}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc begin_cell {name} {
    drc off
    snap internal
    tech unlock *
    cellname rename (UNNAMED) $name
    load $name
}

# the boundary that the tiler places by
proc boundary {x0 y0 x1 y1} {
    property FIXED_BBOX "[um $x0] [um $y0] [um $x1] [um $y1]"
}

# write the layout views where the Makefile expects them
proc finish_cell {name} {
    select top cell
    writeall force
    file mkdir ../../gds
    gds write ../../gds/$name.gds
    quit -noprompt
}
