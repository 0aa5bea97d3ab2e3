source [file join [file dirname [info script]] draw.tcl]

set rail 0.48

# header fingers; the finger count comes from design/sizing.toml
set header [toml_numbers $cells_file header {finger_width finger_length keeper_width keeper_length}]
foreach name {finger_width finger_length keeper_width keeper_length} {
    check_grid $header $name
}
set header_width [dict get $header finger_width]
set header_length [dict get $header finger_length]

# keeper
set keeper_device [toml_string $cells_file header keeper_device]
set keeper_width [dict get $header keeper_width]
set keeper_length [dict get $header keeper_length]
if {$keeper_device ne "nfet"} {
    error "$cells_file gives the keeper the device $keeper_device; the header draws only the nfet keeper"
}

# the keeper is a diode-connected NMOS: its drop follows the fast NMOS leakage of
# the sf corner and does not grow at -40 C as the PMOS keeper's does. the idle
# rail at sf_1v62_m40 rises from 0.95 V with the 0.42/1.0 hvt PMOS to 1.17 V, at
# a nearly equal rail at tt_1v80_85.

# OROGATE_SIZING lets orogate size draw a trial header from its own table
set sizing [file join [file dirname [info script]] .. design sizing.toml]
if {[info exists ::env(OROGATE_SIZING)]} {
    set sizing $::env(OROGATE_SIZING)
}
if {![file readable $sizing]} {
    error "no sizing table at $sizing; run orogate size"
}
set finger [toml_numbers $sizing header {fingers finger_width_um length_um}]
set header_fingers [dict get $finger fingers]
if {abs([dict get $finger finger_width_um] - $header_width) > 1e-6 ||
        abs([dict get $finger length_um] - $header_length) > 1e-6} {
    error "$sizing was made for another header finger than $header_width/$header_length; run orogate size"
}
if {![string is integer -strict $header_fingers] || $header_fingers < 1} {
    error "$sizing gives $header_fingers header fingers"
}

begin_cell header

# column pitch and tracks
set tracks [column_tracks [bitcell_shapes [info script]]]
set pitch [dict get $tracks pitch]
lassign [dict get $tracks VC] vc0 vc1
set vc_x [expr {($vc0 + $vc1) / 2.0}]
set csb0 0.14
set csb1 0.28
set csb_x [expr {($csb0 + $csb1) / 2.0}]

# The gate comb sits on the CSB track, so the fingers start a poly contact's
# spacing to p diffusion right of it. The source spine keeps a metal 1 space to
# the next column's CSB contacts.
set comb0 [expr {$csb_x - 0.135}]
set comb1 [expr {$csb_x + 0.135}]
set x0 [expr {$csb_x + 0.085 + 0.235}]
set x1 [expr {$x0 + $header_width}]
set strap0 [expr {$x0 - 0.02}]
set spine1 [expr {$pitch + $csb_x - 0.16 - 0.14}]
set spine0 [expr {$spine1 - 0.23}]
set drain1 [expr {$spine0 - 0.14}]
if {$x1 + 0.13 + 0.21 > $pitch + $comb0} {
    error "a header finger of $header_width um leaves no poly space to the next column's gate comb"
}
if {$vc0 < $x0 || $vc_x + 0.16 > $drain1} {
    error "the VC track must lie over the header drains"
}

# keeper under the VC track, with its gate contacted on the left
set keeper_x0 [expr {$vc_x - $keeper_width / 2.0}]
set keeper_x1 [expr {$keeper_x0 + $keeper_width}]
set keeper_gate_x [expr {$keeper_x0 - 0.32}]
set tap_x0 [expr {$keeper_x1 + 0.27}]
set tap_x1 [expr {$pitch - 0.2}]
if {$keeper_gate_x - 0.135 < 0.07 || $tap_x1 - $tap_x0 < 0.6} {
    error "the keeper of $keeper_width um leaves no room for its gate contact and tap in the pitch"
}

# Substrate rail and tap. Tap implants span the pitch and reach the shared
# edge, so those of neighbouring cells merge instead of leaving a gap.
rect m1 0 0 $pitch $rail
tap_row psd 0.30 0.20 [expr {$pitch - 0.30}] 0.47
implant PSDM 0 0 $pitch 0.595

