Column driver
=============

The column driver sits at the foot of every column, below the sense inverter.
It steers a write into the cells of its column through WA and WAB, and puts the
column's sense output SO onto the shared read line DOUT while its word is
selected. The drawing script is cells/coldriver.tcl, the device sizes are the
[coldriver] table of design/cells.toml, and ``orogate netlist coldriver``
writes cells/coldriver.spice from that table.

Logic
-----

CS selects one word and is shared by its columns, WE is the write enable of the
array, and DIN is the data of the column's bit, shared by the same bit of every
word. WA and WAB drive the gates of MN4 and MN3 in every cell of the column.

=== === === === === ==========================================
CS  WE  DIN WA  WAB DOUT
=== === === === === ==========================================
0   any any 0   0   not driven
1   0   any 1   0   SO (read)
1   1   1   1   0   SO (write 1, BLB is held at 0)
1   1   0   0   1   SO (write 0)
=== === === === === ==========================================

WA = CS · (not WE or DIN) and WAB = CS · WE · not DIN. The tri-state buffer on
DOUT is enabled by CS alone, so DOUT is driven with SO during a write as well.
A write has BLB at 0, so SO is high and DOUT reads 1 then. The word-line clear
after a write runs with CS low, when WA and WAB are both low.

Circuit
-------

The select wa_sel = not (WE · not DIN) is formed once, and its complement
wab_sel by an inverter. Each line has a NAND pre-driver on CS and its select,
and an inverter of four parallel fingers as its driver. The read path buffers
SO by an inverter and drives DOUT with a tri-state inverter.

============= ============ ================== =========== ===========
Stage         Output       Inputs             PMOS        NMOS
============= ============ ================== =========== ===========
inverter      din_n        DIN                XMP1        XMN1
NAND          wa_sel       din_n, WE          XMP2, XMP3  XMN2, XMN3
inverter      wab_sel      wa_sel             XMP4        XMN4
NAND          wa_n         CS, wa_sel         XMP5, XMP6  XMN5, XMN6
NAND          wab_n        CS, wab_sel        XMP8, XMP7  XMN7, XMN8
driver        WA           wa_n               XMP9-12     XMN9-12
driver        WAB          wab_n              XMP13-16    XMN13-16
inverter      cs_n         CS                 XMP17       XMN17
inverter      so_n         SO                 XMP18       XMN18
tri-state     DOUT         so_n, cs_n, CS     XMP19, 20   XMN19, 20
============= ============ ================== =========== ===========

Every PMOS is sky130_fd_pr__pfet_01v8 of 0.65/0.15 um and every NMOS
sky130_fd_pr__nfet_01v8 of 0.54/0.15 um, 20 of each. The series NMOS of a
NAND run from its output in the order of the inputs given. The tri-state
inverter has XMP19 (so_n) and XMP20 (cs_n) in series from VDD to DOUT, and
XMN19 (so_n) and XMN20 (CS) from VSS. Every PMOS body is VDD and every NMOS
body is VSS. The widths are those of the two diffusion stripes that the pitch
holds (Layout), so a stronger driver takes more fingers
(``driver_fingers``), each of which is a separate device in the schematic.

Ports
-----

The ports are labelled in this order, every rectangle in um from the cell's
lower left corner.

====== ========= ======= ============================ ====================================
Port   Direction Layer   Rectangle (x0, y0, x1, y1)   Function
====== ========= ======= ============================ ====================================
CS     input     metal 2 0.80, 0, 0.94, 1.41          word select, from the bottom edge
WE     input     metal 2 1.20, 0, 1.34, 9.95          write enable, from the bottom edge
DIN    input     metal 2 1.585, 0, 1.725, 6.03        write data, from the bottom edge
SO     input     metal 2 2.00, 4.77, 2.14, 22.05      sense output, to the top edge
DOUT   output    metal 2 2.00, 0, 2.14, 3.86          read data, from the bottom edge
WA     output    metal 2 1.68, 20.81, 1.82, 22.05     gate of MN4, to the top edge
WAB    output    metal 2 1.33, 21.27, 1.47, 22.05     gate of MN3, to the top edge
VDD    supply    metal 1 0, 21.57, 2.315, 22.05       top rail, n-well, PMOS sources
VSS    supply    metal 1 0, 0, 2.315, 0.48            bottom rail, substrate, NMOS sources
====== ========= ======= ============================ ====================================

