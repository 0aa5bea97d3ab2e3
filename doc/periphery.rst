Column periphery
================

Every column ends in a header pair on its rail VC and a pre-discharge device on
its bitline BLB. Both cells are exactly one column pitch wide, so a row of them
tiles under the bitcell columns. The drawing scripts are cells/header.tcl and
cells/predischarge.tcl. Their device sizes are in design/cells.toml, and the
header's finger count is in design/sizing.toml. The schematics
cells/header.spice and cells/predischarge.spice are written from those files
by ``orogate netlist header`` and ``orogate netlist predischarge``.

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
MH1 to MH4  sky130_fd_pr__pfet_01v8_hvt  VC       CSB      2.0     0.15
MK          sky130_fd_pr__pfet_01v8_hvt  VC       VC       0.42    1.0
=========== ============================ ======== ======== ======= =======

Each header finger is a separate instance in the schematic. Sources and bodies
are on VDDA. The finger count is that of design/sizing.toml.

Header width
~~~~~~~~~~~~

The header must carry I_D = I_act + (n - 1) I_idl with at most 80 mV across
itself, for n = 32. ``orogate size`` measures both currents and the header
current per micrometre at every corner and sets the finger count, as the
header sizing page describes. Its run on the resized bitcell gives 6 fingers of
2.0 um.

The table below comes from benches/study/periphery_dc.sp, which
``pytest -s tests/test_periphery_checks.py -k orogate_size`` runs and prints.
The test holds its header figures within 0.5 % of those that ``orogate size``
finds at ss_1v62_m40 and ss_1v62_85 with a deck of its own (14.07 and
14.48 uA/um in design/sizing.toml).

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
header equal the leakage of its cells. The rail must be low enough at
tt_1v80_85 for the leakage reduction of 1.5, and high enough above the
retention voltage of the cell at every corner for the hold margin of 120 mV.
The two pull the keeper length apart, and the weak PMOS keeper meets the
strong NMOS leakage at sf_1v62_m40, where the rail is lowest.

The table below was run on the cell drawn before the resize (MP1 1.0/0.5, MP2
1.0/0.35, every switch 0.42/0.15) with 4 header fingers. With the resized cell
and 6 fingers the 0.42/1.0 keeper leaves 169 mV of margin at sf_1v62_m40 but a
reduction of only 1.267 at tt_1v80_85, and keepers up to 4 um long reach 1.305
(bitcell page, Known misses).

``orogate keeper --jobs 6`` runs
benches/study/keeper.sp on the extracted bitcell (build/extracted/bitcell.spice),
with the header fingers of design/sizing.toml and the keeper width of
design/cells.toml,
at every corner of the locked list, in build/study/keeper. Each run holds a
32-cell column storing a checkerboard with the header off, the same column with
the header held on, and two cells on a rail ramped from VDD to 0.3 V over
1000 s. The states are the ends of 1000 s transients from the stored levels,
with gmin and abstol at 1e-18. An operating point or a DC sweep is not used,
because at the cold corners the leakage that holds a low node is below what
Newton resolves, and they reported every cell lost at ss_1v62_m40 where the
transient keeps them. A cell counts as lost when its high node leads its low
node by no more than half its rail, and the retention voltage is the ramp's rail
where either ramped cell is first lost. The margin is the idle rail less that
voltage. The reduction is the current into VDDA of the header-on column over
that of the idle column.

============= ============ ============ ============ ============ ===========
Keeper        idle VC      margin at    margin at    least margin reduction
(0.42 um W)   sf_1v62_m40  sf_1v62_m40  sf_1v62_85   elsewhere    tt_1v80_85
============= ============ ============ ============ ============ ===========
L = 0.75 um   0.928 V      111 mV       158 mV       440 mV       1.498
L = 1.0 um    0.917 V      100 mV       139 mV       428 mV       1.519
L = 1.5 um    0.898 V      81 mV        123 mV       411 mV       1.537
L = 2.0 um    0.885 V      68 mV        lost         398 mV       1.550
============= ============ ============ ============ ============ ===========

The retention voltage at sf_1v62_m40 is 0.817 V. At L = 2.0 um the idle column
at sf_1v62_85 sits at 0.838 V and loses its stored 1s. Every other column keeps
its checkerboard at every corner with the header on and off. The keeper is
0.42/1.0 um, the shortest that meets the reduction, and the hold margin at
sf_1v62_m40 stays a miss at 100 mV. Other keepers do not help. A width of 0.84
or 1.5 um lowers the rail at sf_1v62_m40 (83 mV at best), and the kit has no
valid model of the 0.42 um hvt device at L = 0.5 or 0.6 um in the ss section,
where ngspice stops on its parameter check. The margin needs a lower retention
voltage at slow PMOS and -40 C, or a keeper whose drop falls at that corner.

tests/test_periphery_checks.py runs the keeper run at tt_1v80_85 and
sf_1v62_m40 for the 0.42/1.0 keeper and compares it with second simulations.
A column of one cell of each state whose currents into VC and VDDA are mirrored
15 times more (tests/cases/idle_mirror.sp) gives the same idle rail, 1.2241 V,
the same currents with the header on and off, 334.4 and 220.1 pA, and so the
same reduction, 1.519. A retention ramp ten times slower
(tests/cases/retention_slow.sp) gives 0.8214 V at sf_1v62_m40 against the
keeper run's 0.8207 V. The test holds the rail and the retention within 10 mV
and the currents within 5 %.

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
bitcell is final). Every device width and length comes from design/cells.toml,
and the header's finger count from design/sizing.toml. Fingers are stacked upwards with the channel
width across the cell. The supplies run as horizontal metal 1 rails along the
bottom and top edges, inside the boundary, and the column nets run as vertical
metal 2 tracks. The boundary is the FIXED_BBOX property of each cell, which Magic
writes to GDS as layer 235/4.

============= ======== ======== ============ ================================
Cell          Width    Height   Area (um2)   Rails and tracks
============= ======== ======== ============ ================================
header        3.5 um   6.17 um  21.595       VDDA rails at both edges,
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
kit's KLayout deck and in Magic's full rules, lvs (9 devices for the header at
6 fingers and 1 for the pre-discharge cell, with all ports matched) and pex.
