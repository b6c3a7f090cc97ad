Design review
=============

The plan of sram256x1 was reviewed before design work by working concrete cases through it by hand.
A second reading of the plan and the specification added R9 and R10. The table keeps each finding,
its severity, the fix and the test or run that covers it. The figures quoted in this first table come
from the CI run of the first cut, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write of 1 at (0,12) leaves DLB near VSS. The next cycle joins BLB of column 13 to it, the
       shared charge writes cell (0,13) to 1, and a following read of 0 returns 1.
     - Fatal
     - DL and DLB have their own precharge and equaliser on PRB at the sense amplifier, whose
       isolation devices stay open during precharge.
     - rw_pattern reads (6,13) right after a write of 1 at (6,12), in both modes. march_func and
       march_test at every corner.
   * - R2
     - Transparent input latches passed LPTEST low only when the tester changed it, 0.4 ns before
       the edge, so a floating bit line had 0.2 ns to recover before the next row opened.
     - Serious
     - Edge-triggered input registers, and LPTEST low on the last access before a row change,
       jump or exit, so the restore runs from the end of that access's window to the next edge.
     - rw_pattern launches the first access after each row change at the datasheet setup time, up
       and down, in test mode. 0 read errors at all five corners in the CI run.
   * - R3
     - Neighbour columns held their precharge on through the word-line pulse and drew cell current,
       which put test mode at 73 to 92% of functional energy in the review's hand calculation.
     - Serious
     - The neighbour path is the OAI21 NOT(PR and (CS_j-1 or CS_j+1)), off while the window is open.
     - energy prints the precharge-row and periphery energy beside the ratio and counts the time
       points with a PCHB low while a word line is above VDD/2.
   * - R4
     - A planted slip moving a neighbour input could not fail any row.
     - Fatal for the faults check
     - The planted slip is column 5's NAND taking LPTEST from the supply, and rw_pattern walks row 6
       away from column 5, opens row 7 at column 8 and then reads (7,5) against opposite data. A
       first version read (7,5) straight after the row change, where the few tenths of a
       nanosecond of precharge left after the clock edge restored column 5 in some runs and the
       slip went uncaught. Opening row 7 elsewhere first lets the discharged line overwrite cell
       (7,5) for a whole word-line pulse.
     - The [[fault]] entry tests/faults/column_nand_lptest_high.patch, caught by function_typical.
   * - R5
     - The CI time rested on an unmeasured simulation rate.
     - Fatal on two cores
     - The rate is measured on the first macro runs and recorded in the README, and cycle counts
       are cut before any corner or row.
     - README, section Simulation time.
   * - R6
     - A mismatch bench printing only a zero error count cannot show that mismatch acts.
     - Serious
     - rw_mismatch also prints the smallest DL/DLB split at SAE and the far cell's node difference
       at the end of each write.
     - rw_mismatch, 20 seeds at sf_1p08V_m40C.
   * - R7
     - A circuit slip aimed at the model rows is tracked by the model, which is characterised from
       the same slipped blocks.
     - Minor
     - The model's planted slip is the column NANDs taking LPTEST from VSS, aimed at energy_ratio.
     - tests/faults/column_nands_lptest_from_vss.patch, caught by energy_ratio in the faults check.
   * - R8
     - Benches relied on cells they never wrote, which may settle at the metastable point.
     - Minor
     - Every macro bench sets all 512 storage nodes with .ic to a stated background, and prints the
       count between 10% and 90% of VDD at the first capturing edge.
     - The figure undecided of every macro bench.
   * - R9
     - A tester pause in test mode leaves unselected columns floating for microseconds. Both lines of
       a column leak low, and the next access in the row opens cells onto two low lines.
     - Serious
     - The registered LPTEST is gated with the registered CE inside the macro, so a no-operation
       cycle precharges every column. The datasheet limits the test-mode clock period, and the
       clock must not stop in test mode.
     - The gate is in the top level. test_pause (R14) pauses at ff_1p32V_105C. The model's
       floating lines settle as test_pause found, and the model counts a word line opened onto lines
       that floated longer than the 10 ns test-mode period as a violation.
   * - R10
     - The BIST's outputs to the macro had no input or output delays in the flow, so a BIST
       flip-flop with 0.15 ns clock-to-output could break the macro's hold time unseen.
     - Serious
     - The flow is to constrain the BIST outputs with the macro's pin setup and hold, and Q with its
       access times. rw_pattern also launches accesses at the datasheet hold time.
     - rw_pattern's hold launches, and the flow rows bist_setup_slow, bist_hold_slow,
       bist_setup_fast and bist_hold_fast.

Review of the first cut
-----------------------

