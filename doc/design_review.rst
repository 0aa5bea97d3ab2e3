Design review
=============

R1 to R12 are taken from the design review that came with the plan, which states that it was made before any design work by readers given only the requirements and the plan, and that the plan was fixed accordingly. The project did not repeat that review. A second reading of the plan added the cases C1 to C5. C1 was checked by a simulation of one cell, and the others name parts that are not built yet. One reader new to the design then examined the changes made for C1 to C5 and the choice of the header pair, worked the cases in its report and added D1 to D9. D1 to D5 and D9 were simulated, at schematic level or on the drawn cells extracted with capacitance only and with ideal sources in place of the drivers that are not built yet, so their numbers are estimates. D6 to D8 were reasoned. A second reader new to the design examined the asymmetric latch that the sizing study then chose and added E1 to E3, from runs of one cell or a small column. Neither reader went through the whole design. P1 and P2 were found by the project's own runs. A review of the landed code and its tests then applied small edits to copies of the measurement code and fed it garbled and missing inputs. Its findings are V1 to V5, each repaired with the tests named, and the edits were applied again to copies after the repair. P3 was found by the second simulation that V3 added. The plan's review of the bitcell resize gave S1 to S5 and the findings of its third review T1 and T2, which the plan states were checked by schematic runs; they are listed with the fix that the resize made. U1 to U4 were found by the runs of the resize. W1 and W2 were found by the runs of the keeper and hold margin step, which replaced the PMOS keeper by an NMOS. One reader new to the design then examined that change, ran short simulations of its own at schematic level and on the extracted cells, and added X1 to X6. Y1 to Y3 were found by the runs of the column step, which drew the periphery at the bitcell pitch and tiled sram_32x1. One reader new to the design then examined that step, ran compiles of 1 to 32 rows, signoff's drc, lvs, pex and lef on them, a copy of the column with its VDDA strap cut, short ngspice runs and the unit tests, and added Z1 to Z9. It did not read the periphery drawing scripts line by line, and it ran no spec row. One reader new to the design then examined the array step (the word-line and column drivers, the routing channel, the cycle's edges, the array compile and its models), ran compiles of 1 x 2 to 32 x 16 with words 1 to 16 through signoff's drc, lvs, pex and lef, the extracted column driver on 16 extracted bitcells and random runs of the array model, and added F1 to F6. It read the column driver while it was still changing and did not read the drivers' drawing scripts line by line. G1 was found by transistor-level runs of consecutive accesses of one cell on the extracted column and array. One reader new to the design then examined the repair of G1 with runs of copies of the column bench and added G2 to G5. It ran no Monte Carlo sample and seven of the twelve corners of the column bench only through the sign-off run. G2 was then repaired, and G6 found, by runs of the column with its inputs through kit buffers, under the kit's mismatch and storing 0. One reader new to the design then examined that repair with runs of copies of the rewrite benches, mismatch runs of the zeros sequence at ss_1v62_m40 (16 samples) and sf_1v62_m40 (40), ten pairs of write 0 and read at five corners and the array at two fast corners, and added G8 and G9. It ran neither pytest nor the pump and buffered benches. A second reader new to the design examined the slow fall of PD that replaced the late read select, with mismatch runs of the zeros sequence at three corners and copies with other PD and CSB edges and with kit buffers, and added G10. It ran neither pytest nor the size run. H1 was found by a Monte Carlo run of the buffered bench over 200 samples, and H2 by a test of the leaf views wired as a column. One reader new to the design then examined the write-0 hold device that repaired H1, with the zeros benches at every corner and under mismatch at two corners, the buffered bench under mismatch at fs_1v62_m40 and at samples 71 to 200 at fs_1v62_85, probes of the column driver's edges and of WAB during reads, and the drawn shapes of the pre-discharge cell, and added H3 and H4. It ran neither pytest, signoff's lvs and pex, nor the size run. No limit was eased.

