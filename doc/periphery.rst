Column periphery
================

Every column ends in a header pair on its rail VC and a pre-discharge cell on
its bitline BLB, which holds the pre-discharge device and a write-0 hold
device. Both cells are exactly one column pitch wide, so a row of them
tiles under the bitcell columns. The drawing scripts are cells/header.tcl and
cells/predischarge.tcl. Their device sizes are in design/cells.toml, and the
header's finger count is in design/sizing.toml. The schematics
cells/header.spice and cells/predischarge.spice are written from those files
by ``orogate netlist header`` and ``orogate netlist predischarge``.

Header pair
-----------

The header PMOS lifts an accessed column to VDDA, and the diode-connected keeper
sets the level of an idle column. The header fingers sit in an n-well tied to
VDDA, which is shared with the bitcell well above. The keeper is an NMOS below
that well, with its drain and gate on VDDA, its source on VC and its body on
the substrate, which a p-tap under the VSS rail ties to VSS. The cell is one
bitcell pitch wide (2.315 um) and 22.54 um high (52.18 um2), of which the 16 um
keeper gate takes most of the height.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
CSB    input     header gate, low for every column of the accessed word
VC     inout     column rail
VDDA   supply    array supply, header sources, keeper drain and gate, n-well
VSS    supply    substrate tap, keeper body
====== ========= ==========================================================

=========== ============================ ======== ======== ======== ======= =======
Device      Type                         Drain    Gate     Source   W (um)  L (um)
=========== ============================ ======== ======== ======== ======= =======
MH1 to MH8  sky130_fd_pr__pfet_01v8_hvt  VC       CSB      VDDA     1.5     0.15
MK          sky130_fd_pr__nfet_01v8      VDDA     VDDA     VC       0.42    16.0
=========== ============================ ======== ======== ======== ======= =======

Each header finger is a separate instance in the schematic, with its body on
VDDA. The finger count is that of design/sizing.toml. A finger drawn across the
column fits only up to the pitch less 0.47 um (two poly endcaps and the poly
space to the next column), and the gate comb on the CSB track lowers that to
1.52 um here, so the fingers are 1.5 um wide. The 8 fingers keep the 12.0 um total of the 6 fingers
of 2.0 um that the former 3.5 um wide cell held. The keeper's drain end lies
more than 15 um from the VSS rail's tap, so it has a p-tap of its own, strapped
down to the rail.

Header width
~~~~~~~~~~~~

The header must carry I_D = I_act + (n - 1) I_idl with at most 80 mV across
itself, for n = 32. ``orogate size`` measures both currents and the header
current per micrometre at every corner and sets the finger count, as the
header sizing page describes. On the 1.5 um finger the header needs
11.34 um at sf_1v98_m40, so it gets 8 fingers (12.0 um). The netlist of that
run, a 32-row column of extracted bitcells, pre-discharge and header cells with
an estimated rail of 2.079 ohm a row and WA and WAB from the extracted column
driver, droops by at most 65.6 mV (sf_1v98_m40, write 0) against the limit of
100 mV. The droop of the extracted sram_32x1, whose rail has 107.6 ohm from
the header drains to row 31 (column page), is not measured yet. The figures
are from::

    orogate size --rows 32 --corners tt,ss,ff,sf,fs --vdd 1.62,1.8,1.98

The table below comes from benches/study/periphery_dc.sp, which
``pytest -s tests/test_periphery_checks.py -k orogate_size`` runs and prints,
at one finger of each device. The test holds its header figures within 0.5 % of
those that ``orogate size`` finds at ss_1v62_m40 and ss_1v62_85 with a deck of
its own (13.81 and 14.22 uA/um in design/sizing.toml).

=============================================== ============== ==============
Figure (ss, 1.62 V)                             -40 C (uA/um)  85 C (uA/um)
=============================================== ============== ==============
header, 1.5 um finger, Vsd = 80 mV              13.81          14.22
pre-discharge, 1.0 um finger, Vds = 50 mV       57.05          38.46
pre-discharge, 1.0 um finger, Vds = 1.5 V       350.37         292.18
=============================================== ============== ==============

