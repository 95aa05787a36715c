=====================================
Escram crossings and retention spread
=====================================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow (core supply 1.62 to 1.98 V, write supply 3.0 to
3.6 V, 0 to 70 C), and a single cell's 8 ms hold was
run over 200 fixed mismatch seeds. Every figure of sections 2 to 11 comes
from the schematic, before the column was drawn: leaf blocks as hand-written
transistor netlists with estimated wire loads. Section 13 gives the crossings
run again on the extracted column with the bootstrapped write wordline driver.
No figure comes from the model. Nothing here was mended in a circuit; the
crossing that missed a row on the schematic is listed in section 10 with its
analysis, and section 13 lists the one case that left a row unmeasured. The review labels (R3, T1 and so on) name the findings of
the plan review and of the review of the first cut.

1 Method
========

``make crossings`` runs scripts/crossings.py, which holds the list of cases.
Every case is one ``signoff sim`` with its own ``--out`` folder under
build/crossings, one ngspice thread and a fixed seed, four cases at a time.
The script prints signoff's own output and every figure of every run,
nominal and samples, and writes them all to build/crossings/figures.csv. A
missed row is printed and the list goes on. The target fails only when a
case could not run.

``make retention-spread`` runs the read-level search and the single-cell hold
through ``signoff sim``, then scripts/retention_spread.py prints each seed's
droop and the statistics of section 9.

Both targets were run once, in this order, on commit 9098cf4, from empty
build/crossings and build/retention folders, with 4 jobs. The table gives
their cost, with the number of ``signoff sim`` commands in each.

==========================  =========  ==========  ===========================
Target                      Sims       Wall time   CPU (user + system)
==========================  =========  ==========  ===========================
``make crossings``          23         7 min 59 s  29 min 51 s + 35 s
``make retention-spread``   6          1 min 22 s  3 min 36 s + 23 s
==========================  =========  ==========  ===========================

The corner below is the project's own, for passives against transistors. It is
defined in benches/crossings.toml, which includes signoff/escram.toml, so CI
never runs it. ``signoff sim`` cannot set cap or res on a locked corner.

==============  ========  ======  ======  =========  =====
Corner          Process   vdd     Temp    Res, cap   vwr
==============  ========  ======  ======  =========  =====
sf_cap_low      sf        1.62 V  70 C    low        3.0 V
==============  ========  ======  ======  =========  =====

The hold bench carries the retention row (vdd 1.62 V) and the 50 ms stretch
row, so signoff runs it once more for each of those settings that differs
from the case. The extra runs print the same figures as the case's own run
apart from the storage-node levels after the hold, and only the 8 ms run is
quoted below.

2 Write level (review R3 and T1)
================================

The write bench writes a 1 into all 16 cells of a column through the real
drivers and prints the worst cell's deficit below vdd after wwl falls. The
locked limit is 200 mV. The table gives the deficit at each crossing.

===================================  ======  ======  =========  ============
Case                                 vdd     vwr     Deficit    Row
===================================  ======  ======  =========  ============
write_ss_vdd1.62_vwr3.0              1.62 V  3.0 V   181.9 mV   met
write_ss_vdd1.8_vwr3.0               1.8 V   3.0 V   335.6 mV   missed
write_ss_vdd1.98_vwr3.0              1.98 V  3.0 V   510.0 mV   missed
write_fs_vdd1.62_vwr3.0              1.62 V  3.0 V   183.9 mV   met
write_fs_vdd1.8_vwr3.0               1.8 V   3.0 V   345.2 mV   missed
write_fs_vdd1.98_vwr3.0              1.98 V  3.0 V   522.2 mV   missed
write_ss_vdd1.98_vwr3.3              1.98 V  3.3 V   277.5 mV   missed
write_ss_vdd1.98_vwr3.45             1.98 V  3.45 V  180.2 mV   met
write_ss_vdd1.98_vwr3.6              1.98 V  3.6 V   120.0 mV   met
write_fs_vdd1.98_vwr3.6              1.98 V  3.6 V   115.1 mV   met
===================================  ======  ======  =========  ============

Each case is the command below with its corner and settings, for example::

    signoff sim signoff/escram.toml write --corner ss --at vdd=1.8 --at vwr=3.0 \
        --samples 0 -j 1 --out build/crossings/write_ss_vdd1.8_vwr3.0

