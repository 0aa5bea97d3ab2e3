Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding below is a case that was worked through the plan and shown to fail. The plan was fixed as stated before the first cell was drawn, and no limit was eased. A second reading of the plan added the cases C1 to C5, which were checked by the shortest simulation that shows them where the part exists.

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
     - bitcell sizing study (doc/bitcell.rst); later read_upsets_*, write_time_*, hold_flips_*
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
     - idle-rail schematic run (doc/periphery.rst); leak_reduction (step 4)
   * - R11
     - A header sized for exactly 100 mV leaves nothing for the rail resistance and the access transient.
     - medium
     - The header is sized for 80 mV, droop is read at row 31 on the rc-extracted column, and VC is widened.
     - orogate size (issue of step 2) and the droop row with fault header_quarter (step 4)
   * - R12
     - The kit's sf section is fast NMOS with slow PMOS, the reverse of the source design's naming, so rows chosen by name miss the worst case.
     - medium
     - Droop runs at ss, fs and sf at 1.62 V, read Monte Carlo at sf and write Monte Carlo at fs.
     - bitcell sizing study (read at sf, write at fs); droop, read_upsets_mc and write_time_mc (step 4)