Keeper and idle rail
~~~~~~~~~~~~~~~~~~~~

An idle column settles where the keeper current and the off current of the
header equal the leakage of its cells. The rail must be low enough at
tt_1v80_85 for the leakage reduction of 1.5, and high enough above the
retention voltage of the worst mismatched cell at every corner for the hold
margin of 120 mV. The retention of this cell is highest at sf_1v62_m40, where
the slow latch PMOS MP1 holds Q against the fast NMOS leakage of MN6 and MN3. A
PMOS keeper drops most there, because its threshold is slow and rises at
-40 C. A diode-connected NMOS follows the fast NMOS of the sf corner instead,
and its drop shrinks from 85 C to -40 C as the column leakage falls, so the
keeper is an NMOS (nfet_01v8, 0.42/16 um) with its drain and gate on VDDA. It
holds the idle rail at sf_1v62_m40 at 1.172 V against 0.952 V for the 0.42/1.0
hvt PMOS it replaced, at nearly the same rail at tt_1v80_85 (1.240 against
1.231 V).

Retention under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^

``orogate retention`` runs benches/study/retention_mc.sp at every locked
corner on the extracted bitcell. Each run ramps VC from VDD to 0.3 V over
1000 s under 256 mismatched cells of each stored value at ss_1v62_m40,
ss_1v62_85, sf_1v62_m40 and sf_1v62_85, and 128 at the other corners, each an
independent draw of the kit's ``_mm`` section with seed 1. The same deck holds
a mismatched 32-cell column storing a checkerboard for each keeper, with the
header off and its own six fingers, and the idle rail of each corner is read
from that column. The states are the ends of 1000 s Gear transients with gmin
and abstol at 1e-18, from the stored levels held by ``.ic`` while the starting
point is solved. A cell counts as lost when its high node leads its low node by
no more than half its rail. The retention voltage of a cell is the highest
ramped rail at which it is lost, and that of a corner is the worst cell of
either stored value. The hold margin is the column's idle rail less that
voltage. The table is from::

    orogate retention --keepers nfet:0.42:16,pfethvt:0.42:1,pfet:0.42:8,nfet:0.42:8 --jobs 7

The worst cell is the stored value and index of the ramped cell that sets the
retention.

============ ===== =========== =========== ============== ============ ============
Corner       cells retention 1 retention 0 worst cell     idle VC,     margin,
                                                          NMOS 0.42/16 NMOS 0.42/16
============ ===== =========== =========== ============== ============ ============
tt_1v80_27   128   0.693 V     0.591 V     1, cell 24     1.288 V      596 mV
tt_1v80_85   128   0.666 V     0.554 V     1, cell 24     1.234 V      569 mV
ss_1v62_m40  256   0.670 V     0.589 V     1, cell 136    1.319 V      649 mV
ss_1v62_85   256   0.614 V     0.550 V     1, cell 136    1.125 V      511 mV
ff_1v98_m40  128   0.794 V     0.636 V     1, cell 24     1.374 V      580 mV
ff_1v98_85   128   0.738 V     0.571 V     1, cell 24     1.343 V      605 mV
sf_1v62_m40  256   0.888 V     0.715 V     1, cell 141    1.151 V      263 mV
sf_1v62_85   256   0.815 V     0.639 V     1, cell 141    1.035 V      **220 mV**
fs_1v62_m40  128   0.507 V     0.448 V     1, cell 116    1.285 V      779 mV
fs_1v62_85   128   0.496 V     0.423 V     1, cell 107    1.300 V      804 mV
sf_1v98_85   128   0.846 V     0.688 V     1, cell 24     1.335 V      489 mV
fs_1v98_85   128   0.551 V     0.474 V     1, cell 107    1.560 V      1009 mV
============ ===== =========== =========== ============== ============ ============

Every column of the run keeps its checkerboard at every corner. The worst cell
is a stored 1 at every corner. The retention voltage at tt_1v80_27, the corner
of the stretch row, is 0.693 V against its 400 mV.

The other keepers of the same run, on the same mismatched cells:

================== =========== =========== =========== ======================
Keeper             idle VC,    margin,     margin,     least margin
                   sf_1v62_m40 sf_1v62_m40 sf_1v62_85
