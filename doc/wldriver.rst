Word-line driver
================

The word-line driver is one inverter a row, from the active-low row select
WLIN_B to the row's word line WL. It runs on VDDB, the boosted word-line
supply, which is a pin of the array until the boost cell is drawn and is held
at VDD in every bench so far. During the word-line clear that follows every
write, every row's WL is high at once, so VDDB carries the whole array's word
lines together. The drawing script is cells/wldriver.tcl, the device sizes are
the [wldriver] table of design/cells.toml, and ``orogate netlist wldriver``
writes cells/wldriver.spice from that table.

====== ========================= ====== ====== ======== ======== ======= =======
Device Type                      Drain  Gate   Source   Body     W (um)  L (um)
====== ========================= ====== ====== ======== ======== ======= =======
MP1    sky130_fd_pr__pfet_01v8   WL     WLIN_B VDDB     VDDB     3.0     0.15
MN1    sky130_fd_pr__nfet_01v8   WL     WLIN_B VSS      VSS      1.5     0.15
====== ========================= ====== ====== ======== ======== ======= =======

The body of MP1 is the cell's own n-well on VDDB, and that of MN1 is the
substrate, tied to VSS.

====== ========= ============ ========================== ==================================
Port   Direction Layer        Rectangle (um)             Function
====== ========= ============ ========================== ==================================
WLIN_B input     metal 3      x 0 to 1.885, y 2.115 to   row select, low while the row is
                              2.445                      accessed or cleared
WL     output    metal 3      x 1.34 to 2.31, y 0.88 to  word line, joins the bitcell's WL
                              1.21                       line at the right edge
VDDB   supply    metal 2      x 0.14 to 1.225, y 0 to    MP1 source and n-well
                              4.99
VSS    supply    metal 1      x 0 to 2.31, y -0.16 to    MN1 source and substrate tap
                              0.16
====== ========= ============ ========================== ==================================

Rectangles are in the cell's own coordinates, with the VSS edge at y = 0.

Drive
-----

At ss_1v62_m40 the driver must pull WL of a row of 16 extracted bitcells to
90 % of VDDB within 0.3 ns of the half-way point of the WLIN_B fall, and back
to 10 % within 0.2 ns of the half-way point of its rise. A row of 32 cells
must reach the same levels within 0.55 ns and 0.3 ns. A 32 x 16 array has
rows of 16 cells, so the 32-cell row is a margin for wider arrays. Both
devices are one finger whose width runs up the row (see Layout), so their
widths cost no cell width and are set by the rise and fall alone. MP1 is
twice as wide as MN1, which gives a fall of about half the rise.

``.venv/bin/pytest -s tests/test_wldriver.py`` runs benches/wldriver/drive.sp
on the extracted driver and bitcells, holds the limits above and prints the
figures below. Both rows are also run at sf_1v62_m40, the slow PMOS of the
kit's sf section, and at ss_1v62_85, which gave the slowest fall of the
corners tried while sizing, and they must meet the same limits there.

============ ===== ======== ======== ========= ========= ======== ========= =========
Corner       Cells Load     MP1 R    Rise      RC rise   MN1 R    Fall      RC fall
                   (fF)     (ohm)    (ps)      (ps)      (ohm)    (ps)      (ps)
============ ===== ======== ======== ========= ========= ======== ========= =========
ss_1v62_m40  16    38.0     3220     259       282       1603     128       140
sf_1v62_m40  16    38.8     3327     269       297       1311     108       117
ss_1v62_85   16    39.1     2621     227       236       1936     159       174
ss_1v62_m40  32    70.0     3220     465       519       1603     225       258
sf_1v62_m40  32    71.9     3327     487       551       1311     190       217
ss_1v62_85   32    71.8     2621     407       433       1936     281       320
============ ===== ======== ======== ========= ========= ======== ========= =========

The RC columns are the hand estimate of a node charged through a fixed
resistance, ln 10 times the on-resistance times the load. The measured times
lie 4 to 13 % under it, and tests/test_wldriver.py fails if either time
differs from its estimate by more than 25 %, so an estimate off by a factor of
2, or one taken with the other device's resistance, fails.

