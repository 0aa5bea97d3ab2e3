Array
=====

``orogate compile --rows R --cols C --word W --out DIR`` tiles R x C bitcells
with one column driver, sense inverter, pre-discharge device and header a
column and one word-line driver a row, from the same instance list as the
netlister. A word is W adjacent columns (default 4, or C if fewer), so column
c is bit c mod W of word c div W. One column (``--cols 1``) gives the bare
column sram_Rx1 of the column page, whose word lines and write controls are
pins. The boost cell is a later step, so VDDB, the supply of the word-line
drivers, is a pin of the array until then.

    .venv/bin/orogate compile --rows 16 --cols 16 --out build/sram_16x16

Rows of 0 or above 32, columns of 0 or above 16, a word that does not divide
the columns and any array larger in rows or in columns than every signed-off
array (sram_32x1 and sram_16x16) are refused with one line and exit status 2,
and the output folder is left as it was. ``make compile`` builds sram_16x16
with exactly the command above, and signoff judges it. The tiler, the
netlister and the views of the array are also tested on made-up leaves
(tests/test_layout.py and tests/test_netlist.py), and the Verilog model of the
array by simulation (tests/test_verilog.py).

Floor plan
----------

The columns stand side by side at the bitcell pitch from x = 0. The column
driver sits at the foot of each column below the sense inverter, and the
word-line drivers stand in a column of their own left of column 0, each in its
row's orientation, so its WL on metal 3 meets the row's word line and its VSS
rail the row's VSS line. Below the column drivers the tiler draws a routing
channel of metal 3 lines that collect the column drivers' inputs and outputs,
each line reached by a metal 2 stub and a via from every column on it. The
lines are 0.4 um high at a pitch of 0.8 um, from the top: WE, CS0 to CSn, DIN0
to DINw and DOUT0 to DOUTw. CSB of every column runs on its metal 2 track from
its header down through the channel to the array's foot.

Ports
-----

================== ========= ==================================================================
Port               Direction Function
================== ========= ==================================================================
WLIN_B0 to WLIN_Bn input     row select, active low, metal 3 at the drivers' left
CSB0 to CSBn       input     column header enable, active low, metal 2 at the foot
CS0 to CSn         input     word select, metal 3 line of the channel
WE                 input     write enable
PD                 input     pre-discharge, high except while a read senses, falling at least
                             ``tsetup`` after CSB (cycle below)
DIN0 to DINw       input     write data of each bit of the word
DOUT0 to DOUTw     output    read data of the selected word, high impedance while no CS is high
VDDA               supply    array supply
VDD                supply    periphery supply
VDDB               supply    word-line driver supply, boosted in a later step
VSS                supply    ground
================== ========= ==================================================================

Figures
-------

From ``make compile`` and ``signoff run signoff/sram.toml``:

================================ ===================================================
Figure                           sram_16x16
================================ ===================================================
outline (boundary)               39.35 x 145.925 um (5742 um2)
area per bit                     22.4 um2
width                            word-line drivers 2.31 um and 16 columns of 2.315 um
height                           channel 10.8, column driver 22.05, sense 4.51,
                                 pre-discharge 5.82, header 22.54 and 16 rows of
                                 4.99 um, with 0.365 um of overhang at the top
devices matched by LVS           2512, with 50 ports
================================ ===================================================

The time of ``orogate compile`` grows about linearly with the bit count, and
the start of Python and KLayout adds about half a second to each run. The times
below are one run each on this machine with the leaves of build/gds; the
compile time is the one that the command prints.

============ ====== ============= ==========
Array        Bits   Compile (s)   Wall (s)
============ ====== ============= ==========
sram_4x4     16     0.06          0.55
sram_8x8     64     0.13          0.62
sram_16x8    128    0.18          0.69
sram_16x16   256    0.22          0.69
sram_32x16   512    0.46          0.95
============ ====== ============= ==========

sram_4x4, sram_8x8 and sram_32x16 compiled this way also passed DRC, LVS and
LEF through a trial configuration of signoff (316, 824 and 3984 devices).

Cycle
-----

