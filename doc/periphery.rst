Column periphery
================

Every column ends in a header pair on its rail VC and a pre-discharge device on
its bitline BLB. Both cells are exactly one column pitch wide, so a row of them
tiles under the bitcell columns. The drawing scripts are cells/header.tcl and
cells/predischarge.tcl. The schematic cells/predischarge.spice is
hand-written, and cells/header.spice is written by
``python -m orogate.netlist header`` from design/sizing.toml and the sizes in
cells/header.tcl.

Header pair
-----------

The header PMOS lifts an accessed column to VDDA, and the diode-connected keeper
sets the level of an idle column. Both sit in one n-well tied to VDDA, which
is shared with the bitcell well above.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
CSB    input     header gate, low for every column of the accessed word
VC     inout     column rail
VDDA   supply    array supply, header and keeper sources, n-well
====== ========= ==========================================================

=========== ============================ ======== ======== ======= =======
Device      Type                         Drain    Gate     W (um)  L (um)
=========== ============================ ======== ======== ======= =======
MH1 to MH6  sky130_fd_pr__pfet_01v8_hvt  VC       CSB      2.0     0.15
MK          sky130_fd_pr__pfet_01v8_hvt  VC       VC       0.42    2.0
=========== ============================ ======== ======== ======= =======

Each header finger is a separate instance in the schematic. Sources and bodies
are on VDDA. The finger count is that of design/sizing.toml.

Header width
~~~~~~~~~~~~

The header must carry I_D = I_act + (n - 1) I_idl with at most 80 mV across
itself, for n = 32. ``orogate size`` measures both currents and the header
current per micrometre at every corner and sets the finger count, as
doc/size.rst describes. Its run gives 6 fingers of 2.0 um.

The table below comes from ``python -m orogate.periphery currents``, which runs
benches/study/periphery_dc.sp in build/study/periphery_dc. Its header figure
at -40 C equals the 14.07 uA/um that ``orogate size`` finds at ss_1v62_m40.

=================================== ============== ==============
Figure (2.0 um finger, ss, 1.62 V)  -40 C (uA/um)  85 C (uA/um)
=================================== ============== ==============
header, Vsd = 80 mV                 14.07          14.48
pre-discharge, Vds = 50 mV          61.36          41.74
pre-discharge, Vds = 1.5 V          380.13         315.53
=================================== ============== ==============

Keeper and idle rail
~~~~~~~~~~~~~~~~~~~~

An idle column settles where the keeper current and the off current of the
header equal the leakage of its cells. The level was found by a DC operating
point of a 32-cell column at tt_1v80_85, made by
``python -m orogate.periphery idle``. It runs benches/study/idle_rail.sp in
build/study/idle_rail with one thread, and takes the bitcell from
benches/study/bitcell_provisional.spice (MP1 and MP2 hvt 1.5/0.35, MN3 to MN5
lvt 0.42/0.15, MN6 0.42/0.15). The column stores a checkerboard (even rows
store 1), set by nodesets, with WL, WA, WAB and BLB at 0, and gmin and abstol at
1e-18. The header in the run is that of the cell. The header is held off
(CSB = VDD) for the idle rail and on (CSB = 0) for the reference current.
The reduction is the DC current into VDDA with the header on over the same with
it off, and it is printed as 0 when a cell in either state differs from the
checkerboard.

====== ======= =========== ========== =========== ======= =========
Keeper L (um)  Idle VC (V) I on (pA)  I off (pA)  Errors  Reduction
====== ======= =========== ========== =========== ======= =========
hvt    0.15    1.510       272.5      217.4       0       1.253
hvt    0.50    1.293       272.5      190.0       0       1.434
hvt    1.00    1.225       272.5      182.4       0       1.494
hvt    1.50    1.205       272.5      180.2       0       1.512
hvt    2.00    1.190       272.5      178.7       0       1.525
hvt    3.00    1.168       272.5      176.3       0       1.546
hvt    4.00    1.149       272.5      174.3       0       1.563
std    0.15    1.743       272.5      258.4       0       1.055
std    0.50    1.429       272.5      206.5       0       1.320
std    1.00    1.364       272.5      198.3       0       1.374
std    1.50    1.317       272.5      192.8       0       1.414
std    2.00    1.288       272.5      189.4       0       1.438
std    3.00    1.269       272.5      187.3       0       1.455
std    4.00    1.255       272.5      185.7       0       1.467
====== ======= =========== ========== =========== ======= =========

