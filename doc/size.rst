Header sizing
=============

The header PMOS of a column must carry the current of the accessed cell and of
every idle cell on the same rail with at most 80 mV across itself. ``orogate
size`` measures these currents on the extracted bitcell, sizes the header in
whole fingers at the worst process, supply and temperature, and confirms the
rail droop on the netlisted column with that header. The result is
design/sizing.toml, from which cells/header.tcl takes its finger count and
``orogate netlist header`` writes cells/header.spice. The device sizes of every
leaf cell, the header finger and the keeper among them, are in
design/cells.toml.

Every bench of the command loads the kit's combined model library,
libs.tech/combined/sky130.lib.spice, which loads several times faster than
libs.tech/ngspice/sky130.lib.spice. The two do not agree. One header finger of
2.0/0.15 um at Vsd = 80 mV, as benches/size/dc.sp draws it, carries 18.98 uA/um
at tt_1v80_27 with the combined library and 22.20 uA/um (17 % more) with the
ngspice library, 21.96 against 32.91 uA/um at ff_1v98_m40 and 14.07 against
13.29 uA/um at ss_1v62_m40. The figures of this page are those of the combined
library.

Command
-------

::

    orogate size --rows N --corners tt,ss,ff,sf,fs --vdd 1.62,1.8,1.98 [--temp -40,85] [--jobs J]

========== ================================================================
Option     Meaning
========== ================================================================
--rows     rows of the column, 1 to 32
--corners  process sections of the kit (tt, ss, ff, sf, fs)
--vdd      supplies in volts, 1.0 to 2.0
--temp     temperatures in C, default -40, 27 and 85
--jobs     ngspice processes at once, default 2
--out      sizing table, default design/sizing.toml (see below)
--folder   run folder, default build/size
========== ================================================================

Each process and supply pair is run at every temperature, and each pair and
temperature is a point. Every ngspice run has its own folder under
build/size and one thread. A progress bar on stderr counts the points of the
measurement and of the confirmation.

A run whose points do not cover those of the committed design/sizing.toml
writes build/size/sizing.toml instead and says so, unless ``--out`` names a
file, so a quick run at one corner never replaces the full table.

The arguments, PDK_ROOT and the tools (ngspice, Magic, signoff and make) are
checked before anything is simulated. Rows of 0 or above 32, an unknown
process, an empty list, a value that is not a number, a missing tool and any
ngspice output that cannot be read stop the command with one line that names
the problem and exit status 2, and so does an ``--out`` that cannot be
written, before anything is simulated. design/sizing.toml is then left as it was,
because the table is written only at the end, to a temporary file that is
renamed into place. A droop above the limit of the droop row of the
specification (signoff/sram.limits.toml) ends the command with status 1 after
the table has been printed and written, with ``passed = false``.

The command uses build/extracted/bitcell.spice and
build/extracted/predischarge.spice. It first runs ``make`` for both GDS files
and then ``signoff extract signoff/sram.toml`` for each cell whose netlist is
missing or older than its drawing script, cells/draw.tcl, its schematic or its
GDS. A netlist that is up to date but unusable (empty, cut short or without a
device) is extracted once more, and the message names what was wrong with it.
``make size`` runs the full command with ``JOBS`` processes.

Method
------

Access current
~~~~~~~~~~~~~~

I_act is the largest current that one accessed cell draws from VC during a
read and during a write. benches/size/access.sp holds VC of the accessed cell
on a source at VDD and reads the current of that source. Its bitline carries
the other N - 1 rows as extracted bitcells, with their rail on a separate
source, and the extracted pre-discharge cell. The load is therefore the
extracted BLB wiring of N cells (1.02 fF each, as the bitcell layout page
gives it, so 32.7 fF for 32 rows), the drains
of N MN5 devices and the BLB track and drains of the pre-discharge cell. The
sense inverter and the column driver are not built yet and are not part of
the load.

Each operation is a separate run that starts from the stored state it needs,
so no access disturbs the next. The read is of a stored 0, which is the only
read that draws from VC. The writes are a write 1 over a stored 0 and a write
0 over a stored 1, with BLB held at 0 by the pre-discharge cell. The low node
of every cell is held at 0 V while the starting point is solved and released
at time 0, so the pattern exists at every corner whether or not the cell holds
it at DC.