Method
~~~~~~

The bench places the driver on a row of bitcells whose BLB, WA and WAB are at
0 and whose VC and VDDA are at VDD, the levels of a held row. WLIN_B falls at
1 ns and rises at 4 ns, each edge a ramp of ``tedge`` (50 ps, benches/timing.inc).
Each time runs from the half-way point of the WLIN_B edge to the crossing of
90 % or 10 % of VDDB by WL. The on-resistance of each device is the drain
voltage over the drain current at a DC point of two further drivers whose WL
is held at VDD/2, one with WLIN_B low (MP1) and one with it high (MN1). The
load is the charge that the VDDB source delivers from the start of the rise to
3.9 ns, divided by VDD. The same bench on an ideal driver (switches of 2 kohm
and 1 kohm) with 36 fF gives both resistances within 0.1 %, the load within
1 % and both times within 3 % of the RC values (tests/test_wldriver.py).

The load leaves out the capacitance between WL and VDDB (0.99 fF of wiring
and the drain junction of MP1), because its charge returns to the VDDB source.
MP1 must still charge it, so the true RC lies a few per cent above the
estimate.

Load
~~~~

The two rows at ss_1v62_m40 differ by 32.0 fF for 16 cells, 2.00 fF a cell.
A hand estimate from build/extracted/bitcell.spice and the kit's model gives
1.99 fF. The gate of MN5 is inverted only above its threshold of 0.70 V,
which is what ngspice's ``show`` gives at ss_1v62_m40 for a gate at 1.0 V
and its drain and source at 0, and the oxide capacitance is 8.32 fF/um2
(toxe 4.148 nm).

=================================================================== ====
Part                                                                fF
=================================================================== ====
extracted wiring on WL (0.37 fF to VSS, 0.16 fF to BLB, 0.28 fF to   0.81
the other nets)
MN5 channel, 8.32 fF/um2 x 0.84 x 0.2 um2 x (1.62 - 0.70) / 1.62    0.79
MN5 gate overlaps, 0.231 fF/um x 2 x 0.84 um                        0.39
total per cell                                                      1.99
=================================================================== ====

The remaining 6.0 fF of the 16-cell row is the driver's own: 0.82 fF of
extracted wiring from WL to VSS and WLIN_B, the drain junction of MN1 and the
charge of both gates that the rising drain draws.

Layout
------

The cell is 2.31 um wide and exactly one bitcell row high, 4.99 um as read
from the bitcell's shapes (build/magic/bitcell/shapes.tcl), and its boundary
is 11.53 um2. It stands left of column 0 in its row's orientation. Row 0 is
mirrored about the x axis and every second row after it, so two drivers share
their VSS edge and the next pair meets at their top edges. Its right edge
abuts the bitcell at the bitcell's x = 0.

The gates stand upright, so each device is one finger whose channel width
runs up the row. The n-well holds MP1 from the left edge to x = 1.04 um and
ends the n-well space of 1.27 um before the right edge, where the bitcell's
n-well on VDDA begins. The width is therefore that of MP1's diffusion
(0.68 um at 0.15 um length), its well enclosure on both sides and the well
space. MN1 stands in the 1.27 um beside the well and adds no width.

============== ========= ============== ==================================================
y (um)         Layer     x (um)         Contents
============== ========= ============== ==================================================
-0.16 to 0.16  metal 1   0 to 2.31      VSS rail over a P+ tap (x 0.13 to 2.175), and
                                        local interconnect to the right edge
