source [file join [file dirname [info script]] draw.tcl]

set rail 0.48

# pre-discharge device, sized by the hand estimate below
set predischarge [toml_numbers $cells_file predischarge {width length}]
check_grid $predischarge width
check_grid $predischarge length
set predischarge_width [dict get $predischarge width]
set predischarge_length [dict get $predischarge length]
set predischarge_fingers 1
set entries [toml_table $cells_file predischarge]
if {[dict exists $entries fingers]} {
    set predischarge_fingers [toml_entry $cells_file predischarge $entries fingers number]
}
if {![string is integer -strict $predischarge_fingers] || $predischarge_fingers < 1} {
    error "$cells_file gives the pre-discharge device $predischarge_fingers fingers"
}
set predischarge_finger [expr {$predischarge_width / $predischarge_fingers}]
check_grid [dict create finger $predischarge_finger] finger

# write-0 hold device on WAB, in fingers of the same width and length
set hold [toml_numbers $cells_file predischarge {hold_width hold_fingers}]
check_grid $hold hold_width
set hold_width [dict get $hold hold_width]
set hold_fingers [dict get $hold hold_fingers]
if {![string is integer -strict $hold_fingers] || $hold_fingers < 1} {
    error "$cells_file gives the write-0 hold device $hold_fingers fingers"
}
if {abs($hold_width / $hold_fingers - $predischarge_finger) > 1e-6} {
    error "$cells_file gives the write-0 hold device fingers of [expr {$hold_width / $hold_fingers}] um, not $predischarge_finger um"
}

# In a write 0 of a stored 1 the cell stalls while drawing about 63 uA into BLB
# at fs 85 C, and the stall lasts longer the higher BLB sits. The hold device
# on WAB adds to the pre-discharge device then, and is off in a read, so the
# fall of PD kicks the bitline only through the narrower device.

begin_cell predischarge

# column pitch and tracks
set tracks [column_tracks [bitcell_shapes [info script]]]
set pitch [dict get $tracks pitch]
lassign [dict get $tracks BLB] blb0 blb1
set blb_x [expr {($blb0 + $blb1) / 2.0}]
lassign [dict get $tracks WAB] wab0 wab1

# The gate comb runs left of the fingers, under the CSB track, down to its
# contact on the PD rail.
set gate_x 0.2
set comb0 [expr {$gate_x - 0.135}]
set comb1 [expr {$gate_x + 0.135}]
set x0 [expr {$gate_x + 0.085 + 0.19}]
set x1 [expr {$x0 + $predischarge_finger}]
set strap0 [expr {$x0 - 0.02}]
set strap1 [expr {$x1 + 0.02}]
set spine0 [expr {$strap1 + 0.14}]
set spine1 [expr {$spine0 + 0.3}]
if {$spine1 > $pitch + $blb_x - 0.16 - 0.14 || $x1 + 0.13 + 0.21 > $pitch + $comb0} {
    error "a pre-discharge finger of $predischarge_finger um does not fit in the pitch"
}
if {$blb0 < $x0 || $blb1 > $x1} {
    error "the BLB track must lie over the drains"
}

# Bottom rail and tap, clear of the gate contact. The tap implant spans the
# pitch and reaches the edge, so it merges with that of the cell below.
rect m1 0 0 $pitch $rail
tap_row psd [expr {$gate_x + 0.085 + 0.235}] 0.20 [expr {$pitch - 0.30}] 0.47
implant PSDM 0 0 $pitch 0.595

# PD rail across the pitch, with the gate contact under it
set pd_y0 [expr {$rail + 0.14}]
set pd_y1 [expr {$pd_y0 + 0.32}]
set pd_y [expr {($pd_y0 + $pd_y1) / 2.0}]
rect m1 0 $pd_y0 $pitch $pd_y1
poly_contact $gate_x $pd_y
contact_stack $gate_x $pd_y m1

# A stack of fingers from y0, sources on even rows, with its gate comb down to the
# contact at contact_y. Returns the contact rows and the top of the diffusion.
proc finger_stack {y0 fingers contact_y} {
    global x0 comb0 comb1 strap0 strap1 spine1 blb_x predischarge_finger predischarge_length
    lassign [mos_stack $x0 $y0 $predischarge_finger $predischarge_length $fingers \
        nfet ndiff ndc [expr {$x0 - $comb0}] 0.13] rows gates top
    strap_fingers $rows $strap0 $strap1 $spine1 $blb_x
    rect poly $comb0 [expr {$contact_y - 0.165}] $comb1 [lindex $gates end 1]
    return [list $rows $top]
}

# pre-discharge fingers
lassign [finger_stack [expr {$pd_y1 + 0.105}] $predischarge_fingers $pd_y] rows top

# WAB stub above the pre-discharge fingers, clear of the VSS spine and the cell
# edges, with the gate contact of the hold fingers under it and a via up to the
# WAB track
set hold_y0 [expr {[lindex $rows end] + 0.115 + 0.14}]
set hold_y1 [expr {$hold_y0 + 0.32}]
set hold_y [expr {($hold_y0 + $hold_y1) / 2.0}]
set hold_via $wab0
set stub1 [expr {$hold_via + 0.16}]
if {$stub1 > $spine0 - 0.14} {
    error "the via to the WAB track does not clear the VSS spine"
}
rect m1 [expr {$gate_x - 0.145}] $hold_y0 $stub1 $hold_y1
poly_contact $gate_x $hold_y
contact_stack $gate_x $hold_y m1
via1_at $hold_via $hold_y

lassign [finger_stack [expr {$hold_y1 + 0.105}] $hold_fingers $hold_y] hold_rows top

# The PD rail cuts the bottom rail off from the sources on metal 1, so local
# interconnect joins the tap to the first source row under the PD rail.
set source_y [lindex $rows 0]
rect li [expr {$strap1 - 0.22}] 0.25 $strap1 [expr {$source_y - 0.085}]

# top rail, shared with the header's substrate rail
set height [expr {$top + 0.2}]
if {[llength $hold_rows] % 2 == 0} {
    set height [expr {max($height, [lindex $hold_rows end] + 0.13 + 0.14 + $rail)}]
}
set height [expr {ceil($height * 100.0) / 100.0}]
rect m1 0 [expr {$height - $rail}] $pitch $height
rect m1 $spine0 [expr {$source_y - 0.115}] $spine1 $height
rect m2 $blb0 0 $blb1 $height
rect m2 $wab0 0 $wab1 $height

pin VSS m1 0 0 $pitch $rail inout ground
pin PD m1 0 $pd_y0 $pitch $pd_y1 input
pin WAB m2 $wab0 0 $wab1 $height input
pin BLB m2 $blb0 0 $blb1 $height
boundary 0 0 $pitch $height
finish_cell predischarge
