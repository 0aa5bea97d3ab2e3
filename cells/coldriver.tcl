source [file join [file dirname [info script]] draw.tcl]

set rail 0.48

# device sizes
set sizes [toml_numbers $cells_file coldriver {nmos_width pmos_width length driver_fingers}]
check_range $sizes nmos_width 0.42 0.54
check_range $sizes pmos_width 0.42 0.65
check_range $sizes length 0.15 0.40
dict with sizes {}
if {![string is integer -strict $driver_fingers] || $driver_fingers < 1 || $driver_fingers > 8} {
    error "$cells_file gives the column driver $driver_fingers driver fingers; the cell draws 1 to 8"
}

begin_cell coldriver

# column pitch and the tracks that meet the sense cell
set tracks [column_tracks [bitcell_shapes [info script]]]
set pitch [dict get $tracks pitch]
lassign [dict get $tracks WA] wa0 wa1
lassign [dict get $tracks WAB] wab0 wab1
set so0 2.00
set so1 2.14

# The PMOS stripe runs up the left of the pitch inside its own n-well, the NMOS
# stripe up the right, and every gate is a poly line across both with its
# contact in the gap. The PMOS edge keeps the poly contact 0.235 um away, the
# contact 0.19 um from the NMOS.
set pmos1 0.95
set pmos0 [expr {$pmos1 - $pmos_width}]
set gate_x [expr {$pmos1 + 0.235 + 0.085}]
set nmos0 [expr {$gate_x + 0.085 + 0.195}]
set nmos1 [expr {$nmos0 + $nmos_width}]
set well1 [expr {$pmos1 + 0.18}]
set well0 [expr {min($pmos0 - 0.18, $well1 - 0.84)}]
if {$pitch + $well0 - $well1 < 1.27 - 1e-9} {
    error "the n-wells of neighbouring columns come closer than 1.27 um"
}
if {$pitch + $well0 - $nmos1 < 0.34 - 1e-9 || $nmos0 - $well1 < 0.34 - 1e-9} {
    error "the NMOS stripe comes closer than 0.34 um to an n-well"
}
if {$pitch - 0.14 < $so1 || $wa1 + 0.15 > $so0} {
    error "the pitch of $pitch um leaves no room for the SO track"
}

# metal 1 columns, the supply spines and the metal 2 tracks inside the cell
set vdd_x 0.115
set a0_x 0.485
set a_x 0.855
set b_x $gate_x
set c_x 1.64
set mid_x 1.655
set vss_x 2.04
set a_via 0.87
set c_via 1.655
set r_via $vss_x
set cs_track {0.80 0.94}
set we_track [list [expr {$b_x - 0.07}] [expr {$b_x + 0.07}]]
set din_track [list [expr {$c_via - 0.07}] [expr {$c_via + 0.07}]]

# local interconnect over the contacts of each stripe
set p_li0 0.28
set p_li1 [expr {$pmos1 + 0.02}]
set n_li0 [expr {$nmos0 - 0.02}]
set n_li1 2.125

# Rows and gate lines from the foot up. A row names the nets of its PMOS and
# NMOS contacts (- for none), and a line the gates it drives on each stripe.
set drivers {}
foreach {output input} {WA wa_n WAB wab_n} {
    if {$output eq "WA" || $driver_fingers % 2} {
        lappend drivers row ${output}_supply0 VDD VSS
    }
    for {set finger 1} {$finger <= $driver_fingers} {incr finger} {
        lappend drivers line ${output}_gate$finger $input $input
        if {$finger % 2} {
            lappend drivers row ${output}_out$finger $output $output
        } else {
            lappend drivers row ${output}_supply$finger VDD VSS
        }
    }
    if {$driver_fingers % 2} {
        lappend drivers break
    }
}
set sequence [list \
    row cs_n_out cs_n cs_n \
    line cs_gate CS CS \
    row read_supply VDD VSS \
    line tri_data so_n so_n \
    line tri_pullup cs_n - \
    line tri_pulldown - CS \
    row dout_out DOUT DOUT \
    break \
    row so_n_out so_n so_n \
    line so_gate SO SO \
    row so_supply VDD VSS \
    break \
    row din_supply VDD VSS \
    line din_gate DIN DIN \
    row din_n_out din_n din_n \
    break \
    row wa_n_low wa_n wa_n \
    line wa_cs CS CS \
    row wa_n_supply VDD - \
    line wa_sel_gate wa_sel wa_sel \
    row wa_n_high wa_n VSS \
    break \
    row wa_sel_low wa_sel wa_sel \
    line sel_din din_n din_n \
    row wa_sel_supply VDD - \
    line sel_we WE WE \
    row wa_sel_high wa_sel VSS \
    break \
    row wab_sel_supply VDD VSS \
    line wab_sel_gate wa_sel wa_sel \
    row wab_sel_out wab_sel wab_sel \
    break \
    row wab_n_low wab_n VSS \
    line wab_sel_line wab_sel wab_sel \
    row wab_n_supply VDD - \
    line wab_cs CS CS \
    row wab_n_high wab_n wab_n \
    tap \
    {*}$drivers]

