Bitcell
=======

The bitcell holds one bit in a latch of two high-threshold PMOS devices, with
three low-threshold NMOS switches between the storage nodes and the bitline BLB
and a standard-threshold footer that holds Q low while QB is high. Its layout is
described on the bitcell layout page. The sizes are those of design/cells.toml,
from which cells/bitcell.tcl draws the cell and ``orogate netlist bitcell``
writes cells/bitcell.spice. They come from the sizing study under mismatch
below.

====== ============================ ======== ======= ======== ======= =======
Device Type                         Drain    Gate    Source   W (um)  L (um)
====== ============================ ======== ======= ======== ======= =======
MP1    sky130_fd_pr__pfet_01v8_hvt  Q        QB      VC       1.26    0.4
MP2    sky130_fd_pr__pfet_01v8_hvt  QB       Q       VC       1.26    0.25
MN3    sky130_fd_pr__nfet_01v8_lvt  X        WAB     Q        0.42    0.18
MN4    sky130_fd_pr__nfet_01v8_lvt  X        WA      QB       0.84    0.2
MN5    sky130_fd_pr__nfet_01v8_lvt  BLB      WL      X        0.84    0.2
MN6    sky130_fd_pr__nfet_01v8      Q        QB      VSS      0.42    0.15
====== ============================ ======== ======= ======== ======= =======

The cell is 2.315 um wide and 4.99 um high (11.55 um2). The stored 1 is held by
femtoamperes: MP2 pulls QB up and only MN4 in series with MN5 pulls it down,
into the grounded bitline. MN4 and MN5 are therefore twice the minimum width,
and their length of 0.2 um keeps the read of a stored 0, which is a weak write
of 1 through the same branch, from upsetting the cell. MN3 at 0.18 um leaks
less from Q at fast NMOS and low temperature, which lowers the retention
voltage of the stored 1. MP1 is longer than MP2, since it fights MN3 and MN5 in
a write 0 and turns on when QB dips in a read of a stored 0.

Note that MP2's length of 0.25 um sits in another bin of the kit's
pfet_01v8_hvt model than 0.35 um, and a 1.0 um device of that length leaks five
to seven times less at -40 C. Part of the cold hold margin rests on that step
of the model.

Figures
-------

The worst case of each nominal criterion at the drawn sizes, from the nominal
stage of ``orogate study --jobs 7`` (design/bitcell_sweep.csv):

=============================== ==================================== ==========================
Criterion                       Worst case                           Where
=============================== ==================================== ==========================
read, upsets                    none                                 every read corner
read, margin (VDD/2 - peak Q)   790.3 mV                             sf_1v62_m40, WL + 0.19
read, lowest QB                 0.345 V                              sf_1v62_m40, WL + 0.19
read, BLB at WL fall            0.852 V                              fs_1v62_85, WL = VDD
write, t_write                  0.578 ns                             ss_1v62_m40, write 1
retention of the stored 1       0.783 V                              sf_1v62_m40
hold margin, 0.42/1.0 PMOS      169.0 mV                             sf_1v62_m40
leakage reduction, same keeper  1.267 (limit 1.5, missed)            tt_1v80_85
=============================== ==================================== ==========================

The retention and the reduction come from the keeper run of each size with the
header of design/sizing.toml at that time (6 fingers of 2.0 um) and the keeper of that study, a
diode-connected hvt PMOS of 0.42/1.0 um. The keeper has since been replaced by
an NMOS, and under the kit's mismatch the margin of the PMOS keeper at
sf_1v62_m40 is only 44 mV. The column periphery page gives the hold margin and
the reduction of the drawn keeper.

Every write of the study starts from set states, with QB of a stored 1 at
0 V. In the built column the accesses of a column leave QB of its stored 1s
below ground, and every write starts by joining the cell to the grounded
bitline through WA, which brings QB back before WAB takes over (array page).
In a write 0 of a stored 1, QB floats once WA has fallen. The fall of WA and
the fall of Q, through the gate capacitance of the latch, then pull it to
about -0.27 V at fs_1v62_85, where MP1 holds Q near 0.9 V against MN3 and MN5
until MP2 lifts QB. That stall lasts longer the higher the bitline sits under
the write current, which sets the width of the write-0 hold device beside the
pre-discharge device (column periphery page).

