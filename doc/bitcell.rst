Bitcell
=======

The bitcell holds one bit in a latch of two high-threshold PMOS devices, with
three low-threshold NMOS switches between the storage nodes and the bitline BLB
and a standard-threshold footer that holds Q low while QB is high. Its layout is
described on the bitcell layout page. The sizes below come from the schematic
sizing study on this page and the hold check of the extracted cell under
Choice.

====== ============================ ======== ======= ======== ======= =======
Device Type                         Drain    Gate    Source   W (um)  L (um)
====== ============================ ======== ======= ======== ======= =======
MP1    sky130_fd_pr__pfet_01v8_hvt  Q        QB      VC       1.0     0.5
MP2    sky130_fd_pr__pfet_01v8_hvt  QB       Q       VC       1.0     0.35
MN3    sky130_fd_pr__nfet_01v8_lvt  X        WAB     Q        0.42    0.15
MN4    sky130_fd_pr__nfet_01v8_lvt  X        WA      QB       0.42    0.15
MN5    sky130_fd_pr__nfet_01v8_lvt  BLB      WL      X        0.42    0.15
MN6    sky130_fd_pr__nfet_01v8      Q        QB      VSS      0.42    0.15
====== ============================ ======== ======= ======== ======= =======

The cell is 2.06 um wide and 4.23 um high (8.71 um2). The latch is asymmetric.
MP1 fights MN3 and MN5 in a write 0 and turns on when QB dips in a read of a
stored 0, so a long MP1 helps both. MP2 holds QB up in that read and must stay
strong. No latch with equal PMOS devices meets the three criteria below.

The sizes are those of design/cells.toml, from which cells/bitcell.tcl draws the
cell and ``orogate netlist bitcell`` writes cells/bitcell.spice. They meet every
criterion of the schematic sizing study below. On the extracted cell they keep
every stored state at every corner of the locked list, with the header on and
off, but the hold margin at sf_1v62_m40 is 100 mV against the 120 mV of the
specification, and the stored 1 is lost under mismatch at the ss corners. Both
are listed under Known misses and stand on signoff/pending.

Figures
-------

The worst case of each criterion of the study at the drawn sizes, from the
sweep of ``make study JOBS=7``:

============================ ========================================== ======================
Criterion                    Worst case at the chosen size              Corner
============================ ========================================== ======================
read, upsets                 0 of 4 reads                               every read point
read, margin (VDD/2 - peak Q) 761.6 mV                                  sf_1v62_m40, WL + 0.19
read, lowest QB              0.303 V                                    sf_1v62_m40, WL + 0.19
read, BLB at WL fall         0.937 V                                    sf_1v62_m40, WL = VDD
write, t_write               0.787 ns, write 1                          ss_1v62_m40
hold, states lost            0 of 48                                    every corner
hold, margin                 201.2 mV                                   ff_1v98_m40, VC = 1.98
============================ ========================================== ======================

Second simulations
------------------

Each kind of figure of the study is compared once with a second simulation at
the drawn sizes. ``run_checks`` of src/orogate/study.py runs them for the size
that the study picks, and tests/test_study.py runs the read, the hold point and
the footer threshold of the drawn sizes in every CI run. The read is run again
with 1 ps steps (benches/study/read_timestep.sp), with its peak of Q, lowest QB
and BLB at WL fall found from the written waveforms at the edges where WL
crosses VDD/2. The write is run again with 1 ps steps and interpolated
crossings (benches/study/write_timestep.sp), the hold point as a transient of
100 s from the stored levels (benches/study/hold_transient.sp), and the footer
threshold on MN6 alone (benches/study/footer_threshold.sp), once as printed at
the bias of the hold point and once extrapolated from its linear region. The
figures below are from ``run_checks`` on a sweep of the drawn size.