================== =========== =========== =========== ======================
NMOS 0.42/16       1.151 V     263 mV      220 mV      220 mV at sf_1v62_85
hvt PMOS 0.42/1.0  0.932 V     **44 mV**   **84 mV**   44 mV at sf_1v62_m40
PMOS 0.42/8        0.995 V     **107 mV**  **63 mV**   63 mV at sf_1v62_85
NMOS 0.42/8        1.170 V     282 mV      253 mV      253 mV at sf_1v62_85
================== =========== =========== =========== ======================

The nominal figures of the PMOS keeper hid its miss. Its nominal keeper run
leaves 170 mV at sf_1v62_m40, where the retention of the nominal cell is
0.782 V, while the worst of 256 mismatched cells there retains down to
0.888 V and the mismatched column idles 20 mV lower.

The same 256 cells ramped ten times slower (``--corners sf_1v62_m40 --seconds
10000``) give 0.893 V at sf_1v62_m40, set by the same cell 141, against
0.888 V. The same command with two keepers instead of four, which puts other
mismatch draws on the ramped cells, gave 0.908 V there (design review X5), so
the worst of 256 cells moves by about 20 mV from one set of draws to another.

The hold under mismatch of the bitcell page ran at the idle rails of the PMOS
keeper. ``--hold-seeds 20`` holds 20 runs of 128 mismatched stored 1s for
1000 s at the rail that the NMOS 0.42/16 column reached in the same retention
run, at the five corners where the bitcell study held 2560 cells:

============ ======== ============== ======================
Corner       VC       stored 1 lost  highest QB of a kept 1
============ ======== ============== ======================
ss_1v62_m40  1.319 V  0 of 2560      0.309 V
ss_1v62_85   1.125 V  0 of 2560      0.058 V
sf_1v62_m40  1.151 V  0 of 2560      0.109 V
ff_1v98_m40  1.374 V  0 of 2560      0.315 V
fs_1v98_85   1.560 V  0 of 2560      0.071 V
============ ======== ============== ======================

Keeper and cell candidates
^^^^^^^^^^^^^^^^^^^^^^^^^^

``orogate keeper --keeper-device DEVICE --keeper-lengths L`` runs
benches/study/keeper.sp at every locked corner without mismatch. Each run holds
a 32-cell column storing a checkerboard with the header off, the same column
with the header held on, and two cells on a rail ramped from VDD to 0.3 V over
1000 s, with the settings of the retention run. The reduction is the current
into VDDA of the header-on column over that of the idle column. On the
extracted cell:

================ ============ ============ ============ ==================== ===========
Keeper           idle VC,     idle VC,     idle VC,     least nominal        reduction
(0.42 um wide)   tt_1v80_85   sf_1v62_m40  sf_1v62_85   margin               tt_1v80_85
================ ============ ============ ============ ==================== ===========
hvt PMOS 0.75    1.255 V      0.963 V      0.926 V      182 mV, sf_1v62_m40  1.265
hvt PMOS 1.0     1.231 V      0.952 V      0.907 V      170 mV, sf_1v62_m40  1.277
PMOS 8           1.221 V      1.011 V      0.885 V      174 mV, sf_1v62_85   1.282
PMOS 16          1.179 V      1.004 V      0.838 V      127 mV, sf_1v62_85   1.304
NMOS 8           1.264 V      1.180 V      1.074 V      362 mV, sf_1v62_85   1.260
NMOS 16          1.240 V      1.172 V      1.048 V      336 mV, sf_1v62_85   1.272
================ ============ ============ ============ ==================== ===========

The cell candidates change one device of the drawn cell. They are schematics
with drain and source areas of W x 0.29 um in benches/study/candidates, typed
from the schematic of design/cells.toml, and run with the NMOS 0.42/16 keeper
without mismatch (``--bitcell benches/study/candidates/bitcell_NAME.spice``).
The drawn cell's schematic gives the idle rail and the retention of its
extraction to within 7 mV and the reduction to within 0.01 at the tt, sf and
-40 C corners and at ff_1v98_85, but its idle rail lies 56 to 312 mV higher at
ss_1v62_85 and at fs_1v62_85 and fs_1v98_85, where every margin is above
500 mV.

