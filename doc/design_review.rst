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
       vwr 3.0 V, vdd 1.62, 1.8 and 1.98 V was run before the corners closed,
       and the write wordline is now boosted above vwr.
     - write bench (write_level row); the crossings of `make crossings`
       (doc/crossings.rst, write cases, first driver) and the project row
       write_level_high_vdd with the bootstrapped driver (see T1)
   * - R4
     - With a 0.42 x 0.5 um write device the worst of 256 cells leaks about four
       times the nominal one and reads 0 after 8 ms.
     - high
     - Write device 0.42 x 4 um (1.68 um2); every cell of the column is read.
     - hold bench under mismatch (read_margin row, 20 samples, 320 cells a
       corner); the 200-seed single-cell hold at sf, 70 C and at ff with cap
       low, `make retention-spread` (doc/crossings.rst)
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
     - ctrl bench: a clock stop at each half cycle of a refresh slot, the
       parked state checked at stop_ack; fault ctrl_park_precharge_off
   * - R8
     - Reset that drops wwl_en and raises d_b on one edge lets wbl fall while
       wwl is still high, and the row's 1s are lost.
     - medium
     - Reset clears wwl_en, rwl and sae at once and releases d_b and pre_b at
       the next clock fall.
     - ctrl bench: reset at each half cycle of a refresh slot and the reset
       test's order check; fault ctrl_reset_releases_d_b. reset bench: the
       controller in d_cosim reset halfway through writing back a 0 (wbl
       parks high, so an early release writes the 0 toward 1), one column at
       every corner, row reset_write_back; the same fault planted as
       ctrl_reset_releases_d_b_column fails it at ff, where the 0 is left
       at 563 mV and reads as 1 (`signoff sim` of the reset bench on the
       patched copy of 54b1c8d).
   * - R9
     - A controller copying q to d_b inverts the row on every refresh, and
       checks after an even number of visits pass.
     - medium
     - Write-back with d_b = not q, proved on transistors.
     - standby bench: the controller's RTL in d_cosim refreshes the stored
       checkerboard in the burst after reset; its 16 reads and all 256
       storage nodes after the write-back are checked, row standby_errors.
       The stop-cycle run (`make stop-cycle`) checks the 49 reads of three
       bursts.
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
     - model_droop row at the five corners

2 Second review
===============

A second reading of the plan and the specification found the cases below. None
was simulated by the reviewer. S1 to S3 were carried as rules (section 4)
until the controller and the model were built; S4 is closed by the drawn
column.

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
     - ctrl bench: stops and resets at each half cycle, rows aged before
       them, every row's age asserted from the wwl_en pulses
   * - S2
     - The plan gives the user no port for reads and writes while refresh
       runs. A user write between a refresh's read and write-back is
       overwritten with the old data.
     - high
     - A request and ready port on the controller, served between refreshes.
     - ctrl bench: a user write and read at each half cycle of a refresh
       slot
   * - S3
     - The model has no floating rbl and no wwl fall delay, so the two
       controller faults of R7 and R8 pass the controller bench.
     - medium
     - The model follows wbl until a characterised wwl fall delay has passed
       and reads wrong data from a floated rbl; both faults are planted.
     - model (escram_model.sv) and ctrl bench; faults
       ctrl_park_precharge_off and ctrl_reset_releases_d_b
   * - S4
     - Retention, access and model droop are judged in the schematic
       configuration of kind models, so a release could pass without a clean
       layout, an LVS match or extracted parasitics.
     - high
     - A second configuration of kind analog for escram_column carries DRC,
       LVS and the extracted rows.
     - signoff/column.toml (DRC, LVS, extraction, access row on the extracted
       column); signoff/escram.toml simulates the extracted column in every
       bench that holds it

3 Review of the first cut
=========================