The array performs one access in each 10 ns cycle, a read or a write of one
word in one row. Between accesses every WLIN_B and CSB is high, every CS and
ACC is low and PD is high, so every column holds its cells at the idle rail
with its bitline grounded. Every edge is a parameter of benches/timing.inc,
which the benches and ``orogate size`` include, and each is a linear ramp of
``tedge`` (50 ps) that starts at the time given. Times are from the start of
the cycle.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 44

   * - Time
     - Edge
     - Parameter
     - Reason
   * - 0
     - CSB of the accessed word's columns falls, and DIN is set with WE low
     - start of the cycle
     - The header starts to lift VC.
   * - 0.3 ns
     - CS of the word rises, and the column drivers raise WA
     - ``tsetup`` = 0.3 ns
     - DIN and WE settle first, so that WAB does not pulse as CS rises (design
       review F2). WA is settled 0.3 ns + 0.025 ns + ``tdrive`` after the
       start, before WL rises.
   * - 0.4 ns, in a read
     - PD falls, and the bitline floats
     - ``tdischarge`` = 0.4 ns
     - The fall of CSB, whose track runs beside BLB in the header, kicks the
       bitline below ground, and PD holds it until that has drained
       (Consecutive accesses).
   * - 1 ns
     - WLIN_B of the accessed row falls, and WL rises to VDDB through its
       driver. WE rises in a write
     - ``tlead`` = 1 ns
     - The header lifts VC of the accessed columns from the idle rail towards
       VDDA before the row is connected to the bitline. In a write, WA holds
       the cell on the grounded bitline for a column-driver delay after WL
       opens, which brings QB of a stored 1 back to ground, and WAB then
       takes over in a write 0. A stored 0 is written towards 1 in that time
       and back by WAB. The header sizing benches use the same lead and read
       the droop from this edge.
   * - 1.6 ns
     - ACC rises, and VDDB with WL steps up by dV
     - ``tboost`` = 0.6 ns
     - WL has settled at VDD. ACC rising earlier would charge the word line
       from a floating VDDB, which shrinks the step or makes it negative
       (design review R5). With the word-line driver at its limit ``twl``
       (0.3 ns) this leaves 0.275 ns.
   * - 3.2 ns after a write, 6.7 ns after a read
     - CS falls and the column drivers take WA and WAB low. DOUT of a read
       is sampled at this edge
     - ``trelease`` = 0.8 ns
     - WA must be low while WL still joins X to the bitline. WA falling
       after WL has closed leaves QB of a stored 1 near -0.28 V, since the
       charge of MN4 then has nowhere to go, and the write 0 of that cell in
       the next cycle fails at ss and fs, 1.62 V. With the column driver at
       its limit ``tdrive`` WA is below 10 % of VDD 0.125 ns before WLIN_B
       rises. DOUT is enabled by CS, so CS holds it until this edge, 5.7 ns
       after WLIN_B falls in a read.
   * - 4 ns
     - WLIN_B rises after a write
     - ``twrite`` = 3 ns
     - The write_time rows of signoff/sram.limits.toml allow a 3 ns word-line
       pulse.
   * - 7.5 ns
     - WLIN_B rises after a read
     - ``tread`` = 6.5 ns
     - The read_time row allows 5 ns from the rise of WL to DOUT. With the
       word-line driver at its limit ``twl`` and 0.3 ns for DOUT to reach its
       rail, DOUT must be held 5.6 ns after WLIN_B falls, and CS falls
       ``trelease`` before WLIN_B rises.
   * - 4.5 ns after a write, 8 ns after a read
     - ACC falls, PD rises and CSB rises, and the column returns to its idle
       rail
     - ``trecover`` = 0.5 ns
     - WL is low before PD grounds the bitline. In a read of a stored 0, PD
       rising under an open word line would pull QB towards the grounded
       bitline. ACC then steps VDDB down only after every word line is
       closed.
   * - 5.5 ns, after a write only
     - every WLIN_B falls, and the clear starts
     - ``tsettle`` = 1 ns
     - With the column driver at its limit ``tdrive`` (0.65 ns), WA and WAB
       are below 10 % of VDD by 3.875 ns, and the clear must start at least
       0.3 ns later (design review D3). ACC is low from
       4.55 ns, which leaves VDDB 0.95 ns to return to VDD before the clear
       draws every word line from it (design review D4).
   * - 6.5 ns, after a write only
     - every WLIN_B rises, and the clear ends
     - ``tclear`` = 1 ns
     - A 1 ns clear empties X so that QB of an idle stored 1 falls to 0.12 V
       over ten pairs of write 0 and read (benches/review/x_pumping.sp, which
       tests/test_review.py runs, design review C1).
   * - 10 ns
     - start of the next cycle
     - ``tcycle`` = 10 ns
     - With the word-line driver at the fall limit of tests/test_wldriver.py
       (0.2 ns for 16 cells) every word line is low by about 6.75 ns after a
       write and 7.75 ns after a read, 2.25 ns before the next cycle.