0.2 to 0.35    poly      0.445 to 1.795 bridge joining both gates below the devices
0.425 to 1.925 diffusion 1.38 to 2.06   MN1, drain on the left, gate at x 1.645 to 1.795
0.635 to 5.315 n-well    0 to 1.04      VDDB well, shared with the mirrored driver above
0.815 to 3.815 diffusion 0.18 to 0.86   MP1, source on the left, gate at x 0.445 to 0.595
0.885 to 1.205 metal 1   0.62 to 1.62   drains joined, vias to WL on metal 3 at x 1.505
2.115 to 2.445 poly      1.585 to 1.855 WLIN_B contact on MN1's gate, vias to metal 3
4.83 to 5.15   metal 1   0 to 2.17      VDDB rail over an N+ tap (x 0.18 to 0.86), vias
                                        to the strap
============== ========= ============== ==================================================

The VDDB strap is metal 2 from x = 0.14 to 1.225 um over the full height,
with a row of vias to the VDDB rail on the top edge, where its pad reaches
0.16 um past the edge as the rails do. The drivers of a column therefore form
one strap of 0.58 ohm a row (0.125 ohm per square), which the tiler labels at
the column's end. A column of vias also joins the strap to MP1's source along
its width.

The joints with the neighbours are as follows:

* Right edge. WL on metal 3 lies at exactly the bitcell's WL range and reaches
  the edge. The VSS rail on metal 1 and local interconnect merges with the
  bitcell's. MN1's N+ implant reaches the edge and merges with the bitcell's.
  The VDDB rail stops 0.14 um short of the bitcell's VDDA rail, and the n-well
  1.27 um short of the bitcell's n-well.
* Top edge. The VDDB rail, the N+ tap, the n-well and the strap's pad are
  the same net in both drivers and merge.
* Bottom edge. The VSS rail and the P+ tap merge with the mirrored driver's.
  The n-well stops 0.635 um above the edge, so the two wells keep the 1.27 um
  n-well space across it.
* Left edge. WLIN_B on metal 3 reaches the edge, and the n-well reaches it
  from y = 0.635 um up. A row decoder placed there must keep its own n-well
  1.27 um from it unless that well is on VDDB.

Two facts of the bitcell are not in its shapes file and are set in
cells/wldriver.tcl: its n-well starts 3.06 um above its VSS edge, and its
nearest diffusion lies 0.135 um inside its left edge. The script refuses an
MN1 that would come within 0.34 um of that well (above 2.295 um wide) and an
MP1 that would come within 0.27 um of the N+ tap (above 3.76 um wide).
tests/test_wldriver.py checks both refusals just past the limit and checks
the pin positions and the clearances of VDDB against the drawn GDS. A trial
drawing at both limits, 3.76 and 2.295 um, passes DRC and LVS alone and DRC
in the tile below.

Sign-off
--------

``make build/gds/wldriver.gds`` draws the cell. The drawing reads the
bitcell's shapes, so the bitcell must be drawn first. A trial configuration
that includes signoff/sram.limits.toml and lists the wldriver cell alone, run
as ``signoff run CONFIG --only drc,lvs,pex -v``, gives no violation in the
kit's KLayout deck and in Magic's full rules, a match of 2 devices and 4
ports, and 4.37 fF of wiring (wldriver.wiring_fF). Its area figure,
12.901 um2 (wldriver.area_um2), is that of every shape, which includes the
n-well and implants past the top and bottom edges. ``signoff extract CONFIG
wldriver`` writes build/extracted/wldriver.spice.

Four rows of a driver and two bitcells, rows mirrored in turn from row 0 as
the tiler places them, give no violation in either deck. With their nets
labelled and a schematic of the same 4 drivers and 8 bitcells, LVS matches 56
devices and 19 ports with VDDA and VDDB as separate nets. These placements
were made by a script that is not kept in the repository.

Not covered
-----------

* VDDB is held at VDD. The boosted VDDB and the leakage of MP1 while WLIN_B
  is at VDD under a boosted VDDB are not simulated.
* The clear of every row at once is not simulated, nor the drop along the
  VDDB strap that it causes.
* The extraction holds capacitance only. The WL line adds about 0.33 ohm a
  bitcell on metal 3, which is small against the driver's resistance.
* The benches run three corners, without the kit's mismatch.
* The left edge is not checked against a row decoder, which is not drawn.