The first cut was simulated at the crossings of the specification's ranges on the
schematic, and the changed plan was read again for the controller, the model and
the drawn column. T1 to T4 were reproduced by `make crossings` before the column
was drawn; their figures are in doc/crossings.rst. T5 to T7 and T9 fall on parts
that were not built then and were carried as rules (section 4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At ss and fs, 0 C, vwr 3.0 V the written 1 stops near 1.47 V whatever
       the core supply, so the deficit is about 510 mV at vdd 1.98 V.
     - high
     - Three attempts inside the cell and the existing driver
       (doc/design_notes.rst, 4.1) reached 386.89 mV at best, and the
       shortest device leaks too much to hold a 1. Once the drawn column
       missed the limit under mismatch, the write wordline driver was
       bootstrapped above vwr (design notes, section 7).
     - `make crossings` (write cases, first driver); project row
       write_level_high_vdd at ss and fs, vdd 1.98 V, vwr 3.0 V, on the
       extracted column
   * - T2
     - The locked write level holds by 5.7 mV for the worst of 480 cells, and
       drawn wwl-to-sn coupling adds kickback.
     - medium
     - Project row on the write bench at ss with 30 samples; wwl drawn away
       from sn. The drawn column still added about 14 mV and missed 200 mV in
       25 of 30 samples, which the bootstrapped driver mends.
     - project row write_level_mismatch on the extracted column
   * - T3
     - A written 0 settles near -0.27 V as wwl falls and forward-biases the
       storage node's junction.
     - low
     - None needed if a held 0 still reads 0 and disturbs no neighbour; shown
       by a run and kept as a note.
     - `make crossings`: hold at ss and sf (held 0 level, errors)
   * - T4
     - vref dips about 240 mV at every sae and recovers through its source
       impedance, which no figure bounded.
     - medium
     - Hold at the worst-margin corner with 2, 5 and 10 kohm; the datasheet
       states the largest that keeps the margin and access rows.
     - `make crossings`: hold at ss, vref_ohms 2k, 5k, 10k
   * - T5
     - A reset at the end of a refresh period held 4 ms, or two resets in a
       row, age a row past 8 ms.
     - high
     - Rule 1 of section 4.
     - ctrl bench: stop then reset and reset then reset, 1.7 ms each, ages
       held under 7.6 ms
   * - T6
     - Data checks around the model cannot see a late refresh, since a 1
       lasts about 0.2 s at ff, 70 C on nominal models.
     - high
     - Rule 5 of section 4.
     - ctrl bench, leak scaled so that a 1 reaches the readable level at
       8 ms with wbl parked high (187.1 times at sf, CI run on 71558ab);
       fault ctrl_timer_full_width
   * - T7
     - A model that gives q from rwl passes controllers that raise sae with
       rwl or keep pre_b high between reads.
     - high
     - Rule 4 of section 4.
     - ctrl bench; fault ctrl_sae_with_rwl
   * - T8
     - Listing the drawn column in place of its children leaves the benches'
       stand-in latches, row loads and drivers undefined.
     - medium
     - The column is listed with its layout; its children and the drivers
       stay listed as schematics in signoff/escram.toml and
       signoff/column.toml.
     - `signoff run` on both configurations in CI
   * - T9
     - Each clock stop costs a burst before it and one after restart, which
       the standby figure does not count.
     - medium
     - Rule 6 of section 4.
     - stop-cycle run (`make stop-cycle`, outside CI): the controller's RTL
       in d_cosim runs the bursts before a stop and after the restart on
       transistors; datasheet, section 8

4 Rules for the controller, the model and the datasheet
=======================================================

These rules bind the refresh controller, the model and the datasheet. Rules 1
to 5 are built and tested by the ctrl bench around the model, characterised at
sf; rule 6 is met by the stop-cycle run through d_cosim and the datasheet.

1. Before a clock-stop request is acknowledged, the controller refreshes all 16
   rows back to back (16 row refreshes, 3.2 us). After the clock restarts, and
   after every reset, it refreshes all 16 rows again before any other operation.
   A burst cut short by reset starts again at row 0, and a stop is acknowledged
   only after a completed burst. The total time spent in stops and resets
   between two completed bursts is at most 3.5 ms, so no row ages past 7.6 ms;
   the datasheet states that bound, and the controller bench runs the chains
   stop then reset and reset then reset inside it (T5).
2. The controller owns the macro's controls. Users read and write through its
   request and ready port. A request is served only between row operations,
   never between a refresh's read and its write-back.
3. The model keeps a row's storage nodes following wbl until the characterised
   wwl fall delay has passed after wwl_en falls, and returns wrong data when a
   read follows an rbl that floated longer than the characterised time.
4. The model's q changes only at sae rise, from a per-column rbl state that is
   precharged only after pre_b has been low for the characterised time,
   discharged by any selected 1 while floating, and not yet moved when sae
   comes less than t_rs after rwl (T7). One controller slip of that kind is
   planted and caught by the controller bench.
5. The controller bench asserts every row's age from the wwl_en pulses (4 ms
   plus 200 ns in normal running, the bound of rule 1 around stops and
   resets), and also runs the model with its leak rate scaled from the
   characterised curve so that a 1 reaches the lowest readable level at
   exactly 8 ms (T6).