# Rows sit 0.35 um from each gate line, which keeps local interconnect on a
# contact row 0.18 um from that on a gate line. A break between diffusions
# spaces two rows 0.56 um, a break that holds a tap row 1.24 um.
set first_row 1.06
set y $first_row
set previous start
set segments {}
set segment_start {}
set rows {}
set lines {}
set index 0
while {$index < [llength $sequence]} {
    set kind [lindex $sequence $index]
    switch -- $kind {
        row {
            lassign [lrange $sequence $index+1 $index+3] name pnet nnet
            incr index 4
            switch -- $previous {
                line {set y [expr {$y + 0.35}]}
                break {set y [expr {$y + 0.56}]}
                tap {set y [expr {$y + 1.24}]}
                start {}
                default {error "row $name follows a row"}
            }
            if {$segment_start eq ""} {
                set segment_start $y
            }
            set position($name) $y
            lappend rows [list $name $y $pnet $nnet]
            set last_row $y
        }
        line {
            lassign [lrange $sequence $index+1 $index+3] name pgate ngate
            incr index 4
            switch -- $previous {
                row {set y [expr {$y + 0.35}]}
                line {set y [expr {$y + 0.70}]}
                default {error "line $name follows no row"}
            }
            set position($name) $y
            lappend lines [list $name $y $pgate $ngate]
        }
        break - tap {
            incr index
            lappend segments [list $segment_start $last_row]
            set segment_start {}
            if {$kind eq "tap"} {
                set tap_y [expr {$last_row + 0.62}]
            }
        }
    }
    set previous $kind
}
if {$segment_start ne ""} {
    lappend segments [list $segment_start $last_row]
}

# drawing helpers on the stripes and columns
proc li_rect {x0 x1 y} {
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal 1 up a column from the row or line at y0 to that at y1, with a contact at each end
proc column {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.145}] [expr {$x + 0.115}] [expr {$y1 + 0.145}]
}