Hold under mismatch
~~~~~~~~~~~~~~~~~~~

Every cell of a hold run is an independent draw of the kit's mismatch (the
``_mm`` sections), 128 cells a run, one seed a run. The cells start from the
stored levels, held by ``.ic`` while the starting point is solved, and run
1000 s of Gear transient with gmin and abstol at 1e-18. A cell keeps its state
while its high node leads its low node by more than half the rail. The
figures below are from the confirmation stage of ``orogate study --jobs 7``
(design/bitcell_mismatch.csv), with VC at VDD (the header held on) and at the
idle rail of the keeper run at that corner with the 0.42/1.0 hvt PMOS keeper
of the study. The idle rails of the NMOS keeper that replaced it are held in
the same way by ``orogate retention --hold-seeds 20`` (column periphery page,
Keeper and idle rail).

=================== ======= =========================== ==================== ====================
Corner              VC (V)  stored 1 lost               highest QB of a 1    stored 0 lost
=================== ======= =========================== ==================== ====================
ss_1v62_85          1.62    0 of 2560                   0.069 V              0 of 128
ss_1v62_85          1.17    0 of 2560                   0.057 V              0 of 128
ss_1v62_m40         1.62    0 of 2560                   0.564 V              0 of 128
ss_1v62_m40         1.39    0 of 2560                   0.373 V              0 of 128
sf_1v62_m40         1.62    0 of 2560                   0.456 V              0 of 128
sf_1v62_m40         0.95    0 of 2560                   0.099 V              0 of 128
fs_1v98_85          1.98    0 of 2560                   0.268 V              0 of 128
fs_1v98_85          1.90    0 of 2560                   0.118 V              0 of 128
ff_1v98_m40         1.98    **2 of 2560**               0.769 V              0 of 128
ff_1v98_m40         1.35    0 of 2560                   0.284 V              0 of 128
ss_1v98_m40         1.98    0 of 128                    0.829 V              0 of 128
ss_1v98_m40         1.37    0 of 128                    0.349 V              0 of 128
fs_1v98_m40         1.98    0 of 128                    0.870 V              0 of 128
fs_1v98_m40         1.39    0 of 128                    0.386 V              0 of 128
=================== ======= =========================== ==================== ====================

The other seven locked corners keep every cell at both rails, 128 cells of
each stored value (design/bitcell_mismatch.csv). ss_1v98_m40 and fs_1v98_m40
are crossings of the specification's ranges outside the locked list.

The stored 1 with the header held on at ff_1v98_m40 is the only condition that
loses cells. Scaling the kit's mismatch (``mismatch_factor``) on the 128 cells
of seed 1 there, the first cell flips between 1.31 and 1.47 times the kit's
mismatch (the bisection stops at a step of 0.1 or less); the two cells lost at
the kit's mismatch are in other seeds. At
-40 C the stored 1 settles high and the footer conducts, so a cell storing 1
draws from VC, on the mean of the mismatched cells, 1.36 uA at ff_1v98_m40,
0.64 uA at ss_1v98_m40 and 0.79 uA at fs_1v98_m40 at VC = 1.98 V, against
0.24 nA at ss_1v62_m40.

Flip levels
~~~~~~~~~~~

For each cold corner the cells of seed 1 are started again with QB of the
stored 1 raised, and the highest start from which each cell recovers is found
by bisection over eight runs with the same seed, so every run holds the same
cells. The margin of a cell is that level less its settled QB.

============== =============================== ======================================
Corner         least margin over 128 cells     note
============== =============================== ======================================
ss_1v62_m40    113 mV
sf_1v62_m40    144 mV
fs_1v62_m40    142 mV
ff_1v98_m40    70 mV
ss_1v98_m40    47 mV
fs_1v98_m40    47 mV over 127 cells            1 cell undecided: it recovers from a
                                               start at its settled QB but not from a
                                               lower one, so the bisection does not
                                               apply
============== =============================== ======================================

Read and write under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

256 mismatched cells, each on its own 32-row bitline (whose devices are
mismatched too), read a stored 0 with WL at VDD and at VDD + 0.19 V, and write
1 and 0 from the opposite state.