The first cut, as landed, was read again from its netlists and from rw_pattern at tt_1p20V_25C.
Four findings followed. Figures marked extracted come from the CI run named in the README, with the
drawn core, and the others from the design runs named in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Standby leakage left a 4% margin at ff_1p32V_105C, which drawn junctions could take away.
     - Serious
     - The leakage figure read the strap current through the drawn 1 ohm, 27% high at 105 C; it
       now reads the strap resistor's current. The precharge row's control logic went to 0.2 um
       NMOS and 0.25 um PMOS channels. Longer cell channels leak more in this kit and were not used.
     - leakage at ff_1p32V_105C, extracted.
   * - R12
     - Read SNM, mean minus 3 sigma, was 79 mV at ff against an aim of 100 mV.
     - Minor
     - The pull-down went from 0.25/0.13 um to 0.35/0.13 um, a cell ratio of 1.75.
     - snm at every corner, 50 seeds; write_far and rw_mismatch for the far-cell write.
   * - R13
     - The selected line swung far more than the sense amplifier needs before SAE fired.
     - Minor
     - Not fixed. SAE at 5d left 38 mV at ss_1p08V_m40C on the extracted core, below six offset
       sigmas, and closing the read window on SAE at 6d stopped ngspice as SAE fired. SAE stays at
       6d and the window at 7d, as in the first cut. The split at SAE is printed at every corner by
       access, and the item stays in signoff/pending.
     - access at every corner and rw_mismatch at sf_1p08V_m40C, 20 seeds, extracted.
   * - R14
     - A pause of the clock in test mode was not simulated. R9 assumed that both lines of a floating
       column fall to VSS. In test_pause at ff_1p32V_105C they settle at a level set by the column's
       data.
     - Serious
     - test_pause holds the clock low between two test-mode accesses of a row for 100 ns to 20 us,
       with a lone opposite cell in each column, and reads the row back. No pause gives an error at
       ff_1p32V_105C, so the project's row test_mode_pause holds the longest pause, 20 us, clean
       there. At fs_1p08V_105C the 20 us pause loses data (R24).
     - test_pause at ff_1p32V_105C in CI, and at fs_1p08V_105C in a design run.

Review of the model and the BIST
--------------------------------

The timed model, the BIST's bench and its flow constraints were read against the plan when they were
built. Figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - An unknown Q passed the BIST's compare, so data that a broken LPTEST rule destroyed in the
       model went unreported by the BIST.
     - Serious
     - The compare counts an unknown Q as a failing read.
     - bist_bench, with its own count of unknown reads, and the planted slip
       tests/faults/bist_lptest_across_row.patch, caught by bist_bench.
   * - R16
     - The flow's Q window used the access times of the five sign-off corners, 1.35 to 2.18 ns, while
       the crossings reach 1.03 ns at ff devices, 1.32 V and -40 C and 2.59 ns at ss devices, 1.08 V
       and 105 C.
     - Minor
     - The flow constrains Q with the crossings' extremes, 1.11 ns and 2.80 ns since the periphery
       energy cuts.
     - The flow rows at both corners; access at the crossings, run outside CI at commit 3751554.
   * - R17
     - One word-line pulse takes a floating line from VDD to VSS at every corner, so a model that
       drains a line over several pulses would put test-mode restores in the wrong operation.
     - Minor
     - The model drains a line by the measured drop of one pulse, down to VSS, and the model bench
       prints a floating line's level after one, two and three pulses.
     - The model bench at every corner.


Review of the plan beyond the specification
--------------------------------------------

The plan for wider margins, a drawn periphery and new views was reviewed in five cases, B1 to B5.
B1 and B4 concern the drawn periphery, of which the column periphery and the sense and write block
are built. The row periphery, the control block and the assembled macro are not, so the parts of B1
and B4 that need them are not covered yet. The rows below name the runs that cover each case so far,
recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A flat extraction of the whole macro loses the 1 ohm supply straps whose currents give the
       energy, power, leakage and model figures.
     - Serious
     - The hand-written top level stays the simulated netlist. sram_core, col_periphery and
       sense_write are cells with layout keys in signoff/sram256x1.toml, so each macro run holds
       their extracted netlists, and each keeps the supply port of its energy group. The assembled
       macro's own configuration is not built yet.
     - Every macro row at every corner in the CI run named in the README, with the three blocks
       extracted, and the configurations signoff/col_periphery.toml and signoff/sense_write.toml.
   * - B4
     - The blocks' edges do not meet: the core's pins sit inside its box and its bit lines leave it
       on Metal4.
     - Serious
     - Every shared edge is one table, layout/edges.txt, that the scripts on both sides read. The
       core's bottom pins reach its box, and the bit lines come down from Metal4 inside the column
       periphery's top band. The row positions and the tie straps of the row periphery are not
       drawn yet.
     - tests/test_edges.py, which checks each drawn block's box and pins against the table, and
       the LVS of each drawn block. The LVS of the assembled macro is not built yet.
   * - B2
     - The clock gate cannot move the energy ratio, since March C- has no no-operation cycle, and
       the first budgets of the periphery groups lay below the loads fixed by the netlists.
     - Serious
     - The gate serves idle power only, with 150 fJ allowed for a no-operation cycle. Each group
       has its own supply strap, and the cuts are ranked by energy saved per picosecond of access.
     - energy at tt_1p20V_25C, which prints each group's energy in both modes and over
       no-operation cycles; the project's row idle_energy; energy_ratio_stretch, pending with its
       best figure.
   * - B3
     - The slowest access, at ss devices, 1.08 V and 105 C, lay outside CI, so the periphery's
       access budget was smaller than the sign-off corners showed.
     - Serious
     - That crossing has a row of the project's own, access_time_hot, at most 3.0 ns, on the access
       bench at ss_1p08V_m40C raised to 105 C.
     - access_time_hot in CI, whose run prints temperature_c.
   * - B5
     - CI's CPU time was not reduced, and new work only adds to it.
     - Serious
     - No change may raise CI's CPU minutes by more than 10%, and the README keeps the CPU minutes of
       every bench from each clean-clone CI run.
     - The README's table of CPU minutes.

