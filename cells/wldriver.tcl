source [file join [file dirname [info script]] draw.tcl]

# inverter devices
set driver [toml_numbers $cells_file wldriver {pmos_width pmos_length nmos_width nmos_length}]
foreach name {pmos_width nmos_width} {
    check_range $driver $name 0.42 4.0
}
foreach name {pmos_length nmos_length} {
    check_range $driver $name 0.15 0.5
}
dict with driver {}

# row pitch and word line of the bitcell
set bitcell [read_shapes [bitcell_shapes [info script]]]
lassign [dict get $bitcell boundary] cell_left cell_bottom cell_right cell_top
set height [expr {$cell_top - $cell_bottom}]
foreach shape [dict get $bitcell pins] {
    lassign $shape name layer x0 y0 x1 y1
    if {$name eq "WL"} {
        set wl0 [expr {$y0 - $cell_bottom}]
        set wl1 [expr {$y1 - $cell_bottom}]
    }
}
if {![info exists wl0]} {
    error "the bitcell's shapes have no WL pin"
}
set wl_mid [expr {($wl0 + $wl1) / 2.0}]

# The bitcell's n-well on VDDA starts at its left edge, 3.06 um above its VSS
# edge, and its nearest diffusion is 0.135 um inside that edge. Neither is in
# its shapes file, so both are set here and checked by DRC of the tile.
set bitcell_well_y 3.06
set bitcell_diff_x 0.135

# rules in um
set well_space 1.27
set well_pdiff 0.18
set ndiff_well 0.34
set diff_space 0.27
set tap_half 0.145
set poly_tap 0.055
set poly_diff 0.075
set endcap 0.13
set pc_diff 0.19
set li_space 0.17
set li_end 0.08
set m1_space 0.14
set m2_space 0.14
set m3_space 0.30
# diffusion from its edge over a contact column to the gate
set side [expr {0.04 + $licon_size + $licon_gate}]

# Both gates stand upright, so each device is one finger whose width runs up
# the row. The n-well holds the PMOS from the left edge and ends a well space
# before the right edge, where the bitcell's well begins, so the NMOS beside it
# sets no width of its own.
set pdiff_x0 $well_pdiff
set pmos_gate [expr {$pdiff_x0 + $side}]
set pdiff_x1 [expr {$pmos_gate + $pmos_length + $side}]
set well_x1 [expr {$pdiff_x1 + $well_pdiff}]
set width [expr {$well_x1 + $well_space}]
set ndiff_x0 [expr {$well_x1 + $ndiff_well}]
set nmos_gate [expr {$ndiff_x0 + $side}]
set ndiff_x1 [expr {$nmos_gate + $nmos_length + $side}]
if {$ndiff_x1 > $width + $bitcell_diff_x - $diff_space} {
    error "the NMOS comes within the diffusion space of the bitcell"
}

# P+ tap, gate bridge and NMOS from the VSS edge up. The n-well keeps half a
# well space from the VSS edge, which it shares with the mirrored driver below.
set bridge0 [expr {$tap_half + $poly_tap}]
set bridge1 [expr {$bridge0 + 0.15}]
set ndiff_y0 [expr {max($bridge1 + $poly_diff, $tap_half + $diff_space)}]
set ndiff_y1 [expr {$ndiff_y0 + $nmos_width}]
set well_y0 [expr {$well_space / 2.0}]
set pdiff_y0 [expr {$well_y0 + $well_pdiff}]
set pdiff_y1 [expr {$pdiff_y0 + $pmos_width}]
if {$pdiff_y1 + $diff_space > $height - $tap_half} {
    error "a PMOS of $pmos_width um does not fit under the N+ tap of the top edge"
}
if {$ndiff_x1 > $width - $ndiff_well && $ndiff_y1 + $ndiff_well > $bitcell_well_y} {
    error "an NMOS of $nmos_width um comes within the n-well space of the bitcell's well"
}
if {$pdiff_y0 > $wl0 || $pdiff_y1 < $wl1 || $ndiff_y0 > $wl0 || $ndiff_y1 < $wl1} {
    error "the drains do not both span the WL line"
}

# source and drain contact columns
proc contact_column {contact x0 y0 y1} {
    global licon_size li_end
    set x1 [expr {$x0 + $licon_size}]
    rect $contact $x0 [expr {$y0 + 0.06}] $x1 [expr {$y1 - 0.06}]
    rect li $x0 [expr {$y0 + 0.06 - $li_end}] $x1 [expr {$y1 - 0.06 + $li_end}]
    rect mcon $x0 [expr {$y0 + 0.06}] $x1 [expr {$y1 - 0.06}]
    rect m1 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
}
set pmos_source [expr {$pdiff_x0 + 0.04}]
set pmos_drain [expr {$pmos_gate + $pmos_length + $licon_gate}]
set nmos_drain [expr {$ndiff_x0 + 0.04}]
set nmos_source [expr {$nmos_gate + $nmos_length + $licon_gate}]

# input contact above the NMOS, clear of its contact columns on every layer
set input_x [expr {$nmos_gate + $nmos_length / 2.0}]
set input_y [expr {max($ndiff_y1 + $pc_diff + 0.085, $ndiff_y1 - 0.06 + $li_end + $li_space + 0.165,
                       $ndiff_y1 + $m1_space + 0.16, $wl1 + $m3_space + 0.165)}]