================= ============================================================
Corner            Result
================= ============================================================
ss_1v62_85        read: no upset, lowest QB 0.538 V
fs_1v62_85        read: no upset, lowest QB 0.679 V
sf_1v62_m40       read: no upset, lowest QB 0.326 V
fs_1v62_m40       write: slowest 0.527 ns, none past 3 ns
fs_1v62_85        write: slowest 0.608 ns, none past 3 ns
================= ============================================================

Extracted cell
~~~~~~~~~~~~~~

``orogate study --extracted build/extracted/bitcell.spice --cwire 1.19`` runs the
hold under mismatch, the reads and both writes on the cell that
``signoff extract`` wrote from the layout. The bitline carries 1.19 fF of
extracted BLB wiring a cell.

======================================= =============================================
Check                                   Result
======================================= =============================================
hold, ss_1v62_85, VC = 1.62 V           0 of 1280 lost, highest QB 0.071 V
hold, ss_1v62_m40, VC = 1.62 V          0 of 1280 lost, highest QB 0.569 V
read, ss_1v62_85, WL = VDD / + 0.19     peak Q 0.021 V, lowest QB 0.663 / 0.634 V
read, fs_1v62_85, WL = VDD / + 0.19     peak Q 0.022 V, lowest QB 0.833 / 0.792 V
read, sf_1v62_m40, WL = VDD / + 0.19    peak Q 0.009 V, lowest QB 0.398 / 0.390 V
write, ss_1v62_m40                      write 1 0.809 ns, write 0 0.448 ns
======================================= =============================================

The extracted write 1 is 0.23 ns slower than the study's, and the extracted read
keeps QB higher, so the estimated junctions of the study are on the safe side
for the read and not for the write.

Cold hold
---------

``orogate coldhold`` settles a stored 1 with a 1000 s transient, reads the
current of each device into QB from the model's own terms (channel, GIDL and
junction), and finds the flip point from a copy of the cell whose QB is held by
a source at 10 mV steps, each step held for 1000 s. The run below is of the
drawn sizes, with VC = VDDA.

============== ============ ========== ========= =============== ============ ==============
Corner         QB settled   flip point margin    MP2 GIDL (A)    MN4 (A)      idle from VC
============== ============ ========== ========= =============== ============ ==============
ss_1v62_m40    0.453 V      0.630 V    177 mV    4.27e-17        -4.30e-17    11.5 pA
ss_1v62_85     0.028 V      0.664 V    636 mV    8.37e-15        -5.60e-13    1.60 pA
sf_1v62_m40    0.265 V      0.520 V    255 mV    6.02e-16        -6.03e-16    20.8 pA
ff_1v98_m40    0.649 V      0.730 V    81 mV     3.56e-16        -3.56e-16    906 nA
ss_1v98_m40    0.769 V      0.785 V    15.5 mV   4.75e-17        -4.52e-17    574 nA
fs_1v98_m40    0.814 V      0.850 V    36.4 mV   2.77e-17        -2.75e-17    651 nA
============== ============ ========== ========= =============== ============ ==============

The mechanism of the design review is confirmed at -40 C. QB of a stored 1 is
pulled up almost wholly by the gate-induced drain leakage of MP2, whose model
term does not change with temperature, and pulled down by the subthreshold
current of MN4 towards X and BLB. MP2's channel current is below 1e-19 A and
the junction currents are near 2e-20 A there. At 85 C the junctions dominate
instead: MP2's drain junction pushes QB up with 5.5e-13 A against MN4's
channel and junction, and GIDL is about 1 % of the pull-up. The flip point is
set by MP1 against MN6. At 1.98 V and -40 C the settled QB lies within 16 to
36 mV of it at slow NMOS, and the footer conducts, which is why the header is
sized by the cold idle current. The same run on the extracted cell gives the
same levels within 7 mV. The gmin of 1e-18 S adds about 1e-18 A across
MP2's junction, which moves the settled level by about 1 mV.