6. The datasheet states the energy of a clock-stop cycle (a burst before the
   stop and one after the restart), measured on transistors, and the power at
   the shortest stop cycle allowed, beside the standby row, which keeps the
   specification's definition; the controller's own power comes from the
   flow's report (T9).

5 Review of the plan beyond the specification
=============================================

Once the specification was signed off, the plan for the steps beyond it
(write bitlines parked high, a retention monitor, self-refresh with the
system clock stopped, and the whole macro drawn) was reviewed against the
built netlists and RTL. U1 to U3 fall on the self-refresh sequencer and are
covered by the ctrl bench and the write and read level rows at the
self-refresh slot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - A hand-back at clock restart that waits only for a synchronised busy
       flag lets a monitor request start a self-refresh burst while the
       controller drives its parked levels, so a row's 0s are written toward 1.
     - high
     - Ownership passes only by a four-phase handshake (give and took on
       entry, take and given on exit).
     - ctrl bench (row ctrl_bench): take raised at each of the 14 half
       periods of a row slot in a self-refresh burst, at each half period
       from the monitor's request through the slot that brings vref up to
       the first row, and from the middle of the last row's slot through
       the arm pulse, and at eight points in half-cycle steps from 95 ns
       before to 95 ns after the monitor's request, at both ends of the
       oscillator's range; every control at standby on both
       sides of each change of owner; planted fault
       ctrl_handover_busy_flag
   * - U2
     - A controller reset while the clock is stopped, or during a burst,
       ends self-refresh for good.
     - high
     - The sequencer, monitor, oscillator and owner select sit in the
       always-on domain with their own power-on reset, which the controller's
       rst_n never reaches.
     - ctrl bench (row ctrl_bench): a controller reset in self-refresh with
       the clock stopped, between bursts and inside one, and the controller
       switched off with its outputs unknown and on again, with every row's
       age asserted against the monitor's period; planted fault
       sequencer_reset_by_rst_n
   * - U3
     - A write-back one oscillator half period long is barely boosted, so the
       refreshed 1 stays far under vdd, and replicas charged to a full level
       guard a level the cells never reach.
     - high
     - The slot is counted in oscillator cycles (wwl_en 25 ns or more at the
       fastest oscillator corner). The replicas are charged through a row's
       own wwl driver, so they reach the level that a row write reaches.
     - rows write_level_self_refresh and read_level_self_refresh (benches
       write_sr and read_level_sr, the slot at a 6 ns half period, ss and
       fs, 0 C, vwr 3.0 V, vdd 1.62 and 1.98 V, extracted column); the
       monitor bench arms the replica for 50 ns through escram_wwl_driver
       and reads its level after kickback (rearm_mv)
   * - U4
     - The self-refresh power table left out the controller's leakage,
       vref's energy per burst and the trip detector's current over the slow
       approach to its trip.
     - high
     - The controller may be switched off in self-refresh. vref is raised one
       slot before a burst. The trip detector is current-starved.
     - monitor_power on the monitor bench: supply power over the whole
       approach from its leak currents by level, plus one trip and re-arm;
       osc_leakage on the osc bench; the ctrl bench asserts vref up one slot
       before every read and switches the controller off; the goals
       sr_standby_tt, sr_standby_ff and sr_standby_sf, each the sum of the
       sr bench's lines (parked macro leakage by block and supply, refresh,
       monitor, oscillator, and the reference's energy per burst from a
       switched 10 kohm divider) and the flow bench's always-on logic
       (leakage from the tt Liberty and, at 70 C, from its routed cells on
       the kit's transistors; burst energy from a gate-level simulation of
       one burst), with the controller's leakage printed beside; row
       sr_errors at every corner
   * - U5
     - Retention to failure and the guard table by full holds would take
       CPU-hours, far past the 30 minutes that CI aims at.
     - medium
     - Retention and period from leak currents in short runs, t = C dV / I
       over the level, checked against one full hold at sf, 70 C. The guard
       table is a make target with recorded results, and CI's monitor bench
       starts its replica just above the trip.
     - `make retention-table` (with its full hold at sf, 70 C) and `make
       monitor-table`, both recorded in the datasheet; `make
       leak-resolution`, which shows the 0 C figures with gmin 1e-18 S
       unresolved; the monitor rows in CI, with the bench's CPU time in the
       CI log

