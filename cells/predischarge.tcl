source [file join [file dirname [info script]] draw.tcl]

# column pitch and tracks
set pitch 3.5
set rail 0.48
set blb_x 2.20
set blb_width 0.3

# pre-discharge device, sized by the hand estimate below
set predischarge [toml_numbers $cells_file predischarge {width length}]
check_grid $predischarge width
check_grid $predischarge length
set predischarge_width [dict get $predischarge width]
set predischarge_length [dict get $predischarge length]
set predischarge_fingers 1

# holding BLB during a write, the device is linear. it carries 41.7 uA/um at
# Vds = 50 mV and Vgs = 1.62 V at ss 85 C (benches/study/periphery_dc.sp),
# which is 1.20 kohm um, so 2.0 um has 600 ohm and a 50 uA write current
# lifts BLB by about 30 mV.
# discharging 30 fF from a 1.6 V read level takes 48 fC. saturated at 316 uA/um
# at ss 85 C, 2.0 um removes it in about 76 ps, and the linear tail down to
# 20 mV (600 ohm x 30 fF x ln 25) adds 58 ps, so BLB is at 0 within 0.14 ns.

begin_cell predischarge

set x0 0.58
set x1 [expr {$x0 + $predischarge_width}]
set strap0 [expr {$x0 - 0.02}]
set strap1 [expr {$x1 + 0.02}]
set spine0 0.10
set spine1 0.40
set gate_x [expr {$x1 + 0.37}]
if {$gate_x + 0.145 > $pitch - 0.07} {
    error "the pre-discharge fingers leave no room for the PD contact in the pitch"
}
if {$blb_x - 0.16 < $x0 || $blb_x + 0.16 > $x1} {
    error "the BLB track must lie over the drains"
}

# bottom rail and tap
rect m1 0 0 $pitch $rail
tap_row psd 0.30 0.13 [expr {$pitch - 0.30}] 0.40

# device fingers, sources on even rows
set stack [mos_stack $x0 0.68 $predischarge_width $predischarge_length $predischarge_fingers \
    nfet ndiff ndc 0.13 [expr {$gate_x + 0.14 - $x1}]]
set rows [lindex $stack 0]
set gates [lindex $stack 1]
strap_fingers $rows $strap0 $strap1 $spine0 $blb_x
set source_top [lindex $rows [expr {2 * ($predischarge_fingers / 2)}]]

# gate comb, contacted on the top finger
set comb0 [lindex $gates 0 0]
set comb1 [lindex $gates end 1]
rect poly [expr {$gate_x - 0.14}] $comb0 [expr {$gate_x + 0.14}] $comb1
set gate_y [expr {([lindex $gates end 0] + [lindex $gates end 1]) / 2.0}]
poly_contact $gate_x $gate_y
contact_stack $gate_x $gate_y m1

# top rail for PD
set height [expr {[lindex $rows end] + 0.13 + 0.14 + $rail}]
set height [expr {ceil($height * 100.0) / 100.0}]
rect m1 0 [expr {$height - $rail}] $pitch $height
rect m1 [expr {$gate_x - 0.145}] $gate_y [expr {$gate_x + 0.145}] $height

# source spine and BLB track
rect m1 $spine0 0 $spine1 [expr {$source_top + 0.115}]
rect m2 [expr {$blb_x - $blb_width / 2.0}] 0 [expr {$blb_x + $blb_width / 2.0}] $height

pin VSS m1 0 0 $pitch $rail inout ground
pin PD m1 0 [expr {$height - $rail}] $pitch $height input
pin BLB m2 [expr {$blb_x - $blb_width / 2.0}] 0 [expr {$blb_x + $blb_width / 2.0}] $height
boundary 0 0 $pitch $height
finish_cell predischarge
