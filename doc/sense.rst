Sense inverter
==============

The sense inverter turns the bitline BLB of a column into its read output SO.
BLB is held at 0 by the pre-discharge device until a read starts. A read of a
stored 0 lets QB of the accessed cell charge BLB through MP2, MN4 and MN5,
while a read of a stored 1 leaves BLB near 0, so SO equals the stored Q. The
cell sits at the foot of the column, below the pre-discharge cell. The drawing
script is cells/sense.tcl, the device sizes are the [sense] table of
design/cells.toml, and ``orogate netlist sense`` writes cells/sense.spice from
that table.

====== ============================ ======== ======= ======== ======= =======
Device Type                         Drain    Gate    Source   W (um)  L (um)
====== ============================ ======== ======= ======== ======= =======
MN1    sky130_fd_pr__nfet_01v8_lvt  SO       BLB     VSS      1.0     0.35
MP1    sky130_fd_pr__pfet_01v8_hvt  SO       BLB     VDD      0.42    1.0
====== ============================ ======== ======= ======== ======= =======

The body of MN1 is the substrate, tied to VSS, and that of MP1 is the cell's
own n-well on VDD.

====== ========= ==========================================================
Port   Direction Function
====== ========= ==========================================================
BLB    input     bitline, gate of both devices
SO     output    read output, high while BLB is below the switching voltage
VDD    supply    MP1 source and n-well
VSS    supply    MN1 source and substrate tap
====== ========= ==========================================================

Switching voltage
-----------------

The rows read_high_margin and read_low_margin of the specification need at
least 100 mV between the switching voltage and each read level of BLB at
every locked corner. The read level of a stored 0 is lowest at slow NMOS and
1.62 V, about 0.82 V at fs_1v62_m40 (design review R7) and 0.852 V at
fs_1v62_85 among the read corners of the bitcell study (bitcell page,
Figures). A balanced inverter switches near VDD/2, which is 0.81 V at
1.62 V and leaves no margin there, so the inverter is skewed to a low switching voltage by a strong NMOS
and a weak PMOS.

The switching voltage VSW is the level at which SO equals BLB. It is lowest
at sf, where the NMOS is fast and the PMOS slow, and highest at fs and 1.98 V.
The high margin is tightest at fs_1v62_m40, where the switching voltage is
high and the read level of a stored 0 low at the same time. Strengthening
the NMOS or weakening the PMOS lowers VSW but adds gate capacitance to BLB,
which slows the read and takes more charge from QB of the cell being read. The
candidates below were run with ``orogate sense --jobs 4 --extracted
benches/sense/candidates/sense_NAME.spice``. Their netlists hold the drawn
cell's extracted wiring. The drawn row is the run on the extracted cell,
without ``--extracted``.

=============== ======================== =========== ========================= ======= ========
Candidate       MN1, MP1                 VSW at      least and greatest VSW    spread  BLB load
                                         fs_1v62_m40                                   (charge)
=============== ======================== =========== ========================= ======= ========
study_estimate  nfet 1.0/0.15,           0.804 V     0.613 V (sf_1v62_m40),    299 mV  3.58 fF
                pfet 0.42/0.15                       0.912 V (fs_1v98_85)
short_pfet      nfetlvt 1.0/0.15,        0.624 V     0.474 V (sf_1v62_85),     213 mV  6.54 fF
                pfet 0.42/1.0                        0.687 V (fs_1v98_85)
short           nfetlvt 1.0/0.15,        0.600 V     0.451 V (sf_1v62_85),     220 mV  6.44 fF
                pfethvt 0.42/1.0                     0.671 V (fs_1v98_85)
svt_nmos        nfet 1.0/0.35,           0.614 V     0.511 V (sf_1v62_m40),    208 mV  7.29 fF
                pfethvt 0.42/1.0                     0.719 V (fs_1v98_85)
svt_pmos        nfetlvt 1.0/0.35,        0.585 V     0.476 V (sf_1v62_85),     182 mV  7.43 fF
                pfet 0.42/1.0                        0.658 V (fs_1v98_85)