proc via_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# a contact from local interconnect to a column, with the metal 1 it needs
proc tie {x y} {
    mcon_at $x $y
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# gate contact in the gap with its local interconnect stretched to x0 and x1
proc gate_contact {y {x0 {}} {x1 {}}} {
    global gate_x
    rect pc [expr {$gate_x - 0.085}] [expr {$y - 0.085}] [expr {$gate_x + 0.085}] [expr {$y + 0.085}]
    rect poly [expr {$gate_x - 0.165}] [expr {$y - 0.135}] [expr {$gate_x + 0.165}] [expr {$y + 0.135}]
    if {$x0 eq ""} {
        set x0 [expr {$gate_x - 0.165}]
    }
    if {$x1 eq ""} {
        set x1 [expr {$gate_x + 0.165}]
    }
    li_rect [expr {min($x0, $gate_x - 0.165)}] [expr {max($x1, $gate_x + 0.165)}] $y
}

# local interconnect up the gap from y0 to y1
proc jog {y0 y1} {
    global gate_x
    rect li [expr {$gate_x - 0.085}] [expr {$y0 - 0.085}] [expr {$gate_x + 0.085}] [expr {$y1 + 0.085}]
}

# diffusion of both stripes
foreach segment $segments {
    lassign $segment y0 y1
    rect pdiff $pmos0 [expr {$y0 - 0.145}] $pmos1 [expr {$y1 + 0.145}]
    rect ndiff $nmos0 [expr {$y0 - 0.145}] $nmos1 [expr {$y1 + 0.145}]
}

# gates, each with its poly reaching the gap
foreach entry $lines {
    lassign $entry name y pgate ngate
    set g0 [expr {$y - $length / 2.0}]
    set g1 [expr {$y + $length / 2.0}]
    if {$pgate ne "-"} {
        rect pfet $pmos0 $g0 $pmos1 $g1
        rect poly [expr {$pmos0 - 0.13}] $g0 $pmos0 $g1
        rect poly $pmos1 $g0 [expr {$gate_x + 0.085}] $g1
    }
    if {$ngate ne "-"} {
        rect nfet $nmos0 $g0 $nmos1 $g1
        rect poly [expr {$gate_x - 0.085}] $g0 $nmos0 $g1
        rect poly $nmos1 $g0 [expr {$nmos1 + 0.13}] $g1
    }
}

# contact rows, strapped across the gap where both stripes carry one net
foreach entry $rows {
    lassign $entry name y pnet nnet
    if {$pnet ne "-"} {
        rect pdc [expr {$pmos0 + 0.06}] [expr {$y - 0.085}] [expr {$pmos1 - 0.06}] [expr {$y + 0.085}]
        li_rect [expr {$pnet eq "VDD" ? 0.03 : $p_li0}] $p_li1 $y
    }
    if {$nnet ne "-"} {
        rect ndc [expr {$nmos0 + 0.06}] [expr {$y - 0.085}] [expr {$nmos1 - 0.06}] [expr {$y + 0.085}]
        li_rect $n_li0 $n_li1 $y
    }
    if {$pnet eq $nnet} {
        li_rect $p_li0 $n_li1 $y
    }
    if {$pnet eq "VDD"} {
        mcon_at $vdd_x $y
    }
}

# The VSS spine runs up the middle of the NMOS stripe under the read path, where
# the SO and DOUT contacts take the right edge, and up the right edge above it.
set link [expr {($position(so_supply) + $position(din_supply)) / 2.0}]
foreach entry $rows {
    lassign $entry name y pnet nnet
    if {$nnet eq "VSS"} {
        mcon_at [expr {$y < $link ? $mid_x : $vss_x}] $y
    }
}
set top_supply 0
foreach entry $rows {
    lassign $entry name y pnet nnet
    if {$nnet eq "VSS"} {
        set top_supply $y
    }
}
rect m1 [expr {$mid_x - 0.115}] $rail [expr {$mid_x + 0.115}] [expr {$link + 0.115}]
rect m1 [expr {$mid_x - 0.115}] [expr {$link - 0.115}] [expr {$vss_x + 0.115}] [expr {$link + 0.115}]
rect m1 [expr {$vss_x - 0.115}] [expr {$link - 0.115}] [expr {$vss_x + 0.115}] [expr {$top_supply + 0.145}]

# read path: the CS inverter, the tri-state driver of DOUT and the SO inverter
gate_contact $position(cs_gate) [expr {$a_x - 0.115}]
gate_contact $position(tri_pulldown) [expr {$a_x - 0.115}]
column $a_x $position(cs_gate) $position(tri_pulldown)
mcon_at $a_x $position(cs_gate)
mcon_at $a_x $position(tri_pulldown)
via_at $a_via $position(cs_gate)

tie $a0_x $position(cs_n_out)
gate_contact $position(tri_pullup) [expr {$a0_x - 0.115}]
column $a0_x $position(cs_n_out) $position(tri_pullup)
mcon_at $a0_x $position(tri_pullup)

gate_contact $position(tri_data)
column $b_x $position(tri_data) $position(so_n_out)
mcon_at $b_x $position(tri_data)
mcon_at $b_x $position(so_n_out)

tie $vss_x $position(dout_out)
via_at $r_via $position(dout_out)
gate_contact $position(so_gate) {} $n_li1
tie $vss_x $position(so_gate)
via_at $r_via $position(so_gate)

# DIN inverter
gate_contact $position(din_gate) {} [expr {$c_x + 0.115}]
mcon_at $c_x $position(din_gate)
via_at $c_via $position(din_gate)
column $b_x $position(din_n_out) $position(sel_din)
mcon_at $b_x $position(din_n_out)

# wa_n = NAND(CS, wa_sel), whose output also runs up column A0 to the WA driver
gate_contact $position(wa_cs) [expr {$a_x - 0.115}]
mcon_at $a_x $position(wa_cs)
via_at $a_via $position(wa_cs)
gate_contact $position(wa_sel_gate)
jog $position(wa_sel_gate) $position(wa_sel_low)
mcon_at $a0_x $position(wa_n_low)
mcon_at $a0_x $position(wa_n_high)

# wa_sel = NAND(din_n, WE)
gate_contact $position(sel_din)
mcon_at $b_x $position(sel_din)
gate_contact $position(sel_we)
tie $b_x $position(sel_we)
via_at $b_x $position(sel_we)
column $a_x $position(wa_sel_low) $position(wa_sel_high)
mcon_at $a_x $position(wa_sel_low)
mcon_at $a_x $position(wa_sel_high)
li_rect $p_li0 [expr {$gate_x + 0.085}] $position(wa_sel_high)
jog $position(wa_sel_high) $position(wab_sel_gate)

# wab_sel inverter and wab_n = NAND(wab_sel, CS), whose output runs up column A
gate_contact $position(wab_sel_gate)
gate_contact $position(wab_sel_line)
jog $position(wab_sel_out) $position(wab_sel_line)
gate_contact $position(wab_cs)
tie $b_x $position(wab_cs)
via_at $b_x $position(wab_cs)
mcon_at $a_x $position(wab_n_low)
mcon_at $a_x $position(wab_n_high)

# drivers: one poly strip in the gap joins the fingers of each, contacted at its first finger
foreach {output input column_x} [list WA wa_n $a0_x WAB wab_n $a_x] {
    set first $position(${output}_gate1)
    set last $position(${output}_gate$driver_fingers)
    rect poly [expr {$gate_x - 0.135}] [expr {$first - $length / 2.0}] [expr {$gate_x + 0.135}] \
        [expr {$last + $length / 2.0}]
    gate_contact $first [expr {$column_x - 0.115}]
    mcon_at $column_x $first
}
column $a0_x $position(wa_n_low) $position(WA_gate1)
column $a_x $position(wab_n_low) $position(WAB_gate1)
foreach {output column_x} [list WA $c_x WAB $b_x] {
    foreach entry $rows {
        lassign $entry name y pnet nnet
        if {$pnet eq $output} {
            mcon_at $column_x $y
            if {![info exists output_low($output)]} {
                set output_low($output) $y
            }
        }
    }
}

# Top of the cell: the WA and WAB vias step up onto their tracks, WAB above WA,
# so the WA via keeps the metal 2 space from the SO track and from WAB.
set wa_y [expr {$top_supply + 0.45}]
set wab_y [expr {$wa_y + 0.46}]
set height [expr {max($wab_y + 0.16 + 0.14 + $rail, $last_row + 0.145 + 0.34 + 0.84)}]
set height [expr {ceil($height * 100.0 - 1e-6) / 100.0}]
set wa_x [expr {$wa1 - 0.10}]
set wab_x [expr {$wab1 - 0.13}]
if {$wa_x + 0.13 + 0.14 > $so0 + 1e-9 || $wa_x - 0.13 < $wa0 - 0.1} {
    error "the WA via does not fit between the WAB and SO tracks"
}
column $c_x $output_low(WA) $wa_y
via_at $wa_x $wa_y
column $b_x $output_low(WAB) $wab_y
via_at $wab_x $wab_y
rect m2 $wa0 $wa_y $wa1 $height
rect m2 $wab0 $wab_y $wab1 $height

# Tap row of both stripes half-way up, for the 15 um latch-up reach. Each tap
# keeps its implant 0.38 um from the implant of the same type in the rows
# beside it, in this column and in the next.
set ntap0 [expr {max(0.405, $well0 + 0.18)}]
set ntap1 0.92
set ptap0 1.58
set ptap1 1.985
rect nsd $ntap0 [expr {$tap_y - 0.205}] $ntap1 [expr {$tap_y + 0.205}]
rect nsc [expr {$ntap0 + 0.12}] [expr {$tap_y - 0.085}] [expr {$ntap1 - 0.12}] [expr {$tap_y + 0.085}]
li_rect 0.03 [expr {$ntap1 - 0.04}] $tap_y
mcon_at $vdd_x $tap_y
set ptap_x [expr {($ptap0 + $ptap1) / 2.0}]
rect psd $ptap0 [expr {$tap_y - 0.205}] $ptap1 [expr {$tap_y + 0.205}]
rect psc [expr {$ptap_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$ptap_x + 0.085}] [expr {$tap_y + 0.085}]
li_rect [expr {$ptap0 + 0.04}] $n_li1 $tap_y
mcon_at $vss_x $tap_y

# VSS rail and substrate tap at the foot. The tap implant spans the pitch, so
# it merges with that of the next column, and keeps 0.2 um inside the bottom edge.
rect m1 0 0 $pitch $rail
tap_row psd 0.30 0.325 [expr {$pitch - 0.30}] 0.595
implant PSDM 0 0.20 $pitch 0.72
rect m1 0.30 $rail [expr {$pitch - 0.30}] 0.61

# VDD rail and well tap at the top. The tap implant reaches the top edge, where
# the sense cell's VDD tap implant starts.
rect m1 0 [expr {$height - $rail}] $pitch $height
tap_row nsd 0.30 [expr {$height - 0.47}] [expr {$pitch - 0.30}] [expr {$height - 0.20}]
implant NSDM 0 [expr {$height - 0.595}] $pitch $height
set vdd_low [lindex [lsort -real [lmap entry $rows {
    expr {[lindex $entry 2] eq "VDD" ? [lindex $entry 1] : 1e9}
}]] 0]
rect m1 0 [expr {$vdd_low - 0.145}] 0.23 $height

# n-well: the stripe of the PMOS and a band across the pitch under the VDD rail,
# shared with the sense cell and the neighbouring columns
rect nwell $well0 [expr {$first_row - 0.145 - 0.18}] $well1 $height
rect nwell 0 [expr {$height - 0.84}] $pitch $height

# metal 2 from the pins at the foot to their vias, CS stepping across to column B
# above the WE via for the wab_n gate
lassign $cs_track cs0 cs1
lassign $we_track we0 we1
lassign $din_track din0 din1
set cs_step $position(wab_sel_gate)
rect m2 $cs0 0 $cs1 [expr {$cs_step + 0.07}]
rect m2 $cs0 [expr {$cs_step - 0.07}] $we1 [expr {$cs_step + 0.07}]
rect m2 $we0 [expr {$cs_step - 0.07}] $we1 [expr {$position(wab_cs) + 0.16}]
rect m2 $we0 0 $we1 [expr {$position(sel_we) + 0.16}]
rect m2 $din0 0 $din1 [expr {$position(din_gate) + 0.16}]
rect m2 $so0 0 $so1 [expr {$position(dout_out) + 0.16}]
rect m2 $so0 [expr {$position(so_gate) - 0.16}] $so1 $height

pin CS m2 $cs0 0 $cs1 $position(cs_gate) input
pin WE m2 $we0 0 $we1 $position(sel_we) input
pin DIN m2 $din0 0 $din1 $position(din_gate) input
pin SO m2 $so0 $position(so_gate) $so1 $height input
pin DOUT m2 $so0 0 $so1 $position(dout_out) output
pin WA m2 $wa0 $wa_y $wa1 $height output
pin WAB m2 $wab0 $wab_y $wab1 $height output
pin VDD m1 0 [expr {$height - $rail}] $pitch $height inout power
pin VSS m1 0 0 $pitch $rail inout ground
boundary 0 0 $pitch $height
finish_cell coldriver