# NMOS keeper, source to VC
set stack [mos_stack $keeper_x0 0.74 $keeper_width $keeper_length 1 nfet ndiff ndc]
lassign [lindex $stack 0] source_y drain_y
set keeper_gate1 [lindex $stack 1 0 1]
set keeper_top [lindex $stack 2]
row_strap [expr {$keeper_x0 - 0.02}] [expr {$keeper_x1 + 0.02}] $source_y
via1_at $vc_x $source_y

# keeper gate and drain to VDDA
set keeper_gate_y [expr {$keeper_gate1 - 0.3}]
poly_contact $keeper_gate_x $keeper_gate_y
rect poly $keeper_gate_x [expr {$keeper_gate_y - 0.165}] $keeper_x0 [expr {$keeper_gate_y + 0.165}]
contact_stack $keeper_gate_x $keeper_gate_y m1
row_strap [expr {$keeper_x0 - 0.02}] [expr {$keeper_x1 + 0.02}] $drain_y
rect m1 [expr {$keeper_gate_x - 0.145}] [expr {$drain_y - 0.115}] $keeper_x0 [expr {$drain_y + 0.115}]
set well_y [expr {$keeper_top + 0.34}]
rect m1 [expr {$keeper_gate_x - 0.145}] [expr {$keeper_gate_y - 0.16}] [expr {$keeper_gate_x + 0.145}] [expr {$well_y + $rail}]

# the drain end lies beyond the 15 um latch-up reach of the rail tap, so it
# gets a tap of its own, strapped down to the rail
set tap_y [expr {$keeper_top - 0.135}]
tap_row psd $tap_x0 [expr {$keeper_top - 0.27}] $tap_x1 $keeper_top
rect m1 [expr {$tap_x0 + 0.06}] [expr {$tap_y - 0.145}] $tap_x1 [expr {$tap_y + 0.145}]
rect m1 [expr {$tap_x1 - 0.30}] 0 $tap_x1 [expr {$tap_y + 0.145}]

# VDDA rail and well tap
rect m1 0 $well_y $pitch [expr {$well_y + $rail}]
tap_row nsd 0.30 [expr {$well_y + 0.18}] [expr {$pitch - 0.30}] [expr {$well_y + 0.45}]
implant NSDM 0 [expr {$well_y + 0.055}] $pitch [expr {$well_y + 0.575}]

# header fingers, sources on even rows
set header_y0 [expr {$well_y + 0.72}]
set stack [mos_stack $x0 $header_y0 $header_width $header_length $header_fingers \
    pfethvt pdiff pdc [expr {$x0 - $comb0}] 0.13]
set rows [lindex $stack 0]
set gates [lindex $stack 1]
set top [lindex $stack 2]
set index 0
foreach y $rows {
    if {$index % 2 == 0} {
        row_strap $strap0 [expr {$x1 + 0.02}] $y
        rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.115}] $spine1 [expr {$y + 0.115}]
    } else {
        row_strap $strap0 $drain1 $y
        via1_at $vc_x $y
    }
    incr index
}

# gate comb, contacted to CSB on every other finger
rect poly $comb0 [lindex $gates 0 0] $comb1 [lindex $gates end 1]
set index 0
foreach gate $gates {
    if {$index % 2 == 0} {
        set gate_y [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
        poly_contact $csb_x $gate_y
        contact_stack $csb_x $gate_y m2
    }
    incr index
}
set csb_top [expr {$gate_y + 0.16}]
rect m2 $csb0 0 $csb1 $csb_top

# Top rail, met by the VDDA rail of the mirrored bitcell row. A source row on
# top joins the rail, and the diffusion keeps its spacing to the bitcell's N+
# tap, which reaches 0.145 um below the edge.
set height [expr {$top + 0.145 + 0.27}]
if {[llength $rows] % 2 == 0} {
    set height [expr {[lindex $rows end] + 0.13 + 0.14 + $rail}]
}
set height [expr {ceil($height * 100.0) / 100.0}]
rect m1 0 [expr {$height - $rail}] $pitch $height
rect m1 $spine0 $well_y $spine1 $height
rect m2 $vc0 [expr {$source_y - 0.16}] $vc1 $height

# well up to the top edge, shared with the bitcell well above
rect nwell 0 $well_y $pitch $height

pin VDDA m1 0 [expr {$height - $rail}] $pitch $height inout power
pin VSS m1 0 0 $pitch $rail inout ground
pin VC m2 $vc0 [expr {$source_y - 0.16}] $vc1 $height
pin CSB m2 $csb0 0 $csb1 $csb_top input
boundary 0 0 $pitch $height
finish_cell header
