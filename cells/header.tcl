source [file join [file dirname [info script]] draw.tcl]

# column pitch and rail tracks
set pitch 3.5
set rail 0.48
set vc_x 1.45
set vc_width 0.5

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
if {$keeper_device ni {pfet pfethvt nfet}} {
    error "$cells_file gives the keeper the device $keeper_device; the header draws pfet, pfethvt or nfet"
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

set x0 0.58
set x1 [expr {$x0 + $header_width}]
set strap0 [expr {$x0 - 0.02}]
set strap1 [expr {$x1 + 0.02}]
set spine0 0.10
set spine1 0.40
set csb_x [expr {$x1 + 0.32}]
set keeper_x1 [expr {$x0 + $keeper_width}]
if {$csb_x + 0.145 > $pitch - 0.07} {
    error "the header fingers leave no room for the CSB contact in the pitch"
}
if {$vc_x - 0.16 < $x0 || $vc_x + 0.16 > $x1} {
    error "the VC track must lie over the header drains"
}
if {$keeper_device eq "nfet" && $keeper_x1 + 0.90 > $pitch - 0.30} {
    error "the NMOS keeper leaves no room for its tap in the pitch"
}
if {$keeper_device ne "nfet" && $vc_x - 0.16 < $keeper_x1 + 0.235} {
    error "the VC track must lie clear of the PMOS keeper"
}

# substrate rail and tap
rect m1 0 0 $pitch $rail
tap_row psd 0.30 0.13 [expr {$pitch - 0.30}] 0.40

# without the NMOS keeper the well starts a metal 1 space above the substrate
# rail, which keeps the p+ tap 0.22 from the well where 0.13 would do
set well_y [expr {$rail + 0.14}]
set spine_y0 $well_y

# NMOS keeper below the well
if {$keeper_device eq "nfet"} {
    set stack [mos_stack $x0 0.68 $keeper_width $keeper_length 1 nfet ndiff ndc]
    set krows [lindex $stack 0]
    set kgate [lindex $stack 1 0]
    set keeper_top [lindex $stack 2]
    set source_y [lindex $krows 0]
    set drain_y [lindex $krows 1]
    row_strap $strap0 [expr {$keeper_x1 + 0.02}] $source_y
    rect m1 [expr {$keeper_x1 + 0.02}] [expr {$source_y - 0.115}] [expr {$vc_x + 0.16}] [expr {$source_y + 0.115}]
    via1_at $vc_x $source_y
    row_strap $strap0 [expr {$keeper_x1 + 0.02}] $drain_y
    rect m1 $spine0 [expr {$drain_y - 0.115}] $strap0 [expr {$drain_y + 0.115}]

    set keeper_gate_x [expr {($spine0 + $spine1) / 2.0}]
    set keeper_gate_y [expr {[lindex $kgate 1] - 0.3}]
    poly_contact $keeper_gate_x $keeper_gate_y
    rect poly $keeper_gate_x [expr {$keeper_gate_y - 0.165}] $x0 [expr {$keeper_gate_y + 0.165}]
    contact_stack $keeper_gate_x $keeper_gate_y m1
    set spine_y0 [expr {$keeper_gate_y - 0.16}]

    # the drain end lies beyond the 15 um latch-up reach of the rail tap, so it
    # gets a tap of its own, strapped down to the rail
    set tap_x0 [expr {$keeper_x1 + 0.30}]
    set tap_x1 [expr {$pitch - 0.30}]
    set tap_y [expr {$keeper_top - 0.135}]
    tap_row psd $tap_x0 [expr {$keeper_top - 0.27}] $tap_x1 $keeper_top
    rect m1 [expr {$tap_x0 + 0.06}] [expr {$tap_y - 0.145}] $tap_x1 [expr {$tap_y + 0.145}]
    rect m1 [expr {$tap_x1 - 0.30}] 0 $tap_x1 [expr {$tap_y + 0.145}]

    set well_y [expr {$keeper_top + 0.34}]
}

# VDDA rail and tap
rect m1 0 $well_y $pitch [expr {$well_y + $rail}]
tap_row nsd 0.30 [expr {$well_y + 0.18}] [expr {$pitch - 0.30}] [expr {$well_y + 0.45}]

# header fingers
set header_y0 [expr {$well_y + 0.72}]
set stack [mos_stack $x0 $header_y0 $header_width $header_length $header_fingers \
    pfethvt pdiff pdc 0.13 [expr {$csb_x + 0.14 - $x1}]]
set rows [lindex $stack 0]
set gates [lindex $stack 1]
strap_fingers $rows $strap0 $strap1 $spine0 $vc_x

# gate comb and CSB track
set comb0 [lindex $gates 0 0]
set comb1 [lindex $gates end 1]
rect poly [expr {$csb_x - 0.14}] $comb0 [expr {$csb_x + 0.14}] $comb1
set gate_y [lindex $rows 1]
poly_contact $csb_x $gate_y
contact_stack $csb_x $gate_y m2
rect m2 [expr {$csb_x - 0.13}] 0 [expr {$csb_x + 0.13}] [expr {$gate_y + 0.16}]
set top [lindex $stack 2]

# PMOS keeper, gate tied to its drain through the VC track
if {$keeper_device ne "nfet"} {
    set keeper_y0 [expr {$top + 0.27}]
    set keeper_gate_x $vc_x
    set stack [mos_stack $x0 $keeper_y0 $keeper_width $keeper_length 1 \
        $keeper_device pdiff pdc 0.13 [expr {$keeper_gate_x + 0.135 - $keeper_x1}]]
    set krows [lindex $stack 0]
    set kgate [lindex $stack 1 0]
    set top [lindex $stack 2]
    set source_y [lindex $krows 0]
    set drain_y [lindex $krows 1]
    row_strap $strap0 [expr {$keeper_x1 + 0.02}] $source_y
    rect m1 $spine0 [expr {$source_y - 0.115}] $strap0 [expr {$source_y + 0.115}]
    row_strap $strap0 [expr {$keeper_x1 + 0.02}] $drain_y
    rect m1 [expr {$keeper_x1 + 0.02}] [expr {$drain_y - 0.115}] [expr {$vc_x + 0.16}] [expr {$drain_y + 0.115}]
    via1_at $vc_x $drain_y
    set keeper_gate_y [expr {([lindex $kgate 0] + [lindex $kgate 1]) / 2.0}]
    poly_contact $keeper_gate_x $keeper_gate_y
    contact_stack $keeper_gate_x $keeper_gate_y m2
}

# top rail and tap
set height [expr {$top + 0.27 + 0.45}]
set height [expr {ceil($height * 100.0) / 100.0}]
rect m1 0 [expr {$height - $rail}] $pitch $height
tap_row nsd 0.30 [expr {$height - 0.45}] [expr {$pitch - 0.30}] [expr {$height - 0.18}]

# source spine and VC track
rect m1 $spine0 $spine_y0 $spine1 $height
rect m2 [expr {$vc_x - $vc_width / 2.0}] 0 [expr {$vc_x + $vc_width / 2.0}] $height

# well up to the top edge, shared with the bitcell well above
rect nwell 0 $well_y $pitch $height

pin VDDA m1 0 $well_y $pitch [expr {$well_y + $rail}] inout power
pin VSS m1 0 0 $pitch $rail inout ground
pin VC m2 [expr {$vc_x - $vc_width / 2.0}] 0 [expr {$vc_x + $vc_width / 2.0}] $height
pin CSB m2 [expr {$csb_x - 0.13}] 0 [expr {$csb_x + 0.13}] 0.3 input
boundary 0 0 $pitch $height
finish_cell header