============================================= ================================================ ===========
Figure                                        Comparison                                       Tolerance
============================================= ================================================ ===========
peak Q, sf_1v62_m40, WL = VDD and WL + 0.19   0.0315 and 0.0385 V in the sweep (up to 10 ps    10 mV
                                              steps), 0.0266 and 0.0346 V with 1 ps steps
read margin, tt_1v80_27, WL + 0.19            0.7616 V, and 0.7640 V                           10 mV
lowest QB, sf_1v62_m40, WL = VDD and WL + 0.19 0.3102 and 0.3033 V, and 0.3117 and 0.3048 V    10 mV
BLB at WL fall, sf_1v62_m40, both WL levels   0.9368 and 0.9728 V, and 0.9371 and 0.9728 V     10 mV
t_write at ss_1v62_m40                        write 1 0.7875 ns and write 0 0.4775 ns in the   20 ps
                                              sweep, 0.7928 and 0.4813 ns with 1 ps steps
hold point, stored 1 at ff_1v98_m40,          QB 0.5880 V in the sweep, 0.5866 V after 10 s    10 mV
VC = 1.98 V                                   and 100 s of transient
footer threshold at ff_1v98_m40, VC = 1.98 V  0.7892 V in the sweep, 0.7892 V printed for MN6  2 mV and
                                              alone, 0.7573 V extrapolated                     50 mV
============================================= ================================================ ===========

The sweep's coarser steps put the peak of Q about 5 mV high, which is on the
safe side. The hold comparison agrees on the study's own cell. It does not
cover the difference between that cell and the extracted one, which is why the
choice rests on the extracted check. The printed threshold hardly moves with
the drain voltage, and at ff_1v98_m40 with 1.98 V on its drain MN6 already
conducts 100 nA W/L at a gate voltage of 0.602 V. The stored 1 of the drawn
cell (QB at 0.588 V there) is therefore about 14 mV from that point although
the criterion reports 201 mV of margin (design review P3).

Known misses
------------

======================================== ============================================ =====================================
Case                                     Figure                                       Run
======================================== ============================================ =====================================
hold margin at sf_1v62_m40               100 mV with the 0.42/1.0 keeper (limit 120), ``orogate keeper``
                                         best 111 mV with 0.42/0.75, which misses
                                         the leakage reduction
stored 1 under mismatch at ss_mm 85 C    7 to 14 of 40 cells lost at VC = 1.62 V,     review runs of design review E1, not
                                         also at 1.25 V and 1.0 V                     in the repository and not reproducible
                                                                                      here
stored 1 at VC = VDD, ss_1v98_m40 and    lost in a 1000 s transient (corners outside  ``orogate size``
fs_1v98_m40                              the locked list)
retention at tt_1v80_27                  about 0.68 V against the 400 mV stretch      review runs of design review E3, not
                                                                                      reproducible here
======================================== ============================================ =====================================

The margin at sf_1v62_m40 is set by the retention of the stored 1, 0.817 V,
where the long MP1 can no longer hold Q up against the leakage of the fast
NMOS devices at -40 C. The mismatch loss comes from the stored 1, whose QB is
held low by a net current of tens of femtoamperes. Widening MN4 and MN5 to
0.84 um kept every cell in the review's samples, which would need a wider MN5
branch than the layout draws and a new sweep with mismatch in the hold
criterion. Monte Carlo is not part of this study, so the mismatch figures of
the review are not reproduced by any bench of the repository yet.

Sizing study
------------

The study sweeps the latch and switch sizes of a schematic copy of the cell
against read, write and hold at the corners below, and picks the smallest size
that meets every criterion.

Criteria
~~~~~~~~

Every bench simulates one cell of the schematic that ``orogate netlist`` writes,
with wp, lp1 (MP1), lp2 (MP2), the length ln of MN3 to MN5, wf and lf as
parameters and the drain and source areas estimated as W x 0.29 um. Sources
are ideal and have 50 ps edges. Each bench loops over the sizes inside one
ngspice run per corner.

