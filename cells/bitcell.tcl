source [file join [file dirname [info script]] draw.tcl]

# sizes in um: MP1 and MP2 (wp, lp1, lp2), MN3 to MN5 (wn, ln), MN6 (wf, lf)
set sizes [read_sizes [toml_numbers $cells_file bitcell {wp lp1 lp2 wn ln wf lf}] OROGATE_BITCELL_SIZES]
check_range $sizes wp 0.84 3.0
check_range $sizes lp1 0.15 0.5
check_range $sizes lp2 0.15 0.5
check_range $sizes wn 0.42 0.42
check_range $sizes ln 0.15 0.25
check_range $sizes wf 0.42 0.84
check_range $sizes lf 0.15 0.25
dict with sizes {}

# contacts spread along a column from y0 to y1 at the minimum pitch
proc cut_column {layer x y0 y1} {
    set n [expr {int(floor(($y1 - $y0 - 0.17) / 0.34 + 1e-9)) + 1}]
    set start [expr {floor(($y0 + ($y1 - $y0 - 0.17 - ($n - 1) * 0.34) / 2) * 200 + 1e-6) / 200.0}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$start + $i * 0.34}]
        rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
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
set pc_ndiff 0.19
set pc_pdiff 0.235
set pc_wide 0.08
set pc_narrow 0.05
set li_space 0.17
set li_end 0.08
set diff_margin 0.135
set lvt_sd 0.415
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

# NMOS stack, bottom to top: VSS | MN6 | Q | MN3 | X | MN4 | QB
set yn0 0.2
set vss_cut [expr {0.085 + $cut_space}]
set g6b [expr {max($vss_cut + $cut + $gate_cut, $yn0 + $butt_gate)}]
set g6t [expr {$g6b + $lf}]
set g3b [expr {$g6t + max($lvt_sd, 2 * $gate_cut + $cut)}]
set g3t [expr {$g3b + $ln}]
set g4b [expr {$g3t + $wn + 2 * $poly_diff}]
set g4t [expr {$g4b + $ln}]
set yn1 [expr {$g4t + $gate_cut + $cut + $end_cut}]
set wide_top [expr {$g6t + 0.25}]

# MN5 branch from X to the left: BLB | MN5 | X
set yb0 [expr {$g3t + $poly_diff}]
set yb1 [expr {$yb0 + $wn}]
set yb_mid [expr {($yb0 + $yb1) / 2}]
set xb0 $diff_margin
set xg5 [expr {$xb0 + $end_cut + $cut + $gate_cut}]
set xs [expr {$xg5 + $ln + $poly_space + $endcap}]
set xs1 [expr {$xs + $wn}]
set xq0 [expr {$xs - 0.045 - $cut}]
set xq1 [expr {$xs - 0.045}]
set xcut [expr {$xs + ($wn - $cut) / 2}]

# gate contact rows between the stacks
set row_l [expr {$yn1 + $pc_ndiff}]
set row_u [expr {$row_l + $cut + $li_space}]
set row_u1 [expr {$row_u + $cut}]
set yp0 [expr {max($row_l + $cut + $pc_pdiff, $yn1 + $ndiff_well + $well_pdiff)}]
set yp1 [expr {$yp0 + $wp}]
set well_y0 [expr {$yn1 + $ndiff_well}]

# PMOS strip, left to right: QB | MP2 | VC | MP1 | Q
set length_p [expr {2 * ($end_cut + $cut + $gate_cut) + $lp1 + $lp2 + 2 * $gate_cut + $cut}]
set width [expr {max($wa_x + $via_half + 0.07, $xs1 + $pc_ndiff + $cut + $pc_narrow + $poly_space / 2,
                     $length_p + 2 * $well_pdiff)}]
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
set c6 [expr {$xs + ($wf - $cut) / 2}]
rect ptap $xs [expr {-$yn0}] [expr {$xs + $wf}] $yn0

# Draw the mirrored cell's footer source and contact below the tap, so the implants
# that Magic grows around the tap stop at both butted junctions as they do in the array.
rect ndiff $xs [expr {-$vss_cut - $cut - 0.04}] [expr {$xs + $wf}] [expr {-$yn0}]
rect ndc $c6 [expr {-$vss_cut - $cut}] [expr {$c6 + $cut}] [expr {-$vss_cut}]
rect li $c6 [expr {-$vss_cut - $cut - $li_end}] [expr {$c6 + $cut}] 0
rect psc $c6 -0.085 [expr {$c6 + $cut}] 0.085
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

# NMOS diffusion: the strip, the wide footer and the MN5 branch
rect ndiff $xs $yn0 $xs1 $yn1
if {$wf > $wn} {
    rect ndiff $xs $yn0 [expr {$xs + $wf}] $wide_top
}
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
set pc_x0 [expr {$xs1 + $pc_ndiff}]
set pc_x1 [expr {$pc_x0 + $cut}]
set c3 [expr {$g3b + $ln / 2}]
if {$wf > $wn} {
    set c3 [expr {max($c3, $wide_top + $pc_ndiff + $cut / 2)}]
}
set c4 [expr {$g4b + $ln / 2}]
foreach {gb gt c} [list $g3b $g3t $c3 $g4b $g4t $c4] {
    rect poly [expr {$xs - $endcap}] $gb [expr {$pc_x0 - $pc_narrow}] $gt
    rect nfetlvt $xs $gb $xs1 $gt
    rect poly [expr {$pc_x0 - $pc_narrow}] [expr {$c - 0.085 - $pc_wide}] [expr {$pc_x1 + $pc_narrow}] [expr {$c + 0.085 + $pc_wide}]
    rect pc $pc_x0 [expr {$c - 0.085}] $pc_x1 [expr {$c + 0.085}]
    rect li $pc_x0 [expr {$c - 0.165}] $pc_x1 [expr {$c + 0.165}]
    rect mcon $pc_x0 [expr {$c - 0.085}] $pc_x1 [expr {$c + 0.085}]
}

