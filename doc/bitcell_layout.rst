Bitcell layout
==============

The bitcell is drawn from raw Magic paint by cells/bitcell.tcl, and bitcell_2x2
places four of them by cells/bitcell_2x2.tcl. ``make cells`` runs each script in
build/magic/CELL and writes build/gds/CELL.gds. cells/bitcell.spice is written
by ``orogate netlist bitcell`` from design/cells.toml, cells/bitcell_2x2.spice is
hand-written, and the device names are those of the architecture (MP1, MP2, MN3
to MN6). Ordinary logic rules apply throughout, with no SRAM marker layers or
SRAM device types.

The drawn sizes are those of design/cells.toml, from the sizing study under
mismatch (see the bitcell reference page): MP1 1.26/0.4, MP2 1.26/0.25, MN3
0.42/0.18, MN4 and MN5 0.84/0.2 and MN6 0.42/0.15 um. MP1 is drawn longer than
MP2, because a weak MP1 helps both the write of 0 and the read of a stored 0,
while MP2 must stay strong to hold QB up during that read. At these sizes the
cell is 2.315 um wide and 4.99 um high, so it takes 11.55 um2 of array. The VSS
edge is at y = 0 and the n-well edge at y = 4.99. The cell drawn before the
resize (MP1 1.0/0.5, MP2 1.0/0.35, every switch and the footer 0.42/0.15) was
2.06 by 4.23 um.

Floorplan
---------

The NMOS devices form one vertical strip of n-diffusion with horizontal gates.
From the VSS edge upwards it holds the footer MN6, the Q contact row, MN3, the
uncontacted node X, MN4 and the QB contact row. MN6 sources into a contact row
that butts the P+ tap on the VSS edge. MN5 branches to the left from X, with its
gate vertical and a column of BLB contacts at the end of the branch. The gates
of MN3 and MN4 are contacted on the right of the strip, those of MN6 and MN5 on
the left.

The strip is aligned on its left edge, and each device takes its own width to
the right: wf for MN6, wn3 for MN3 and wn4 for MN4. Where two widths meet, the
diffusion steps on the right, at least 0.25 um past the gate of the wider device
(poly.7) and 0.075 um past that of the narrower one (poly.4). The Q and QB rows
hold as many contacts as their diffusion takes, and so does the BLB column. The
branch of MN5 is wn5 high, so X spans wn5 + 0.15 um between the gates of MN3
and MN4. The gate contacts of MN3 and MN4 stand 0.19 um right of the wider of
the two. One LVTN rectangle covers MN3, MN4 and MN5, because the LVTN that Magic
grows around each switch leaves a notch under the 0.38 um spacing where MN3 and
MN4 differ in width.

The latch PMOS devices share one horizontal strip of p-diffusion in the n-well,
ordered QB, MP2, VC, MP1, Q from the left. The gates are vertical, so wp sets
the height of the strip, and lp2 and lp1 set the lengths of MP2 and MP1 along
it. Both devices have the same width, so the strip keeps one height. The n-well
reaches past the top edge, where an N+ tap strip under the VDDA rail is shared
with the row above.

Between the two strips lie the gate contacts of the PMOS devices. MP2 (gate Q)
is contacted left of the NMOS strip, where its contact joins the Q
interconnect. MP1 (gate QB) is contacted in a row directly above the NMOS QB
contact. A second row of local interconnect above it carries Q from the NMOS Q
contact to the MP1 drain. QB runs on metal 1 from the MN6 gate contact to the
NMOS QB contact and on to the MP2 drain. The MN4 gate contact keeps its NPC
0.27 um from that of MP1, since Magic otherwise fills the gap between them with
a sliver that breaks the NPC width and licon.4 rules.

Ports
-----

Column signals run on metal 2 from edge to edge, WL runs on metal 3 and the
supplies on metal 1. The positions are those of the drawn sizes. The metal 2
tracks are fixed from the left edge for every size set in the drawn ranges,
while the cell width, the WL line and the VDDA edge move as given under Sizes.
The script also writes build/magic/bitcell/shapes.tcl with the boundary and
every pin shape.