wide            nfetlvt 2.0/0.5,         0.538 V     0.421 V (sf_1v62_85),     147 mV  14.56 fF
                pfet 0.42/2.0                        0.568 V (fs_1v98_85)
drawn           nfetlvt 1.0/0.35,        0.560 V     0.453 V (sf_1v62_85),     187 mV  7.33 fF
                pfethvt 0.42/1.0                     0.640 V (fs_1v98_85)
=============== ======================== =========== ========================= ======= ========

The inverter that the sizing study placed on its bitline (study_estimate)
switches at 0.804 V at fs_1v62_m40 and would leave no high margin there. The
low-threshold NMOS lowers VSW by 54 mV against nfet_01v8 of the same size
(svt_nmos). The high-threshold PMOS weakens the pull-up without more gate
area and lowers VSW at fs_1v62_m40 by 25 mV against pfet_01v8 (svt_pmos),
for 5 mV more spread. The NMOS is 0.35 um long because the 0.15 um device
follows the corners more (short, 220 mV of spread) and switches 40 mV higher
at fs_1v62_m40. The wide candidate has the least spread found, 147 mV, but
doubles the load on BLB to gain 22 mV at fs_1v62_m40, so the drawn pair is
the one with the lowest VSW at fs_1v62_m40 at a load near 7 fF.

At fs_1v62_m40 the drawn inverter leaves about 260 mV below the 0.82 V read
level of a stored 0, and at sf_1v62_85 its least switching voltage of 0.453 V
leaves about 450 mV above a BLB that stays near 0. The switching voltage sits
in the upper part of the window because a lower one costs load faster than it
gains margin.

Every locked corner, on the extracted cell (``orogate sense --jobs 4``):

============ =======
Corner       VSW (V)
============ =======
tt_1v80_27   0.559
tt_1v80_85   0.550
ss_1v62_m40  0.514
ss_1v62_85   0.512
ff_1v98_m40  0.602
ff_1v98_85   0.573
sf_1v62_m40  0.455
sf_1v62_85   0.453
fs_1v62_m40  0.560
fs_1v62_85   0.555
sf_1v98_85   0.540
fs_1v98_85   0.640
============ =======

VSW is 0.559 V at tt_1v80_27. The least is 0.453 V at sf_1v62_85 and the
greatest 0.640 V at fs_1v98_85, a spread of 187 mV.

Method
~~~~~~

benches/sense/sweep.sp sweeps BLB from 0 to VDD in 1 mV steps with SO
unloaded, and VSW is found by linear interpolation where SO crosses BLB. The
sweep must start with SO above BLB, end with it below and cross once.
benches/sense/ramp.sp ramps BLB from 0 to VDD over 10 us at tt_1v80_27 as a
second method, which gives 0.560 V, 1.0 mV above the sweep. tests/test_sense.py
holds the two within 5 mV on the drawn cell and checks both benches against
an ideal inverter of gain -2, whose switching voltage is VDD/3.

BLB load
--------

The extracted netlist holds 1.25 fF of wiring on BLB: 0.68 fF to VSS, 0.37 fF
to VDD and 0.20 fF to SO. benches/sense/charge.sp steps BLB from 0 to 0.8 V at
tt_1v80_27 and integrates the current of the BLB source. The charge divided by
the step is 7.33 fF (``orogate sense --jobs 4``), which includes the gates
and the fall of SO through the gate-to-drain capacitance. That is about a
fifth of the 35 fF of wiring that the sizing study assumes for a 32-row
bitline.

A hand estimate from the kit's model parameters lies 2 % below it. The oxide
capacitance is 8.32 fF/um2 for MN1 (toxe 4.148 nm) and 8.16 fF/um2 for MP1
(toxe 4.23 nm). MP1 is inverted over nearly the whole step, since its source-gate
voltage falls from 1.8 to 1.0 V against a threshold of 1.0 V. MN1 inverts
above its threshold of 0.55 V. Both thresholds are those that ngspice's
``show`` gives at tt_1v80_27 with BLB at 0.8 V and SO at 0.9 V. SO falls from
1.8 V to 0 during the step.

