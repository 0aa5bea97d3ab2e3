Column
======

A column is R bitcells on one bitline BLB and one rail VC, over a periphery of
a sense inverter, a pre-discharge device and a header pair. ``orogate compile``
tiles it from the leaf GDS that Magic writes (build/gds), names its instances
and nets from the same instance list as the netlister (src/orogate/netlist.py),
and writes the layout, the schematic and the views of every cell:

    .venv/bin/orogate compile --rows 32 --cols 1 --out build/sram_32x1

``make compile`` runs exactly this command, and signoff judges the result as
the cell sram_32x1. Rows of 1 to 32 are compiled. More than one column needs
the row and column drivers of the next step, so any other column count is
refused, as are rows of 0 or above 32, a missing leaf GDS, shapes file or
schematic, a name that is no identifier or that of a leaf cell, an output
folder that can't be written, and one that holds the leaf inputs, the
repository or the current folder. Each refusal is one line with exit status 2,
and the output folder is left as it was. The files are
written to a folder beside the output folder and moved into its place only
when every file is complete.

Floor plan
----------

The column is stacked from its foot: sense, pre-discharge, header, then row 0
to row R-1. Every cell is placed by its boundary (layer 235/4, Magic's
FIXED_BBOX), so a resized cell costs no change to the tiler. Row 0 is mirrored
about the x axis, so its VDDA rail and n-well meet the header's, and every
second row after it is mirrored too, so adjacent rows share their VSS and
VDDA lines as in bitcell_2x2. Row 0 therefore sits next to the periphery and
row R-1 farthest from it.

================ ============ ====================================================
Instance         Cell         Placed at
================ ============ ====================================================
xsense0          sense        y = 0
xpredischarge0   predischarge on the sense cell
xheader0         header       on the pre-discharge cell
xr0c0 to xrNc0   bitcell      from the header's top edge, one bitcell height each
================ ============ ====================================================

Every periphery cell is exactly one bitcell pitch wide. Its rails lie inside
its boundary on metal 1, and two cells that abut put the same net on both
sides of their shared edge: VSS between sense and pre-discharge and between
pre-discharge and header, VDDA between the header and row 0, and VDD at the
foot of the sense cell, where the column driver will sit.

Tracks and straps
-----------------

The column's signals run on metal 2 at fixed positions across the pitch, those
of the bitcell for BLB, VC, WAB and WA. The tiler draws BLB, WAB, WA and CSB
through the periphery from the foot to row 0 (CSB up to the header's gate
contact), so each periphery cell holds at those positions either metal 2 of the
same net or none.

====== ================ ===================================================
Net    x (um)           Runs
====== ================ ===================================================
CSB    0.14 to 0.28     header gate down to the foot
BLB    0.49 to 0.63     every row, the header (through), pre-discharge drains,
                        sense input
VC     0.83 to 1.13     every row and the header drains
WAB    1.33 to 1.47     every row down to the foot
WA     1.68 to 1.82     every row down to the foot
SO     2.00 to 2.14     sense output down to the foot
====== ================ ===================================================

The bitcell's VSS and VDDA lines run along the row, so the tiler ties them
together along the column. A metal 2 strap 0.14 um wide beside WA (centred
0.28 um right of its track) joins every VSS line of the rows to the header's
substrate rail, with a via at each line, because the footer sources would
otherwise reach VSS only through the substrate. A metal 4 strap 0.33 um wide
left of BLB joins every VDDA line, and the header's top rail through row 0, by
a stack of vias at each line, because the wells of the row pairs are separate.

VC is the bitcell's own 0.3 um metal 2 track. Its resistance from the header
to row 31 is given below from the extraction, against the 20 mV of the
100 mV droop budget that the header leaves to the rail and the access
transient.

Ports and probes
----------------

The ports of sram_R x 1 are labelled on metal in the top cell, with a pin
shape, in this order:

============ ========= ==========================================================
Port         Direction Function
============ ========= ==========================================================
WL0 to WLn   input     word line of each row, metal 3 across the row
WA0, WAB0    input     write steering, metal 2 at the foot
CSB0         input     header gate, low while the column is accessed
SO0          output    sense output, equal to Q of the row read
PD           input     pre-discharge gate, high except while a read senses
VDDA         supply    array supply: header sources, keeper, cell wells
VDD          supply    periphery supply: sense inverter
VSS          supply    ground
============ ========= ==========================================================