6 Review of the landed work
===========================

The landed specification was read again as a designer would read it, and
held-out cases were run on the extracted column. V4 falls on the wwl
driver, which the drawn macro reworks; V5 on the standby bench, traced with
the system standby.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Failing case
     - Repair
     - Test or run
   * - V1
     - At ss, one mismatch sample of the offset search left q between the
       rails in a bisection step and printed no offset, so the 30-sample row
       was unmeasured there.
     - A step decides when the out nodes are split by more than half the
       supply and q has passed 70% of its swing; an undecided step is run
       again with sae held 6 and 12 ns, and then the split's sign decides.
       The bench prints the regeneration time constant, tau_ps.
     - tests/test_offset.py (re-read and sign rule on steps within nanovolts
       of the flip); offset bench at ss, 30 samples, sigma 6.99 mV, every
       sample measured; tau in the datasheet, section 5
   * - V2
     - The model bench's rig draws about 210 uA from vdd after its .ic
       operating point; the source was not found, and the committed decks
       were not checked.
     - The 15 stand-in latches started at the balanced point of their NOR
       pair and drew the current until a wordline edge tipped them. Every
       deck that holds the column rig or the macro now starts each output
       latch decided with a .nodeset; the same start was in the write, hold,
       read_level, reset, retention and pattern decks (339 to 362 uA at tt).
     - vdd at the start of each rig deck after the repair, 0.04 nA at tt
       and 0.9 nA at sf (design notes, section 8, note 1); the CI run on
       71558ab
   * - V3
     - The 200-seed retention spread and the 20-sample column spread were
       taken on the schematic only.
     - Both run on the extracted column with wbl parked high, at sf, 70 C.
     - `make retention-table` on 8c3282c: 4.5 sigma factor 0.9913 (column,
       320 cells) and 0.9941 (single cell, 200 seeds); datasheet, section 6
   * - V4
     - At ff the wwl driver's rail switch sees 0.46 V of forward bias on its
       source junction for a fraction of a ns at en rise.
     - A well from the higher of vwr and the boosted rail, or 0.3 V at most
       shown on the drawn slice, with close well taps.
     - to come, with the drawn macro
   * - V5
     - The supply power after a clock stop falls from 6.2 nW to 0.69 nW over
       8 us, and the tail was not traced.
     - Traced and stated. Nearly all of it is the macro's: each write-back
       leaves a 0 about 0.27 V under ground (tt), and with wbl parked high
       its write device, gate at 0 V, refills it from vdd in subthreshold,
       falling e-fold for each 39 mV of rise. A smaller part is the sense
       latch's tail node recharging after the last sae (about 10 fJ a
       read). Every burst pays the refill, about 1 pJ over a 4 ms period
       at tt; it is charge into the 0s, not a leak, so the standby bench's
       window from 5 to 10 us after the stop overstates the settled leakage
       (4.52 against 0.355 nW at tt).
     - supplies split by block in a copy of the standby bench, run to 20 us
       after the stop at tt, and the 0s' refill integrated over a 4 ms hold
       at tt, ff and sf (datasheet, section 11.6); the sr_leak deck of the sr
       bench reads the parked macro from a settled window
   * - V6
     - The datasheet left unstated the drive of the access timing, the
       offset figure's conditions and the 1.98 V writes' step.
     - Stated beside each figure.
     - documents (datasheet 2, 4.1, 5, 8, 11.4); the write bench at a
       0.02 ns step, ss and fs, on fa8ee62