The four inputs and outputs at the foot keep at least 0.24 um of metal 2 space
between each other and 0.52 um from the CSB track, which the tiler runs through
the cell over its full height and which is not labelled.

Layout
------

The cell is exactly one column pitch wide, 2.315 um as read from the bitcell's
shapes (build/magic/bitcell/shapes.tcl), and 22.05 um high (51.05 um2). The
devices form two vertical stripes, PMOS on the left in an n-well and NMOS on
the right, and every gate is a horizontal poly line across both with its
contact in the gap between them. Gate lines are 0.70 um apart. A NAND or an
inverter is a short run of lines, and the fingers of a driver share one run,
whose gates a poly strip in the gap joins.

============ =================================================================
x (um)       Contents
============ =================================================================
0 to 0.23    VDD spine on metal 1, down from the top rail
0.12 to 1.13 n-well of the PMOS stripe
0.30 to 0.95 PMOS diffusion, metal 1 columns at 0.37 to 0.60 and 0.755 to 0.985
1.27         gate contacts, metal 1 column at 1.155 to 1.385
1.55 to 2.09 NMOS diffusion, metal 1 column at 1.525 to 1.755
1.925-2.155  VSS spine on metal 1, up from the bottom rail (read path: 1.54 to
             1.77, so that the SO and DOUT contacts take the right edge)
============ =================================================================

The n-well of one column ends 1.305 um short of that of the next, which keeps
the 1.27 um n-well space, and every NMOS keeps 0.34 um from both wells. The
wells of all columns join in a band across the pitch under the top rail.

============== ===============================================================
y (um)         Contents
============== ===============================================================
0 to 0.48      VSS rail across the pitch, P+ tap from 0.325 to 0.595
0.92 to 4.01   CS inverter and tri-state inverter on DOUT
4.28 to 5.27   SO inverter
5.54 to 13.67  DIN inverter, the wa_sel, wab_sel, wa_n and wab_n gates
13.94 to 14.35 N+ tap in the PMOS well, P+ tap on the NMOS side
14.62 to 20.51 WA driver, then the WAB driver, four fingers each
20.81, 21.27   vias onto the WA and WAB tracks
21.21 to 22.05 n-well across the pitch, joining that of the sense cell
21.57 to 22.05 VDD rail across the pitch, N+ tap under it
============== ===============================================================

The taps put every diffusion within 13.2 um of a tap of its type (the lowest
PMOS from the middle N+ tap), inside the 15 um latch-up reach. The tap
implants span the pitch so that they merge with those of the next column. The
N+ implant of the top tap reaches the top edge, where that of the sense cell's
VDD tap starts, and the P+ implant of the foot tap stays 0.2 um inside the
bottom edge. Every other shape except the rails, the n-well and the metal 2
tracks listed below keeps at least 0.2 um inside the top and bottom edges.

====== ================ =====================================================
Net    x (um)           In this cell
====== ================ =====================================================
CSB    0.14 to 0.28     free of metal 2, with no metal 2 closer than 0.46 um
CS     0.80 to 0.94     from the bottom edge to 11.28 um, then 1.20 to 1.34 up
                        to its last gate at 13.17 um
WE     1.20 to 1.34     from the bottom edge to its gate at 9.95 um
DIN    1.585 to 1.725   from the bottom edge to its gate at 6.03 um
DOUT   2.00 to 2.14     from the bottom edge to its via at 3.86 um
SO     2.00 to 2.14     from the top edge, where the sense cell's SO ends, down
                        to the SO inverter at 4.77 um
WAB    1.33 to 1.47     from its via at 21.27 um to the top edge
WA     1.68 to 1.82     from its via at 20.81 um to the top edge
====== ================ =====================================================

The WA via sits 0.04 um left of its track's centre and below the WAB via, so
its pad keeps the 0.14 um metal 2 space from the SO track and from WAB.

Sign-off
--------