===================== =========== ========================= ===========
Cell                  retention,  least nominal margin      reduction
                      sf_1v62_m40                           tt_1v80_85
===================== =========== ========================= ===========
as drawn              0.781 V     337 mV at sf_1v62_85      1.263
MN3 nfet_01v8         0.710 V     434 mV at sf_1v62_85      1.165
MN5 nfet_01v8         0.895 V     every stored 1 of the     1.586
                                  header-on column lost at
                                  ff_1v98_m40
MN6 0.42/0.25         0.803 V     304 mV at sf_1v62_85      1.388
MN6 0.42/0.35         0.798 V     315 mV at sf_1v62_85      1.288
MN6 0.42/0.5          0.792 V     336 mV at sf_1v62_85      1.211
MP1 1.26/0.3          0.748 V     373 mV at sf_1v62_85      1.259
===================== =========== ========================= ===========

The MN5 run stopped at fs_1v62_m40 with a collapsed time step (``orogate
keeper`` does not repeat a run), after the other eleven corners had finished,
and its figures are read from their logs. A run with the PMOS 0.42/16 keeper
also lost 16 cells at ff_1v98_m40.

No keeper and no cell tried meets the reduction of 1.5, so the NMOS 0.42/16
keeper is chosen for the margin, on the cell as drawn. A reduction of 1.5 needs
the idle rail near 0.8 V at tt_1v80_85, where the worst mismatched cell
retains down to 0.666 V, but at sf_1v62_m40 the rail must stay above 1.008 V.
A diode keeper would have to drop 1.0 V at tt_1v80_85 and at most 0.61 V at
sf_1v62_m40, while the NMOS drops 0.56 and 0.45 V and the hvt PMOS 0.57 and
0.67 V. The three best attempts at both figures are:

* the NMOS 0.42/16 keeper on the drawn cell: least margin 220 mV at sf_1v62_85 under
  mismatch, reduction 1.272
* MN6 at 0.42/0.25 with the same keeper: reduction 1.388 and 304 mV of
  nominal margin, not confirmed under mismatch. The reduction falls again at
  0.35 and 0.5 um, which points at the kit's length bins more than at the
  device, and a weaker footer lowers the flip point of the stored 1 that
  design review U3 leaves open.
* MN5 at standard threshold: reduction 1.586, but the stored 1 at ff_1v98_m40
  with the header held on is lost in every row, because MN5 no longer carries
  the leakage that holds QB low against the GIDL of MP2 at -40 C.

Where the leakage goes
^^^^^^^^^^^^^^^^^^^^^^

benches/study/leak_parts.sp holds one extracted cell of each stored value at
tt_1v80_85 with VC from a source and BLB, VSS and the well on probes of their
own. ``pytest -s tests/test_periphery_checks.py -k leakage_goes`` prints:

========= ======== ========= ========= ========= ========= ===========
VC        from VC  from well into BLB  into VSS  total     ratio to
                                                           VC = 1.8 V
========= ======== ========= ========= ========= ========= ===========
1.80 V    14.72 pA 1.25 pA   7.97 pA   8.00 pA   15.97 pA  1.000
1.24 V    10.04 pA 2.51 pA   6.80 pA   5.75 pA   12.55 pA  1.272
1.00 V    8.86 pA  2.51 pA   6.27 pA   5.11 pA   11.38 pA  1.404
0.80 V    7.94 pA  2.51 pA   5.82 pA   4.64 pA   10.45 pA  1.528
========= ======== ========= ========= ========= ========= ===========

Half the leakage leaves through the low-threshold switches into the grounded
BLB, and that part falls by only 15 % from 1.8 to 1.24 V. The well current of
the latch PMOS doubles below VDDA but stays a fifth of the total.

Checks
^^^^^^

