source [file join [file dirname [info script]] draw.tcl]

# sizes in um: MP1 and MP2 (wp, lp1, lp2), MN3 to MN5 (wn3 to wn5, ln3 to ln5), MN6 (wf, lf)
set sizes [read_sizes [toml_numbers $cells_file bitcell {wp lp1 lp2 wn3 ln3 wn4 ln4 wn5 ln5 wf lf}] OROGATE_BITCELL_SIZES]
check_range $sizes wp 0.84 3.0
check_range $sizes lp1 0.15 0.75
check_range $sizes lp2 0.15 0.75
foreach switch {3 4 5} {
    check_range $sizes wn$switch 0.42 1.68
    check_range $sizes ln$switch 0.15 0.30
}
check_range $sizes wf 0.42 1.26
check_range $sizes lf 0.15 0.5
dict with sizes {}

# A centre between two grid points is moved down onto the grid, or the shapes
# drawn around it round apart by 5 nm.
proc on_grid {x} {
    return [expr {floor($x * 200 + 1e-6) / 200.0}]
}

# cuts spread along a column from y0 to y1 at the pitch of size and space;
# returns the bottom of the first and the top of the last
proc cut_column {layer x y0 y1 {space 0.17}} {
    set pitch [expr {0.17 + $space}]
    set n [expr {int(floor(($y1 - $y0 - 0.17) / $pitch + 1e-9)) + 1}]
    set start [expr {floor(($y0 + ($y1 - $y0 - 0.17 - ($n - 1) * $pitch) / 2) * 200 + 1e-6) / 200.0}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$start + $i * $pitch}]
        rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    return [list $start [expr {$start + ($n - 1) * $pitch + 0.17}]]
}

# cuts spread along a row from x0 to x1 at the minimum pitch; returns the left of
# the first and the right of the last
proc cut_row {layer y x0 x1} {
    set n [expr {int(floor(($x1 - $x0 - 0.17) / 0.34 + 1e-9)) + 1}]
    set start [expr {floor(($x0 + ($x1 - $x0 - 0.17 - ($n - 1) * 0.34) / 2) * 200 + 1e-6) / 200.0}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$start + $i * 0.34}]
        rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    return [list $start [expr {$start + ($n - 1) * 0.34 + 0.17}]]
}