``make build/gds/coldriver.gds`` draws the cell. A trial configuration that
includes signoff/sram.limits.toml and lists the coldriver cell alone, run as
``signoff run CONFIG --only drc,lvs,pex -v``, gives no violation in the kit's
KLayout deck and in Magic's full rules, a match of 40 devices and 9 ports,
and 23.88 fF of wiring (coldriver.wiring_fF) at an area of 51.046 um2
(coldriver.area_um2). DRC in both decks also passes for two columns side by
side at one pitch with the sense cell on each, with metal 2 on the CSB track
over both cells of each column, alone and with the WAB and WA tracks drawn on
through the sense cells. These placements were made by a script that is not
kept in the repository. A 16 x 16 array with four-column words, compiled with
the drawn cell by ``orogate compile --rows 16 --cols 16 --word 4``, passes DRC
in both decks and matches 2416 devices and 50 ports in a trial configuration
of its own.

Benches
-------

benches/coldriver/drive.sp runs the extracted cell at one corner, with WA and
WAB loaded by the column that the driver serves and DOUT by the switch of a
second, deselected column driver, 5 fF and 100 kohm to VDD/2. A DOUT that
nobody drives therefore rests at VDD/2. tests/test_coldriver.py extracts the
cell with ``signoff extract`` and runs the bench at tt_1v80_27 and
ss_1v62_m40, and every figure below is from ``pytest -s
tests/test_coldriver.py``.

The load of each line is 16 bitcells from build/extracted/bitcell.spice, at
hold levels (BLB and WL at 0, VC and VDDA at VDD) and storing 1 in even rows
and 0 in odd rows, on a track of 4.3 ohm a row. The extracted 16-row and
32-row columns (``orogate compile --rows 16 --cols 1`` and ``signoff extract``
with resistance, and ``signoff extract signoff/sram.toml sram_32x1``) hold
6.5 fF on WA and 6.4 fF on WAB through the periphery and 0.32 fF a row beside
WA beyond their bitcells, and 29 ohm of periphery track, and the bench adds
these. WAB also carries the extracted pre-discharge cell at the foot, whose
write-0 hold device adds 6.0 um of gate (column periphery page). WA and WAB
are read at row 15, the far end.

Every input state
~~~~~~~~~~~~~~~~~

18 states of 10 ns take CS, WE, DIN and SO through all 16 combinations, with
CS changing alone. WA, WAB and DOUT are read 0.5 ns before the end of each
state. A level at or above 90 % of VDD reads 1, at or below 10 % reads 0, and
within 5 % of VDD/2 reads not driven. Anything else fails the test.

At tt_1v80_27 every state gives the outputs of the logic table. Driven DOUT
reads 1.704 V for SO = 1 and 0.032 V for SO = 0 against the 100 kohm load, and
0.900 V where it is not driven.

=== === === === === === ====
CS  WE  DIN SO  WA  WAB DOUT
=== === === === === === ====
0   0   0   0   0   0   Z
0   0   0   1   0   0   Z
0   0   1   0   0   0   Z
0   0   1   1   0   0   Z
0   1   0   0   0   0   Z
0   1   0   1   0   0   Z
0   1   1   0   0   0   Z
0   1   1   1   0   0   Z
1   0   0   0   1   0   0
1   0   0   1   1   0   1
1   0   1   0   1   0   0
1   0   1   1   1   0   1
1   1   0   0   0   1   0
1   1   0   1   0   1   1
1   1   1   0   1   0   0
1   1   1   1   1   0   1
=== === === === === === ====

Edges
~~~~~

WA and WAB must reach 90 % of VDD after the rise of CS, and 10 % after its
fall, within 0.75 ns of the 50 % point of CS at ss_1v62_m40 on the 16-row
column. WL rises 1 ns after CS (``tlead`` in benches/timing.inc), which
leaves 0.25 ns of margin to that edge.

============= ========== ========= ========== ========= ======== ========
Corner        WA rise    WA fall   WAB rise   WAB fall  WA load  WAB load
============= ========== ========= ========== ========= ======== ========
tt_1v80_27    399 ps     288 ps    409 ps     282 ps    42.56 fF 47.83 fF
ss_1v62_m40   602 ps     437 ps    619 ps     419 ps    42.18 fF 47.17 fF
============= ========== ========= ========== ========= ======== ========

The times run from CS to the rail of the far row. Their 10 to 90 % edges at
ss_1v62_m40 are 385 ps (WA rise), 173 ps (WA fall), 417 ps (WAB rise) and
176 ps (WAB fall). The load is the charge that a copy of the column takes
from an ideal step of the line, divided by VDD, which includes the gates of
MN4 or MN3 and of the hold device. Its wiring alone, without the pre-discharge
cell, is 29.6 fF on WA and 31.8 fF on WAB.