At vwr 3.0 V the written level is 1.438 V at vdd 1.62 V and 1.470 V at vdd
1.98 V on ss, so the storage node stops at a ceiling set by vwr less the write
device's threshold with body effect, and the deficit grows with vdd almost one
for one. Interpolating the ss cases at vdd 1.98 V, the row needs vwr of about
3.42 V. The misses are analysed in section 10.1.

3 Write level under mismatch (review T2)
========================================

The write bench at ss was run with 30 samples, each the worst of 16 cells, by::

    signoff sim signoff/escram.toml write --corner ss --samples 30 -j 1 \
        --out build/crossings/write_ss_mismatch

The table gives the deficit over the 30 samples.

==================  ==========================
Figure              Value
==================  ==========================
Nominal             181.9 mV
Mean of samples     187.2 mV
Sigma of samples    2.23 mV
Best sample         182.8 mV (sample 25)
Worst sample        194.5 mV (sample 15)
==================  ==========================

Every sample meets the 200 mV limit. The worst one leaves 5.5 mV.

4 Supply against process and temperature
========================================

Fast and hot at low supply, and slow and cold at high supply, were run on the
whole macro's pattern and on the hold bench. The table gives the figures.

======================  =====================  ==========================================
Case                    Bench and setting      Figures
======================  =====================  ==========================================
pattern_ff_vdd1.62      pattern, ff, 1.62 V    0 errors, 512 bits read
pattern_ss_vdd1.98      pattern, ss, 1.98 V    0 errors, 512 bits read
hold_ff_vdd1.62         hold, ff, 1.62 V       0 errors, access 3.68 ns, margin 193.89 mV,
                                               droop 26.36 mV
======================  =====================  ==========================================

The commands were::

    signoff sim signoff/escram.toml pattern --corner ff --at vdd=1.62 --samples 0 -j 1 \
        --out build/crossings/pattern_ff_vdd1.62
    signoff sim signoff/escram.toml pattern --corner ss --at vdd=1.98 --samples 0 -j 1 \
        --out build/crossings/pattern_ss_vdd1.98
    signoff sim signoff/escram.toml hold --corner ff --at vdd=1.62 --samples 0 -j 1 \
        --out build/crossings/hold_ff_vdd1.62

At ss and 1.98 V every 1 is written 510 mV below vdd (section 2) and still
reads correctly.

5 Passives against transistors
==============================

The hold bench was run at the project corner sf_cap_low (fast n at 70 C with
the least MIM capacitance) and at ss with every estimated wire 1.3 times
larger. The table gives the figures.

==================  ======  ========  ==========  ============  ============
Case                Errors  Access    Margin      Droop of a 1  Worst read-1
                                                                margin
==================  ======  ========  ==========  ============  ============
hold_sf_cap_low     0       3.68 ns   185.87 mV   77.21 mV      1187.71 mV
hold_ss_wire1.3     0       3.67 ns   186.67 mV   0.38 mV       1242.33 mV
==================  ======  ========  ==========  ============  ============

The commands were::

    signoff sim benches/crossings.toml hold --corner sf_cap_low --samples 0 -j 1 \
        --out build/crossings/hold_sf_cap_low
    signoff sim signoff/escram.toml hold --corner ss --at wire_scale=1.3 --samples 0 -j 1 \
        --out build/crossings/hold_ss_wire1.3

The margin column is the worst of all reads and is set by a read 0 in every
hold run here. The worst read-1 margin was printed afterwards by the later
figures script on the same runs' waveforms (section 7 gives the command).

More wire raises the read-0 margin by 27 mV against the plain ss run. The rbl
of a read 0 floats through the decision, and the latch's kickback moves a
larger rbl less: taken by hand from the two runs' waveforms, the worst read 0
loses 53 mV of margin between sae and the decision with 1.3 times the wire,
against 86 mV in the plain run.

6 Sense latch and level shifter
===============================

The offset bench was run with 30 samples at ss and at sf, and the wwl bench at
ss with vwr 3.6 V. The table gives the offset figures, with tt from a run
outside the target for comparison. The decision time is the slowest of the 30
samples with 100 mV at the input.

