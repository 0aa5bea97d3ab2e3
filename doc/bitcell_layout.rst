Bitcell layout
==============

The bitcell is drawn from raw Magic paint by cells/bitcell.tcl, and bitcell_2x2
places four of them by cells/bitcell_2x2.tcl. ``make cells`` runs each script in
build/magic/CELL and writes build/gds/CELL.gds. The schematics
cells/bitcell.spice and cells/bitcell_2x2.spice are hand-written, and the device
names are those of the architecture (MP1, MP2, MN3 to MN6). Ordinary logic rules
apply throughout, with no SRAM marker layers or SRAM device types.

The default sizes are those of the asymmetric latch from the sizing study (see
the bitcell reference page). MP1 is drawn longer than MP2, because a weak MP1
helps both the write of 0 and the read of a stored 0, while MP2 must stay strong
to hold QB up during that read. At these sizes the cell is 2.06 um wide and
4.23 um high, so it takes 8.71 um2 of array. The VSS edge is at y = 0 and the
n-well edge at y = 4.23.

Floorplan
---------

The NMOS devices form one vertical strip of n-diffusion with horizontal gates.
From the VSS edge upwards it holds the footer MN6, the Q contact, MN3, the
uncontacted node X, MN4 and the QB contact. MN6 sources into a contact that
butts the P+ tap on the VSS edge. MN5 branches to the left from X, with its
gate vertical and the BLB contact at the end of the branch. The gates of MN3 and
MN4 are contacted on the right of the strip, those of MN6 and MN5 on the left.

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
NMOS QB contact and on to the MP2 drain.

Ports
-----

Column signals run on metal 2 from edge to edge, WL runs on metal 3 and the
supplies on metal 1. The positions are those of the default sizes. The metal 2
tracks are fixed from the left edge for every size set, while the cell width,
the WL line and the VDDA edge move as given under Sizes. The script also writes
build/magic/bitcell/shapes.tcl with the boundary and every pin shape.

====== ====== ================================ =============================
Port   Layer  Shape (um)                       Use
====== ====== ================================ =============================
BLB    met2   x 0.49 to 0.63, full height      bitline
WL     met3   y 0.85 to 1.18, full width       word line, MN5 gate
WA     met2   x 1.68 to 1.82, full height      MN4 gate
WAB    met2   x 1.33 to 1.47, full height      MN3 gate
VC     met2   x 0.83 to 1.13, full height      column rail, MP1 and MP2 sources
VDDA   met1   y 4.07 to 4.39, full width       array supply, n-well tap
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
shapes past the boundary, and ``signoff run signoff/sram.toml`` reads 10.599 um2
against the 8.71 um2 of the boundary.

Sizes
-----

Every width and length is a parameter at the top of cells/bitcell.tcl, with the
sizes of cells/bitcell.spice as defaults. A unit test compares the two.

========= ============== ======== ================
Parameter Devices        Default  Drawn range (um)
========= ============== ======== ================
wp        MP1, MP2 W     1.0      0.84 to 3.0
lp1       MP1 L          0.5      0.15 to 0.5
lp2       MP2 L          0.35     0.15 to 0.5
wn        MN3 to MN5 W   0.42     0.42
ln        MN3 to MN5 L   0.15     0.15 to 0.25
wf        MN6 W          0.42     0.42 to 0.84
lf        MN6 L          0.15     0.15 to 0.25
========= ============== ======== ================

The environment variable OROGATE_BITCELL_SIZES overrides the defaults for a
trial, for example ``OROGATE_BITCELL_SIZES="wp 3.0 lp1 0.5 lp2 0.15"``. A size
that is unknown, not a number, off the 5 nm grid or outside its range stops the
script with one line that names it. The shared length lp of the former drawing
is such an unknown name. The script writes the schematic of the sizes it drew
to build/magic/bitcell/sized.spice. ``make bitcell-trial SIZES="..."`` builds the
bitcell and bitcell_2x2 at those sizes in build/trial and runs
``signoff run build/trial/trial.toml --only drc,lvs`` against that schematic.

With x and y in um, the sizes move the shapes as follows.