====== ====== ================================ =============================
Port   Layer  Shape (um)                       Use
====== ====== ================================ =============================
BLB    met2   x 0.49 to 0.63, full height      bitline
WL     met3   y 0.88 to 1.21, full width       word line, MN5 gate
WA     met2   x 1.68 to 1.82, full height      MN4 gate
WAB    met2   x 1.33 to 1.47, full height      MN3 gate
VC     met2   x 0.83 to 1.13, full height      column rail, MP1 and MP2 sources
VDDA   met1   y 4.83 to 5.15, full width       array supply, n-well tap
VSS    met1   y -0.16 to 0.16, full width      ground, footer source, P+ tap
====== ====== ================================ =============================

Tiling
------

Adjacent rows are mirrored about their shared VSS line, and rows also meet
mirrored at the VDDA edge. Columns abut by translation, so every cell of a row
has the same orientation and the tracks of one column line up through all rows.
bitcell_2x2 shows the scheme with the ports BLB0, BLB1, WL0, WL1, WA0, WA1,
WAB0, WAB1, VC0, VC1, VDDA and VSS. Row 0 is the mirrored one, and its
instances are named xr{row}c{column}. The VDDA rails of the two rows are joined
only by the level above, as signoff/sram.toml states.

The taps on the edges, the VSS and VDDA rails, the n-well and the implants
extend past the boundary and coincide with those of the mirrored neighbour.
Below the shared P+ tap the cell also draws the footer source and contact of
the mirrored row. Without them, the P+ implant that Magic grows around the tap
would cover the footer source of the row below.

Magic grows the N+ and P+ implants only around diffusion, which would leave gaps
under the 0.38 um implant spacing between neighbours placed by boundary. The
cell therefore adds both implants across its full width over the NMOS, the PMOS
and the N+ tap rows, as Magic mask hints, so the implants of neighbours merge.
The mask hints are not saved in the .mag view, so the GDS is the view to use.
bitcell_2x2 reads the bitcell from build/gds/bitcell.gds unchanged, and it is
written with Magic's shapes for subcell interactions disabled. Its GDS is
therefore exactly what placement by boundary gives, as the array tiler will do.
Note that bitcell_2x2 holds a shared VSS edge and a column boundary, but no
shared VDDA edge.

signoff reports bitcell.area_um2 over the whole GDS extent, which takes in the
shapes past the boundary, and reads 13.67 um2 at the drawn sizes against the
11.55 um2 of the boundary.

Sizes
-----

The sizes are read from the [bitcell] table of design/cells.toml, or of the file
that OROGATE_CELLS names. ``orogate netlist bitcell`` writes cells/bitcell.spice
from the same table, and a unit test compares the sizes that the script reads
with that table.

========= ============== ======== ================
Parameter Devices        Default  Drawn range (um)
========= ============== ======== ================
wp        MP1, MP2 W     1.0      0.84 to 3.0
lp1       MP1 L          0.5      0.15 to 0.75
lp2       MP2 L          0.35     0.15 to 0.75
wn3       MN3 W          0.42     0.42 to 1.68
ln3       MN3 L          0.15     0.15 to 0.30
wn4       MN4 W          0.42     0.42 to 1.68
ln4       MN4 L          0.15     0.15 to 0.30
wn5       MN5 W          0.42     0.42 to 1.68
ln5       MN5 L          0.15     0.15 to 0.30
wf        MN6 W          0.42     0.42 to 1.26
lf        MN6 L          0.15     0.15 to 0.5
========= ============== ======== ================

The environment variable OROGATE_BITCELL_SIZES overrides the sizes for a trial,
for example ``OROGATE_BITCELL_SIZES="wn4 0.84 ln4 0.2 wn5 0.84 ln5 0.2"``. A size
that is unknown, not a number, off the 5 nm grid or outside its range stops the
script with one line that names it. The shared names wn, ln and lp of former
drawings are such unknown names. ``make bitcell-trial SIZES="..."`` builds the
bitcell and bitcell_2x2 at those sizes in build/trial, writes their schematic
with ``orogate netlist bitcell --sizes`` and runs
``signoff run build/trial/trial.toml --only drc,lvs`` against it.

With x and y in um, the sizes move the shapes as follows.

* The width is the largest of 1.95, 1.275 + ln5 + max(wn3, wn4),
  0.995 + ln5 + wf and 1.21 + lp1 + lp2.