Hand estimate
~~~~~~~~~~~~~

Once a driver is fully on, its fingers are in their linear region over the
last part of the swing, so the output goes from 50 % to 90 % (or 10 %) in
about ln 5 x R x C. R is the on-resistance of one finger averaged over a drain
voltage of 10 to 50 % of VDD at a gate drive of VDD, divided by the four
fingers, plus the 93.5 ohm of track to row 15, and C is the charged load plus
the driver's own extracted wiring (2.26 fF on WA, 1.41 fF on WAB). The bench
sweeps one finger of each device for R.

=========== ======== ========= ========= ======== ========= =====
Corner      Edge     R finger  C         Estimate Measured  Ratio
=========== ======== ========= ========= ======== ========= =====
tt_1v80_27  WA rise  7640 ohm  44.82 fF  144.5 ps 149.3 ps  1.03
tt_1v80_27  WA fall  2994 ohm  44.82 fF  60.7 ps  66.4 ps   1.09
tt_1v80_27  WAB rise 7640 ohm  49.24 fF  158.8 ps 167.8 ps  1.06
tt_1v80_27  WAB fall 2994 ohm  49.24 fF  66.7 ps  68.9 ps   1.03
ss_1v62_m40 WA rise  12195 ohm 44.44 fF  224.7 ps 228.6 ps  1.02
ss_1v62_m40 WA fall  3568 ohm  44.44 fF  70.5 ps  80.8 ps   1.15
ss_1v62_m40 WAB rise 12195 ohm 48.58 fF  245.7 ps 257.2 ps  1.05
ss_1v62_m40 WAB fall 3568 ohm  48.58 fF  77.0 ps  82.5 ps   1.07
=========== ======== ========= ========= ======== ========= =====

tests/test_coldriver.py holds every ratio between 0.75 and 1.35. The falls are
slower than the estimate, because the gate of the NMOS fingers has not reached
VDD when the output passes 50 %, and the estimate leaves out the junctions of
the driver's drains.

Access with new data
~~~~~~~~~~~~~~~~~~~~

In a write the array sets DIN with WE low before CS rises and raises WE under
CS (array page). Four accesses of the bench change WE or DIN with the rise of
CS instead: write 0 to read, read to write 0,
write 0 to write 1 and write 1 to write 0. The select that held for the
previous access is still valid for a gate delay or two after CS rises, so the
line that must stay low starts to rise before it is pulled back. The lower of
WA and WAB at the driver's output peaks in the write 0 to write 1 access.

=========== ============== ============= ========================
Corner      Lower of WA    MN4 threshold Least lead of a stored
            and WAB (peak)               value at the end
=========== ============== ============= ========================
tt_1v80_27  0.195 V        0.595 V       1.301 V
ss_1v62_m40 0.384 V        0.701 V       1.213 V
=========== ============== ============= ========================

The threshold is that of an nfet_01v8_lvt of MN4's size at the same corner,
with its gate at 0.5 V and its drain at 50 mV. The peak stays at least 0.2 V
below it, as tests/test_coldriver.py checks, and every cell of the column keeps its
value, with Q and QB apart by more than VDD/2 at the end of the run. The lead
of a stored 1 is below VDD because the bench has no word-line clear, so the
charge that X collects while WAB is high ends on QB when WA rises.

Not covered
-----------

* WA and WAB are not kept strictly apart when WE or DIN changes with CS high.
  The cycle does so in every write 0, when WE turns WA off and WAB on under an
  open word line, and the array page gives the overlap on the column. A
  break-before-make stage on the two selects would keep them apart at the
  cost of a gate delay or two on each write 0. It is not drawn.
* The fall of WA takes 437 ps at ss_1v62_m40, more than the 0.4 ns that the
  array page assumes and less than the 0.65 ns that it allows.
* Only the 16-row column is characterised. A 32-row column about doubles the
  load.
* The bench runs at two corners only, and without the kit's mismatch.
* The read timing of DOUT on a line shared by many words is not measured, and
  neither is the load that the SO inverter and its wiring add to the sense
  inverter.