After every write, every word line is pulsed with WA and WAB low (every CS
low) and PD high, so X of every cell is emptied onto the grounded bitline.
Without it, a write 0 charges X of the idle cells of the accessed column from
Q, and a later read shares that charge onto QB, which can lose a stored 1.
The clear is the one exception to one-hot row select. It keeps every bit,
and the columns are at the idle rail while it runs.

Note that WE of a write rises while CS is high, so in a write 0 the column
driver turns WA off and WAB on under an open word line. Both high join Q to QB
in every cell of the column. The WAB path of the driver is one gate longer than
its WA path. On the extracted sram_32x1, WA and WAB were both above 10 % of VDD
for 135 to 245 ps in each write 0, and the lower of the two peaked at 0.35 V
(sf_1v62_m40), 0.46 V (ss_1v62_85) and 0.59 V (ff_1v98_m40). Every cell kept
its value, and QB of the idle stored 1s peaked lower in the write 0 cycles than
in the write 1 cycles (0.19 V against 0.25 V at ff_1v98_m40). These figures
come from a copy of benches/rewrite/column.sp with 5 ps steps that saves WA,
WAB and QB, run at those three corners with the write-0 hold device on WAB.

The drivers are held to two limits that timing.inc states once: ``twl``
(0.3 ns), in which the word-line driver takes WL to 90 % of VDDB from the
half-way point of WLIN_B, and ``tdrive`` (0.65 ns), in which the column driver
takes WA and WAB to 90 % of VDD on a rise and to 10 % on a fall from the
half-way point of CS. The edges above
keep every rule of the cycle with the drivers at those limits, which
tests/test_verilog.py checks, and tests/test_wldriver.py holds the drawn
word-line driver to ``twl``: it takes WL of 16 extracted bitcells to 90 % in
259 ps and back to 10 % in 128 ps at ss_1v62_m40 (``pytest -s
tests/test_wldriver.py``, word-line driver page). The drawn column driver
takes WA of 16 extracted bitcells to 90 % in 602 ps and to 10 % in 437 ps
at ss_1v62_m40, and WAB in 541 and 393 ps (``pytest -s
tests/test_coldriver.py``, column driver page).

tests/test_verilog.py runs the Verilog model of the array through this cycle,
with the edges read from benches/timing.inc.

Consecutive accesses
~~~~~~~~~~~~~~~~~~~~

benches/rewrite/column.sp runs write 1, read, write 0, write 1, write 0 and
read of row 31 of the extracted sram_32x1 in consecutive cycles, every word
line from the drawn word-line driver on VDDB = VDD and WA and WAB from the
drawn column driver, with the other rows holding a checkerboard.
benches/rewrite/pump.sp runs eight writes 1 of row 31 and then a write 0 of
row 30, which holds 1, on the same column. benches/rewrite/buffered.sp runs
write 1, read and write 0 of row 31 with CS, WE, DIN and PD through
sky130_fd_sc_hd__buf_2, CSB through sky130_fd_sc_hd__buf_4 and each WLIN_B
through 200 ohm. benches/rewrite/zeros.sp runs write 0, write 1, read, write 0
and read of row 31 in a column whose cells all hold 0, and
benches/rewrite/zeros_buffered.sp runs the same with the inputs buffered as in
the buffered bench. benches/rewrite/array.sp runs
write 1111, read and write 0000 of word 0 of row 15 of sram_16x16, whose cells
hold a checkerboard. All are typed out by benches/rewrite/make_decks.py with
every edge from benches/timing.inc. Each counts the values read or held wrong
(``wrong``), the accessed cells after every access and every other cell at the
end, times every write from the half-way point of WL to both storage nodes
within 10 % of their rails (``t_write_ns``, 10 ns for a write that never gets
there) and prints the lowest QB of a cell written 0 as its WL rises
(``qb_start_mv``) and while its WL is open (``qb_low_mv``).