# MN5, gate WL contacted below the branch
rect poly $xg5 [expr {$yb0 - $endcap}] [expr {$xg5 + $ln}] [expr {$yb1 + $endcap}]
rect nfetlvt $xg5 $yb0 [expr {$xg5 + $ln}] $yb1
set c5x [expr {$xg5 + $ln - $pc_wide - 0.085}]
set pc5_y1 [expr {$yb0 - $pc_ndiff}]
set pc5_y0 [expr {$pc5_y1 - $cut}]
rect poly [expr {$c5x - 0.165}] [expr {$pc5_y0 - $pc_narrow}] [expr {$xg5 + $ln}] [expr {$yb0 - $endcap}]
rect pc [expr {$c5x - 0.085}] $pc5_y0 [expr {$c5x + 0.085}] $pc5_y1
rect li [expr {$c5x - 0.085}] [expr {$pc5_y0 - $li_end}] [expr {$c5x + 0.085}] [expr {$pc5_y1 + $li_end}]
rect mcon [expr {$c5x - 0.085}] $pc5_y0 [expr {$c5x + 0.085}] $pc5_y1

# NMOS diffusion contacts: VSS, Q, QB, BLB
rect ndc $c6 $vss_cut [expr {$c6 + $cut}] [expr {$vss_cut + $cut}]
rect li $c6 -0.085 [expr {$c6 + $cut}] [expr {$vss_cut + $cut + $li_end}]
set yq [expr {($g6t + $g3b - $cut) / 2}]
rect ndc $xcut $yq [expr {$xcut + $cut}] [expr {$yq + $cut}]
set yqb [expr {$g4t + $gate_cut}]
rect ndc $xcut $yqb [expr {$xcut + $cut}] [expr {$yqb + $cut}]
set xblb [expr {$xb0 + $end_cut}]
rect ndc $xblb [expr {$yb_mid - 0.085}] [expr {$xblb + $cut}] [expr {$yb_mid + 0.085}]
rect li [expr {$xblb - $li_end}] [expr {$yb_mid - 0.085}] [expr {$xblb + $cut + $li_end}] [expr {$yb_mid + 0.085}]
rect mcon $xblb [expr {$yb_mid - 0.085}] [expr {$xblb + $cut}] [expr {$yb_mid + 0.085}]

# PMOS strip with its gates
rect pdiff $xp0 $yp0 $xp1 $yp1
foreach {xg length} [list $xg2 $lp2 $xg1 $lp1] {
    rect poly $xg [expr {$yp0 - $endcap}] [expr {$xg + $length}] [expr {$yp1 + $endcap}]
    rect pfethvt $xg $yp0 [expr {$xg + $length}] $yp1
}

# MP2 gate Q, contacted left of the NMOS strip
set c2 [expr {min($xg2 + $lp2 / 2, $xs - $pc_ndiff - 0.085)}]
set pc2_y0 [expr {$g4t + $poly_space + $pc_wide}]
set pc2_y1 [expr {$pc2_y0 + $cut}]
gate_link $xg2 $lp2 $c2 [expr {$pc2_y0 - $pc_wide}]
rect pc [expr {$c2 - 0.085}] $pc2_y0 [expr {$c2 + 0.085}] $pc2_y1

# MP1 gate QB, contacted in the lower row above the NMOS QB contact
set c1 [expr {max($xg1 + $lp1 / 2, $xcut + $cut / 2 + 0.08 + 0.085)}]
gate_link $xg1 $lp1 $c1 [expr {$row_l - $pc_wide}]
rect pc [expr {$c1 - 0.085}] $row_l [expr {$c1 + 0.085}] [expr {$row_l + $cut}]

# Q on local interconnect: NMOS Q, MP2 gate, upper row, MP1 drain
rect li $xq0 $yq [expr {$xcut + $cut + $li_end}] [expr {$yq + $cut}]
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
rect m1 [expr {$xblb - 0.03}] [expr {$yb_mid - 0.16}] $blb_x [expr {$yb_mid + 0.16}]
via_pad $wab_x $c3
rect m1 $wab_x [expr {$c3 - 0.16}] [expr {$pc_x1 + 0.03}] [expr {$c3 + 0.16}]
via_pad $wa_x $c4
rect m1 [expr {$pc_x0 - 0.03}] [expr {$c4 - 0.16}] $wa_x [expr {$c4 + 0.16}]

set vc_via_y [expr {$cut_top - 0.3}]
rect mcon $xvc_cut [expr {$cut_top - 0.17}] [expr {$xvc_cut + $cut}] $cut_top
via_pad $vc_mid $vc_via_y
rect m1 [expr {min($xvc_cut - 0.03, $vc_mid - 0.13)}] [expr {$vc_via_y - 0.16}] [expr {max($xvc_cut + $cut + 0.03, $vc_mid + 0.13)}] [expr {$cut_top + 0.06}]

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