The cell drawn before the resize (MP1 1.0/0.5, MP2 1.0/0.35, every switch
0.42/0.15) settled at 0.621 V against a flip point of 0.627 V at ss_1v62_m40
(7 mV), and lost its stored 1 at ss_1v98_m40 and fs_1v98_m40, where the push
of GIDL exceeded the pull of MN4 at every level of QB.

The figures leave two levers. The flip point is set by MP1 against MN6, and a
longer footer lowers it, which the study found to cost more than it gains. The
other is the rail that an accessed column holds: at VC = 1.62 V every corner
keeps a margin above 110 mV under mismatch, and the losses and thin margins
are all at VC = 1.98 V and -40 C.

Known misses
------------

======================================== ============================================ ==============================
Case                                     Figure                                       Run
======================================== ============================================ ==============================
stored 1 under mismatch, ff_1v98_m40,    2 of 2560 lost; first flip of 128 cells at   ``orogate study``
VC = VDD (header held on)                between 1.31 and 1.47 times the kit's
                                         mismatch (seed 1)
leakage reduction at tt_1v80_85          1.272 on a checkerboard column with the      ``orogate keeper``
                                         NMOS 0.42/16 keeper, lower on a column
                                         storing all 0; no keeper or cell tried
                                         reaches 1.5
flip level at fs_1v98_m40 (crossing)     1 of 128 cells undecided, 47 mV least over   ``orogate study``
                                         the other 127
======================================== ============================================ ==============================

No size of the sweep is shown to keep every cell at ff_1v98_m40 with the
header held on: the screen ran 128 cells a size, and the confirmation of 2560
cells ran only for the chosen size and the runner-up. The three best attempts
at that condition are the chosen size (2 of 2560 lost, highest kept QB
0.769 V), the runner-up with MP1 at 0.5 um (4 of 2560 lost, 0.764 V, and 2 of
128 lost at fs_1v98_m40, design/bitcell_mismatch.csv) and, from the screen,
the sizes with MN4 at 1.0/0.15, whose highest kept QB there on 128 cells was
0.663 to 0.670 V against 0.730 V of the chosen size, but which were not
confirmed on 2560 cells and have the larger outlines of 12.2 to 12.6 um2.

