Bitcell
=======

The bitcell holds one bit in a latch of two high-threshold PMOS devices, with
three low-threshold NMOS switches between the storage nodes and the bitline BLB
and a standard-threshold footer that holds Q low while QB is high. Its layout is
described on the bitcell layout page. The sizes below come from the schematic
sizing study on this page, and they are the defaults of cells/bitcell.tcl and
cells/bitcell.spice.

====== ============================ ======== ======= ======== ======= =======
Device Type                         Drain    Gate    Source   W (um)  L (um)
====== ============================ ======== ======= ======== ======= =======
MP1    sky130_fd_pr__pfet_01v8_hvt  Q        QB      VC       1.0     0.35
MP2    sky130_fd_pr__pfet_01v8_hvt  QB       Q       VC       1.0     0.35
MN3    sky130_fd_pr__nfet_01v8_lvt  X        WAB     Q        0.42    0.25
MN4    sky130_fd_pr__nfet_01v8_lvt  X        WA      QB       0.42    0.25
MN5    sky130_fd_pr__nfet_01v8_lvt  BLB      WL      X        0.42    0.25
MN6    sky130_fd_pr__nfet_01v8      Q        QB      VSS      0.84    0.15
====== ============================ ======== ======= ======== ======= =======

The cell is 1.95 um wide and 4.43 um high (8.64 um2). No size of the study meets
every criterion. These sizes read and write at every point asked and keep both
states at every corner, but the stored 1 at ff_1v98_m40 with VC at VDD sits
158 mV below the footer threshold, against the 200 mV that the study asks for.
They are kept as the best size by the rule given under Choice.

Criteria
--------

Every bench simulates one cell of benches/study/bitcell_study.spice, a copy of
the schematic in which wp, lp, the length ln of MN3 to MN5, wf and lf are
parameters and the drain and source areas are estimated as W x 0.29 um. Sources
are ideal and have 50 ps edges. Each bench loops over the sizes inside one
ngspice run per corner.

============ ============================================= ====================== ================================
Criterion    Condition                                     Corners                Pass
============ ============================================= ====================== ================================
read         stored 0 (Q = 0, QB = VC = VDD), BLB released sf_1v62_m40,           Q after WL falls (12 ns) below
             from 0, WA high, WAB low, WL 5 ns wide at     tt_1v80_27             VDD/2 at both WL levels
             VDD and at VDD + 0.19 V (design review C4)
write        write 1 and write 0 from the opposite state,  fs_1v62_m40,           t_write at most 3 ns
             BLB held at 0 by the pre-discharge NMOS,      fs_1v62_85
             WL 3 ns wide at VDD, VC = VDD - 100 mV
hold         both states at VC = VDD and VC = 1.25 V,      the 12 locked          both states kept, and QB of the
             WL = WA = WAB = BLB = 0, VDDA = VDD,          corners                stored 1 at least 200 mV below
             gmin = 1e-18 S                                                       the threshold of MN6
============ ============================================= ====================== ================================

In the read, PD falls at 0.3 ns and WL crosses VDD/2 at 0.525 ns and 5.525 ns.
The bench records the peak Q (the margin VDD/2 minus peak Q), the lowest QB while
WL is high and the BLB level at WL fall. The 100 mV below VDD on VC in the write
is the droop budget of the header. t_write runs from WL rising through VDD/2 to
the last time either storage node is outside 10 % of VC from its written rail,
within a window of 10 ns, and a write that does not end there counts as 10 ns.
The write starts from states set by ``.ic``, so it is judged apart from hold.
The footer threshold is the vth that ngspice reports for MN6 at the hold point.

Bitline load
~~~~~~~~~~~~

The read and write benches load BLB with the bitline of a 32-row column, which
orogate.study writes as a subcircuit into each run folder.

================================ =============================================================
Part                             Model
================================ =============================================================
wiring                           32 x 1.10 fF = 35.2 fF, the extracted BLB wiring per cell
MN5 drains of 31 idle cells      nfet_01v8_lvt 0.42/ln each, gate at 0, source at 0 (the idle
                                 cells store 1, so X sits at QB = 0 through MN4 with WA high)
pre-discharge NMOS               nfet_01v8 2.0/0.15, as cells/predischarge.spice, gate PD
sense inverter input (estimate)  nfet_01v8 1.0/0.15 and pfet_01v8 0.42/0.15 on VDD, output open
================================ =============================================================

At the chosen size this is 47.8 fF between 0 and 0.91 V at sf_1v62_m40, from a
10 uA ramp on a copy of the bitline. A hand estimate from the model's junction
and overlap parameters at the sf junction capacitance gives 47.6 fF: 35.2 fF of
wiring, 8.1 fF for the 31 idle drains (0.26 fF each), 1.3 fF for the
pre-discharge drain, 2.3 fF of sense inverter gate and 0.7 fF for the accessed
MN5. The redrawn cell has 1.05 fF of BLB wiring (bitcell layout page), 5 % below
the figure used, so the read was not run again.

Hold method
~~~~~~~~~~~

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
counted against the point it belongs to. A size with such a point is marked
undecided and does not pass. The sweep has 62 undecided sizes, all of which
also fail another criterion, most of them by losing a state.

Sweep
-----

