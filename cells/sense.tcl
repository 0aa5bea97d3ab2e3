source [file join [file dirname [info script]] draw.tcl]

set rail 0.48

# inverter devices
set sense [toml_numbers $cells_file sense {nmos_width nmos_length pmos_width pmos_length}]
foreach name {nmos_width nmos_length pmos_width pmos_length} {
    check_grid $sense $name
}
dict with sense {}
set nmos_device [toml_string $cells_file sense nmos_device]
set pmos_device [toml_string $cells_file sense pmos_device]
if {$nmos_device ni {nfet nfetlvt}} {
    error "$cells_file gives the sense NMOS the device $nmos_device; the cell draws nfet or nfetlvt"
}
if {$pmos_device ni {pfet pfethvt}} {
    error "$cells_file gives the sense PMOS the device $pmos_device; the cell draws pfet or pfethvt"
}

begin_cell sense

# column pitch and tracks
set tracks [column_tracks [bitcell_shapes [info script]]]
set pitch [dict get $tracks pitch]
lassign [dict get $tracks BLB] blb0 blb1
lassign [dict get $tracks WA] wa0 wa1
set blb_x [expr {($blb0 + $blb1) / 2.0}]

# tracks that the bitcell does not carry
set csb0 0.14
set so0 2.00
set so1 2.14

# The gates join on a poly strip under the BLB track, which carries the input
# contact between the two devices.
set strip0 [expr {$blb_x - 0.135}]
set strip1 [expr {$blb_x + 0.135}]
set x0 0.90
set nmos_x1 [expr {$x0 + $nmos_width}]
set pmos_x1 [expr {$x0 + $pmos_width}]
set strap0 [expr {$x0 - 0.02}]

# The SO via sits right of the track's centre, so its pad keeps the metal 2
# space from the WA track.
set so_x [expr {$wa1 + 0.14 + 0.13}]
set spine0 [expr {$so_x - 0.14}]
set spine1 [expr {$so_x + 0.14}]
if {$so_x - 0.13 > $so0 || $so_x + 0.13 < $so1} {
    error "the SO via pad does not cover the SO track"
}
if {$so_x + 0.13 + 0.14 > $pitch + $csb0} {
    error "the SO via pad comes too close to the next column's CSB track"
}
foreach width [list $nmos_width $pmos_width] {
    if {$x0 + $width + 0.13 + 0.21 > $pitch + $strip0} {
        error "a sense device of $width um does not fit in the pitch"
    }
}

# VDD rail and well tap, whose implant spans the pitch down to the bottom edge
rect m1 0 0 $pitch $rail
tap_row nsd 0.30 0.20 [expr {$pitch - 0.30}] 0.47
implant NSDM 0 0 $pitch 0.595

# PMOS, source below
set stack [mos_stack $x0 0.74 $pmos_width $pmos_length 1 $pmos_device pdiff pdc [expr {$x0 - $strip0}] 0.13]
lassign [lindex $stack 0] pmos_source pmos_drain
set pmos_gate [lindex $stack 1 0]
set pmos_top [lindex $stack 2]
set well_top [expr {$pmos_top + 0.18}]
row_strap $strap0 [expr {$pmos_x1 + 0.02}] $pmos_source
rect m1 $strap0 $rail [expr {$pmos_x1 + 0.02}] $pmos_source
row_strap $strap0 [expr {$pmos_x1 + 0.02}] $pmos_drain
rect m1 $strap0 [expr {$pmos_drain - 0.115}] $spine1 [expr {$pmos_drain + 0.115}]

# NMOS, drain below
set stack [mos_stack $x0 [expr {$well_top + 0.34}] $nmos_width $nmos_length 1 $nmos_device ndiff ndc \
    [expr {$x0 - $strip0}] 0.13]
lassign [lindex $stack 0] nmos_drain nmos_source
set nmos_gate [lindex $stack 1 0]
set nmos_top [lindex $stack 2]
row_strap $strap0 [expr {$nmos_x1 + 0.02}] $nmos_drain
rect m1 $strap0 [expr {$nmos_drain - 0.115}] $spine1 [expr {$nmos_drain + 0.115}]
row_strap $strap0 [expr {$nmos_x1 + 0.02}] $nmos_source

# VSS rail and substrate tap. The tap implant spans the pitch up to the top
# edge, where that of the pre-discharge cell's tap starts.
set tap_y0 [expr {$nmos_top + 0.27}]
set height [expr {ceil(($tap_y0 + 0.27 + 0.2) * 100.0 - 1e-6) / 100.0}]
rect m1 0 [expr {$height - $rail}] $pitch $height
tap_row psd 0.30 [expr {$height - 0.47}] [expr {$pitch - 0.30}] [expr {$height - 0.20}]
implant PSDM 0 [expr {$height - 0.595}] $pitch $height
rect m1 $strap0 $nmos_source [expr {$nmos_x1 + 0.02}] [expr {$height - $rail}]

# gate strip and BLB contact between the devices
set input_y [expr {($pmos_top + $well_top + 0.34) / 2.0}]
rect poly $strip0 [lindex $pmos_gate 0] $strip1 [lindex $nmos_gate 1]
poly_contact $blb_x $input_y
contact_stack $blb_x $input_y m2
rect m2 $blb0 0 $blb1 $height

# SO spine and track down to the bottom edge
set so_y $input_y
rect m1 $spine0 [expr {$pmos_drain - 0.115}] $spine1 [expr {$nmos_drain + 0.115}]
via1_at $so_x $so_y
rect m2 $so0 0 $so1 [expr {$so_y + 0.16}]

# n-well of the PMOS, shared with the neighbouring columns
rect nwell 0 0 $pitch $well_top

pin VDD m1 0 0 $pitch $rail inout power
pin VSS m1 0 [expr {$height - $rail}] $pitch $height inout ground
pin BLB m2 $blb0 0 $blb1 $height input
pin SO m2 $so0 0 $so1 [expr {$so_y + 0.16}] output
boundary 0 0 $pitch $height
finish_cell sense