====================  =======  ========  ===================  ==============  ===========
Case                  Sigma    Mean      Range                Worst decision  Row
====================  =======  ========  ===================  ==============  ===========
offset_ss_mismatch    6.75 mV  12.91 mV  -1.30 to 26.59 mV    325.6 ps        met (12 mV)
offset_sf_mismatch    7.35 mV  0.42 mV   -15.75 to 15.86 mV   324.8 ps        met (12 mV)
tt, for comparison    7.31 mV  -5.44 mV  -21.46 to 10.00 mV   not taken       met (12 mV)
====================  =======  ========  ===================  ==============  ===========

The wwl driver at ss with vwr 3.6 V gave a rise time of 1.05 ns (row wwl_rise,
at most 3 ns), a fall time of 2.22 ns, a pull-down width margin of 5.04 times
(row wwl_width_margin, at least 1.5) and 0.22 pA from vwr in standby.

The commands were::

    signoff sim signoff/escram.toml offset --corner ss --samples 30 -j 1 \
        --out build/crossings/offset_ss_mismatch
    signoff sim signoff/escram.toml offset --corner sf --samples 30 -j 1 \
        --out build/crossings/offset_sf_mismatch
    signoff sim signoff/escram.toml wwl --corner ss --at vwr=3.6 --samples 0 -j 1 \
        --out build/crossings/wwl_ss_vwr3.6
    signoff sim signoff/escram.toml offset --corner tt --samples 30 -j 4 \
        --out build/dev/offset_tt
    signoff sim signoff/escram.toml offset --corner ss,tt,sf --samples 0 -j 3 \
        --out build/dev/offset_nominal

The offset has a mean that moves with the corner. On nominal devices (the last
command) it is 14.78 mV at ss, -3.24 mV at tt and 2.59 mV at sf. Because every
sample keeps its seed across corners, the ss and tt draws can be paired: the
difference is 18.35 mV with a sigma of 0.84 mV over the 30 pairs, so the shift
is systematic and not device mismatch. The latch netlist is symmetric, while
its two inputs are not loaded alike: rbl is fed through 10 kohm with 16 cells, and
vref through 2 kohm with its MIM, and at ss sae kicks rbl down by 148.5 mV and
vref by 84.3 mV. That asymmetry is the likely cause; no run has isolated it.
The latch_offset row judges the sigma only, so it does not see the mean. The
largest offset at any of the three corners, 26.6 mV, is well inside the
smallest read margin of these runs (159.86 mV, section 7).

7 Reference source impedance (review T4)
========================================

The hold bench was run at ss, the corner with the smallest nominal read margin,
with vref fed through 2, 5 and 10 kohm. The table gives the figures.

================  ==========  =========  ===========  ============  ============
Case              vref_ohms   Errors     Access       Read-0        Read-1
                                                      margin        margin
================  ==========  =========  ===========  ============  ============
hold_ss_vref2k    2 kohm      0          3.6934 ns    159.86 mV     1239.64 mV
hold_ss_vref5k    5 kohm      0          3.6933 ns    171.22 mV     1225.64 mV
hold_ss_vref10k   10 kohm     0          3.6932 ns    173.56 mV     1220.62 mV
================  ==========  =========  ===========  ============  ============

The runs were made by ``signoff sim signoff/escram.toml hold --corner ss --at
vref_ohms=2k --samples 0 -j 1 --out build/crossings/hold_ss_vref2k`` and the
same with 5k and 10k. The read-0 margin is the margin_mv that the runs printed.
The read-0 and read-1 margins apart were printed afterwards by the figures
script of commit c288be9 on the same waveforms::

    SIGNOFF_VDD=1.62 python3 scripts/read_figures.py hold \
        build/crossings/hold_ss_vref2k/spec/hold/ss_vref_ohms_2k/hold.dat

Every row holds up to 10 kohm, the largest impedance run. A larger impedance
lets the latches' kickback pull vref further down inside the decision. That
takes 19 mV from the read-1 margin and adds 14 mV to the read-0 margin, which
is the smaller one. Impedances above 10 kohm were not run.

8 Stored 0 (review T3)
======================

The hold bench writes alternating 1s and 0s down the column and reads every
cell. It now also prints the level of the 0 in row 1 at the end of its write,
at the start and at the end of the hold, and the held read errors of 0s and 1s
apart. The table gives the figures of the 8 ms hold.