Review of the landed design
---------------------------

The design of commit ad295a2 was read again with the energy and March runs of the CI run of commit
8d96ba5, whose circuits it shares. The figures below come from the design runs named in the
README's section Timed model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The model charged every column's PCHB gate in the fixed energies of a read and a write, which
       were characterised in functional mode, so it put 774.4 fJ an operation on the energy bench's
       test-mode element against 684.5 fJ on the transistors, and the datasheet's full-array ratio
       of 72.1% came from it.
     - Serious
     - Each column whose precharge was on carries its own gate charge, fitted to the chain and
       precharge groups together, and a gate changing driver carries a charge of its own. The model
       gives 685.2 fJ on the same element.
     - The model rows at every corner, whose test-mode comparison walk of five words lets columns
       float through several pulses; make model-energy and make march-window at tt_1p20V_25C.
   * - R19
     - The datasheet states that a no-operation cycle is safe whatever LPTEST is, but every bench
       lowered LPTEST before a no-operation cycle.
     - Serious
     - The sequence files can hold LPTEST high into a no-operation cycle, and rw_pattern does so
       before a row change onto a column that floated and holds the opposite value.
     - function_corners, rw_pattern at every corner.
   * - R20
     - Each level of spice/ included the leaf netlists again, so ngspice reported 18 redefinitions
       in a macro run and would keep the first copy of a leaf that had changed.
     - Minor
     - spice/sram256x1.spice includes every leaf once and the blocks include none. The copies that
       signoff writes for its listed cells remain, in the pending row tool_leaf_copies.
     - tests/test_netlists.py.

Review of the drawn column periphery
------------------------------------

The column periphery and the sense and write block were read again on the macro with both blocks
extracted, from the access bench at ss_1p08V_m40C and its hot run at 105 C (signoff sim, the design
runs named in doc/failures.rst). Figures marked CI come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The drawn address lines ran side by side at a 0.42 um pitch and coupled up to 10 fF to each
       neighbour, so CS15 rose after the word line at ss_1p08V_m40C and the split at SAE fell from
       79 to 39 mV. The block's own bench, driven by strong buffers, did not show it.
     - Serious
     - The address lines lie at a 1.0 um pitch and carry 4 to 8 fF each, and CS15 rises before the
       word line.
     - access at every corner, which prints the split at SAE, and rw_mismatch at sf_1p08V_m40C,
       20 seeds, in CI.
   * - R22
     - The first drawn sense and write block put 98 fF of wiring on 39 devices, with 17 fF on SAE
       and 12 fF on each latch node, and clock to Q at ss_1p08V_m40C raised to 105 C reached 3.26
       ns against access_time_hot's 3.0 ns.
     - Serious
     - The block was redrawn in the order of the read path with 71 fF of wiring, SAE has a drive
       inverter, the clock gate's pull-up is 3.6 um and the read inverters 0.8/1.2 um. The design
       run gives 2.93 ns.
     - access_time_hot in CI.
   * - R23
     - DL and DLB carry about 30 fF of wiring each against the schematic's estimate of 11 fF, so
       the split at SAE at ss_1p08V_m40C is lower than with the estimate.
     - Minor
     - Not fixed. The lines stay on Metal3 between VDD shields, which keep DL and DLB equal and off
       the predecoder tracks. The split at SAE is printed at every corner, and the read window
       stays in the pending row read_swing.
     - access at every corner and rw_mismatch at sf_1p08V_m40C, 20 seeds, in CI.

Review of the test-mode period
------------------------------

The datasheet's test-mode clock period was read again against a design run of test_pause at
fs_1p08V_105C, which the README records in its section Test-mode pause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - A 20 us test-mode period, stated from ff_1p32V_105C alone, flips a cell at
       fs_1p08V_105C.
     - Serious
     - The datasheet and the model limit it to 10 ns.
     - fs_1p08V_105C design run, BIST bench at 10 ns. No CI case pauses the model.