============================================================= ====
Part                                                          fF
============================================================= ====
extracted wiring                                              1.25
BLB to SO wiring, charged again by the 1.8 V fall of SO       0.44
MP1 gate, 8.16 fF/um2 x 0.42 um2                              3.43
MN1 gate over the last 0.25 V of the step, 2.91 fF x 0.25/0.8 0.91
MN1 gate-source overlap, 0.24 fF/um x 1.0 um                  0.24
MN1 gate-drain overlap, 0.24 fF x (0.8 + 1.8)/0.8             0.78
MP1 overlaps and fringe, with the same fall of SO             0.13
total                                                         7.18
============================================================= ====

The gate of MP1 is the largest part, so the PMOS is weakened by its threshold
and by a length of 1.0 um rather than by a longer channel. tests/test_sense.py
checks the charge bench against a 10 fF capacitor within 1 %.

Layout
------

The cell is exactly one column pitch wide, 2.315 um as read from the bitcell's
shapes (build/magic/bitcell/shapes.tcl), and 4.51 um high (10.44 um2). The
devices are stacked with their channel width across the cell and their channel
length upwards. A poly strip under the BLB track joins the two gates and
carries the BLB contact between the devices.

============= =========== ===================================================
y (um)        Layer       Contents
============= =========== ===================================================
0 to 0.48     metal 1     VDD rail across the pitch, over an N+ tap
0 to 2.50     n-well      across the pitch, shared with the next column
0.74 to 2.32  diffusion   MP1, source below
2.58          poly        BLB contact on the gate strip, SO via beside it
2.84 to 3.77  diffusion   MN1, drain below
4.03 to 4.51  metal 1     VSS rail across the pitch, over a P+ tap
============= =========== ===================================================

The column tracks on metal 2, in um from the left edge:

===== ============== =========================================================
Net   x              In this cell
===== ============== =========================================================
CSB   0.14 to 0.28   free of metal 2
BLB   0.49 to 0.63   input, full height, with the via pad of the gate contact
VC    0.83 to 1.13   free of metal 2
WAB   1.33 to 1.47   free of metal 2
WA    1.68 to 1.82   free of metal 2
SO    2.00 to 2.14   output, from the bottom edge up to the via at 2.58 um
===== ============== =========================================================

The SO via pad spans 1.96 to 2.22 um, so it keeps the 0.14 um metal 2 space
from the WA track and from the next column's CSB track. The ports are
labelled on the BLB and SO tracks and on the two rails. Both tap implants
span the pitch and reach their edge, so the NSDM of the VDD tap merges with
that of the cell below and the PSDM of the VSS tap with that of the
pre-discharge cell's VSS tap above. The n-well ends 2.01 um below the top
edge, so it keeps far more than the 1.27 um n-well space from the header's
VDDA well above the pre-discharge cell. Every other shape keeps at least
0.2 um inside the top and bottom edges.

Sign-off
--------

``make build/gds/sense.gds`` draws the cell. A trial configuration that
includes signoff/sram.limits.toml and lists the sense cell alone, run as
``signoff run CONFIG --only drc,lvs,pex -v``, gives no violation in the kit's
KLayout deck and in Magic's full rules, a match of 2 devices and 4 ports, and
2.72 fF of wiring (sense.wiring_fF) at an area of 10.441 um2
(sense.area_um2). ``signoff extract CONFIG sense`` writes
build/extracted/sense.spice, which ``orogate sense`` reads. DRC in both decks
also passes for two cells side by side at one pitch, for the same pair with
the CSB, WAB and WA tracks drawn over its full height, and for the pair under
two pre-discharge cells. These placements were made by a script that is not
kept in the repository.

Not covered
-----------

* The inverter is run without the kit's mismatch, so the switching voltage
  of a single column can lie outside the corner spread.
* There is no read bench yet. The margins above use read levels from the
  bitcell study and the design review, not from a read of the column with
  this inverter, and the read time with its load is not measured.
* SO is unloaded in every bench, since the column's output stage is not
  drawn.
* The bottom edge is checked only against another sense cell, since the
  column driver below it is not drawn yet.
* The extraction holds capacitance only, with no wire resistance.