Where a covering test or run is not built yet, the column names the step of the order of work that adds it, and the case stands on signoff/pending until then.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With minimum latch PMOS (hvt 0.42/0.15) a read of a stored 0 on a 20 to 30 fF bitline writes a 1 at tt and at the cold corners. With hvt 1.0/0.15 a stored 1 is lost at VC = VDD at tt 85 C.
     - high
     - The latch PMOS width and length, the length of MN3 to MN5 and the footer width are swept in a schematic study against read of a stored 0, both writes and static hold, before the cell is drawn.
     - bitcell sizing study (bitcell page of the reference manual); later read_upsets_*, write_time_*, hold_flips_*
   * - R2
     - The stored 1 is held by picoampere leakage. ngspice's default gmin of 1e-12 S decides it, and at ss -40 C the cell loses its 1 under the default.
     - high
     - Hold and leakage runs set gmin and abstol to 1e-18. Static states come from the DC point and one is confirmed by a long transient.
     - bitcell sizing study (hold criterion and its transient check); the gmin sensitivity test arrives with the hold bench
   * - R3
     - Under the footer_short fault Q is tied to VSS, so a retention sweep that starts at the idle rail finds no holding state and its run is void.
     - high
     - The retention sweep starts at VDD, and a state lost at the start gives a retention voltage of VDD. Every bench prints every figure in every run.
     - hold bench and fault footer_short (order of work, step 4)
   * - R4
     - Only nets labelled in the top cell can be probed under a layout fault, and C-only extraction makes VC at row 31 the header node.
     - high
     - The tiler labels VC at the far end and the probed Q and QB nets, and sram_32x1 is extracted with resistance.
     - faults header_quarter and footer_short (step 4)
   * - R5
     - ACC rising with WL charges the word line from a floating VDDB, so the step is negative for a small Cb and spreads from 62 to 286 mV over the MIM corners for a large one.
     - high
     - ACC rises after WL has settled at VDD, and Cb is sized from each array's extracted VDDB load.
     - boost_step and the pattern run's WL peak (steps 5 and 6)
   * - R6
     - A detector comparing a ratio of VDD with a plain inverter's switching voltage has almost no gain at its trip and changes sense at sf.
     - high
     - The detector threshold rests on a device threshold, and the taps cover the corner spread in steps of at most half the window.
     - detector_trip (step 5)
   * - R7
     - Reading a stored 0 at fs_1v62_m40, BLB settles near 0.82 V, under a balanced sense inverter's switching voltage.
     - high
     - The sense inverter is skewed to a low switching voltage, and read_high_margin holds the margin at every corner.
     - read_high_margin (step 4)
   * - R8
     - A boost bench holding only the boost cell has no word line to boost, and a trim search on the array inside CI costs 14 to 55 core-minutes.
     - medium
     - The boost bench lists boost and sram_16x16, and sign-off reads the code from design/trim.csv.
     - boost_step, detector_trip and the stale-table test (step 5)
   * - R9
     - The first estimate of CI was 65 to 136 core-minutes on two cores.
     - high
     - Monte Carlo only where each row needs it, a limit per run by bench, and trim outside CI.
     - the time of each whole CI run, given in the closing note of its issue
   * - R10
     - A standard-threshold header holds the idle rail near VDD at tt 85 C and the leakage ratio falls below 1.
     - high
     - The header is hvt and the keeper is long enough for an idle rail near 1.25 V at tt 85 C.
     - the keeper run and its second simulations (column periphery page, Keeper and idle rail); leak_reduction (step 4)
   * - R11
     - A header sized for exactly 100 mV leaves nothing for the rail resistance and the access transient.
     - medium
     - The header is sized for 80 mV, droop is read at row 31 on the rc-extracted column, and VC is widened.
     - ``orogate size --rows 32 --corners tt,ss,ff,sf,fs --vdd 1.62,1.8,1.98``, which sizes the header for 80 mV and reads the droop at the row 31 end of VC with 1.763 ohm of estimated rail per row (header sizing page); the droop row on the rc-extracted column with fault header_quarter (step 4)
   * - R12
     - The kit's sf section is fast NMOS with slow PMOS, the reverse of the source design's naming, so rows chosen by name miss the worst case.
     - medium
     - Droop runs at ss, fs and sf at 1.62 V, read Monte Carlo at sf and write Monte Carlo at fs.
     - bitcell sizing study (read at sf, write at fs); droop, read_upsets_mc and write_time_mc (step 4)
   * - C1
     - A column that alternates write 0 of one row with a read of another pumps charge into the idle cells that store 1. Write 0 charges X of each idle cell from Q through MN3, and the read then shares it onto QB through MN4. At tt_1v80_27 with the chosen cell (MP1 1.0/0.5, MP2 1.0/0.35), QB of an idle stored 1 went from 0.19 V to 0.53 V after five pairs and to 1.8 V after ten, so the 1 was lost. The provisional 1.5/0.35 cell lost it the same way.
     - high
     - After every write, with WA and WAB low and PD high, every word line is pulsed so that each X is emptied onto the grounded bitline. With a 1 ns clear pulse QB fell to 0.12 V over the same ten pairs. The write-disturb bench repeats write 0 and read until the idle QB settles.
     - tests/test_review.py (benches/review/x_pumping.sp, both runs); the clear phase in the WL timing and write_disturb_corners (steps 3 and 4)
   * - C2
     - The tiler labelled Q and QB of four rows only, so hold, read and write benches could neither set nor count the other 28 cells of sram_32x1, and a flipped middle row would go unseen.
     - high
     - Q and QB of all 32 rows are labelled, and the hold, leakage, read and write benches set and count every cell.
     - tiler and benches (steps 3 and 4)
   * - C3
     - A trim code chosen per corner lets ss at -40 C and at 85 C use different codes, which one part cannot do. The device-threshold detector moves about 220 mV over temperature against a window of 230 mV.
     - high
     - trim chooses one code per process section that meets both windows at every temperature and supply of that section, and the detector reference is compensated for temperature where that is needed.
     - orogate trim, boost_step and detector_trip (step 5)
   * - C4
     - No read or write figure stated the level of BS, so benches run unboosted would miss a read upset under a boosted word line, and benches run boosted would miss a slow write with BS at 0.
     - high
     - BS = 0 is boost off. The read, write and droop benches run with BS at 0 and at 1 and report the worse. The sizing study reads a stored 0 with WL at VDD and at VDD + 0.19 V, and writes with WL at VDD.
     - bitcell sizing study (bitcell page of the reference manual); read, write and droop benches (steps 4 and 5)
   * - C5
     - compile put no limit on columns, while the word-line driver and the boost timing are fixed for 16 columns, so a 128-column array would be delivered with its step and its write pulse unchecked.
     - medium
     - compile refuses more than 16 columns with status 2 until a wider array has its own driver size, timing and sign-off run.
     - argument test of orogate compile (step 3)
   * - D1
     - The keeper was chosen for the leakage reduction at tt_1v80_85 alone. At sf_1v62_m40 the weak PMOS keeper and the strong NMOS leakage meet, and with the drawn cell and a 0.42/2.0 keeper the idle rail sat at 0.88 V against a retention voltage of 0.78 V, a hold margin of 103 mV under the 120 mV limit.
     - high
     - The keeper is chosen against the hold margin at every corner and the reduction together. On the final cell no hvt keeper meets both: 0.42/1.0 gives a reduction of 1.519 and 100 mV at sf_1v62_m40, 0.42/0.75 gives 111 mV and misses the reduction, and wider keepers lower the rail. The keeper is 0.42/1.0, and the margin stays open (see E2).
     - ``orogate keeper`` (column periphery page, Keeper and idle rail); hold_margin_corners and leak_reduction (step 4)
   * - D2
     - The idle-rail deck took its static state from a DC point that ngspice reached only through gmin stepping at the cold corners, and that point held all 32 cells in one state, so 16 false flips were counted.
     - medium
     - Static states of columns and idle cells are taken from a 1000 s transient from the stored levels, not from an operating point. The sizing study opens the loop at the low node instead, and marks a hold point that needed a solver fallback undecided.
     - ``orogate keeper``, benches/size/dc.sp in ``orogate size``, the undecided count of ``make study``; hold and leakage benches (step 4)
   * - D3
     - The clear of C1 had no stated gap after the fall of WA and WAB. At ff_1v98_m40 an overlap of 100 ps rewrote every idle stored 1 of the accessed column, and 150 ps every stored 0.
     - medium
     - The clear starts at least 0.3 ns after WA and WAB are below 10% of VDD, and after ACC has fallen. The write-disturb run prints the highest idle QB during the clear.
     - benches/timing.inc and write_disturb_corners (steps 3 and 4)
   * - D4
     - The clear draws about 133 fC from VDDB on a 32-row column, with a 4.1 mA peak against 0.13 mA for one row, and the access energy window ended before it.
     - medium
     - The energy window includes the clear, and the VDDB hold device of the boost cell carries every row at once.
     - energy bench and boost cell (step 5)
   * - D5
     - Ten write and read pairs on a 32-row column took 22 s, so running them inside every write run, twice for BS, would bring CI to about 134 core-minutes.
     - high
     - The pairs run in a write-disturb run of their own with a fixed count of ten, at the twelve corners only, apart from the single writes of the write-time runs.
     - write_disturb_corners and the CI time of its issue (step 4)
   * - D6
     - C5 limits the columns, but the clear load and the VDDB load grow with rows times columns, and a 32 by 16 array has twice the load of any signed-off array.
     - medium
     - compile also refuses any array that no signed-off array bounds in rows and in columns.
     - argument test of orogate compile (step 3)
   * - D7
     - Labelling Q and QB of all 32 rows would give the LEF 64 extra pins per column, and Q of the drawn cell runs on local interconnect only.
     - low
     - Q is brought to metal 1 in the bitcell, and probe labels are kept apart from pins in the LEF writer and in LVS.
     - tiler, LEF writer and signoff lvs of sram_32x1 (step 3)
   * - D8
     - The clear rule was worded differently in different places (after every write, after each write 0), and the pin table calls row select one-hot although the clear asserts every row.
     - low
     - One wording, after every write, in timing.inc, with the clear stated as the exception to one-hot row select in the Verilog model.
     - timing.inc and the Verilog model (steps 3 and 6)
   * - D9
     - A detector threshold resting on a skewed inverter moved its trip by 356 mV at ss from -40 C to 85 C, against a window of 230 mV, so no single code per section could meet detector_trip.
     - high
     - The trip may move over temperature within a section by at most the window less one tap step, checked on the detector alone at both temperatures before the ladder is drawn.
     - detector bench and orogate trim (step 5)
   * - E1
     - Under the kit's mismatch at ss_mm 85 C, 7 to 14 of 40 cells lost their stored 1 at VC = 1.62 V (seeds 1 to 5), and as many at 1.25 V and 1.0 V. QB of a stored 1 is held low by a net current of tens of femtoamperes, and the lost cells had a weak MN4. A latch with MP1 at 0.3 um lost 6 of 40, so the asymmetry is not the cause.
     - high
     - The cell is resized by a study whose hold criterion runs under mismatch: MN4 and MN5 at 0.84/0.2 um, MN3 at 0.42/0.18 um, MP1 1.26/0.4 and MP2 1.26/0.25 um. It keeps 2560 of 2560 stored 1s at ss_1v62_85 and ss_1v62_m40 at VC = VDD and at the idle rail, and the extracted cell 1280 of 1280 at both.
     - ``orogate study`` (bitcell page, Hold under mismatch) and ``orogate study --extracted``; the hold Monte Carlo rows stay on signoff/pending until the hold bench (step 4)
   * - E2
     - The long MP1 raises the retention voltage of the stored 1 at sf_1v62_m40 to 0.82 V, where it can no longer hold Q up against the fast NMOS leakage, so the hold margin falls to 100 mV with the 0.42/1.0 keeper. The study judged hold at fixed rails and missed it.
     - high
     - The keeper is a diode-connected NMOS (nfet_01v8 0.42/16, drain and gate on VDDA), whose drop follows the fast NMOS of the sf corner and shrinks at -40 C. Its idle rail at sf_1v62_m40 is 1.172 V against 0.952 V for the 0.42/1.0 hvt PMOS, and the least hold margin under mismatch over the locked corners is 220 mV at sf_1v62_85 (stored 1, cell 141) (W1).
     - ``orogate retention`` and ``orogate keeper`` (column periphery page, Keeper and idle rail); hold_margin_corners stays on signoff/pending until the hold bench (step 4)
   * - E3
     - The retention voltage at tt_1v80_27 is 0.693 V under mismatch (the worst of 128 cells of each stored value) against the 400 mV stretch row.
     - low
     - None. The row is a stretch row.
     - ``orogate retention``; retention_voltage (step 4)
   * - P1
     - No latch with equal PMOS devices reads a stored 0 without upset, writes 0 within 3 ns with VC at VDD at every corner and keeps the stored 1 at least 200 mV below the footer threshold. The first study wrote 0 at VC = VDD - 100 mV, which hides the worst case, since the header's droop helps a write 0.
     - high
     - Write 0 runs at VC = VDD. MP1 is drawn longer than MP2 (1.0/0.5 against 1.0/0.35), which weakens only the device that the write 0 and the read disturb act through.
     - ``make study`` (bitcell reference page)
   * - P2
     - The smallest size that met every criterion of the study (MP2 at 0.3 um) lost its stored 1 on the extracted cell at fs_1v98_85 at VC = VDD, where the study's cell with estimated junctions kept QB at 0.58 V.
     - high
     - The hold of the extracted cell is checked at every corner before a size is drawn, and MP2 is 0.35 um, the next passing size.
     - ``orogate keeper`` and benches/size/dc.sp in ``orogate size``
   * - V1
     - Edits of the measurement code that the unit tests let through: the stored state of I_idl picked with min in place of max (the test reused the state that the code reported), the droop of a point taken as its least, the check that the header runs agree disabled, the hold-margin tie-break of the study reversed, the study's hold check compared at its best point, a tie in the worst droop, and the pass side of the Q limit of the x pumping check.
     - medium
     - Tests that fix the expected result independently, with unequal values in both orders, ties and values just inside each limit. Each edit applied again to a copy of the repaired code fails the tests.
     - tests/test_size.py (test_idle_current_is_that_of_the_leakier_state, test_droop_of_a_point_is_its_largest, test_header_runs_that_disagree_fail, test_tied_droops_pick_the_first), tests/test_study.py (tie-break and hold_cases tests), tests/test_review.py (test_half_supply_is_the_limit)
   * - V2
     - Garbled or missing inputs that gave a figure: a retention ramp cut off after three lines gave 1.417 V, an x pumping run without its measure lines took the figures of the other run, a broken stored pattern gave a leakage reduction of 0.0, a repeated cell or rail line silently replaced the first, an empty or truncated extracted netlist newer than its sources was blamed on an extraction that had not run, ``--corners tt,`` was accepted, an ``--out`` that cannot be written failed only after the simulations, and the unwritten commands gave an argparse error.
     - medium
     - Each is an error with one line. A ramp must reach its floor, each x pumping run prints one line that names it, a broken pattern gives no reduction, a repeated line fails, an unusable netlist is extracted once more and the message names what was wrong, an empty list entry fails, ``--out`` is checked before any run, and compile, trim and spec say that they are not written yet with status 2.
     - tests/test_keeper.py, tests/test_periphery.py, tests/test_review.py, tests/test_size.py (test_unusable_extracted_netlist, test_bad_arguments, test_output_that_cannot_be_written_fails_before_any_run), tests/test_cli.py
   * - V3
     - Figures with no second simulation: the idle rail, the header on and off currents, the leakage reduction and the retention voltage of the keeper run, the read and write 0 droops, and the study's read margin, lowest QB and footer threshold. The I_act comparison ran the same bench with the same window, so it could not catch an error of the bench.
     - medium
     - The keeper run is compared with a column of one cell of each state whose currents are mirrored 15 times more, and with a retention ramp ten times slower. I_act is compared with a deck of its own that feeds VC from a charged capacitor through a 1 ohm probe, and each droop with the header replaced by its resistance at 80 mV. The study compares its reads with a 1 ps run and its footer threshold with MN6 alone.
     - tests/test_periphery_checks.py, tests/test_size.py (test_access_current_against_a_probe_on_a_charged_store, test_droop_against_a_resistor_header), tests/test_study.py
   * - V4
     - orogate size turned a stored state lost in hold into an idle current. At ss_1v98_m40 and fs_1v98_m40 the stored 1 is lost in the 1000 s transient, and the table gave the idle current of the stored 0 (3e-5 pA) as I_idl. At -40 C the settled stored 1 is degraded (QB at 0.46 to 0.76 V) and the footer conducts, which gives 1.458 uA a cell at tt_1v98_m40 and sets the header width. The design review of the plan (T1) ascribed that current to the operating point, but the transient settles on the same state, and a transient ten times longer gives 1.461 uA.
     - high
     - A state lost in hold is a hold failure of its point, printed in the table and the notes, left out of the header width and ending the command with status 1. The table names the points that the width was taken over. The degraded stored 1 is a fault of the cell, not of the method, and is carried to the bitcell resize.
     - tests/test_size.py (test_a_state_lost_in_hold_gives_no_idle_current, test_idle_current_against_a_hold_ten_times_longer); design/sizing.toml
   * - V5
     - The README did not say how to run the installed command, nor that a last line of SIGNOFF OPEN comes with exit status 0 and is not signed off.
     - low
     - The README gives both.
     - README
   * - P3
     - The study's hold criterion (QB of the stored 1 at least 200 mV below the threshold that ngspice prints for MN6) leaves QB at ff_1v98_m40 and VC = 1.98 V only about 14 mV below the gate voltage at which MN6 conducts 100 nA W/L, because the printed threshold hardly moves with the drain voltage.
     - high
     - None in the sizing study as it stands. The bitcell resize judges hold by long transients under mismatch and by the margin between the settled QB and the flip point.
     - the bitcell study under mismatch (order of work, step 2a)
   * - S1
     - Figures taken from DC operating points and retention from a DC sweep lost every cell at ss_1v62_m40 where a 1000 s transient keeps them.
     - high
     - Every state of the study, the keeper run and orogate size comes from a long transient from the stored levels, the retention from a quasi-static ramp checked against one ten times slower, and a run that needs a solver fallback is void.
     - benches/study/hold_mc.sp and keeper.sp, tests/test_periphery_checks.py (slower ramp), tests/test_mismatch.py (hold ten times longer); the hold bench (step 4)
   * - S2
     - The header and pre-discharge fingers across a column need more than the column pitch, and their CSB and BLB tracks lie outside the bitcell's.
     - high
     - The header (8 fingers of 1.5 um, 12.0 um as before), the pre-discharge device (2 fingers of 1.0 um) and the sense inverter are drawn exactly one bitcell pitch (2.315 um) wide, with CSB, BLB, VC, WAB, WA and SO on fixed metal 2 tracks that line up with the bitcell's. orogate size was run again on the new header and gives the same 12.0 um.
     - signoff drc, lvs, pex and lef of sram_32x1, header, predischarge and sense in CI
   * - S3
     - The retention of the stored 1 at sf_1v62_m40 (0.817 V) left 100 mV of hold margin, and widening MN4 and MN5 does not touch it.
     - high
     - MN3 at 0.42/0.18 um lowers the nominal retention to 0.783 V, and the nominal margin with the 0.42/1.0 keeper to 169 mV. Under mismatch that margin was 44 mV (W1). With the NMOS keeper it is 263 mV there under mismatch. The leakage reduction stays at 1.272 against 1.5 (U4, W2).
     - ``orogate study`` (nominal stage) and ``orogate retention``; hold_margin_corners and leak_reduction (steps 2a and 4)
   * - S4
     - Mismatch hold was planned at the slow corners only, while stored 1s have been lost at fs_1v98_85, sf_1v62_m40, ss_1v98_m40 and fs_1v98_m40.
     - medium
     - The study holds both stored values under mismatch at every locked corner and at the two crossings, at VC = VDD and at the idle rail, with 2560 cells at ss_1v62_85, ss_1v62_m40, sf_1v62_m40, fs_1v98_85 and ff_1v98_m40. It found 2 of 2560 stored 1s lost at ff_1v98_m40 with the header held on (U3).
     - ``orogate study`` (design/bitcell_mismatch.csv)
   * - S5
     - The retention voltage of one cell a sample would make hold_margin_mc see 40 cells against the flips row's 1280.
     - medium
     - Not built yet. The hold bench takes the worst of the 32 mismatched cells of each sample.
     - hold_margin_mc (step 4)
   * - T2
     - At -40 C the GIDL of MP2, constant over temperature in the model, pulls QB of a stored 1 to within 6 mV of its flip point at ss_1v62_m40, and at 1.98 V no size tried kept more than 15 mV.
     - high
     - Confirmed by ``orogate coldhold`` (MP2 GIDL against MN4's subthreshold current). The resized cell settles 177 mV below its flip point at ss_1v62_m40, 81 mV at ff_1v98_m40, 15.5 mV at ss_1v98_m40 and 36.4 mV at fs_1v98_m40, and under mismatch the least flip-level margin is 113, 70 and 47 mV at the first three. The two crossings keep 128 of 128 cells and stay listed under unbuilt:study:corner_crossings.
     - ``orogate coldhold`` and ``orogate study`` (bitcell page, Cold hold and Flip levels)
   * - U1
     - A hold transient started with ``uic`` begins with the body nodes of the kit's MOSFETs at 0 V, which forward-biases the PMOS drains and flipped every stored 1 at VC = 1.0 V in a schematic exploration, nominal cells included.
     - high
     - The hold runs hold the stored levels by ``.ic`` while the starting point is solved and use no ``uic``.
     - benches/study/hold_mc.sp and tests/test_mismatch.py
   * - U2
     - A 1000 s hold run stopped with the time step too small, a stored 0 at fs_1v62_m40 at 10 s and cells started near their flip point after nanoseconds, because ngspice ties its least step to the 50 s maximum step.
     - medium
     - Such a run is repeated with a 1 s maximum step, and if that collapses too (a stored 0 of the runner-up at fs_1v62_m40, at 8 s), once more with 200 Newton iterations a time point. No tolerance is changed, any other error still fails the run, and a third collapse fails it. The repeat of the chosen size's fs_1v62_m40 run agreed with a run at a tighter truncation tolerance to 1e-16 V.
     - tests/test_mismatch.py (test_collapsed_time_step_is_run_again_with_a_shorter_maximum_step, test_a_second_collapse_adds_newton_iterations_and_a_third_fails, test_other_errors_are_not_run_again); the retention ramps of ``orogate retention`` go through the same runner (tests/test_retention.py, test_collapsed_ramp_is_run_again_with_smaller_steps_then_more_iterations, test_other_errors_of_a_ramp_are_not_run_again)
   * - U3
     - The resized cell loses 2 of 2560 stored 1s at ff_1v98_m40 with the header held on (VC = VDD = 1.98 V), and the first of the 128 cells of seed 1 flips between 1.31 and 1.47 times the kit's mismatch there. The flip-level search at fs_1v98_m40 leaves 1 of 128 cells undecided, because it recovers from its settled QB but not from a lower start.
     - high
     - None yet. Every loss and thin margin is at VC = 1.98 V and -40 C, so the lever left is the rail that an accessed column holds, or the flip point that MP1 and MN6 set. Listed under hold_flips_corners and unbuilt:study:corner_crossings.
     - ``orogate study`` (bitcell page, Known misses)
   * - U4
     - With the resized cell the leakage reduction at tt_1v80_85 is 1.267 with the 0.42/1.0 keeper and 1.305 with a 4 um keeper. The first reading blamed the PMOS junctions of the latch against the shared VDDA well. benches/study/leak_parts.sp shows that the well carries only 1.25 of 15.97 pA into a pair of cells at VC = 1.8 V and 2.51 of 12.55 pA at 1.24 V, while half the leakage leaves through the low-threshold switches into the grounded BLB and falls by only 15 % over that step.
     - high
     - None. No keeper reaches 1.5 with this cell (W2).
     - tests/test_periphery_checks.py (test_where_the_hold_leakage_goes); leak_reduction
   * - W1
     - Under the kit's mismatch the worst of 256 cells at sf_1v62_m40 keeps its stored 1 down to 0.888 V, against 0.782 V for the nominal cell, and the mismatched column on the 0.42/1.0 hvt PMOS keeper idles at 0.932 V. The margin there was 44 mV, where every nominal run gave 169 or 170 mV.
     - high
     - The keeper is replaced by the NMOS 0.42/16 (E2). Its least margin under mismatch is 220 mV at sf_1v62_85 (stored 1, cell 141). The hold at the new idle rails is run again on 2560 mismatched cells at five corners (0 of 2560 lost at each).
     - ``orogate retention`` with --hold-seeds 20 (column periphery page); tests/test_retention.py and the retention tests of tests/test_periphery_checks.py
   * - W2
     - No diode keeper meets the hold margin and the reduction of 1.5 together with this cell. The reduction needs the idle rail near 0.8 V at tt_1v80_85, while the margin under mismatch at sf_1v62_m40 needs at least 1.008 V at 1.62 V. The keeper would have to drop 1.0 V at tt_1v80_85 and at most 0.61 V at sf_1v62_m40, where the NMOS drops 0.56 and 0.45 V and the hvt PMOS 0.57 and 0.67 V.
     - high
     - None yet. The three best attempts are the NMOS keeper on the drawn cell (reduction 1.272), MN6 at 0.42/0.25 (1.388, not confirmed under mismatch) and MN5 at standard threshold (1.586, but every stored 1 lost at ff_1v98_m40 with the header held on). The row stays open with its best figure.
     - leak_reduction on signoff/pending; ``orogate keeper`` runs of the candidates (column periphery page)
   * - X1
     - Two tests of tests/test_size.py built a header leaf with three ports, which the array netlister refuses once the header has a VSS port.
     - medium
     - The test leaves have the VSS port.
     - tests/test_size.py (test_idle_current_against_a_32_cell_column, test_droop_against_a_resistor_header)
   * - X2
     - The column periphery page, the bitcell page, the design review and the reasons of signoff/pending still described the PMOS keeper, its figures and second simulations.
     - medium
     - Rewritten with the NMOS figures and the runs that made them.
     - reading; the figures name their runs
   * - X3
     - A PMOS keeper could no longer be drawn: the schematic always has a VSS port, which the drawing gave only to the NMOS keeper.
     - low
     - The VSS rail, its P+ tap and the VSS pin are drawn for every keeper device. A header with the 0.42/1.0 hvt PMOS keeper, drawn from a trial cells file, passes DRC and LVS with the four ports (3.5 x 6.79 um), and the NMOS header's GDS is unchanged.
     - a trial run of ``signoff run --only drc,lvs`` on that header; the NMOS header in signoff/sram.toml
   * - X4
     - Run without --keeper-lengths, ``orogate keeper`` swept the drawn NMOS over the PMOS lengths of 0.75 to 2.0 um. The study's retention target of 0.797 V and the sweep table rest on the PMOS keeper.
     - low
     - The default length is that of design/cells.toml. The target's comment and the bitcell page name the PMOS keeper that the sweep table was made with.
     - tests/test_keeper.py
   * - X5
     - The ramped cells of ``orogate retention`` come after the keeper columns in the deck, so their mismatch draws depend on how many keepers run. Two keepers instead of four gave 0.908 V at sf_1v62_m40 instead of 0.888 V.
     - low
     - None yet. A figure is reproduced by the command line that the page gives, which names the keepers. Moving the ramped cells first changes every sample and needs the runs again.
     - column periphery page (Retention under mismatch)
   * - X6
     - The 16 um keeper raises the header from 6.17 to 21.92 um (76.7 um2 at the 3.5 um pitch), about 9 % of a 32-row column at the resized pitch, and BLB must cross the taller header to reach the pre-discharge cell.
     - low
     - Partly made. At the bitcell pitch the header is 22.54 um high (52.2 um2), 11.9 % of the 189.1 um of sram_32x1, and BLB crosses it on its own metal 2 track, which the tiler draws. The keeper is not folded.
     - DRC and LVS of sram_32x1 in CI; the BLB capacitance of the column (Y2)
   * - Y1
     - The rc extraction of sram_32x1 puts 337 ohm between the VC track and the latch sources of row 31 (``orogate column``), and 42.35 ohm between the header drains and the track at row 0. The latch source is one column of P+ contacts, which the kit's extraction takes at 585 ohm each, under one mcon and one via. At the write 1 current of 219 uA (ff_1v98_m40) that path drops about 74 mV inside the cell, and the header drains to the track at row 31 (107.62 ohm) about 24 mV, more than the 20 mV rail share. orogate size saw neither on cells extracted with capacitance only.
     - medium
     - None yet. More contacts on the VC source and a second via in the bitcell, and a metal 4 strap over VC, if the droop, write or read rows miss on the extracted column.
     - write_time_*, read_time and droop on the rc-extracted sram_32x1 (step 4)
   * - Y2
     - The BLB wiring of the extracted column is 46.3 fF against 40.1 fF for 32 bitcells, the pre-discharge device and the sense inverter extracted alone, and 38.8 fF for the load of orogate size, which leaves out the sense inverter. BLB crosses the 22.5 um header beside CSB and VC.
     - low
     - None. The header width is set by the write 1 current, which flows into the pre-discharged bitline and hardly depends on its capacitance.
     - read_time and read_high_margin on the extracted column (step 4)
   * - Y3
     - The sizing study's bitline carries a stand-in sense inverter (nfet 1.0/0.15, pfet 0.42/0.15), which switches at 0.804 V at fs_1v62_m40, while the drawn inverter (nfetlvt 1.0/0.35, pfethvt 0.42/1.0) switches at 0.453 to 0.640 V over the locked corners and adds about 7.3 fF of gate load. The study's read figures are therefore for another load.
     - medium
     - None in the study, which was not run again. The read bench judges the drawn inverter on the extracted column.
     - read_* rows (step 4)
   * - Z1
     - The probes were labelled VC_0, BLB_0, Q_r_0 and QB_r_0. A clean extraction names the nets after the schematic (vc0, xr31c0_q), while a copy of the column with its VDDA strap cut extracted them as vc_0 and q_31_0, so a bench probing either form is void in the other run and a layout fault would catch nothing.
     - high
     - Each probe is labelled with the net's flat schematic name (VC0, BLB0, xr{r}c0_q, xr{r}c0_qb), which departs from the architecture's names. The clean column matched its schematic again with 205 devices and 40 ports.
     - tests/test_layout.py (every probe names a net of the flattened schematic); the clean ``signoff run --only spec`` before each fault entry (step 4)
   * - Z2
     - ``orogate compile --out`` onto its own ``--gds`` folder passed and replaced every leaf GDS with its output; ``--out cells`` would have replaced the drawing scripts.
     - medium
     - An output folder that is or holds an input folder, the repository or the current folder is refused with status 2.
     - tests/test_layout.py (output onto an input folder)
   * - Z3
     - ``--out .`` and ``--out ../X`` run from inside X gave status 2 but left X moved into a hidden folder or a partial folder behind.
     - low
     - The output path is resolved before any folder is made, an output holding the current folder is refused, and the swap puts the earlier output back if it fails.
     - tests/test_layout.py (output holding the current folder, compile replaces the earlier output)
   * - Z4
     - ``--name sense`` passed and overwrote the leaf's views with the array's, and a name that is no identifier ended in a traceback after tiling.
     - medium
     - A name that is not an identifier or is a leaf's name is refused before tiling.
     - tests/test_layout.py (bad names)
   * - Z5
     - The LEF SIZE of sram_32x1 stopped at the last row's boundary (189.14 um), while its VDDA rail, the n-well and the VDDA strap's pad reach 189.505 um. signoff's lef check passed it.
     - medium
     - The column's boundary is widened to hold every shape, on the 5 nm grid, and its LEF writer refuses metal outside it.
     - tests/test_layout.py (boundary holds every shape at 1, 2 and 3 rows; metal outside a block fails)
   * - Z6
     - With WL low and WA and WAB high, the bitcell's Verilog model kept a stored 1, while the transistor cell lost it (Q from 1.8 to 0.0 V in 3 ns at tt, 27 C, 1.8 V).
     - medium
     - The model makes Q unknown whenever WA and WAB are high together.
     - tests/test_verilog.py (leaves on one bitline, the crossed step)
   * - Z7
     - The VC rail from the header drains to row 31 is 107.62 ohm on the extraction, while orogate size puts 32 x 2.079 ohm on its droop column and leaves out the header's own 42.35 ohm. At ff_1v98_m40 the 218.5 uA access current drops 23.5 mV on it, more than the 20 mV rail share; at the droop corners (120.1 uA at fs_1v62_m40) 12.9 mV.
     - low
     - None in orogate size. The droop row on the rc-extracted column decides (design review Y1).
     - droop on sram_32x1 (step 4)
   * - Z8
     - The study's read deck at 1.564 fF a row of bitline wiring, as extracted, in place of 1.10 fF gives BLB at WL fall of 0.790 V against 0.799 V at fs_1v62_m40 and QB minimum 0.502 against 0.537 V, so the read figures were taken on a lighter bitline (see Y3).
     - low
     - None in the study. The read rows on the extracted column decide.
     - read_* rows on sram_32x1 (step 4)
   * - Z9
     - The LEF gave the pre-discharge BLB as INOUT and the sense BLB as INOUT while their Verilog models declare output and input. The column page also cited a two-row tile from a script outside the repository.
     - low
     - The LEF writer takes every direction from the cell's Verilog model and refuses a pin that the model lacks. The page cites the compiled column's match.
     - tests/test_layout.py (leaf directions, pin without a model port)
   * - F1
     - ``orogate compile`` wrote 32 x 16, 17 x 2 and 32 x 2 arrays with status 0, while D6 refuses any array that no signed-off array bounds in rows and in columns. A 32 x 16 array has twice the clear and VDDB load of sram_16x16.
     - medium
     - compile refuses an array that neither sram_32x1 nor sram_16x16 bounds in both rows and columns.
     - tests/test_layout.py (refused requests 32 x 16, 17 x 2, 32 x 2)
   * - F2
     - With CS rising on the same edge as a change of WE or DIN, the extracted column driver drove WA and WAB both above 10 % of VDD for 125 to 135 ps at sf_1v62_m40 (WAB up to 0.71 V with WA at 1.62 V) on 16 extracted bitcells, because its WAB select trails WE and DIN by two or three gates. The 16 cells kept their bits, with a 22 mV dip on QB of a stored 0.
     - medium
     - DIN is set with WE low ``tsetup`` (0.3 ns) before CS rises (benches/timing.inc), so only WA rises with CS. WE rises later, with WLIN_B, and WA and WAB then cross under an open word line (array page, G2).
     - tests/test_verilog.py (the setup rule of the cycle); a run of the column driver with WE and DIN changing at the cycle's offsets is not written yet, a listed miss
   * - F3
     - The column driver's limit was stated twice, 0.75 ns in tests/test_coldriver.py and 0.4 ns assumed on the array page, and a driver at 0.7 ns would have left the clear 0.275 ns after WA and WAB fell below 10 %. The drawn driver takes WA to 10 % 439 ps after the half-way point of CS at ss_1v62_m40.
     - medium
     - benches/timing.inc states ``tdrive`` (0.65 ns) and ``twl`` (0.3 ns) once, tests/test_coldriver.py and tests/test_wldriver.py hold the drawn drivers to them, and the cycle's rules are checked with the drivers at those limits.
     - tests/test_verilog.py (broken rules of the cycle), tests/test_wldriver.py, tests/test_coldriver.py
   * - F4
     - The test of the cycle passed a timing.inc with ``tsettle`` at 0.4 ns and ``tboost`` at 0.1 ns, which start the clear before WA and WAB are low and ACC before WL has settled.
     - medium
     - The test checks every rule against the stated driver limits, and changed copies of the edges that break a rule must fail.
     - tests/test_verilog.py (edges that break the cycle)
   * - F5
     - The array LEF gave VDDB as USE SIGNAL and DOUT as a plain OUTPUT, though DOUT floats while no CS is high.
     - low
     - VDDB is USE POWER, and the read data lines are OUTPUT TRISTATE in the LEF of the array and of the column driver.
     - tests/test_layout.py (supplies and the floating read data)
   * - F6
     - The array page said that an array compile ends at the missing column driver after the driver was drawn.
     - low
     - The page gives the compile of sram_16x16 that signoff judges.
     - doc/array.rst
   * - G1
     - A write 0 in the cycle after a read or a write 1 of the same cell was lost at ss and fs, 1.62 V. WA fell after WL had closed and left QB of the stored 1 near -0.28 V.
     - high
     - CS falls ``trelease`` (0.8 ns) before WLIN_B rises, so WA falls while WL still holds X at the bitline.
     - rows rewrite_* and march_wrong (benches/rewrite), tests/test_verilog.py (release rule)
   * - G2
     - After writes 1 of another row, QB of an idle stored 1 sat at -0.22 V, pumped through X by each clear, and its write 0 was lost at 1.62 V 85 C.
     - high
     - WE rises with WLIN_B, so WA grounds QB first.
     - rows pump_write_time_corners, pump_write_time_mc and buffered_write_time_mc (benches/rewrite)
   * - G3
     - The rewrite decks read the supply as ``vdd`` after the transient, where a node of that name shadows it, and past about 1000 time points the write time silently read 0 ns.
     - medium
     - The decks keep the supply as ``supply``, and a write whose crossing is not found stays at 10 ns.
     - tests/test_rewrite.py (a node named vdd)
   * - G4
     - With ``tread`` at 6 ns DOUT was sampled 5.09 ns after WL crossed half at ss_1v62_m40, so a read just inside the 5 ns of read_time was sampled mid-swing.
     - medium
     - ``tread`` is 6.5 ns, and the cycle's rule holds DOUT for ``twl``, the read_time limit and 0.3 ns after WLIN_B falls.
     - tests/test_verilog.py (the sample rule)
   * - G5
     - The rewrite decks read only stored 1s, so their read checks could not fail on timing, and no cell was checked after a read.
     - low
     - The column deck ends with a read of a stored 0 after a write that drives DOUT high, and every accessed cell is checked after each read.
     - tests/test_rewrite.py (upset by a read); row rewrite_wrong_corners
   * - G6
     - A read of a stored 0 in a column storing 0 flipped it at sf_1v98_85. PD fell with CSB, whose kick then stayed on the floating bitline (-0.1 V).
     - high
     - PD of a read falls ``tdischarge`` (0.4 ns) after CSB.
     - row zeros_read_upsets_corners (benches/rewrite/zeros.sp)
   * - G7
     - As WA fell with WL high, the bitcell's Verilog model set Q from BLB, so written 1s and read bits flipped.
     - low
     - The always block works out hold and access.
     - tests/test_verilog.py (leaves keep their bit as WA falls)
   * - G8
     - The first fix of G6 raised CS of a read with WLIN_B. A read of a stored 0 in a column storing 0 then flipped the cell or missed its sample in 2 of 40 mismatch samples at ss_1v62_m40, and took 3.9 ns there against 3.0 ns.
     - high
     - CS of a read rises at ``tsetup`` again, and PD falls after CSB instead (G6). CS 0.2 ns before WLIN_B gave the same misses, and 0.4 ns before it lost G6.
     - row zeros_read_upsets_mc (benches/rewrite/zeros.sp)
   * - G9
     - A write 0 of a cell that stores 0 now writes it towards 1 and back (Q up to 1.69 V at sf_1v98_85), which no bench timed, and the docs and the cycle's rules did not say so or hold the order of the new edges.
     - medium
     - The zeros bench starts with that write, the array page describes it, and a test holds WE of a write to WLIN_B and the fall of PD between CS and WLIN_B.
     - row zeros_write_time_corners; tests/test_rewrite.py (order of the edges)
   * - G10
     - PD falling over 0.4 ns kept the G6 read only by holding the bitline past the kick of CSB. With CSB and PD through kit buffers from 50 ps edges the cell flipped again at sf_1v98_85.
     - high
     - PD falls ``tdischarge`` after CSB, with a 50 ps edge, and a bench runs the reads with every input buffered.
     - rows zeros_buffered_read_upsets_corners; tests/test_rewrite.py (read hold)
   * - H1
     - Under mismatch at fs_1v62_85 a write 0 of a stored 1 stalled with Q near 0.9 V and QB near -0.27 V until WAB fell, and was lost (sample 68).
     - high
     - A 6.0 um write-0 hold device on WAB beside the pre-discharge device keeps BLB lower. Sample 68 writes in 1.80 ns.
     - rows buffered_write_time_mc and rewrite_wrong_mc_buffered (70 samples)
   * - H2
     - Leaf views wired as a column read x: as WE rose under CS in a write 0, coldriver.v updated WAB before WA, so every bitcell leaf saw both high.
     - low
     - Each of WA and WAB rises only once the other is low.
     - tests/test_verilog.py (leaves wired as a column)
   * - H3
     - On the extracted sram_32x1 at ss_1v62_m40 the column driver takes WA to 90 % 852 ps after CS, past ``tdrive`` (0.65 ns), and WAB 919 ps (859 ps without the hold device). No value was lost.
     - medium
     - None in this change. The driver's limit was set on 16 rows, and more driver fingers would change a block outside the issue.
     - listed; tests/test_coldriver.py holds 16 rows only
   * - H4
     - The column driver bench loaded WAB without the hold device's gates (9.4 fF), and the periphery page gave the pre-discharge cell's devices, ports and wiring from before it.
     - low
     - benches/coldriver/drive.sp puts the extracted pre-discharge cell on WAB, and the pages give the new figures.
     - tests/test_coldriver.py
