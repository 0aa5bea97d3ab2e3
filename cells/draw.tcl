# every coordinate is in um, snapped here to the 5 nm internal grid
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

# an inner net that the tiler labels for the benches; it is no port
proc probe {name layer x0 y0 x1 y1} {
    lappend ::probe_shapes [list $name $layer $x0 $y0 $x1 $y1]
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

# periphery devices

# contact rows are drawn as one area each, and Magic places the cuts in them
set licon_gate 0.055
set licon_size 0.17
set diff_end 0.29

# a MOS device whose fingers are stacked upwards from y0, with its channel
# width across x; returns the centre y of each source or drain row,
# bottom first, the gate rows as {bottom top} pairs and the top of the diffusion
proc mos_stack {x0 y0 width length fingers device diffusion contact {poly_left 0.13} {poly_right 0.13}} {
    global licon_gate licon_size diff_end
    set inner [expr {2 * $licon_gate + $licon_size}]
    set x1 [expr {$x0 + $width}]
    set cx0 [expr {$x0 + 0.06}]
    set cx1 [expr {$x1 - 0.06}]
    if {$cx1 - $cx0 < $licon_size} {
        set middle [expr {($x0 + $x1) / 2.0}]
        set cx0 [expr {$middle - $licon_size / 2.0}]
        set cx1 [expr {$middle + $licon_size / 2.0}]
    }
    set rows {}
    set gates {}
    set y $y0
    for {set row 0} {$row <= $fingers} {incr row} {
        if {$row == 0 || $row == $fingers} {
            set height $diff_end
        } else {
            set height $inner
        }
        rect $diffusion $x0 $y $x1 [expr {$y + $height}]
        if {$row == 0} {
            set cy [expr {$y + $height - $licon_gate - $licon_size}]
        } else {
            set cy [expr {$y + $licon_gate}]
        }
        rect $contact $cx0 $cy $cx1 [expr {$cy + $licon_size}]
        rect li [expr {$cx0 - 0.08}] $cy [expr {$cx1 + 0.08}] [expr {$cy + $licon_size}]
        lappend rows [expr {$cy + $licon_size / 2.0}]
        set y [expr {$y + $height}]
        if {$row < $fingers} {
            set top [expr {$y + $length}]
            rect $device $x0 $y $x1 $top
            rect poly [expr {$x0 - $poly_left}] $y $x0 $top
            rect poly $x1 $y [expr {$x1 + $poly_right}] $top
            lappend gates [list $y $top]
            set y $top
        }
    }
    return [list $rows $gates $y]
}

# a strap over every contact row of a stacked device; even rows join the metal 1
# spine at x spine, on either side, odd rows drop a via to the metal 2 track at track_x
proc strap_fingers {rows strap0 strap1 spine track_x} {
    set index 0
    foreach y $rows {
        row_strap $strap0 $strap1 $y
        if {$index % 2 == 0 && $spine < $strap0} {
            rect m1 $spine [expr {$y - 0.115}] $strap0 [expr {$y + 0.115}]
        } elseif {$index % 2 == 0} {
            rect m1 $strap1 [expr {$y - 0.115}] $spine [expr {$y + 0.115}]
        } else {
            via1_at $track_x $y
        }
        incr index
    }
}

# metal 1 over the contact row of a device, from x0 to x1 at centre y
proc row_strap {x0 x1 y} {
    rect mcon [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# a poly contact centred at x y with its local interconnect
proc poly_contact {x y} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# contacts stacked from local interconnect up to metal 1 or metal 2 at x y
proc contact_stack {x y top} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    if {$top eq "m2"} {
        via1_at $x $y
    }
}

# one via between metal 1 and metal 2 centred at x y, with its landing pads
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# a contacted tap strip under a metal 1 rail; kind is nsd or psd
proc tap_row {kind x0 y0 x1 y1} {
    set cut [expr {$kind eq "nsd" ? "nsc" : "psc"}]
    set cy [expr {($y0 + $y1) / 2.0}]
    rect $kind $x0 $y0 $x1 $y1
    rect $cut [expr {$x0 + 0.12}] [expr {$cy - 0.085}] [expr {$x1 - 0.12}] [expr {$cy + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$cy - 0.085}] [expr {$x1 - 0.04}] [expr {$cy + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$cy - 0.085}] [expr {$x1 - 0.12}] [expr {$cy + 0.085}]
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
    check_grid $sizes $name
}

proc check_grid {sizes name} {
    set value [dict get $sizes $name]
    if {$value <= 0} {
        error "$name = $value is not a positive size"
    }
    if {abs($value * 200 - round($value * 200)) > 1e-6} {
        error "$name = $value is off the 5 nm grid"
    }
}

# One table of a TOML file as a dictionary of key and {kind value}. The reader
# takes only the part of TOML that the design files use: [table] headers, keys set
# to a number, a string without escapes or a one-line array of these, comments and
# blank lines. Only the lines of the wanted table must be readable; [[array]]
# tables are skipped.
proc toml_table {file table} {
    if {[catch {open $file} channel]} {
        error "cannot read $file: [lindex $::errorCode end]"
    }
    set lines [split [read $channel] "\n"]
    close $channel
    set number {[-+]?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set string {"[^"\\]*"}
    set item [string cat {(?:} $number | $string {)}]
    set array [string cat {\[\s*(?:} $item {\s*(?:,\s*} $item {\s*)*,?\s*)?\]}]
    set entry [string cat {^([A-Za-z0-9_-]+)\s*=\s*(} $number | $string | $array {)\s*(?:#.*)?$}]
    set inside 0
    set found 0
    set entries {}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string match {\[\[*} $line]} {
            set inside 0
            continue
        }
        if {[regexp {^\[([^][]*)\]\s*(?:#.*)?$} $line -> name]} {
            set inside [expr {[string trim $name] eq $table}]
            if {$inside} {
                if {$found} {
                    error "$file has two \[$table\] tables"
                }
                set found 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp $entry $line -> key value]} {
            error "$file line $count in its \[$table\] table is not a key set to a number, string or array: $line"
        }
        if {[dict exists $entries $key]} {
            error "$file sets $key twice in its \[$table\] table"
        }
        switch -- [string index $value 0] {
            \" {
                dict set entries $key [list string [string range $value 1 end-1]]
            }
            \[ {
                set items {}
                foreach word [regexp -all -inline $item [string range $value 1 end-1]] {
                    lappend items [string trim $word \"]
                }
                dict set entries $key [list array $items]
            }
            default {
                dict set entries $key [list number $value]
            }
        }
    }
    if {!$found} {
        error "$file has no \[$table\] table"
    }
    return $entries
}

# the numbers of the keys named, as a dictionary
proc toml_numbers {file table keys} {
    set entries [toml_table $file $table]
    set values {}
    foreach key $keys {
        dict set values $key [toml_entry $file $table $entries $key number]
    }
    return $values
}

proc toml_string {file table key} {
    return [toml_entry $file $table [toml_table $file $table] $key string]
}

proc toml_entry {file table entries key kind} {
    if {![dict exists $entries $key]} {
        error "$file has no $key in its \[$table\] table"
    }
    lassign [dict get $entries $key] found value
    if {$found ne $kind} {
        error "$file sets $key in its \[$table\] table to a $found, not a $kind: $value"
    }
    return $value
}

# design/cells.toml holds the device sizes; OROGATE_CELLS names another file for a trial drawing
set cells_file [file join [file dirname [info script]] .. design cells.toml]
if {[info exists ::env(OROGATE_CELLS)]} {
    set cells_file $::env(OROGATE_CELLS)
}

# boundary and port shapes in um, read by the scripts of cells built from this one
proc write_shapes {file} {
    set out [open $file w]
    puts $out [list set boundary [lmap value $::cell_boundary {format %.3f $value}]]
    foreach shape $::pin_shapes {
        lassign $shape name layer x0 y0 x1 y1
        puts $out [list lappend pins [list $name $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3f $value}]]]
    }
    if {[info exists ::probe_shapes]} {
        foreach shape $::probe_shapes {
            lassign $shape name layer x0 y0 x1 y1
            puts $out [list lappend probes [list $name $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3f $value}]]]
        }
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

# column pitch and metal 2 tracks of the bitcell, each track as {left right} from
# the column's left edge
proc column_tracks {file} {
    set shapes [read_shapes $file]
    lassign [dict get $shapes boundary] left bottom right top
    set tracks [dict create pitch [expr {$right - $left}]]
    foreach shape [dict get $shapes pins] {
        lassign $shape name layer x0 y0 x1 y1
        if {$layer eq "m2"} {
            dict set tracks $name [list [expr {$x0 - $left}] [expr {$x1 - $left}]]
        }
    }
    foreach name {BLB VC WAB WA} {
        if {![dict exists $tracks $name]} {
            error "$file has no metal 2 track $name"
        }
    }
    return $tracks
}

# the bitcell's shapes, written when the bitcell is drawn
proc bitcell_shapes {script} {
    return [file join [file dirname $script] .. build magic bitcell shapes.tcl]
}