============ ============================================= ====================== ================================
Criterion    Condition                                     Corners                Pass
============ ============================================= ====================== ================================
read         stored 0 (Q = 0, QB = VC = VDD), BLB released sf_1v62_m40,           Q after WL falls (12 ns) below
             from 0, WA high, WAB low, WL 5 ns wide at     tt_1v80_27             VDD/2 at both WL levels
             VDD and at VDD + 0.19 V (design review C4)
write        write 1 and write 0 from the opposite state,  the 12 locked          t_write at most 3 ns
             BLB held at 0 by the pre-discharge NMOS,      corners
             WL 3 ns wide at VDD, VC = VDD - 100 mV
             for write 1 and VC = VDD for write 0
hold         both states at VC = VDD and VC = 1.25 V,      the 12 locked          both states kept, and QB of the
             WL = WA = WAB = BLB = 0, VDDA = VDD,          corners                stored 1 at least 200 mV below
             gmin = 1e-18 S                                                       the threshold of MN6
============ ============================================= ====================== ================================

In the read, PD falls at 0.3 ns and WL crosses VDD/2 at 0.525 ns and 5.525 ns.
The bench records the peak Q (the margin VDD/2 minus peak Q), the lowest QB while
WL is high and the BLB level at WL fall. The 100 mV below VDD on VC in the write
1 is the droop budget of the header, which weakens MP1 as it pulls Q up. The
droop helps a write 0, so write 0 runs at VC = VDD, where MP1 fights hardest. t_write runs from WL rising through VDD/2 to
the last time either storage node is outside 10 % of VC from its written rail,
within a window of 10 ns, and a write that does not end there counts as 10 ns.
The write starts from states set by ``.ic``, so it is judged apart from hold.
The footer threshold is the vth that ngspice reports for MN6 at the hold point.

Bitline load
^^^^^^^^^^^^

The read and write benches load BLB with the bitline of a 32-row column, which
``orogate study`` writes as a subcircuit into each run folder.

================================ =============================================================
Part                             Model
================================ =============================================================
wiring                           32 x 1.10 fF = 35.2 fF, the extracted BLB wiring per cell
MN5 drains of 31 idle cells      nfet_01v8_lvt 0.42/ln each, gate at 0, source at 0 (the idle
                                 cells store 1, so X sits at QB = 0 through MN4 with WA high)
pre-discharge NMOS               nfet_01v8 2.0/0.15, as cells/predischarge.spice, gate PD
sense inverter input (estimate)  nfet_01v8 1.0/0.15 and pfet_01v8 0.42/0.15 on VDD, output open
================================ =============================================================

This is 47.7 fF between 0 and 0.94 V at sf_1v62_m40, from a 10 uA ramp on a
copy of the bitline in the ``make study`` run, whose check ran at lp2 0.3 um.
The bitline holds no latch device, so lp2 does not enter it. A hand
estimate from the model's junction and overlap parameters, made for an earlier
cell with ln of 0.25 um, gave 47.6 fF: 35.2 fF of wiring, 8.1 fF for the 31
idle drains (0.26 fF each), 1.3 fF for the pre-discharge drain, 2.3 fF of sense
inverter gate and 0.7 fF for the accessed MN5. The drawn cell has 1.02 fF of
BLB wiring (bitcell layout page), 7 % below the figure used, so the read was
not run again.

Hold method
^^^^^^^^^^^

The stored 1 is held only by leakage. QB is pulled down by MN4 and MN5 in series
towards BLB, and pulled up by MP2, at currents of 1e-18 to 1e-13 A. A nodeset
operating point of the whole cell did not work at these currents. At the cold
corners Newton stopped where the current into QB was below abstol without
crossing zero, or did not converge, and ngspice then fell back to a transient
operating point that ended near its start. benches/study/hold.sp therefore
opens the loop at the low node. QB of the stored 1 is swept from 0 in 2 mV steps,
and the hold point is the first QB at which the current that the cell drives
into QB falls to zero with Q still within 10 % of its rail. The sweep stops at
the footer threshold or where Q leaves that band, and the state then counts as
lost. The stored 0 is found the same way on Q over the lowest tenth of the rail.
gmin is 1e-18 S throughout. abstol is 3e-18 A in the stored 1 sweep, because at
1e-18 A Newton often fails to converge, and 1e-15 A in the stored 0 sweep, where
the footer holds Q.