* The width is the larger of 1.95 and 1.21 + lp1 + lp2.
* The height is 3.23 + wp + 2 (ln - 0.15) + (lf - 0.15), with VDDA on the top edge.
* The WL line is centred at y = 1.015 + (ln - 0.15) + (lf - 0.15).

The access switches MN3 to MN5 stay at the minimum width of nfet_01v8_lvt,
because they are not sizing variables. A wider switch would need a wider
branch for MN5, which is not drawn.

The PMOS strip sets the width once lp1 + lp2 exceeds 0.74 um. At the defaults
(lp1 + lp2 = 0.85 um) the cell is therefore 0.11 um wider than the 1.95 um that
the NMOS side and the metal 2 tracks need. The drawn widths follow the formula
at every size set run under Verification (1.95, 2.01 and 2.21 um).

The latch PMOS is drawn as one finger. In this floorplan wp sets only the height
of the PMOS strip, while the width of the cell is set by the NMOS side and the
metal 2 tracks, or by lp1 + lp2 as above. Two fingers would halve the strip height
but lengthen the strip from 0.85 + lp1 + lp2 to 1.41 + 2 (lp1 + lp2). An
estimate from the formulas above, taking the folded strip as wp / 2 high, gives
a saving only for lp1 + lp2 below 0.4 um with wp above about 1.8 um, and at most
8 % (wp = 3.0 um, lp1 = lp2 = 0.15 um). At the default lengths the second
finger gives no saving, so it is not drawn.

Verification
------------

=============================================================================== =================================================
Run                                                                             Result
=============================================================================== =================================================
``signoff run signoff/sram.toml``                                               drc, lvs and pex pass for bitcell, bitcell_2x2,
                                                                                header and predischarge, with no violation in the
                                                                                KLayout deck or Magic's full rules, and only spec
                                                                                is open
``make bitcell-trial SIZES="wp 3.0 lp1 0.5 lp2 0.15 ln 0.25 wf 0.84 lf 0.25"``  drc and lvs pass, cell 1.95 x 6.53 um
``make bitcell-trial SIZES="wp 0.84 lp1 0.15 lp2 0.5 ln 0.15 wf 0.42 lf 0.15"`` drc and lvs pass, cell 1.95 x 4.07 um
``make bitcell-trial SIZES="wp 0.84 lp1 0.5 lp2 0.5 ln 0.25 wf 0.84 lf 0.25"``  drc and lvs pass, cell 2.21 x 4.37 um
``signoff run --only drc`` on a 4 x 3 tile placed by boundary                   drc passes with no violation
``signoff extract signoff/sram.toml bitcell``                                   wiring capacitance on BLB 1.02 fF per cell, the
                                                                                sum of the BLB capacitors in
                                                                                build/extracted/bitcell.spice
=============================================================================== =================================================

The signoff run and the extraction used the defaults of the table under Sizes,
drawn by ``make all``. The tile was run at lp2 = 0.3 um, the default before the
hold check of the bitcell reference page moved it to 0.35 um, and it was not
repeated. The first two trials take every size to a
limit of its range, with the long and the short PMOS in both orders, and the
third gives the widest cell.

The 4 x 3 tile was placed from build/gds/bitcell.gds with klayout.db by a script
that is not kept in the repository. Its rows alternate in orientation, so it
holds the shared VDDA edge that bitcell_2x2 lacks as well as shared VSS edges
and column boundaries. The same tile at a column pitch 0.1 um wider fails drc
on the n-well, implant, local interconnect and metal spacing rules, which shows
that the check sees the joints.

The BLB figure holds wiring only. The junction and overlap capacitance of the
MN5 drain come from the device model in simulation. The largest term is the
coupling to the VC track beside BLB (0.44 fF), which runs the full height of
the cell. Scaled by the height alone, the 1.05 fF extracted from the former
4.43 um cell gives 1.00 fF at 4.23 um, against the 1.02 fF extracted now. The
sizing study used 1.10 fF, from the drawing before that. The new figure is 7 %
lower, within the 10 % that would call for a new read run.