================  ===========  ===========  ===========  ===========  ===========
Case              0 after      0 at hold    0 after      Held 0       Held 1
                  write        start        hold         errors       errors
================  ===========  ===========  ===========  ===========  ===========
hold_ss_vref2k    -188.47 mV   -185.78 mV   -161.95 mV   0            0
hold_sf           -228.04 mV   -211.70 mV   -3.83 mV     0            0
hold_sf_cap_low   -261.04 mV   -229.80 mV   -2.68 mV     0            0
hold_ff_vdd1.62   -307.63 mV   -262.03 mV   -14.85 mV    0            0
================  ===========  ===========  ===========  ===========  ===========

The sf run was made by ``signoff sim signoff/escram.toml hold --corner sf
--samples 0 -j 1 --out build/crossings/hold_sf``; the others are listed in
sections 4, 5 and 7.

A held 0 reads 0 at ss and at sf, and no held 1 of the column reads wrong. The
1 in row 0, beside the 0 on the same bitlines, droops 65.62 mV at sf and
77.21 mV at sf_cap_low, against 65.63 mV and 77.23 mV for the single cell of
section 9.2, whose write bitline sees no stored 0. The node below ground
therefore takes no measurable charge from its neighbour.

9 Retention spread (review R4)
==============================

9.1 Lowest readable level
-------------------------

The read_level bench (benches/read_level.sp) holds the column with its
drivers, the other 15 latches on vref, and every cell storing 0 except cell 0,
whose storage node starts at a set level. It reads a 0 to set q low, then reads
cell 0 with the fast read (sae 3.5 ns after rwl). A bisection of 12 steps
between 0.3 V and vdd, after both ends have been read as 0 and 1, finds the
lowest starting level that reads 1. The run was made at fs, 0 C, 1.62 V, where
the read stack is slowest, on nominal devices, by::

    signoff sim benches/crossings.toml read_level --corner fs --samples 0 -j 1 \
        --out build/retention/read_level_fs

The lowest level that reads 1 is 841.08 mV, and 840.76 mV reads 0. The
starting level was checked in every step and was within 0.0005 mV of its
setting.

9.2 Droop over 200 seeds
------------------------

The retention_cell bench (benches/retention_cell.sp) writes a 1 into one
escram_cell through its own wwl, rwl and wbl drivers and precharge, with the
other 15 cells of its row and column as lumped loads and estimated wires, then
stops every control for 8 ms with wbl low at 1.62 V. The droop is the storage
node's fall from the start to the end of the hold. It was run over 200 seeds at
sf, and at both readings of the fast corner with cap low: the project corner
sf_cap_low (fast n) and ff at vdd 1.62 V, whose cap is low already, by::

    signoff sim benches/crossings.toml retention_cell --corner sf --samples 200 -j 4 \
        --out build/retention/sf
    signoff sim benches/crossings.toml retention_cell --corner sf_cap_low --samples 200 -j 4 \
        --out build/retention/sf_cap_low
    signoff sim benches/crossings.toml retention_cell --corner ff --at vdd=1.62 --samples 200 -j 4 \
        --out build/retention/ff_1.62
    python3 scripts/retention_spread.py --samples 200 \
        --read-level build/retention/read_level_fs/spec/read_level/fs/run.log \
        sf=build/retention/sf/spec/retention_cell \
        sf_cap_low=build/retention/sf_cap_low/spec/retention_cell \
        ff_1.62=build/retention/ff_1.62/spec/retention_cell

The table gives the statistics. The 4.5 sigma droop is the mean plus 4.5
sigma. Because leakage is exponential in threshold, the tail of a lognormal
fit is given as well. The margin is the written level, less the droop, less
the lowest readable level of section 9.1.