ngspice runs with its output unbuffered and merged with its notes, so every
fallback to gmin stepping, source stepping or a transient operating point is
counted against the point it belongs to. A size with such a point in hold is
marked undecided and does not pass. Read and write take their start from an
operating point too, but a wrong start shows as an upset or as a write of
10 ns, so a fallback there can only fail a size. The sweep has 65 undecided
sizes, 63 of which also fail another criterion.

Sweep
~~~~~

``make study JOBS=7`` runs ``orogate study --jobs 7``. The first pass
sweeps latches with equal PMOS lengths, wp 0.84, 1.0, 1.2, 1.5, 2.0 and 3.0 um,
lp1 = lp2 of 0.15, 0.25, 0.3, 0.35, 0.4 and 0.5 um and ln 0.15, 0.2, 0.225 and
0.25 um, and latches with a longer MP1, wp 0.84, 1.0 and 1.2 um, lp2 0.25,
0.3, 0.35 and 0.4 um, ln 0.15 and 0.2 um and lp1 0.5 and 0.75 um, all with the
footer at 0.42/0.15 um. The second pass repeats every size that reads, writes
and keeps both states with wf 0.42 and 0.84 um and lf 0.15, 0.2 and 0.25 um.
design/bitcell_sweep.csv holds one row per size with the worst figure of each
criterion and its corner.

=============================================== =========== =========== ========
Sizes (both passes)                             equal PMOS  longer MP1  all
=============================================== =========== =========== ========
swept                                           164         128         292
read without upset                              130         124         254
write within 3 ns                               44          120         164
both states kept at every corner                34          29          63
read, write and both states kept, decided       4           26          30
every criterion                                 0           4           4
=============================================== =========== =========== ========

With equal PMOS devices the criteria pull apart. A strong latch reads a stored 0
safely but does not finish write 0 at fs_1v62_85 with VC at VDD, and a weak one
writes but upsets in the read or lets QB of a stored 1 rise towards the footer
threshold. A long MP1 weakens only the device that the write 0 and the read
disturb act through. The four passing sizes all have wp 1.0 um and ln 0.15 um,
with lp1 0.5 or 0.75 um and lp2 0.3 or 0.35 um.

Choice
~~~~~~

The study picks the smallest passing cell, wp 1.0, lp1 0.5, lp2 0.3, ln 0.15,
wf 0.42 and lf 0.15 um (8.50 um2). The study's cell estimates its junctions,
so the drawn cell was extracted and its hold checked by
``orogate keeper`` (see the column periphery page), which
takes the states of a 32-cell column with the header off and held on from a
1000 s transient at every locked corner. With lp2 0.3 um every stored 1 of the
header-on column is lost at fs_1v98_85, where the study's cell keeps QB at
0.58 V, 258 mV below the footer threshold. A single extracted cell at VC =
VDD shows the same, with QB passing 0.28 V after 10 ms and the cell flipping
before 100 ms. With lp2 0.35 um the extracted cell keeps QB at 0.66 V there and
keeps every state at every corner, so the next passing size by area was chosen.
It costs 0.05 um of width.

The figures of the drawn size are those of the table under Figures.

Reproduction
------------

``make study JOBS=7`` writes design/bitcell_sweep.csv and prints the table, the
pick and the second simulations. It took 12 min 47 s on 7 jobs with status 0,
before the command moved to ``orogate study`` and the read and footer checks
were added, and it has not been run whole since.
Every ngspice run uses one thread and its own folder under build/study (pass1,
pass2 and checks).