set input_y [expr {ceil($input_y * 200 - 1e-6) / 200.0}]

# The output vias stand on the NMOS drain column, and the VDDB strap fills the
# metal 2 left of them. It keeps a metal 2 space from the left edge, where the
# row decoder will abut.
set output_x [expr {$nmos_drain + $licon_size / 2.0}]
set strap0 0.14
set strap1 [expr {$output_x - 0.14 - $m2_space}]
if {$input_x - 0.14 - $m2_space < $strap1} {
    error "the input vias come within the metal 2 space of the VDDB strap"
}

# one via between metal 2 and metal 3 centred at x y, with its landing pads
proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

begin_cell wldriver

# VSS rail and P+ tap on the bottom edge, shared with the mirrored driver below
# and joined to the bitcell's rail on metal 1 and local interconnect
rect m1 0 -0.16 $width 0.16
tap_row psd 0.13 -$tap_half [expr {$width - $bitcell_diff_x}] $tap_half
rect li 0.17 -0.085 $width 0.085
implant PSDM 0 -0.27 $width 0.27

# VDDB rail and N+ tap on the top edge, shared with the mirrored driver above.
# The rail stops a metal 1 space short of the bitcell's VDDA rail.
rect m1 0 [expr {$height - 0.16}] [expr {$width - $m1_space}] [expr {$height + 0.16}]
tap_row nsd $pdiff_x0 [expr {$height - $tap_half}] $pdiff_x1 [expr {$height + $tap_half}]
rect nwell 0 $well_y0 $well_x1 [expr {$height + $tap_half + $well_pdiff}]

# PMOS, source on the left
rect pdiff $pdiff_x0 $pdiff_y0 $pdiff_x1 $pdiff_y1
rect pfet $pmos_gate $pdiff_y0 [expr {$pmos_gate + $pmos_length}] $pdiff_y1
rect poly $pmos_gate $bridge0 [expr {$pmos_gate + $pmos_length}] [expr {$pdiff_y1 + $endcap}]
contact_column pdc $pmos_source $pdiff_y0 $pdiff_y1
contact_column pdc $pmos_drain $pdiff_y0 $pdiff_y1

# The source column is widened to a via's width and joined to the strap along
# its length, then up to the rail.
set via_x0 [expr {$pmos_source - 0.035}]
set via_x1 [expr {$via_x0 + 0.26}]
rect m1 $via_x0 $pdiff_y0 $via_x1 $height
rect via1 $via_x0 [expr {$pdiff_y0 + 0.03}] $via_x1 [expr {$pdiff_y1 - 0.03}]

# NMOS, drain on the left. Its N+ implant reaches the right edge and merges
# with the bitcell's.
rect ndiff $ndiff_x0 $ndiff_y0 $ndiff_x1 $ndiff_y1
rect nfet $nmos_gate $ndiff_y0 [expr {$nmos_gate + $nmos_length}] $ndiff_y1
rect poly $nmos_gate $bridge0 [expr {$nmos_gate + $nmos_length}] $input_y
contact_column ndc $nmos_drain $ndiff_y0 $ndiff_y1
contact_column ndc $nmos_source $ndiff_y0 $ndiff_y1
rect m1 [expr {$nmos_source - 0.03}] 0 [expr {$nmos_source + $licon_size + 0.03}] $ndiff_y0
implant NSDM [expr {$ndiff_x0 - 0.125}] [expr {$ndiff_y0 - 0.125}] $width [expr {$ndiff_y1 + 0.125}]

# gate bridge below both devices
rect poly $pmos_gate $bridge0 [expr {$nmos_gate + $nmos_length}] $bridge1

# WLIN_B contact and vias up to metal 3, which runs to the left edge
poly_contact $input_x $input_y
contact_stack $input_x $input_y m2
via2_at $input_x $input_y
rect m3 0 [expr {$input_y - 0.165}] [expr {$input_x + 0.165}] [expr {$input_y + 0.165}]

# drains joined on metal 1 and taken up to WL on metal 3
rect m1 [expr {$pmos_drain - 0.03}] [expr {$wl_mid - 0.16}] [expr {$nmos_drain + $licon_size + 0.03}] [expr {$wl_mid + 0.16}]
via1_at $output_x $wl_mid
via2_at $output_x $wl_mid
rect m3 [expr {$output_x - 0.165}] $wl0 $width $wl1

# VDDB strap over the full height, with vias to the rail on the top edge
rect m2 $strap0 0 $strap1 [expr {$height + 0.16}]
rect via1 [expr {$strap0 + 0.03}] [expr {$height - 0.13}] [expr {$strap1 - 0.03}] [expr {$height + 0.13}]

pin WLIN_B m3 0 [expr {$input_y - 0.165}] [expr {$input_x + 0.165}] [expr {$input_y + 0.165}] input
pin WL m3 [expr {$output_x - 0.165}] $wl0 $width $wl1 output
pin VDDB m2 $strap0 0 $strap1 $height inout power
pin VSS m1 0 -0.16 $width 0.16 inout ground
boundary 0 0 $width $height
finish_cell wldriver