The reduction is the keeper's row of the specification, and its cause is in
the cell's leakage. Whatever enters an idle cell through VC and through its
VDDA well leaves it through BLB and VSS, and at tt_1v80_85 one cell of each
stored value sends 15.97 pA into them at VC = 1.8 V and still 12.55 pA at
1.24 V, a ratio of 1.27: the low-threshold switches leak from the high node
through X into the grounded BLB, and that leakage falls little with the drain
voltage. The ratio reaches 1.5 only near VC = 0.8 V (benches/study/leak_parts.sp,
column periphery page). That page gives the keeper and cell candidates and the
three best attempts at both figures. The leakage of a stored 0 falls less with the
rail than that of a stored 1. One extracted cell draws 7.55 pA at VC = 1.8 V
and 6.71 pA at 1.24 V storing 0, against 8.42 and 5.84 pA storing 1 (a copy of
that bench printing each cell's current), so a column storing all 0 reduces
less than the checkerboard of the 1.272.

Sizing study
------------

``orogate study`` sizes the cell in three stages. Every bench simulates the
schematic that ``orogate netlist`` writes, with the drain and source areas
estimated as W x 0.29 um, on ideal sources with 50 ps edges. The nominal read
and write decks sweep every size as a parameter in one run; the keeper and hold
runs write the sizes of one cell into its netlist.

Candidates
~~~~~~~~~~

The candidates are every combination of wp 1.0 and 1.26 um, lp1 0.4 and
0.5 um, lp2 0.25 um, MN3 0.42/0.15 and 0.42/0.18, MN4 0.84/0.2, 1.0/0.15 and
1.0/0.2, MN5 0.84/0.2 and 1.0/0.2, and the footer at 0.42/0.15 um, 48 sizes.
They were chosen around
the direction of a schematic exploration with mismatch, run outside the
repository, which found that MN4 and MN5 near 0.84 um hold the stored 1 at
85 C, that MP2 must stay at 1.26/0.25 um for the read of a stored 0 at 85 C,
and that a longer footer lowers the flip point.

Stages
~~~~~~

============ =========================================================== ====================================
Stage        Runs                                                        Pass
============ =========================================================== ====================================
nominal      read of a stored 0 at sf_1v62_m40, tt_1v80_27, ss_1v62_85   no read upset, both writes within
             and fs_1v62_85 with WL at VDD and VDD + 0.19 V; write 1 at  3 ns, retention of the stored 1 at
             VC = VDD - 0.1 V and write 0 at VC = VDD at the 12 locked   sf_1v62_m40 at most 0.797 V
             corners, ss_1v98_m40 and fs_1v98_m40; the keeper run at
             sf_1v62_m40 and tt_1v80_85
hold screen  128 mismatched cells storing 1 at VC = VDD at ss_1v62_85,   no cell lost at a locked corner
             ss_1v62_m40, sf_1v62_m40, fs_1v98_85, ff_1v98_m40,
             ss_1v98_m40 and fs_1v98_m40
confirm      the chosen size and the runner-up: both stored values at     the figures of the tables above
             both rails at every corner, 2560 cells at the five corners
             above, the mismatch factor, 256 reads and writes under
             mismatch, and the flip levels of the chosen size
============ =========================================================== ====================================

The retention target of 0.797 V is the idle rail of the keeper at sf_1v62_m40
(0.917 V with the cell drawn before) less the 120 mV margin of the
specification. The hold margin and the reduction also depend on the keeper,
which is chosen after the cell, so their figures are reported and gate nothing
here; a keeper run whose stored pattern breaks fails the size. The chosen size
is the smallest that passes, then the one with fewer flips at the worse of the
two crossings, then the lower highest QB of a kept 1 at the locked corners.

Of the 48 sizes, 11 met the nominal criteria, all with MN3 at 0.42/0.18 and wp
1.26 um, and all 11 kept every cell of the screen at the locked corners, where
the highest kept QB was always at ff_1v98_m40 with the header held on. The
length of MN3 sets the retention (0.780 to 0.798 V at sf_1v62_m40 with 0.18 um,
0.805 to 0.827 V with 0.15 um), and 22 of the 24 sizes with wp 1.0 um upset a
read of a stored 0. The chosen size and the runner-up share the smallest
outline, 11.55 um2, and the tie went to the chosen size, which lost no cell of
the screen at the crossings against 2 of 128 at fs_1v98_m40.

Method notes
~~~~~~~~~~~~

The hold runs start from ``.ic`` without ``uic``. With ``uic`` the body nodes
that the kit's models add to every MOSFET start at 0 V and forward-bias the
PMOS drains for the first nanoseconds, which flipped every stored 1 at
VC = 1.0 V in the exploration although a slow ramp of VC keeps it down to
0.81 V. A run whose time step collapses, as a stored 0 at fs_1v62_m40 and the
raised starts of the flip levels did, is run again with a maximum step of 1 s,
since ngspice ties its least step to the maximum step, and if it collapses
again, once more with 200 Newton iterations a time point (``.option
itl4=200``). No tolerance changes. A finished hold, Monte Carlo read or write, or nominal
read or write run is read again instead of repeated when its deck and files are
unchanged; the keeper runs and the second simulations of ``run_checks`` run
again every time.

Each kind of figure is compared once with a second simulation at the chosen
size by ``run_checks``: the read again with 1 ps steps (benches/study/
read_timestep.sp), the BLB level against the charge the cell delivered
(read_charge.sp), the slowest write with 1 ps steps (write_timestep.sp) and
16 mismatched cells at ss_1v62_m40 held ten times longer. tests/test_mismatch.py
compares four cells of one seed after 1000 s and 10000 s in every CI run, and
tests/test_study.py the read and write decks against their second simulations.

Reproduction
------------

``make study JOBS=7`` runs ``orogate study --jobs 7`` and writes
design/bitcell_sweep.csv and design/bitcell_mismatch.csv. The nominal stage
took 5 minutes and the hold screen 13 minutes on 6 jobs; in the rerun of
``orogate study --jobs 7`` that wrote the present files, the nominal stage took
111 s. The confirmation of
one size takes about an hour of wall time on 7 jobs, most of it in the runs of
2560 cells at -40 C. Every ngspice run uses one thread and its own folder under
build/study.