``make study JOBS=4`` runs ``python -m orogate.study --jobs 4``. The first pass
sweeps wp 0.84, 1.0, 1.2, 1.5, 2.0 and 3.0 um, lp 0.15, 0.25, 0.3, 0.35, 0.4
and 0.5 um and ln 0.15, 0.2, 0.225 and 0.25 um with the footer at 0.42/0.15,
144 sizes. The hold criterion needed the second pass, which repeats every size
that reads, writes and keeps both states with wf 0.42 and 0.84 and lf 0.15, 0.2
and 0.25, 50 sizes. design/bitcell_sweep.csv holds one row per size with the
worst figure of each criterion and its corner.

=============================================== ================ ================
Sizes                                           first pass       both passes
=============================================== ================ ================
swept                                           144              194
read without upset                              110              160
write within 3 ns                               46               96
both states kept at every corner                34               55
hold margin at least 200 mV                     4                4
read, write and both states kept                10               30
every criterion                                 0                0
=============================================== ================ ================

The worst hold point is ff_1v98_m40 at VC = 1.98 V for 53 of the 55 sizes that
keep both states, and the worst write is write 0 at fs_1v62_85 for 132 of the
194 sizes. The criteria pull lp and ln apart. Only four sizes keep the stored 1
at least 200 mV below the footer threshold at every corner, all at wp 1.0 um:
lp 0.3 um with ln 0.15, 0.225 and 0.25 um (255, 223 and 237 mV) and lp 0.35 um
with ln 0.15 um (201 mV). With ln 0.15 um the read of a stored 0 upsets the cell
at sf_1v62_m40, which needs ln of 0.225 um or more at this wp. With lp 0.3 um and
the longer ln, write 0 at fs_1v62_85 does not complete, where lp 0.35 um writes
in 1.5 to 2.9 ns. A longer footer lowers the model's threshold of MN6 (0.792 V at
lf 0.15 um and 0.727 V at lf 0.25 um, wf 0.84 um, ff_1v98_m40) while QB stays
near 0.64 V, so it costs margin.

Choice
~~~~~~

A size that meets every criterion would be chosen by the smallest area. Where
none does, the best is taken from the sizes that read without upset, keep both
states at every corner, write within 3 ns and have no undecided point, as the
one with the largest slack, which is the smaller of (margin - 200 mV) / 200 mV
and (3 ns - t_write) / 3 ns, and then the smaller area.

============================ ========================================== ======================
Criterion                    Worst case at the chosen size              Corner
============================ ========================================== ======================
read, upsets                 0 of 4 reads                               every read point
read, peak Q                 22.5 mV (margin 787.5 mV)                  sf_1v62_m40, WL + 0.19
read, lowest QB              0.364 V, in a 0.4 ns dip after WL rises    sf_1v62_m40, WL + 0.19
read, BLB at WL fall         0.910 V                                    sf_1v62_m40, WL = VDD
write, t_write               2.883 ns for write 0, 0.683 for write 1    fs_1v62_85
hold, states lost            0 of 48                                    every corner
hold, margin                 158 mV (QB 0.634 V, MN6 vth 0.792 V)       ff_1v98_m40, VC = 1.98
============================ ========================================== ======================

The write of 0 at fs_1v62_85 ends 117 ps inside its limit, and with lp 0.3 um
instead of 0.35 um it would not complete at all. The write at fs_1v62_m40 takes
0.70 ns. Monte Carlo was not run in this study.

Second simulations
------------------

``make study`` compares one point of each figure kind with a second simulation
at the chosen size and exits with status 2 if one disagrees. The decks are
benches/study/read_charge.sp, write_timestep.sp and hold_transient.sp.

============================================= ================================================ ===========
Figure                                        Comparison                                       Tolerance
============================================= ================================================ ===========
BLB at WL fall, sf_1v62_m40, WL = VDD         0.910 V simulated, and 0.910 V from the 43.48 fC 5 %
                                              that the cell delivers into 47.77 fF (10 uA
                                              ramp)
t_write, write 0 at fs_1v62_85                2.883 ns in the sweep (5 ps steps, last sample   20 ps
                                              outside the band), and 2.887 ns with 1 ps steps
                                              and interpolated crossings from WL at VDD/2,
                                              which is measured at 0.525 ns
hold point, stored 1 at ff_1v98_m40,          0.634 V in the sweep, and 0.6335 V after 10 s    10 mV
VC = 1.98 V                                   and 100 s of transient from Q = VC, QB = 0
lost stored 1, ff_1v98_85, VC = 1.98 V        no hold point in the sweep, and the transient    state
(wp 0.84, lp 0.15, ln 0.15)                   ends with QB at 1.98 V and Q at 0
============================================= ================================================ ===========

The hand estimate of the bitline capacitance under Bitline load (47.6 fF)
checks the ramp figure.

Reproduction
------------

=================================================== ===========================================
Command                                             Result
=================================================== ===========================================
``make study JOBS=4``                               design/bitcell_sweep.csv, and the table and
                                                    the second simulations on the terminal, in
                                                    7 min 42 s on 4 jobs, with status 1 because
                                                    no size meets every criterion
``python -m orogate.study --cwire 1.05 --jobs 4``   the same sweep with the BLB wiring of the
                                                    redrawn cell (not run)
=================================================== ===========================================

Every ngspice run uses one thread and its own folder under build/study (pass1,
pass2 and checks).