================================  ============  ============  ============
Figure                            sf            sf_cap_low    ff, 1.62 V
================================  ============  ============  ============
Droop, nominal devices            65.63 mV      77.23 mV      26.38 mV
Droop, mean of 200                67.27 mV      79.16 mV      26.96 mV
Droop, sigma                      10.61 mV      12.49 mV      3.66 mV
Droop, worst of 200               95.95 mV      112.90 mV     36.92 mV
Droop, 4.5 sigma                  115.03 mV     135.35 mV     43.41 mV
Droop, 4.5 sigma, lognormal       135.89 mV     159.87 mV     49.19 mV
Written level, mean               1500.52 mV    1503.79 mV    1482.45 mV
Held level, worst of 200          1407.95 mV    1393.38 mV    1444.06 mV
Held level, mean - 4.5 sigma      1392.33 mV    1373.52 mV    1436.32 mV
Lowest readable level             841.08 mV     841.08 mV     841.08 mV
Droop allowed                     659.43 mV     662.71 mV     641.37 mV
Margin at 4.5 sigma               551.24 mV     532.43 mV     595.24 mV
Margin at 4.5 sigma, lognormal    523.55 mV     502.84 mV     592.17 mV
================================  ============  ============  ============

Seed 64 is the worst droop at every corner, as the seeds are the same. The
whole chain holds with a wide margin even when its worst parts are taken
from different corners: the lowest written 1 of the write bench at vdd 1.62 V
(1.436 V, fs), less the largest tail droop (159.9 mV), less 841.1 mV leaves
435 mV. The lowest readable level is taken on nominal devices. The latch
offset of section 6 (26.6 mV at most) and the threshold mismatch of the read
stack move it by well under 100 mV, inside that margin; the read level under
mismatch was not run.

10 Misses and rows
==================

10.1 Write level above vdd 1.62 V
---------------------------------

The write level misses its 200 mV limit at vdd 1.8 and 1.98 V with vwr 3.0 V at
ss and fs (335.6 to 522.2 mV), and at ss, vdd 1.98 V with vwr 3.3 V
(277.5 mV). The written 1 is capped near 1.44 to 1.47 V by vwr less the write
device's threshold with body effect, whatever vdd is, so the deficit follows
vdd. A longer write device raises the threshold and widens the gap, and a
shorter one multiplies its leakage (design notes, section 1.2: 12 pA/um at
L = 1 um), so sizing the cell cannot close it. A write wordline boosted about
0.5 V above vwr is the planned mend, in the row drivers. No circuit was changed
here. Every other case of sections 2 to 8 met every row that it carries.

10.2 Rows that the crossings support
------------------------------------

The table lists the rows that these runs would support, for the project's own
configuration. None was added.

========================  ==================  ==================  =======  =================  =====================
Name                      Figure              Bound               Corners  At                 Figure here
========================  ==================  ==================  =======  =================  =====================
write_level_high_vdd      write.deficit_mv    at most 200 mV      ss, fs   vdd 1.98, vwr 3.0  510.0, 522.2 (missed)
write_level_mismatch      write.deficit_mv    at most 200 mV,     ss       (none)             194.5 worst sample
                                              30 samples
function_low_vdd          pattern.errors      at most 0           ff       vdd 1.62           0
function_high_vdd         pattern.errors      at most 0           ss       vdd 1.98           0
held_data                 hold.errors         at most 0           all      (none)             0 at ss, sf, ff
                                                                                              (1.62 V)
read_margin_vref_10k      hold.margin_mv      at least 100 mV     ss       vref_ohms 10k      173.56
latch_offset_corners      offset.offset_mv    sigma at most 12,   ss, sf   (none)             6.75, 7.35
                                              30 samples
wwl_rise_high_vwr         wwl.rise_ns         at most 3 ns        ss       vwr 3.6            1.05
========================  ==================  ==================  =======  =================  =====================

A row on sf_cap_low would need that corner in signoff/escram.toml, which CI
runs at every row; it is kept in benches/crossings.toml for that reason.

11 Bench notes
==============

The first run of ``make crossings`` reported every hold case as unable to run,
because the hold bench prints its figures from its post script (post.log) and
the report read only run.log. The report now reads both, and the target was
run again from an empty folder; the figures above are from that second run.

A measure's ``at=`` in the control section takes a number or a vector, not a
netlist parameter expression, so the retention deck passes thold through
``.csparam``.

What was not run before section 13: the crossings on an extracted column
(nothing was drawn). What was not run at all: vref impedances above
10 kohm, the retention spread on the whole column, and the read level under
mismatch.

12 After the crossings
======================