The accesses of a column leave QB of its stored 1s below ground, and only
leakage restores it. As WA falls, the charge of MN4 goes to QB. Every word line
that closes with WA and WAB low, as in the clear after each write, leaves X
near -0.27 V, and each later rise of WA shares that charge onto QB of the idle
stored 1s. After eight writes 1 of row 31, QB of row 30 starts the cycle of
its write 0 near -0.22 V. MP1 then has enough gate drive to hold Q against MN3
and MN5, and a write 0 that raised WAB from the start was lost at ss_1v62_85
and fs_1v62_85 (design review G2). A write therefore starts with WA high and
WE low. In the pump bench the rise of WA lifts QB of row 30 to between -0.06
and -0.13 V by the time WL rises (``qb_start_mv``), and the opening word line
then joins QB to the grounded bitline through MN4 and MN5 before WE hands the
column driver over to WAB. A write 0 of a cell that stores 0 is therefore
written towards 1 and back, fully at the fast corners (Q peaked at 1.69 V at
sf_1v98_85 in the runs of design review G9), and the zeros bench times that
write.

Once WA has fallen, QB of a stored 1 being written 0 floats again, and the
falls of WA and Q pull it back below ground (``qb_low_mv`` from -286 to
-245 mV over the 70 samples of the buffered bench at fs_1v62_85). MP1 then
holds Q near 0.9 V against MN3 and MN5 until MP2 lifts QB, and the time that
takes grows steeply with the level of BLB at the written row. WAB therefore
also turns on the write-0 hold device beside the pre-discharge device, which
keeps BLB lower under that current (column periphery page).

A read of a stored 0 is a weak write 1. The fall of CSB couples into BLB,
whose track runs beside it across the header, and when PD fell with CSB that
kick and the channel charge of the pre-discharge device left the floating
bitline about 0.1 V below ground. In a column storing 0 the read then flipped
the cell at sf_1v98_85, with QB down to 0.47 V (design review G6). PD of a
read therefore falls ``tdischarge`` (0.4 ns) into the cycle, after CSB, and
QB of that read at sf_1v98_85 stays above 0.67 V, with and without the inputs buffered. The order holds with
CSB, PD and the other inputs through kit buffers, which the zeros_buffered
bench runs. Raising CS of a read with WLIN_B instead also kept that cell, but
under the kit's mismatch it lost the read in 2 of 40 samples at ss_1v62_m40
and slowed the read by 0.9 ns there (design review G8).

=================================== ======================== =====================
Row                                 Worst                    Where
=================================== ======================== =====================
rewrite_wrong_corners               0                        every corner
rewrite_time_corners                1.92 ns (0.86 to 1.92)   ss_1v62_85
rewrite_wrong_mc                    0 in 40 samples          fs_1v62_85
rewrite_time_mc                     1.80 ns (1.48 to 1.80)   fs_1v62_85, sample 32
march_wrong                         0                        the four corners
                                                             at 1.62 V with
                                                             slow NMOS
pump_write_time_corners             1.87 ns (1.37 to 1.87)   ss_1v62_85
pump_write_disturb_corners          0                        the same four corners
pump_write_time_mc                  1.87 ns (1.41 to 1.87)   fs_1v62_85, sample 13
buffered_write_time_mc              1.99 ns (1.58 to 1.99)   fs_1v62_85, sample 70
rewrite_wrong_mc_buffered           0 in 70 samples          fs_1v62_85
zeros_read_upsets_corners           0                        every corner
zeros_write_time_corners            2.05 ns (0.91 to 2.05)   ss_1v62_85
zeros_read_upsets_mc                0 in 40 samples          ss_1v62_m40
zeros_buffered_read_upsets_corners  0                        every corner
=================================== ======================== =====================

The figures are from ``signoff run signoff/sram.toml`` at the change that
added the write-0 hold device (design review H1). Over 200 samples of the
buffered bench at fs_1v62_85 (``signoff sim signoff/sram.toml buffered
--corner fs_1v62_85 --samples 200``) no write is lost and the slowest takes
1.99 ns. On the array the write 0000
takes at most 1.50 ns (ss_1v62_85). In the zeros bench the read of Q = 0 takes
3.01 ns at ss_1v62_m40 and 2.33 ns at ss_1v62_85 from WL at half to DOUT at
half, and BLB at its row 31 end (the probe blb0) is at -8 mV as WL crosses
half at sf_1v98_85 (copies of the runs' decks that measure WL, DOUT, BLB and
QB). A column run takes 15 to 35 s and an
array run about 100 s, each on one core.

The rows of the pump, buffered and zeros benches stand beside
write_time_corners, write_time_mc, write_disturb_corners, read_upsets_corners
and read_upsets_mc, whose own benches are not written yet. Their names begin
with the bench, because the pending entries of those rows end in * and would
otherwise hold a miss of the bench's row open instead of failing it.