tests/test_periphery_checks.py runs the keeper run at tt_1v80_85 and
sf_1v62_m40 for the drawn keeper and compares it with second simulations. The
figures below are from ``pytest -s tests/test_periphery_checks.py`` with the
NMOS 0.42/16 keeper and the header of 8 fingers of 1.5 um. A column of one cell
of each state whose currents into VC and VDDA are mirrored 15 times more
(tests/cases/idle_mirror.sp) gives the same idle rail, 1.2402 V, nearly the
same currents with the header on and off, 255.6 against 255.5 pA and 200.9 pA,
and so the same reduction, 1.272. A retention ramp ten times slower
(tests/cases/retention_slow.sp) gives 0.7843 V at sf_1v62_m40 against the
keeper run's 0.7811 V. The retention run without mismatch gives a margin of
392.7 mV there, against 393.1 mV from the idle rail (1.1742 V) and the
retention (0.7811 V) of the keeper run, a deck with its own ramp reader. Eight
mismatched cells of each value ramped over 1000 and 10000 s retain to 0.7881
and 0.7926 V, against 0.8413 and 0.8459 V with the 6-finger header. The
ramped cells follow the keeper columns in the deck, so their mismatch draws
change with the number of header devices (design review X5). No separate run
checked that this is the whole cause. The tests hold rails and retentions within
10 mV, the margin within 5 mV and the currents within 5 %.

Pre-discharge device
--------------------

The pre-discharge NMOS holds BLB at 0 while a write current flows into it
through MN5, and it discharges BLB from its read level before the next access.
Beside it, a write-0 hold NMOS gated by WAB holds BLB during a write 0 only.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
PD     input     gate of the pre-discharge device, high except while a read
                 senses
WAB    input     gate of the write-0 hold device, the column's WAB
BLB    inout     bitline
VSS    supply    sources, substrate tap
====== ========= ==========================================================

=========== ========================== ======== ======== ======= =======
Device      Type                       Drain    Gate     W (um)  L (um)
=========== ========================== ======== ======== ======= =======
MN1, MN2    sky130_fd_pr__nfet_01v8    BLB      PD       1.0     0.15
MN3 to MN8  sky130_fd_pr__nfet_01v8    BLB      WAB      1.0     0.15
=========== ========================== ======== ======== ======= =======

The pre-discharge device is 2.0 um wide and the hold device 6.0 um, drawn as
fingers of 1.0 um that are separate instances in the schematic (``width``,
``fingers``, ``hold_width`` and ``hold_fingers`` of design/cells.toml). In the
linear region a finger has 1.30 kohm um at ss 85 C (table above), so the
pre-discharge device has 650 ohm and both together about 160 ohm.

The write 0 of a stored 1 sets the width that holds BLB. That write stalls with
Q near 0.9 V and QB below ground (bitcell page) while about 63 uA flows into
BLB at fs_1v62_85, and the stall lasts longer the higher BLB sits at the
written row. The pre-discharge device alone leaves BLB at 38 mV at the device
and 62 mV at row 31, where one of 70 mismatch samples of the buffered bench
loses its write 0 (design review H1). The BLB wiring from row 31 to the cell
adds about 24 mV of that, which no width removes. With the hold device, BLB at
row 31 peaks at 33 mV against 60 mV in the write 0 of that sample, which then
completes in 1.80 ns (a copy of its deck that measures BLB at the row 31 end).

The hold device is on only while WAB is high, so a read sees the pre-discharge
device alone. As PD falls at the start of a read, its channel charge and gate
overlap kick the floating bitline below ground, which a wider device would
deepen. A pre-discharge device of 8.0 um holds the write 0, but its kick
flips a stored 0 in reads at sf_1v98_85 (design review H1, and G6 for the
same kick from CSB). WAB rises after PD has grounded the bitline and falls
while PD still holds it, so the hold device adds no kick of its own. Its
6.0 um of gate load the column driver's WAB. On the extracted sram_32x1 at ss_1v62_m40, WAB falls
to 10 % of VDD 0.54 ns after CS (0.51 ns without the hold device), inside
``tdrive`` (0.65 ns), and rises to 90 % 1.26 ns after WE (1.17 ns), which the
write times include (a copy of benches/rewrite/column.sp that measures those
edges).

To discharge a 32-row bitline of 30 fF from a read level of 1.6 V, 48 fC must
be removed. The saturated current of the pre-discharge device, 584 uA, does
this in about 82 ps, and the linear tail down to 20 mV (650 ohm times 30 fF
times ln 25) adds 63 ps, so BLB reaches 0 in about 0.15 ns against the 0.5 ns
allowed.