The nets that a bench reads are labelled in the top cell without a pin shape,
so they are neither LEF pins nor LVS ports: Q and QB of every row (on local
interconnect and metal 1), and VC and BLB at the row R-1 end (metal 2). Each
label is the net's name in the flattened schematic, which is also the name
that signoff gives the net of a clean extraction (a net n of instance x1
becomes x1_n). A bench therefore probes the same node with and without a
layout fault, and under a fault only these labels survive.

============ ====================================== ==========
Probe        Net                                    Layer
============ ====================================== ==========
xr{r}c0_q    Q of row r                             li
xr{r}c0_qb   QB of row r                            metal 1
VC0          column rail at the row R-1 end         metal 2
BLB0         bitline at the row R-1 end             metal 2
============ ====================================== ==========

The architecture names these probes VC_C, Q_R_C and QB_R_C. With those names a
bench could not read one node by one name in both runs: a layout with its
VDDA strap cut extracted the nets as vc_0 and q_31_0, while the clean
extraction names them vc0 and xr31c0_q (design review Z1).

Views
-----

The compile writes one LEF abstract and one behavioural Verilog model for the
column and for every leaf cell (src/orogate/layout/lef.py and
src/orogate/layout/verilog.py). A LEF takes SIZE from the cell's boundary, a
PIN from each pin shape, its direction from the cell's Verilog model, and OBS
from every other shape of local interconnect and metal 1 to 4. A leaf's
boundary is its placement pitch, and its rails overhang it by half their width
as a row cell's do. The column's boundary is widened to hold every shape (the
last row's VDDA rail and the pad of the VDDA strap reach 0.365 um past the last
row), and its LEF writer refuses metal outside it. The committed copies are in
views/sram_32x1, which ``make views`` refreshes, and signoff compares them with the
rebuilt ones and judges the LEF files against their layouts.

The Verilog model of the column reads and writes as the access table of the
bitcell page gives, and treats as unknown (x) every case that the transistor
column does not define: two rows or more with WA or WAB high, WA and WAB high
together (with or without a word line, since MN3 and MN4 then join Q to QB),
a write with PD low, an access with CSB high, and a supply off. The clear of
every row with WA and WAB low and PD high keeps every bit.
tests/test_verilog.py simulates it with Icarus Verilog.

Figures
-------

The figures below are from ``make compile``, ``signoff run
signoff/sram.toml`` and ``orogate column`` on the netlist that ``signoff
extract signoff/sram.toml sram_32x1`` writes with resistance.

======================================== ===========================================
Figure                                   sram_32x1
======================================== ===========================================
outline (boundary)                       2.315 x 192.915 um (446.6 um2)
stack                                    sense 4.51, pre-discharge 5.82, header
                                         22.54 and 32 rows of 4.99 um (192.55 um),
                                         and 0.365 um of overhang at the top
devices matched by LVS                   211, with 40 ports (no probe among them)
VC, header drains to the track at row 0  42.35 ohm
VC, header drains to the track at row 31 107.62 ohm
VC track per row                         2.105 ohm (2.079 ohm from the metal 2
                                         sheet resistance, design/sizing.toml)
VC, track to the latch sources of row 31 337.05 ohm
BLB wiring, extracted column             48.38 fF
BLB wiring, leaves extracted alone       41.99 fF (32 x 1.188 fF bitcell, 2.713 fF
                                         pre-discharge, 1.249 fF sense)
======================================== ===========================================

The VC figures run from the header's drains, taken as shorted, to the track
at a row, where the row's latch sources hang from it. The 42.35 ohm at row 0
are the header's own drain contacts and its length of track. Each cell then
reaches its latch sources through a further 337 ohm, a column of P+ contacts
that the kit's extraction takes at 585 ohm each. The track adds 2.105 ohm a
row, within 1.3 % of the hand figure, so its drop from row 0 to row 31 at the
largest access current of orogate size (219 uA, ff_1v98_m40, write 1) is
14.3 mV, and 23.6 mV from the header drains to row 31, against the 20 mV that
the droop budget leaves to the rail and the access transient. The droop bench
on this netlist decides the droop row (design review Y1).

The BLB wiring of the column is 6.4 fF more than the sum of its leaves, mostly
the track through the header beside CSB and VC. orogate size loads its access
bench with 31 extracted bitcells and the pre-discharge cell, 40.7 fF of
wiring, and sizes the header by the write 1 current, which flows into the
pre-discharged bitline (design review Y2).
