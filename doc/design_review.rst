=============================
Escram design review findings
=============================

1 Plan review
=============

The plan was reviewed before any circuit was built. Each finding below came with
a failing case worked through by hand from the kit's model files. The table gives
the fix taken and the test or run that covers it. A run named "to come" does not
exist yet, and the finding stays open until it does.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The skew corners were named backwards. The kit's sf section has the fast
       n-channel devices, so the leakiest write device (sf, 70 C) was never held
       and the level shifter was sized at its easiest skew.
     - high
     - Corners locked as sf = fast n, slow p, 1.62 V, 70 C, vwr 3.0 V and
       fs = slow n, fast p, 1.62 V, 0 C, vwr 3.6 V.
     - pattern at fs (function row); hold at sf (access and read_margin rows)
   * - R2
     - At fs, 0 C, vdd 1.62 V, vwr 3.6 V the level shifter's pull-downs have
       about half the overdrive that sf gives, so a shifter sized at sf does not
       flip and every write is lost.
     - high
     - Pull-downs sized at fs with 1.5 times the smallest width that flips;
       wwl reaches vwr - 50 mV within 3 ns.
     - wwl bench at fs (rows wwl_rise and wwl_width_margin); function row at fs
   * - R3
     - The written 1 is capped near vwr - Vth(sn), about 1.64 V at ss, 0 C,
       vwr 3.0 V. At vdd 1.98 V on that corner the deficit is near 340 mV.
     - high
     - Write level met at the locked corner; the crossing at ss and fs, 0 C,
       vwr 3.0 V, vdd 1.62, 1.8 and 1.98 V is run before the corners close.
     - write bench (write_level row); the crossing runs are to come
   * - R4
     - With a 0.42 x 0.5 um write device the worst of 256 cells leaks about four
       times the nominal one and reads 0 after 8 ms.
     - high
     - Write device 0.42 x 4 um (1.68 um2); every cell of the column is read.
     - hold bench under mismatch (read_margin row, 20 samples, 320 cells a
       corner); the 200-seed single-cell hold at sf, 70 C is to come
   * - R5
     - 16 latches pull tens of fC from the shared vref when sae rises, so vref
       sags by hundreds of mV inside the decision and a held 1 reads 0.
     - high
     - 20 fF of MIM on vref in every column; margin taken over the whole sense
       window; every sensing bench carries all 16 latches on vref.
     - hold bench (15 more latches on vref) at every corner: margin_mv and errors
   * - R6
     - At cap low a 3 x 3 um MIM gives 16.6 fF and the droop chain ends below the
       readable level.
     - medium
     - MIM 3.4 x 3.4 um, 21 fF at cap low.
     - hold bench at ff (retention row), droop_mv printed
   * - R7
     - A clock stopped between the end of precharge and sae floats every rbl;
       the row reads all 1s and the write-back stores them.
     - high
     - The clock stops only in the parked standby state.
     - controller bench, to come with the refresh controller
   * - R8
     - Reset that drops wwl_en and raises d_b on one edge lets wbl fall while
       wwl is still high, and the row's 1s are lost.
     - medium
     - Reset clears wwl_en, rwl and sae at once and releases d_b and pre_b at
       the next clock fall.
     - controller bench and a column bench at fs with reset mid-write-back, to
       come with the refresh controller
   * - R9
     - A controller copying q to d_b inverts the row on every refresh, and
       checks after an even number of visits pass.
     - medium
     - Write-back with d_b = not q, proved on transistors.
     - standby bench: a checkerboard row refreshed through standard-cell
       write-back gates (d_b = not q) and read back, row standby_errors
   * - R10
     - The default maximum step of ngspice makes an 8 ms hold millions of
       steps, and the plan understated the CPU time.
     - low
     - Every hold sets its own maximum step (10 us; 1 us gave the same
       figures at tt); CI prints each bench's CPU time.
     - hold bench; the CPU table of every CI run
   * - R11
     - The model row was thought to carry a mismatch draw. It does not, since
       it runs on nominal devices.
     - none
     - No change.
     - model_droop row, to come with the model

2 Second review
===============

A second reading of the plan and the specification found the cases below. None
was simulated by the reviewer. Each one holds against the plan, and each falls
on a part that is not built yet, so it is carried as a rule for that part (section
3) and as a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The 250 us refresh timer stops with the clock. A row refreshed at 0 ms
       and stopped at 3.99 ms for 6 ms is next refreshed near 10 ms. A reset
       that restarts the row counter has the same gap.
     - high
     - A burst refresh of all 16 rows before a stop is acknowledged and again
       after restart or reset; the longest stop is stated.
     - controller bench with aged rows, to come
   * - S2
     - The plan gives the user no port for reads and writes while refresh
       runs. A user write between a refresh's read and write-back is
       overwritten with the old data.
     - high
     - A request and ready port on the controller, served between refreshes.
     - controller bench with requests at every half cycle of a refresh, to come
   * - S3
     - The model has no floating rbl and no wwl fall delay, so the two
       controller faults of R7 and R8 pass the controller bench.
     - medium
     - The model follows wbl until a characterised wwl fall delay has passed
       and reads wrong data from a floated rbl; both faults are planted.
     - model and controller bench, to come
   * - S4
     - Retention, access and model droop are judged in the schematic
       configuration of kind models, so a release could pass without a clean
       layout, an LVS match or extracted parasitics.
     - high
     - A second configuration of kind analog for escram_column carries DRC,
       LVS and the extracted rows.
     - signoff/column.toml, to come with the drawn column

3 Rules for parts not yet built
===============================

These rules bind the refresh controller, the model and the drawn column when they
are built.

1. Before a clock-stop request is acknowledged, the controller refreshes all 16
   rows back to back (16 row refreshes, 3.2 us). After the clock restarts, and
   after every reset, it refreshes all 16 rows again before any other operation.
   The longest stop and the longest reset are each 4 ms, half the retention time,
   and the datasheet states them.
2. The controller owns the macro's controls. Users read and write through its
   request and ready port. A request is served only between row operations,
   never between a refresh's read and its write-back.
3. The model keeps a row's storage nodes following wbl until the characterised
   wwl fall delay has passed after wwl_en falls, and returns wrong data when a
   read follows an rbl that floated longer than the characterised time.
4. The drawn column is judged in signoff/column.toml, of kind analog, with DRC,
   LVS, and the retention, access and model droop rows on the extracted
   netlist. Those rows stay pending until that configuration passes.