Layout
------

Both cells are one bitcell pitch wide. The scripts read the pitch and the
bitcell's track positions from build/magic/bitcell/shapes.tcl, which the
bitcell's script writes, so a resized bitcell needs no edit here. Every device
width and length comes from design/cells.toml, and the header's finger count
from design/sizing.toml. Fingers are stacked upwards with the channel width
across the column, and the gate comb of each cell runs up its left side under
the CSB track. The supplies run as horizontal metal 1 rails, 0.48 um tall,
along the bottom and top edges inside the boundary, and the column nets run as
vertical metal 2 tracks. The boundary is the FIXED_BBOX property of each cell,
which Magic writes to GDS as layer 235/4.

============= ======== ======== ============ ================================
Cell          Width    Height   Area (um2)   Rails and tracks
============= ======== ======== ============ ================================
header        2.315 um 22.54 um 52.18        VSS rail at the bottom edge,
                                             VDDA rails above the keeper and
                                             at the top edge, VC (metal 2,
                                             x = 0.83 to 1.13 um, from the
                                             keeper source to the top edge),
                                             CSB (metal 2, x = 0.14 to
                                             0.28 um, from the bottom edge to
                                             the top gate contact)
predischarge  2.315 um 5.82 um  13.47        VSS rails at both edges, PD rail
                                             (metal 1, y = 0.62 to 0.94 um)
                                             across the pitch, BLB (metal 2,
                                             x = 0.49 to 0.63 um, full height),
                                             WAB (metal 2, x = 1.33 to
                                             1.47 um, full height)
============= ======== ======== ============ ================================

The areas are the figures header.area_um2 and predischarge.area_um2 of
signoff's lvs check. The header drains drop onto the VC track and the
pre-discharge drains onto the BLB track. The tiler draws BLB, WAB, WA and CSB
on metal 2 through the periphery, so the header holds no metal 2 on the BLB,
WAB and WA tracks, and the pre-discharge cell none on the CSB and WA tracks.
Its WAB strip lies on the WAB track, and a metal 1 stub between the two
stacks of fingers joins it to the gate comb of the hold device.

The header has an N+ tap under its lower VDDA rail, as nwell.4 and LU.3
require, and a P+ tap under its VSS rail and beside the keeper's drain end,
because Magic's LU.2 rule keeps N diffusion within 15 um of a P+ tap. Its top
VDDA rail has no tap of its own, since the N+ tap of the mirrored bitcell row
lies on that edge. Every header finger lies within 4.1 um of the lower N+ tap.
The pre-discharge cell has a P+ tap under its bottom rail, and the header's
P+ tap lies just above its top rail, so every diffusion is within 2.8 um of
one of them. The PD rail lies just above that rail, so a strip of local
interconnect under the PD rail joins the tap to the sources. The keeper's
channel runs 16 um between its two taps.

Abutting cells put the same net on both sides of their shared edge, so the
rails merge. The pre-discharge cell's top and the header's bottom are both
VSS, and the header's top VDDA rail and n-well meet the VDDA rail and well of
the mirrored bitcell row 0. Tap implants span the pitch and reach the edge they lie
on, so those of abutting cells and of neighbouring columns merge. Every other
shape stays at least 0.2 um inside the top and bottom edges.

Sign-off
--------

signoff/sram.toml lists both cells with the layout build/gds/CELL.gds and the
schematic cells/CELL.spice. The layouts are built by
``make build/gds/header.gds build/gds/predischarge.gds``. A configuration that
includes signoff/sram.limits.toml and lists the two cells, run by
``signoff run CONFIG --only drc,lvs,pex``, passes drc with no violation in the
kit's KLayout deck and in Magic's full rules, lvs (9 devices and 4 ports for
the header at 8 fingers, 8 devices and 4 ports for the pre-discharge cell) and
pex (12.28 and 5.28 fF of wiring). The figures of the pre-discharge cell are
from ``signoff run signoff/sram.toml`` with the write-0 hold device.