* The height is 2.36 + wp + wn5 + ln3 + ln4 + lf, with VDDA on the top edge.
* The WL line is centred at y = 0.715 + ln3 + lf.
* The NMOS strip starts at x = 0.76 + ln5, right of the MN5 gate.

The metal 2 tracks of BLB, VC, WAB and WA keep their x positions at every size.
At the default lengths the cell grows wider than 2.06 um once the wider of MN3
and MN4 exceeds 0.635 um, or MN6 exceeds 0.915 um. The width of MN5 makes the
cell taller, one for one. The lengths ln3, ln4 and lf add to the height, and ln5
adds to the width where the NMOS strip sets it.

The latch PMOS is drawn as one finger. In this floorplan wp sets only the height
of the PMOS strip, while the width of the cell is set by the NMOS side and the
metal 2 tracks, or by lp1 + lp2 as above. Two fingers would halve the strip height
but lengthen the strip from 0.85 + lp1 + lp2 to 1.41 + 2 (lp1 + lp2). With the
switches at 0.42 um, an estimate from the formulas above, taking the folded
strip as wp / 2 high, gives a saving only for lp1 + lp2 below 0.4 um with wp
above about 1.8 um, and at most 8 % (wp = 3.0 um, lp1 = lp2 = 0.15 um). At the
default lengths the second finger gives no saving, so it is not drawn.

Verification
------------

Each size set below was run through ``make bitcell-trial SIZES="..."``. Sizes
not named are those of the cell drawn before the resize, and the switches are MN3 to MN5 (width / length). Every run passed drc with no violation in the KLayout
deck or Magic's full rules and lvs with sizes, for bitcell and bitcell_2x2.

=============================================================================== ============= ==========
Sizes                                                                           Cell (um)     Area (um2)
=============================================================================== ============= ==========
before the resize                                                               2.06 x 4.23   8.71
wp 1.26 lp1 0.4 lp2 0.25 wn3 0.42 ln3 0.18 wn4 0.84 ln4 0.2 wn5 0.84 ln5 0.2      2.315 x 4.99  11.55
(the drawn sizes)
wn4 0.84 ln4 0.2 wn5 0.84 ln5 0.2                                               2.315 x 4.70  10.88
wn4 1.68 ln4 0.15 wn5 1.68 ln5 0.15                                             3.105 x 5.49  17.05
wn3 0.84 ln3 0.15 wn4 1.26 ln4 0.15 wn5 1.26 ln5 0.2 wf 0.84 lf 0.5 lp1 0.75    2.735 x 5.42  14.82
wp 0.84 lp1 0.15 lp2 0.15, switches 0.42 / 0.15, wf 0.42 lf 0.15                1.95 x 4.07   7.94
wp 3.0 lp1 0.75 lp2 0.75, switches 1.68 / 0.30, wf 1.26 lf 0.5                  3.255 x 8.14  26.50
=============================================================================== ============= ==========

180 further size sets, each size at its lower limit, its upper limit or a random
point of the 5 nm grid, went through the same steps in scratch folders. All
passed drc and lvs, and every width, height and WL centre agreed with the
formulas under Sizes.

A 4 x 3 tile was placed by boundary from the bitcell GDS at each of the size
sets above, the drawn sizes among them, with rows mirrored in turn, so it holds shared VSS and VDDA edges and
column boundaries. ``signoff run --only drc`` found no violation in either deck
for any of them. The default tile at a column pitch 0.1 um wider fails on the
n-well, implant, local interconnect and metal spacing rules, and at a row pitch
0.1 um taller on the contact and local interconnect rules, which shows that the
check sees the joints. The tile script and its configuration are not kept in the
repository, and the tile at the drawn sizes was placed by a script of the same
kind.

``signoff run signoff/sram.toml`` passes drc, lvs and pex for bitcell,
bitcell_2x2, header and predischarge at the drawn sizes. ``signoff extract``
gives a wiring capacitance on BLB, the sum of the BLB capacitors of the
extracted netlist, of 1.19 fF per cell at the drawn sizes, against 1.03 fF
before the resize. The largest term is the coupling to the VC track beside BLB
(0.51 fF), which runs the full height of the cell. The sizing study takes
1.10 fF (CWIRE_FF in src/orogate/study.py), and its extracted check runs with
1.19 fF.