The column was drawn after these runs, and the write wordline driver was then
bootstrapped above vwr because the drawn column missed the write level under
mismatch (doc/design_notes.rst, sections 5.4 and 7). The write cases of
section 2 describe the first driver. With the bootstrapped driver on the
extracted column, the write bench gives 97.29 mV at ss, 98.09 mV for the worst
of 30 samples at ss, and 155.00 mV at fs with vdd 1.98 V and vwr 3.0 V
(`make ci` on a clone of 5e01f67, rows write_level,
write_level_mismatch and write_level_high_vdd). Section 13 gives `make
crossings` run again on the extracted column with that driver. `make
retention-spread` was not run again.

13 Crossings on the extracted column
====================================

`make crossings` was run again, with 5 jobs, on the tree of commit ec62f65:
the drawn column extracted, the bootstrapped write wordline driver, and one
ngspice thread a run. It took 32 min of wall time and 5,998 s of analysis
CPU for the same 23 cases. Every figure below comes from the extracted column
with schematic row drivers and stand-in latches, and none from the model. The
table gives each case's main figures at its own setting.

========================  =================================================================
Case                      Figures
========================  =================================================================
pattern_ff_vdd1.62        0 errors, 512 bits read
pattern_ss_vdd1.98        0 errors, 512 bits read
hold_ff_vdd1.62           0 errors, access 3.83 ns, margin 239.86 mV, droop 21.95 mV
hold_sf_cap_low           0 errors, access 3.85 ns, margin 236.89 mV, droop 67.83 mV
hold_ss_wire1.3           0 errors, access 3.89 ns, margin 204.15 mV
hold_ss_vref2k            0 errors, access 3.91 ns, margin 205.65 mV
hold_ss_vref5k            0 errors, access 3.91 ns, margin 219.09 mV
hold_ss_vref10k           0 errors, access 3.92 ns, margin 218.48 mV
hold_sf                   0 errors, access 3.85 ns, margin 220.04 mV, droop 58.64 mV,
                          held 0 at -4.80 mV
write_ss_mismatch         30 samples from 97.40 to 98.09 mV below vdd
offset_ss_mismatch        29 of 30 samples: sigma 6.95 mV, offsets 20.75 to 46.34 mV;
                          sample 4 printed no offset (listed below)
offset_sf_mismatch        sigma 7.96 mV over 30 samples, offsets 17.16 to 45.98 mV
wwl_ss_vwr3.6             rise 1.34 ns, width margin 5.09 times
========================  =================================================================

The written level at the crossings of section 2 is below, deficit below vdd.

===================================  ======  ======  =========  ============
Case                                 vdd     vwr     Deficit    Row
===================================  ======  ======  =========  ============
write_ss_vdd1.62_vwr3.0              1.62 V  3.0 V   97.29 mV   met
write_ss_vdd1.8_vwr3.0               1.8 V   3.0 V   107.28 mV  met
write_ss_vdd1.98_vwr3.0              1.98 V  3.0 V   132.61 mV  met
write_fs_vdd1.62_vwr3.0              1.62 V  3.0 V   97.68 mV   met
write_fs_vdd1.8_vwr3.0               1.8 V   3.0 V   106.98 mV  met
write_fs_vdd1.98_vwr3.0              1.98 V  3.0 V   155.00 mV  met
write_ss_vdd1.98_vwr3.3              1.98 V  3.3 V   100.20 mV  met
write_ss_vdd1.98_vwr3.45             1.98 V  3.45 V  102.80 mV  met
write_ss_vdd1.98_vwr3.6              1.98 V  3.6 V   109.39 mV  met
write_fs_vdd1.98_vwr3.6              1.98 V  3.6 V   116.91 mV  met
===================================  ======  ======  =========  ============

The write cases take the write bench's largest step of 5 ns. At vdd 1.98 V
that step moves the written level by up to about 15 mV either way: the
same deck on fa8ee62 at a 0.02 ns step gives 143.50 mV at ss and
158.21 mV at fs with vwr 3.0 V (datasheet, section 8).

The boosted driver closes every write crossing that section 10.1 lists as
missed. Every row that a case carries is met, with one exception. In the
offset search of sample 4 at ss, one of the 13 bisection decisions left q
between the rails at the end of its 3.5 ns window, so the bench printed no
offset for that sample and the latch_offset row over 30 samples was not
measured there. The case stays a listed miss; the offset bench was not
changed, and CI's latch_offset row (tt, 30 samples) is not affected. Its
other 29 samples and the sf case are within the 12 mV sigma limit.

