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
    lappend ::pin_shapes [list $name $layer $x0 $y0 $x1 $y1]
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

# Add a rectangle to an implant that Magic otherwise grows around diffusion only.
# Cells that abut extend their implants to the shared edge, so placement alone
# leaves no implant gap between neighbours.
proc implant {layer x0 y0 x1 y1} {
    lappend ::implants($layer) [um $x0] [um $y0] [um $x1] [um $y1]
    property MASKHINTS_$layer [join $::implants($layer)]
}

# the boundary that the tiler places by
proc boundary {x0 y0 x1 y1} {
    set ::cell_boundary [list $x0 $y0 $x1 $y1]
    property FIXED_BBOX "[um $x0] [um $y0] [um $x1] [um $y1]"
}

# write the layout views where the Makefile expects them
proc finish_cell {name} {
    write_shapes shapes.tcl
    select top cell
    writeall force
    file mkdir ../../gds
    gds write ../../gds/$name.gds
    quit -noprompt
}

# sizes from a default dictionary, overridden by pairs in an environment variable
proc read_sizes {defaults variable} {
    set sizes $defaults
    if {[info exists ::env($variable)]} {
        set pairs $::env($variable)
        if {[llength $pairs] % 2} {
            error "$variable needs name and value pairs: $pairs"
        }
        foreach {name value} $pairs {
            if {![dict exists $defaults $name]} {
                error "$variable names no size $name (known: [dict keys $defaults])"
            }
            if {![string is double -strict $value]} {
                error "$variable gives $name a value that is not a number: $value"
            }
            dict set sizes $name $value
        }
    }
    return $sizes
}

proc check_range {sizes name low high} {
    set value [dict get $sizes $name]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$name = $value is outside the drawn range $low to $high"
    }
    if {abs($value * 200 - round($value * 200)) > 1e-6} {
        error "$name = $value is off the 5 nm grid"
    }
}

# boundary and port shapes in um, read by the scripts of cells built from this one
proc write_shapes {file} {
    set out [open $file w]
    puts $out [list set boundary [lmap value $::cell_boundary {format %.3f $value}]]
    foreach shape $::pin_shapes {
        lassign $shape name layer x0 y0 x1 y1
        puts $out [list lappend pins [list $name $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3f $value}]]]
    }
    close $out
}

# shapes written by another cell's script, as a dictionary of boundary and pins
proc read_shapes {file} {
    set boundary {}
    set pins {}
    source $file
    if {[llength $boundary] != 4 || ![llength $pins]} {
        error "$file holds no boundary or no pins"
    }
    return [dict create boundary $boundary pins $pins]
}
