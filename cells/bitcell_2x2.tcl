source [file join [file dirname [info script]] draw.tcl]

# The bitcell is read from its GDS and written back unchanged, so the tile holds
# the same cell that the array tiler places.
gds readonly true
gds read ../../gds/bitcell.gds
set drawn [read_shapes ../bitcell/shapes.tcl]
lassign [dict get $drawn boundary] left bottom right top
set pitch_x [expr {$right - $left}]
set pitch_y [expr {$top - $bottom}]
foreach entry [dict get $drawn pins] {
    lassign $entry name layer x0 y0 x1 y1
    set shape($name) [list $x0 $y0 $x1 $y1]
}
foreach name {BLB WL WA WAB VC VDDA VSS} {
    if {![info exists shape($name)]} {
        error "the bitcell has no pin $name"
    }
}

begin_cell bitcell_2x2

# row 0 is mirrored about the VSS line it shares with row 1; columns are translated
foreach row {0 1} {
    foreach column {0 1} {
        set x [expr {$column * $pitch_x}]
        box values 0 0 0 0
        if {$row == 0} {
            getcell bitcell v child 0 0 parent [um $x] [um $pitch_y]
        } else {
            getcell bitcell child 0 0 parent [um $x] [um $pitch_y]
        }
        identify xr${row}c${column}
    }
}

# place a bitcell port shape of row and column into the tile
proc tile_rect {name row column} {
    global shape pitch_x pitch_y
    lassign $shape($name) x0 y0 x1 y1
    set dx [expr {$column * $pitch_x}]
    if {$row == 0} {
        return [list [expr {$x0 + $dx}] [expr {$pitch_y - $y1}] [expr {$x1 + $dx}] [expr {$pitch_y - $y0}]]
    }
    return [list [expr {$x0 + $dx}] [expr {$pitch_y + $y0}] [expr {$x1 + $dx}] [expr {$pitch_y + $y1}]]
}

# column tracks on metal2 run through both rows
foreach name {BLB WA WAB VC} {
    foreach column {0 1} {
        lassign [tile_rect $name 1 $column] x0 y0 x1 y1
        rect m2 $x0 0 $x1 [expr {2 * $pitch_y}]
        pin $name$column m2 $x0 0 $x1 [expr {2 * $pitch_y}]
    }
}

# word lines on metal3 run through both columns
foreach row {0 1} {
    lassign [tile_rect WL $row 0] x0 y0 x1 y1
    rect m3 0 $y0 [expr {2 * $pitch_x}] $y1
    pin WL$row m3 0 $y0 [expr {2 * $pitch_x}] $y1
}

# rails on metal1: VSS shared by the rows, VDDA on the outer edges
lassign [tile_rect VSS 1 0] x0 y0 x1 y1
rect m1 0 $y0 [expr {2 * $pitch_x}] $y1
pin VSS m1 0 $y0 [expr {2 * $pitch_x}] $y1 inout ground
foreach row {0 1} {
    lassign [tile_rect VDDA $row 0] x0 y0 x1 y1
    rect m1 0 $y0 [expr {2 * $pitch_x}] $y1
    pin VDDA m1 0 $y0 [expr {2 * $pitch_x}] $y1 inout power
}

boundary 0 0 [expr {2 * $pitch_x}] [expr {2 * $pitch_y}]

# Magic adds no shapes where the bitcells meet, as the array tiler adds none.
cif *hier write disable
cif *array write disable
finish_cell bitcell_2x2