Every keeper is 0.42 um wide. The hvt rows use sky130_fd_pr__pfet_01v8_hvt and
the std rows sky130_fd_pr__pfet_01v8.

The reduction follows the idle rail closely, whatever the keeper type. With the
provisional cell it reaches 1.5 only below about 1.21 V, because part of the
cell leakage does not fall with VC. A rail at 1.25 V and a reduction of 1.5
cannot both be had with this cell, and the keeper is chosen for the reduction.
The hvt keeper of 0.42/2.0 um holds the rail at 1.19 V with a reduction of 1.53.
A standard-threshold keeper needs 4 um of length to bring the rail to 1.25 V and
still stays below 1.5.

The run is repeated with the sized cell by
``python -m orogate.periphery idle --bitcell cells/bitcell.spice``. The include
must define the subcircuit bitcell with the ports BLB, WL, WA, WAB, VC, VDDA and
VSS in that order and the internal nets Q and QB.

Pre-discharge device
--------------------

The pre-discharge NMOS holds BLB at 0 while a write current flows into it
through MN5, and it discharges BLB from its read level before the next access.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
PD     input     gate, high except while a read senses
BLB    inout     bitline
VSS    supply    source, substrate tap
====== ========= ==========================================================

====== ========================== ======== ======== ======= =======
Device Type                       Drain    Gate     W (um)  L (um)
====== ========================== ======== ======== ======= =======
MN1    sky130_fd_pr__nfet_01v8    BLB      PD       2.0     0.15
====== ========================== ======== ======== ======= =======

The width comes from a hand estimate on the figures of the table above, at
ss 85 C where the device is weakest. During a write the device is linear, at
1.20 kohm um, so 2.0 um has 600 ohm and a 50 uA write current lifts BLB by
about 30 mV. To discharge a 32-row bitline of 30 fF from a read level of 1.6 V,
48 fC must be removed. The saturated current of 631 uA does this in about
76 ps, and the linear tail down to 20 mV (600 ohm times 30 fF times ln 25) adds
58 ps, so BLB reaches 0 in about 0.14 ns against the 0.5 ns allowed. The hold
condition during a write therefore sets the width.

Layout
------

Both cells take the column pitch as the parameter ``pitch`` (3.5 um until the
bitcell is final), and every device width, length and finger count is a
parameter at the top of its script. Fingers are stacked upwards with the channel
width across the cell. The supplies run as horizontal metal 1 rails along the
bottom and top edges, inside the boundary, and the column nets run as vertical
metal 2 tracks. The boundary is the FIXED_BBOX property of each cell, which Magic
writes to GDS as layer 235/4.

============= ======== ======== ============ ================================
Cell          Width    Height   Area (um2)   Rails and tracks
============= ======== ======== ============ ================================
header        3.5 um   7.17 um  25.095       VDDA rails at both edges,
                                             VC (metal 2, x = 1.45 um, 0.5 um
                                             wide), CSB (metal 2, x = 2.90 um,
                                             from the bottom edge to the gate)
predischarge  3.5 um   2.01 um  7.035        VSS rail at the bottom edge, PD
                                             rail at the top edge, BLB (metal
                                             2, x = 2.20 um, 0.3 um wide)
============= ======== ======== ============ ================================

The areas are the figures header.area_um2 and predischarge.area_um2 of
``signoff run signoff/sram.toml``. Since the VC and BLB tracks do not overlap in
x, a later feed-through of either net in the other cell needs no change to the
tracks.

The header has an N+ tap under each VDDA rail, as nwell.4 and LU.3 require.
Magic's LU.2 rule applies to N diffusion only, and the header has none, so the
header has no P+ tap and no VSS port. The pre-discharge cell has a P+ tap under
its VSS rail. Every diffusion lies within 3 um of a tap of its well.

The rails touch the top and bottom edges. Cells stacked in a column must
therefore meet rail to rail on the same net, or be placed apart, since the
header's VDDA rail would short the PD or VSS rail of a pre-discharge cell placed
directly against it.

Sign-off
--------

signoff/sram.toml lists both cells with the layout build/gds/CELL.gds and the
schematic cells/CELL.spice. The layouts are built by
``make build/gds/header.gds build/gds/predischarge.gds``. In
``signoff run signoff/sram.toml`` both cells pass drc with no violation in the
kit's KLayout deck and in Magic's full rules, lvs (7 devices for the header at
6 fingers and 1 for the pre-discharge cell, with all ports matched) and pex.