# via1 centred at x y with its metal1 and metal2 pads
proc via_pad {x y} {
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# The link from a PMOS gate down to its contact stays clear of the diffusion edge,
# so it joins the gate through a bridge below the endcap.
proc gate_link {xg length c bottom} {
    global yp0 poly_diff
    set top [expr {$yp0 - $poly_diff}]
    rect poly [expr {$c - 0.135}] $bottom [expr {$c + 0.135}] $top
    rect poly [expr {min($xg, $c - 0.135)}] [expr {$top - 0.15}] [expr {max($xg + $length, $c + 0.135)}] $top
}

# rules in um
set cut 0.17
set cut_space 0.17
set gate_cut 0.055
set end_cut 0.06
set endcap 0.13
set poly_space 0.21
set poly_diff 0.075
set diff_gate 0.25
set pc_ndiff 0.19
set pc_pdiff 0.235
set pc_wide 0.08
set pc_narrow 0.05
set npc_margin 0.1
set npc_space 0.27
set li_space 0.17
set li_end 0.08
set diff_margin 0.135
set lvt_sd 0.415
set lvt_gate 0.18
set butt_gate 0.30
set ndiff_well 0.34
set well_pdiff 0.18
set tap_half 0.145
set tap_gap 0.27

# metal2 tracks and the WL via stack, fixed from the left edge
set stack_x0 0.07
set stack_x1 0.35
set blb_x 0.56
set vc_x0 0.83
set vc_x1 1.13
set wab_x 1.40
set wa_x 1.75
set track_half 0.07
set via_half 0.13
set qb_x0 0.88
set qb_x1 1.02

# NMOS strip, bottom to top: VSS | MN6 | Q | MN3 | X | MN4 | QB
set yn0 0.2
set vss_cut [expr {0.085 + $cut_space}]
set g6b [expr {max($vss_cut + $cut + $gate_cut, $yn0 + $butt_gate)}]
set g6t [expr {$g6b + $lf}]
set g3b [expr {$g6t + max($lvt_sd, 2 * $gate_cut + $cut)}]
set g3t [expr {$g3b + $ln3}]
set g4b [expr {$g3t + $wn5 + 2 * $poly_diff}]
set g4t [expr {$g4b + $ln4}]
set yn1 [expr {$g4t + $gate_cut + $cut + $end_cut}]

# The strip is left-aligned and steps on its right where two widths meet, at least
# 0.25 um past the gate of the wider device (poly.7) and 0.075 um past that of the
# narrower one (poly.4).
if {$wf > $wn3} {
    set step_q [expr {$g6t + $diff_gate}]
} else {
    set step_q [expr {$g3b - $diff_gate}]
}
if {$wn4 > $wn3} {
    set step_x [expr {$g3t + $poly_diff}]
} else {
    set step_x [expr {$g4b - $poly_diff}]
}
set wn_max [expr {max($wn3, $wn4)}]

# MN5 branch from X to the left: BLB | MN5 | X
set yb0 [expr {$g3t + $poly_diff}]
set yb1 [expr {$yb0 + $wn5}]
set yb_mid [on_grid [expr {($yb0 + $yb1) / 2}]]
set xb0 $diff_margin
set xg5 [expr {$xb0 + $end_cut + $cut + $gate_cut}]
set xs [expr {$xg5 + $ln5 + $poly_space + $endcap}]
set xq0 [expr {$xs - 0.045 - $cut}]
set xq1 [expr {$xs - 0.045}]
set xcut [expr {$xq1 + $li_space}]

# gate contact rows between the stacks
set row_l [expr {$yn1 + $pc_ndiff}]
set row_u [expr {$row_l + $cut + $li_space}]
set row_u1 [expr {$row_u + $cut}]
set yp0 [expr {max($row_l + $cut + $pc_pdiff, $yn1 + $ndiff_well + $well_pdiff)}]
set yp1 [expr {$yp0 + $wp}]
set well_y0 [expr {$yn1 + $ndiff_well}]

# gates of MN3 and MN4 contacted right of the widest switch
set pc_x0 [expr {$xs + $wn_max + $pc_ndiff}]
set pc_x1 [expr {$pc_x0 + $cut}]

# PMOS strip, left to right: QB | MP2 | VC | MP1 | Q
set length_p [expr {2 * ($end_cut + $cut + $gate_cut) + $lp1 + $lp2 + 2 * $gate_cut + $cut}]
set width [expr {max($wa_x + $via_half + 0.07, $pc_x1 + $pc_narrow + $poly_space / 2,
                     $xs + $wf + $endcap + $poly_space / 2, $length_p + 2 * $well_pdiff)}]
set vc_mid [expr {($vc_x0 + $vc_x1) / 2}]
set xp0 [expr {min(max($vc_mid - 0.285 - $lp2 - 0.14, $well_pdiff), $width - $well_pdiff - $length_p,
                   $xq0 - $li_space - $end_cut - $cut)}]
set xp1 [expr {$xp0 + $length_p}]
set xg2 [expr {$xp0 + 0.285}]
set xvc [expr {$xg2 + $lp2}]
set xg1 [expr {$xvc + 0.28}]
set xqp [expr {$xg1 + $lp1}]
set height [expr {$yp1 + $tap_gap + $tap_half}]

begin_cell bitcell

# substrate tap and VSS rail, shared with the row mirrored below
rect ptap $xs [expr {-$yn0}] [expr {$xs + $wf}] $yn0
cut_row psc -0.085 [expr {$xs + $end_cut}] [expr {$xs + $wf - $end_cut}]

# Draw the mirrored cell's footer source and contacts below the tap, so the implants
# that Magic grows around the tap stop at both butted junctions as they do in the array.
rect ndiff $xs [expr {-$vss_cut - $cut - 0.04}] [expr {$xs + $wf}] [expr {-$yn0}]
lassign [cut_row ndc [expr {-$vss_cut - $cut}] [expr {$xs + $end_cut}] [expr {$xs + $wf - $end_cut}]] vss_x0 vss_x1
rect li $vss_x0 [expr {-$vss_cut - $cut - $li_end}] $vss_x1 0
rect li 0 -0.085 $width 0.085
for {set x 0.2} {$x + 0.2 < $width} {set x [expr {$x + 0.4}]} {
    rect mcon $x -0.085 [expr {$x + $cut}] 0.085
}
rect m1 0 -0.16 $width 0.16

# n-well tap and VDDA rail, shared with the row mirrored above
rect nwell 0 $well_y0 $width [expr {$height + $tap_half + $well_pdiff}]
rect ntap $well_pdiff [expr {$height - $tap_half}] [expr {$width - $well_pdiff}] [expr {$height + $tap_half}]
rect li $well_pdiff [expr {$height - 0.085}] [expr {$width - $well_pdiff}] [expr {$height + 0.085}]
for {set x [expr {$well_pdiff + 0.12}]} {$x + $cut + 0.12 <= $width - $well_pdiff} {set x [expr {$x + 0.4}]} {
    rect nsc $x [expr {$height - 0.085}] [expr {$x + $cut}] [expr {$height + 0.085}]
    rect mcon $x [expr {$height - 0.085}] [expr {$x + $cut}] [expr {$height + 0.085}]
}
rect m1 0 [expr {$height - 0.16}] $width [expr {$height + 0.16}]

# implants across the full width, so neighbours in a row merge theirs
implant NSDM 0 $yn0 $width [expr {$yn1 + 0.125}]
implant PSDM 0 [expr {$yp0 - 0.125}] $width [expr {$yp1 + 0.125}]
implant NSDM 0 [expr {$height - $tap_half - 0.125}] $width [expr {$height + $tap_half + 0.125}]

# Where MN3 and MN4 differ in width, the LVTN that Magic grows around each switch
# leaves a notch under the 0.38 um LVTN spacing beside the narrower one, so one
# rectangle covers all three switches.
implant LVTN [expr {$xg5 - $lvt_gate}] [expr {$g3b - $lvt_gate}] [expr {$xs + $wn_max + $lvt_gate}] [expr {$g4t + $lvt_gate}]

# NMOS diffusion: footer, MN3, MN4 and the MN5 branch
rect ndiff $xs $yn0 [expr {$xs + $wf}] $step_q
rect ndiff $xs $step_q [expr {$xs + $wn3}] $step_x
rect ndiff $xs $step_x [expr {$xs + $wn4}] $yn1
rect ndiff $xb0 $yb0 $xs $yb1

# MN6 footer, gate QB contacted on the left
rect poly [expr {$xs - 0.44}] $g6b [expr {$xs + $wf + $endcap}] $g6t
rect nfet $xs $g6b [expr {$xs + $wf}] $g6t
set pc6_y0 [expr {$yn0 + $pc_ndiff}]
rect poly [expr {$xs - 0.44}] [expr {$pc6_y0 - $pc_narrow}] [expr {$xs - 0.11}] $g6t
rect pc [expr {$xs - 0.36}] $pc6_y0 [expr {$xs - 0.19}] [expr {$pc6_y0 + $cut}]
rect li [expr {$xs - 0.44}] $pc6_y0 [expr {$xs - 0.11}] [expr {$pc6_y0 + $cut}]
rect mcon [expr {$xs - 0.36}] $pc6_y0 [expr {$xs - 0.19}] [expr {$pc6_y0 + $cut}]

# MN3 and MN4, gates WAB and WA contacted on the right
set c3 [on_grid [expr {$g3b + $ln3 / 2}]]
if {$wf > $wn_max} {
    set c3 [expr {max($c3, $step_q + $pc_ndiff + $cut / 2)}]
}
# The NPC around the poly contacts of MN4 and MP1 stays 0.27 apart, or Magic
# fills the gap between them with a sliver.
set c4 [on_grid [expr {min($g4b + $ln4 / 2, $row_l - 2 * $npc_margin - $npc_space - $cut / 2)}]]
foreach {gb gt c wn} [list $g3b $g3t $c3 $wn3 $g4b $g4t $c4 $wn4] {
    rect poly [expr {$xs - $endcap}] $gb [expr {$pc_x0 - $pc_narrow}] $gt
    rect nfetlvt $xs $gb [expr {$xs + $wn}] $gt
    rect poly [expr {$pc_x0 - $pc_narrow}] [expr {$c - 0.085 - $pc_wide}] [expr {$pc_x1 + $pc_narrow}] [expr {$c + 0.085 + $pc_wide}]
    rect pc $pc_x0 [expr {$c - 0.085}] $pc_x1 [expr {$c + 0.085}]
    rect li $pc_x0 [expr {$c - 0.165}] $pc_x1 [expr {$c + 0.165}]
    rect mcon $pc_x0 [expr {$c - 0.085}] $pc_x1 [expr {$c + 0.085}]
}

# MN5, gate WL contacted below the branch
rect poly $xg5 [expr {$yb0 - $endcap}] [expr {$xg5 + $ln5}] [expr {$yb1 + $endcap}]
rect nfetlvt $xg5 $yb0 [expr {$xg5 + $ln5}] $yb1
set c5x [expr {$xg5 + $ln5 - $pc_wide - 0.085}]
set pc5_y1 [expr {$yb0 - $pc_ndiff}]
set pc5_y0 [expr {$pc5_y1 - $cut}]
rect poly [expr {$c5x - 0.165}] [expr {$pc5_y0 - $pc_narrow}] [expr {$xg5 + $ln5}] [expr {$yb0 - $endcap}]
rect pc [expr {$c5x - 0.085}] $pc5_y0 [expr {$c5x + 0.085}] $pc5_y1
rect li [expr {$c5x - 0.085}] [expr {$pc5_y0 - $li_end}] [expr {$c5x + 0.085}] [expr {$pc5_y1 + $li_end}]
rect mcon [expr {$c5x - 0.085}] $pc5_y0 [expr {$c5x + 0.085}] $pc5_y1

# NMOS diffusion contacts across each terminal: VSS, Q, QB, BLB
cut_row ndc $vss_cut [expr {$xs + $end_cut}] [expr {$xs + $wf - $end_cut}]
rect li $vss_x0 -0.085 $vss_x1 [expr {$vss_cut + $cut + $li_end}]
set yq [on_grid [expr {($g6t + $g3b - $cut) / 2}]]
lassign [cut_row ndc $yq [expr {$xs + $end_cut}] [expr {$xs + min($wf, $wn3) - $end_cut}]] - q_row_x1
set yqb [expr {$g4t + $gate_cut}]
# QB cuts from xcut on, clear of the Q interconnect that rises left of the strip
set qb_cuts [expr {int(floor(($xs + $wn4 - $end_cut - $xcut - $cut) / 0.34 + 1e-9))}]
lassign [cut_row ndc $yqb $xcut [expr {$xcut + $cut + 0.34 * $qb_cuts}]] - qb_row_x1
rect li $xcut $yqb [expr {$qb_row_x1 + $li_end}] [expr {$yqb + $cut}]
set xblb [expr {$xb0 + $end_cut}]
lassign [cut_column ndc $xblb [expr {$yb0 + $end_cut}] [expr {$yb1 - $end_cut}]] blb_y0 blb_y1
rect li [expr {$xblb - $li_end}] $blb_y0 [expr {$xblb + $cut + $li_end}] $blb_y1
cut_column mcon $xblb $blb_y0 $blb_y1 0.19
rect m1 [expr {$xblb - 0.06}] [expr {$blb_y0 - 0.03}] [expr {$xblb + $cut + 0.06}] [expr {$blb_y1 + 0.03}]

# PMOS strip with its gates
rect pdiff $xp0 $yp0 $xp1 $yp1
foreach {xg length} [list $xg2 $lp2 $xg1 $lp1] {
    rect poly $xg [expr {$yp0 - $endcap}] [expr {$xg + $length}] [expr {$yp1 + $endcap}]
    rect pfethvt $xg $yp0 [expr {$xg + $length}] $yp1
}

# MP2 gate Q, contacted left of the NMOS strip
set c2 [on_grid [expr {min($xg2 + $lp2 / 2, $xs - $pc_ndiff - 0.085)}]]
set pc2_y0 [expr {$g4t + $poly_space + $pc_wide}]
set pc2_y1 [expr {$pc2_y0 + $cut}]
gate_link $xg2 $lp2 $c2 [expr {$pc2_y0 - $pc_wide}]
rect pc [expr {$c2 - 0.085}] $pc2_y0 [expr {$c2 + 0.085}] $pc2_y1

# MP1 gate QB, contacted in the lower row above the NMOS QB contact
set c1 [on_grid [expr {max($xg1 + $lp1 / 2, $xcut + $cut / 2 + 0.08 + 0.085)}]]
gate_link $xg1 $lp1 $c1 [expr {$row_l - $pc_wide}]
rect pc [expr {$c1 - 0.085}] $row_l [expr {$c1 + 0.085}] [expr {$row_l + $cut}]

# Q on local interconnect: NMOS Q, MP2 gate, upper row, MP1 drain
rect li $xq0 $yq [expr {$q_row_x1 + $li_end}] [expr {$yq + $cut}]
rect li $xq0 $yq $xq1 $row_u1
rect li [expr {$c2 - 0.165}] $pc2_y0 $xq1 $pc2_y1
set xq_cut [expr {$xqp + $gate_cut}]
rect li $xq0 $row_u [expr {$xq_cut + $cut}] $row_u1

# QB on local interconnect: NMOS QB and MP1 gate
rect li $xcut [expr {$yqb - $li_end}] [expr {$xcut + $cut}] [expr {$row_l + $cut}]
rect li [expr {min($xcut, $c1 - 0.165)}] $row_l [expr {max($xcut + $cut, $c1 + 0.165)}] [expr {$row_l + $cut}]

# PMOS contact columns
set xqb_cut [expr {$xp0 + $end_cut}]
set xvc_cut [expr {$xvc + $gate_cut}]
set cut_top [expr {$yp1 - $end_cut}]
set vc_cut_bottom [expr {max($yp0 + $end_cut, $row_u1 + $li_space + $li_end)}]
cut_column pdc $xqb_cut [expr {$yp0 + $end_cut}] $cut_top
cut_column pdc $xvc_cut $vc_cut_bottom $cut_top
cut_column pdc $xq_cut [expr {$yp0 + $end_cut}] $cut_top
rect li $xqb_cut [expr {$yp0 + $end_cut - $li_end}] [expr {$xqb_cut + $cut}] [expr {$cut_top + $li_end}]
rect li $xvc_cut [expr {$vc_cut_bottom - $li_end}] [expr {$xvc_cut + $cut}] [expr {$cut_top + $li_end}]
rect li $xq_cut $row_u [expr {$xq_cut + $cut}] [expr {$cut_top + $li_end}]

# QB on metal1: MN6 gate, NMOS QB, MP2 drain
rect m1 [expr {$xs - 0.42}] [expr {$pc6_y0 - 0.03}] $qb_x1 [expr {$pc6_y0 + $cut + 0.03}]
set qb_mcon_y [expr {$row_l - 0.09}]
rect mcon $xcut $qb_mcon_y [expr {$xcut + $cut}] [expr {$qb_mcon_y + $cut}]
rect m1 $qb_x0 [expr {$pc6_y0 - 0.03}] $qb_x1 [expr {$qb_mcon_y + $cut + 0.03}]
rect m1 [expr {$xqb_cut - 0.03}] [expr {$qb_mcon_y - 0.03}] [expr {$xcut + $cut + 0.06}] [expr {$qb_mcon_y + $cut + 0.03}]
set qb_top_cut [expr {$yp0 + $end_cut}]
rect mcon $xqb_cut $qb_top_cut [expr {$xqb_cut + $cut}] [expr {$qb_top_cut + $cut}]
rect m1 [expr {$xqb_cut - 0.03}] [expr {$qb_mcon_y - 0.03}] [expr {$xqb_cut + $cut + 0.03}] [expr {$qb_top_cut + $cut + 0.06}]

# WL: via stack at the left edge and a metal3 line across the row
set wl_mid [expr {($pc5_y0 + $pc5_y1) / 2}]
rect m1 $stack_x0 [expr {$wl_mid - 0.16}] [expr {$c5x + 0.115}] [expr {$wl_mid + 0.16}]
rect v1 [expr {$stack_x0 + 0.01}] [expr {$wl_mid - 0.13}] [expr {$stack_x1 - 0.01}] [expr {$wl_mid + 0.13}]
rect m2 $stack_x0 [expr {$wl_mid - 0.185}] $stack_x1 [expr {$wl_mid + 0.185}]
rect v2 $stack_x0 [expr {$wl_mid - 0.14}] $stack_x1 [expr {$wl_mid + 0.14}]
rect m3 0 [expr {$wl_mid - 0.165}] $width [expr {$wl_mid + 0.165}]

# metal2 tracks with their vias
rect m2 [expr {$blb_x - $track_half}] 0 [expr {$blb_x + $track_half}] $height
rect m2 $vc_x0 0 $vc_x1 $height
rect m2 [expr {$wab_x - $track_half}] 0 [expr {$wab_x + $track_half}] $height
rect m2 [expr {$wa_x - $track_half}] 0 [expr {$wa_x + $track_half}] $height

via_pad $blb_x $yb_mid
rect m1 [expr {$xblb - 0.06}] [expr {$yb_mid - 0.16}] $blb_x [expr {$yb_mid + 0.16}]
via_pad $wab_x $c3
rect m1 $wab_x [expr {$c3 - 0.16}] [expr {$pc_x1 + 0.03}] [expr {$c3 + 0.16}]
via_pad $wa_x $c4
rect m1 [expr {min($pc_x0 - 0.03, $wa_x)}] [expr {$c4 - 0.16}] [expr {max($pc_x1 + 0.03, $wa_x)}] [expr {$c4 + 0.16}]

set vc_via_y [expr {$cut_top - 0.3}]
rect mcon $xvc_cut [expr {$cut_top - 0.17}] [expr {$xvc_cut + $cut}] $cut_top
via_pad $vc_mid $vc_via_y
rect m1 [expr {min($xvc_cut - 0.03, $vc_mid - 0.13)}] [expr {$vc_via_y - 0.16}] [expr {max($xvc_cut + $cut + 0.03, $vc_mid + 0.13)}] [expr {$cut_top + 0.06}]

# probed storage nodes
probe Q li $xq0 $yq $xq1 $row_u1
probe QB m1 $qb_x0 [expr {$pc6_y0 - 0.03}] $qb_x1 [expr {$qb_mcon_y + $cut + 0.03}]

# ports
pin BLB m2 [expr {$blb_x - $track_half}] 0 [expr {$blb_x + $track_half}] $height
pin WL m3 0 [expr {$wl_mid - 0.165}] $width [expr {$wl_mid + 0.165}]
pin WA m2 [expr {$wa_x - $track_half}] 0 [expr {$wa_x + $track_half}] $height
pin WAB m2 [expr {$wab_x - $track_half}] 0 [expr {$wab_x + $track_half}] $height
pin VC m2 $vc_x0 0 $vc_x1 $height
pin VDDA m1 0 [expr {$height - 0.16}] $width [expr {$height + 0.16}] inout power
pin VSS m1 0 -0.16 $width 0.16 inout ground

boundary 0 0 $width $height
finish_cell bitcell