The largest current is the instantaneous peak of the VC source current from
the start of the WL rise to the start of its fall, with WA and WAB from the
drawn column driver and 50 ps edges on every other input. No averaging window
is used, because no current in that window is shorter than the time constant
of the rail. The header's linear resistance at the sized
width is 0.3 to 0.5 kohm. The rail holds about 0.2 pF when it is lifted, since
each cell adds about 4.5 fF of gate of its conducting latch PMOS and 1.5 fF of
extracted wiring, so the time constant is 60 to 100 ps. At tt_1v80_85 the VC
current stays above half its peak for 0.42 ns in a read, 0.24 ns in a write 1
and 0.31 ns in a write 0, from the first to the last time it is above (the
size run's access decks at that point, with that span printed). The coupling
spike of the WL edge is a few microamperes and is included.

Idle current
~~~~~~~~~~~~

I_idl is the DC current from VC of one cell in hold (WL, WA, WAB and BLB at
0) at full VDD, in the worse of its two stored states. benches/size/dc.sp
starts one cell from the stored levels of Q, QB and X and runs a transient of
1000 s with gmin and abstol at 1e-18, and I_idl is the current at its end. An
operating point is not used, because at the cold corners the leakage that
holds the low node is below what Newton resolves, and the operating point then
lands on a wrong state. It reported the idle 0 of ff_1v98_27 as lost and gave
9.5 uA, while the transient keeps that state at 0.7 pA. The long transient is
the state that the cell reaches from its stored levels, and at the warm corners
it agrees with the operating point of a whole column (see Checks). A state
whose low node sits above VDD / 4 at the end of the transient is noted in the
table as degraded, and its current is I_idl. A state lost by the end of the
transient gives no I_idl. It is a hold failure of its point, printed as such in
the table and the notes, the point is left out of the header width, and the
command ends with status 1 once the table is written.

Header width
~~~~~~~~~~~~

The header current per micrometre comes from a DC run of one
sky130_fd_pr__pfet_01v8_hvt finger of the width and length of
design/cells.toml (``finger_width`` 1.5 um, ``finger_length`` 0.15 um) at
Vsd = 80 mV and Vsg = VDD, at every point. At every point

    I_D = I_act + (N - 1) I_idl

and the width needed is I_D divided by the current per micrometre. The header
takes the widest of these over the points that keep both stored states,
rounded up to whole fingers, and the command prints which points were left out.

Confirmation
~~~~~~~~~~~~

The header is drawn at the chosen fingers by cells/header.tcl in
build/size/header and extracted there by signoff. The netlister then writes
the N-row column over the extracted bitcell, header and pre-discharge cells.
For this bench only, VC between the header and row 0 and between each pair of
rows is a resistor of one row of the drawn VC track. It is met2 of 0.125 ohm
per square from the kit's Magic technology file, 0.30 um wide over the
4.99 um row of the drawn bitcell, so 2.079 ohm per row (``rail_ohms_per_row``
of design/sizing.toml) and 66.5 ohm over 32 rows. The extracted leaves hold no
wire resistance, and the netlist that layout versus schematic sees has no
resistors.

benches/size/column.sp starts the column idle, with CSB high and the rail at
its keeper level, rows 0 to N - 2 storing a checkerboard (even rows store 1),
and row N - 1 in the state its operation needs. Each of the read, the write 1
and the write 0 of row N - 1 is a separate run. The droop is VDD minus the
lowest VC at the row N - 1 end of the rail from the start of the WL rise to the
start of its fall.

WA and WAB come from the extracted column driver, whose CS, WE and DIN are
sources with 50 ps edges, so the droop window holds the coupling of the WA or
WAB fall, which comes 0.8 ns before WL falls. WL, PD and CSB are sources with
50 ps edges, and the word-line driver draws from VDDB, not from the rail. The
timing is that of benches/timing.inc.

============================= ================================================
Time from cycle start         Event
============================= ================================================
0                             CSB falls, DIN set, WE low
0.3 ns                        CS rises, and WA rises
0.4 ns                        PD falls for a read
1 ns                          WL of row N - 1 rises. WE of a write rises, and
                              WAB takes over from WA in a write 0
3.2 ns (write), 6.7 ns (read) CS falls, and WA or WAB falls
4 ns (write), 7.5 ns (read)   WL falls
0.5 ns after WL falls         CSB and PD return
10 ns                         end of the cycle
============================= ================================================

Every run also prints Q and QB of the far row before WL rises and at the end of
the cycle, and of every idle row at the end. An access bench or column run in
which the far row did not start in its state, was not written or was upset, or
an idle cell flipped, is noted in the table.

Sizing table
------------

design/sizing.toml is generated, and its first line says so with the command.
It holds the rows, the temperatures, the rail resistance per row, a
``[header]`` table, a ``[confirmation]`` table, the SHA-256 of the cell and
timing sources, and one ``[[point]]`` per point.

==================== ==========================================================
Key                  Meaning
==================== ==========================================================
fingers              header fingers, read by cells/header.tcl
finger_width_um      finger width, which must equal header_width of the script
length_um            finger length, which must equal header_length of the script
width_um             fingers times finger width
required_width_um    I_D over the current per micrometre at the worst point
worst_point          the point that sets the width
points               the points that the width was taken over
left_out             the points left out for a stored state lost in hold
i_act_read_ua        peak VC current of a read of a stored 0
i_act_write1_ua      the same for a write 1
i_act_write0_ua      the same for a write 0
i_act_ua             the largest of the three
lost_states          stored values lost in hold, empty where both are kept
i_idl_pa             settled current of the worse idle state (kept points only)
i_idl_state          the stored value of that state (kept points only)
i_d_ua               I_act + (N - 1) I_idl (kept points only)
header_ua_per_um     header current per micrometre at 80 mV
droop_read_mv        droop of the read, and likewise of both writes
droop_mv             the largest of the three
notes                states that differed from those expected
==================== ==========================================================

``make`` redraws the header when design/sizing.toml or design/cells.toml
changes and writes cells/header.spice from the same figures. A unit test compares the committed
schematic with the generator, and another compares the recorded source hashes
with the sources, so a changed bitcell calls for a new run.

Result
------

The run below is that of the drawn bitcell (MP1 1.26/0.4, MP2 1.26/0.25, MN3
0.42/0.18, MN4 and MN5 0.84/0.2, MN6 0.42/0.15) and the header drawn at the
bitcell pitch, with fingers of 1.5 um and the NMOS keeper (nfet_01v8 0.42/16).
The droop column also holds the sense inverter's schematic on BLB and VDD, and
the pre-discharge cell with its write-0 hold device. The run took 409 seconds
of wall time with ``--jobs 6``, beside other runs on the same machine, and
ended with status 0. A run with ``--jobs 3`` before the drawing script of the
pre-discharge cell was tidied gave the same figures.

::

    orogate size --rows 32 --corners tt,ss,ff,sf,fs --vdd 1.62,1.8,1.98 --jobs 6

==================== ===========================================================
Figure               Value
==================== ===========================================================
worst point          sf_1v98_m40: I_act 178.6 uA, I_idl 1.03 uA, I_D 210.5 uA,
                     18.56 uA/um, 11.34 um needed
header               8 fingers of 1.5/0.15 um, 12.0 um, over 45 of 45 points
worst droop          65.6 mV at sf_1v98_m40, write 0
droop at ss, fs, sf  39.5 to 54.7 mV at 1.62 V
largest I_act        218.3 uA at ff_1v98_m40, write 1
==================== ===========================================================

The width is set by the access current and by the idle current at -40 C and
1.98 V, where a stored 1 settles with QB at 0.61 to 0.81 V, the footer
conducts and the cell draws up to 1.03 uA (sf_1v98_m40). Every stored state is
kept at every point, ss_1v98_m40 and fs_1v98_m40 included, every access from
the stored states completes and no idle cell of the column flips. Each run
starts from set states with QB of a stored 1 at 0 V. The array page gives the
writes that follow other accesses of the column. The per-point table is in
design/sizing.toml.

The droop of a write 0 is the largest, because the fall of WAB, 0.8 ns before
WL falls, couples into the rail inside the droop window.

The run before the bitcell was resized (MP1 1.0/0.5, MP2 1.0/0.35, switches
0.42/0.15) gave 4 fingers over 43 of 45 points, with the stored 1 lost at
ss_1v98_m40 and fs_1v98_m40. The wider access devices of the resized cell draw
more current, so the header grew by two fingers. The run with the 0.42/1.0 hvt
PMOS keeper gave the same 6 fingers and a worst droop of 55.4 mV at
sf_1v98_85. The column of the droop bench starts idle, and at the sf points
the NMOS keeper holds the idle rail higher (1.350 against 1.256 V at
sf_1v98_85 in the keeper runs), so the header has less to lift. The droops at
the sf points fell by up to 6.3 mV, and those of the other processes moved by
at most 1.2 mV. The 6 fingers of 2.0 um of that run did not fit across the
bitcell pitch, and the header drawn at the pitch takes 8 fingers of 1.5 um,
the same 12.0 um. The current per micrometre of the narrower finger fell
from 19.09 to 18.56 uA/um at sf_1v98_m40 and rose from 21.96 to 22.05 uA/um at
ff_1v98_m40, so the width needed rose from 11.24 to 11.39 um and the worst
point moved from ff_1v98_m40 to sf_1v98_m40.

Checks
------

tests/test_size.py runs ``orogate size`` at tt_1v80_85 on 32 rows and compares
each kind of figure once with a second simulation or a hand calculation. The
figures below are from ``pytest -s tests/test_size.py`` with the write-0 hold device.
The test's header is sized for its one point, so its droop differs from the
Result table.

=============================== ======================================== ==============
Figure                          Compared with                            Result
=============================== ======================================== ==============
header current per micrometre   square law through the saturated current 18.67 against
                                and threshold of the same finger,        20.73 uA/um
                                2 I_sat (Vov - Vsd/2) Vsd / Vov^2
I_idl                           DC current of a 32-cell column in hold,  7.84 against
                                every cell in the worse state, over 32   7.84 pA
I_idl at tt_1v98_m40            the same hold ten times longer (10000 s) 799.7 against
                                                                         790.4 nA
I_act of each operation         a deck of its own in which VC is fed     read 111.20
                                from a charged 10 pF capacitor through   against 111.08,
                                a 1 ohm probe, the peak read across the  write 1 126.10
                                probe; within it the probe's charge      against 125.91,
                                against the capacitor's drop             write 0 102.00
                                                                         against 101.77 uA
droop of write 1                I_act of write 1 times the header's      53.2 against
                                linear resistance plus the whole rail    80.4 mV
droop of each operation         the column again with the header         read 38.1
                                replaced by its resistance at 80 mV      against 44.4,
                                                                         write 1 53.2
                                                                         against 52.2,
                                                                         write 0 64.9
                                                                         against 67.0 mV
I_D                             the worked example of the source design  39.095 uA
=============================== ======================================== ==============

The quasi-static droop lies above the simulated one because the rail
capacitance carries the start of the pulse and the droop lowers the cell
current. The test accepts a ratio of 0.6 to 1.05. The read and write 0 peaks
are too brief for that estimate, so each droop is run again with the header
replaced by a resistor. The MOS header is not linear, and the test accepts a
ratio of 0.67 to 1.5, which still fails a factor of 2. The probe deck holds its
peak within 2 % of I_act and its two charges within 2 % of each other. The worked example
(n = 32, I_act = 31.5 uA, I_idl = 245 nA) gives 31 x 245 nA = 7.595 uA and
I_D = 39.095 uA, which is printed beside the 39.5 uA stated in the source for
comparison only.

The rail resistance per row is checked against the hand figure of 1.971 ohm,
the rounding of the width against finger boundaries, the worst-point choice
with unequal values in both orders, and every error of the command against
its status and message. The simulating tests run one point and take about a
minute.

Not covered here
----------------

The droop is read on a column of C-only extracted leaves with the estimated
rail resistance above, not on sram_32x1 extracted with resistance, which waits
for the tiler. The VC track is not widened. At the largest I_act of 218.8 uA
(ff_1v98_m40, write 1) the 66.5 ohm rail drops 14.6 mV, inside the 20 mV left
beside the header's 80 mV.
The header_quarter fault and the droop bench of signoff come with the column
benches.
