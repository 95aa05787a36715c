===============================================
Escram 16 x 16 gain-cell eDRAM macro, datasheet
===============================================

1 Description
=============

Escram is a 256-bit (16 rows by 16 columns) three-transistor gain-cell eDRAM
macro in SKY130 for the always-on sample buffer of a wearable biosignal chip.
Each cell writes through a thick-oxide nfet_g5v0d10v5 on a write wordline
driven above the 3.3 V write supply and keeps its bit on a cap_mim_m3_1, so
that a stored 1 survives 8 ms at 70 C between refreshes. A read pulls a
precharged read bitline down through a two-transistor nfet_01v8 stack when a
1 is stored, and one StrongARM latch per column compares it with vref. The
refresh controller escram_ctrl, a synthesised block on a 20 MHz clock,
refreshes one row every 250 us, so every row every 4 ms, and serves user reads
and writes of whole rows between its refreshes.

When the system stops its clock, the controller hands the macro to a
self-refresh sequencer in the always-on domain. The sequencer refreshes all
16 rows each time the retention monitor (section 7) trips, on the clock of its
own gated ring oscillator, and hands the macro back when the clock runs
again. The controller may be switched off meanwhile. The controller, the
sequencer and the owner select between them form the logic block
escram_logic (section 11).

::

            vwr (3.0-3.6 V)      vdd (1.62-1.98 V)
               |                    |
 wwl_en[r] -> [ wwl_driver ]--wwl[r]--+--------+-- ... --+      16 rows
 rwl_b[r]  -> [ rwl_driver ]--rwl[r]--|--+-----|--+      |
                                     [cell]   [cell]  ... [cell]
                                      |  |     |  |
                                    wbl rbl  wbl rbl            16 columns
                                      |  |
                       d_b[c] -> [wbl_driver] [precharge] <- pre_b
                                         |
                       vref ----------> [sense_latch] <- sae
                                         |
                                        q[c]

   host <-> [ escram_ctrl ]--+
                             +--[ owner select ] -> wwl_en, rwl_b, d_b, pre_b, sae ; q -> both
   monitor, oscillator <-> [ escram_selfrefresh ]--+

Every figure below names its source: the extracted column (the drawn
escram_column, extracted, with schematic row drivers and stand-in latches on
vref), the schematic, or the model. Margins are untrimmed. Unless a run is
named, every figure comes from the CI run of `make ci` on a fresh clone of
commit 297d72c.

2 Pins
======

The macro's pins are listed below in the order of its subcircuit.

==================  =========  ==========================================================
Pin                 Direction  Function
==================  =========  ==========================================================
wwl_en0..15         in         write wordline enable of a row, 0 to vdd
rwl_b0..15          in         read wordline of a row, active low
d_b0..15            in         write data of a column, wbl = not d_b; 0 in standby
pre_b               in         read bitline precharge while low; 0 in standby; loads all 16 columns
sae                 in         sense enable; q is taken at its rise and held while it is low; loads all 16 columns
vref                in         read reference, vdd - 0.2 V
q0..15              out        read data of a column, 1 = stored 1
vdd                 supply     core supply
vwr                 supply     write wordline supply
vss                 supply     ground
==================  =========  ==========================================================

The pins of escram_logic are listed below. Every macro control is one of its
outputs. The first group belongs to the controller's domain, the second to
the always-on domain.

==================  =========  ==========================================================
Pin                 Direction  Function
==================  =========  ==========================================================
clk                 in         20 MHz clock; both edges are used
rst_n               in         reset, asserted asynchronously
stop_req            in         clock-stop request
stop_ack            out        macro handed to the sequencer; the clock may stop
req                 in         user request, four-phase with ready
we                  in         1 write, 0 read
addr[3:0]           in         row
wdata[15:0]         in         row data to write
ready               out        high once the request is served, until req falls
rdata[15:0]         out        row data of the last user read
ctrl_on             in         1 while the controller's domain is powered
por_n               in         always-on power-on reset, asserted asynchronously
osc_clk             in         from escram_refresh_osc; both edges are used
osc_en              out        to escram_refresh_osc
arm                 out        to escram_retention_monitor, re-arms it
mon_req             in         from escram_retention_monitor, high once tripped
vref_en             out        1 while vref must be up
wwl_en, rwl_b, d_b  out        16 bits each, to the macro
pre_b, sae          out        to the macro
q[15:0]             in         from the macro
==================  =========  ==========================================================

3 Operating conditions
======================

The macro is specified over the conditions below.

==============================================  ==================================
Condition                                       Range
==============================================  ==================================
Core supply vdd                                 1.62 to 1.98 V
Write supply vwr                                3.0 to 3.6 V
Temperature                                     0 to 70 C
vref                                            vdd - 0.2 V
Largest source impedance of vref                10 kohm
Power-up order                                  vdd before vwr
Refresh period of every row                     4 ms (one row every 250 us)
Time in reset between bursts, controller owner  at most 3.5 ms
Clock stops                                     any length, in self-refresh
==================================================================================

With vwr up and vdd down, the level shifters' state is undefined, so vdd must
come up first. vref is one net across the 16 latches. At 10 kohm the read
margin and access rows hold at ss, the corner of least margin (rows
read_margin_vref_10k and access_vref_10k).

The refresh timer stops with the clock. The controller therefore refreshes
all 16 rows back to back (a burst of 3.2 us) before it hands the macro over
for a stop, after it takes the macro back, and after every reset. Through a
stop the sequencer refreshes the macro, so a stop may last any time. A reset
while the controller owns the macro leaves it unrefreshed, and a row may be
4 ms old when the reset begins, so the time in reset between two completed
bursts must not exceed 3.5 ms, which keeps every row younger than 7.6 ms. The
controller cannot enforce this bound; the host must. A reset while the
sequencer owns the macro costs nothing: the controller comes out of it asking
for the macro back. Each stop costs two bursts, and the stop-cycle figures of
section 10 hold for one stop every 4 ms at most.

4 Timing
========

4.1 Fast read
-------------

A host that drives the macro directly reads with the timing below, which sets
the access figure. The timing and the access figure hold with the benches'
drive: sae and pre_b through 500 ohm, every other control through 1 kohm,
each source's edge a 0.2 ns ramp. sae and pre_b each load all 16 columns
(0.2 pF in the flow's constraints). A weaker sae driver adds its own delay
to the access, and through it the 2 ns sae pulse can end before the
latches fire; the read then fails. A host sizes its sae and pre_b drivers
for that load; escram_logic, routed against it, drives each from a
sky130_fd_sc_hd__buf_4 (routed netlist of the flow bench on fa8ee62).

==========================  ===================================
Event                       Time
==========================  ===================================
pre_b rises                 t0
rwl rises                   t0 + 2 ns
sae rises                   rwl + 3.5 ns (t_rs, every corner)
rwl and sae fall            sae + 2 ns
pre_b falls                 2 ns later
==========================  ===================================

::

    pre_b  __/"""""""""""""""""""\____
    rwl    ____/""""""""""""\_________
    sae    __________/""""\___________
    q      ============X==============
              |<-2->|<3.5>|
                    |<-access->|

4.2 Controller operations
-------------------------

The controller runs every operation in a slot of four clock cycles (200 ns).
R0 to F3 name the rising and falling edges of the slot.

=============  =================================  ==================================
Edge           Read half (refresh, user read)     Write half (refresh, user write)
=============  =================================  ==================================
R0             pre_b rises (precharge ends)
F0             rwl_b of the row falls
R1             sae rises
F1             rwl_b rises, sae falls, q taken
R2             pre_b falls                        d_b = not q (refresh) or not wdata
F2                                                wwl_en of the row rises
R3                                                wwl_en falls
F3                                                d_b returns to all 0
=============  =================================  ==================================

Between operations, through reset and in every clock stop d_b is 0, so every
write bitline is parked high. A held 1 then leaks through its write device
into a high bitline, 5 to 12 times less than into a low one at 70 C
(section 6), and a held 0 rises until its own write device turns off.

A user read leaves the write half idle and a user write the read half. A
request is served only at the start of a slot, after any burst and any due
refresh, so it never falls between a refresh's read and its write-back. Reset
clears wwl_en, rwl and sae at once and returns d_b and pre_b to their standby
levels at the next clock fall.

::

    clk     __/""\__/""\__/""\__/""\__
    pre_b   __/"""""""""\_____________
    rwl     _____/""""""\_____________
    sae     ________/"""\_____________
    d_b     _____________/"""""\______   (a column written with 0)
    wwl_en  ________________/""\______
            R0 F0 R1 F1 R2 F2 R3 F3

5 Characteristics
=================

The table gives every row of the specification and the project's own rows,
with the worst figure over the corners that the row is judged at. The corners
are tt (1.8 V, 27 C, vwr 3.3 V), ss (1.62 V, 0 C, 3.0 V), ff (1.98 V, 70 C,
3.6 V), sf (fast n, slow p; 1.62 V, 70 C, 3.0 V) and fs (slow n, fast p;
1.62 V, 0 C, 3.6 V).

========================  =======================  ============================  ===============  =====================  =============
Row                       Limit                    Worst figure                  Where            Source                 Bench
========================  =======================  ============================  ===============  =====================  =============
function_tt               0 bits                   0 errors                      tt               extracted column       pattern
pattern_bits              at least 512             512 bits read                 tt               extracted column       pattern
function                  0 bits                   0 errors                      every corner     extracted column       pattern
retention                 0 bits after 8 ms        0 errors, 1 drooped 21.50 mV  ff, 1.62 V       extracted column       hold
access                    at most 6 ns             3.91 ns                       ss               extracted column       hold
access, column alone      at most 6 ns             4.16 ns                       ss               extracted column       column hold
read_margin               at least 100 mV          203.74 mV, 20 samples         ss               extracted column       hold
latch_offset              sigma at most 12 mV      7.85 mV, 30 samples           tt               extracted column       offset
write_level               at most 200 mV           98.18 mV                      ss               extracted column       write
standby                   at most 300 nW           33.91 nW                      tt               extracted column       standby
model_droop               at most 1 of allowance   0.2140                        ff               model, extr. column    model
ctrl_bench                0 checks                 0 failed checks               sf model         RTL around model       ctrl
ctrl_reset                0 outputs                0                             RTL              RTL in Icarus          ctrl
flow_drc                  0 violations             0                             routed           flow                   flow
flow_setup                at least 0 ns            0.247 ns                      slow, osc_clk    routed netlist         flow
flow_hold                 at least 0 ns            0.110 ns                      fast, 5% derate  routed netlist         flow
retention_50ms            stretch, 0 bits          0 errors                      tt, 1.62 V       extracted column       hold
standby_100nw             stretch, at most 100 nW  33.91 nW                      tt               extracted column       standby
write_level_high_vdd      at most 200 mV           173.32 mV                     fs, 1.98/3.0 V   extracted column       write
write_level_mismatch      at most 200 mV           99.49 mV, 30 samples          ss               extracted column       write
held_data                 0 bits                   0 errors                      every corner     extracted column       hold
held_data_parked          0 bits                   0 errors, 0 up to 18.49 mV    every corner     extracted column       hold
read_margin_vref_10k      at least 100 mV          218.35 mV                     ss               extracted column       hold
access_vref_10k           at most 6 ns             3.92 ns                       ss               extracted column       hold
latch_memory              within 5 mV              -1.28 mV                      ss               extracted column       offset
standby_errors            0 bits                   0 errors                      tt               extracted column       standby
reset_write_back          0 bits                   0 errors, 0 at -193.2 mV      every corner     extracted column       reset
wwl_rise                  at most 3 ns             1.49 ns                       fs               schematic              wwl
wwl_width_margin          at least 1.5 times       4.02 times                    fs               schematic              wwl
wwl_probe_match           at most 1 ps             0 ps                          fs               schematic              wwl
monitor_guard             at least 2 times         2.96 times                    sf, 0 C          extr. column, monitor  monitor
monitor_guard_mismatch    at least 2 times         3.01 times, 30 samples        sf, 70 C         extr. column, monitor  monitor
monitor_power             at most 0.5 nW           0.0074 nW                     tt               monitor schematic      monitor
monitor_power_ff          stretch, at most 3 nW    0.165 nW                      ff, 70 C         monitor schematic      monitor
osc_half_period_min       at least 6 ns            8.35 ns                       ff, 0 C          osc schematic          osc
osc_half_period_max       at most 25 ns            18.38 ns                      ss, 70 C         osc schematic          osc
osc_clean_stop            0 edges                  0 edges                       every corner     osc schematic          osc
osc_leakage               at most 0.3 nW           0.0023 nW                     tt               osc schematic          osc
write_level_self_refresh  at most 200 mV           148.81 mV                     fs, 1.98/3.0 V   extracted column       write_sr
read_level_self_refresh   at most 0 mV             -36.09 mV                     fs, 1.98/3.0 V   extracted column       read_level_sr
sr_errors                 0 bits                   0 errors                      every corner     extracted column       sr
========================  =======================  ============================  ===============  =====================  =============

The access rows hold with the drive of section 4.1. The hold bench holds
the extracted column beside 15 stand-in latches that share its sae and vref.

The latch_offset figure is the offset bench's: one extracted column, its
latch alone on vref, which is fed through 2 kohm, sae through 500 ohm onto
16 fF, and rbl held through 10 kohm, so that it floats through each
decision but settles between them. In the macro the 16 latches share sae
and vref, and rbl floats on its own capacitance while it is sensed. The
latches' kickback onto the shared vref and the edge of sae then move the
latch's mean offset and widen its spread; no bench of the project
measures the offset in those conditions.

The model's droop after the 8 ms hold agrees with the extracted column's at
every corner: 0.0864, 0.0162, 0.2165, 0.1740 and 0.0406 of the allowance at
tt, ss, ff, sf and fs (the allowance is the larger of 15% of the column's droop
and 10 mV). At sf the column droops 58.54 mV and the model 60.28 mV, both
with wbl held low as in the retention row. The controller bench runs
escram_logic around the model characterised at sf, with its wbl-high leak
scaled 187.1 times so that a 1 held with wbl parked high reaches the lowest
readable level at exactly 8 ms. The monitor's period in the bench is its
period at sf, 70 C over the worst cell's retention there (311.5 ms over
1010.3 ms, from the monitor bench run inside the ctrl bench), times 8 ms,
so 2.47 ms. The bench runs three refresh periods, stops and resets at each
half cycle of a refresh slot, the two chains of 3.4 ms, user requests at each
half cycle, three and a half monitor periods in self-refresh, take at every
half period of a self-refresh burst's row slot, of its first slot and of its
end, take around the monitor's request, controller resets in self-refresh
and the controller switched off, each with the oscillator's half period at
6 and 25 ns. It fails no check in either run, counts 26 self-refresh bursts
in each, and all 16 rows are lost when nothing refreshes for 9 ms.

The sense latch regenerates with a time constant of 60.2 ps at tt, 153.1 ps
at ss, 43.7 ps at ff, 86.0 ps at sf and 90.1 ps at fs (tau_ps of the offset
bench, extracted column, nominal, on 8c3282c with the new search). The offset
bench takes it from two decisions 0.1 mV either side of the latch's flip, as
the time that the difference of their out-node splits takes to grow from 10
to 100 mV, over ln 10. Each step of the offset search is read 0.5 ns before
sae falls and decides when the out nodes are split by more than half the
supply and q has passed 70% of its swing. An undecided step is run again with
sae held 6 and then 12 ns, and after that the sign of the split decides.

6 Retention to failure
======================

A held 1 is lost when its storage node falls below the lowest level that a
fast read still takes as 1. Each storage node of the extracted column was
forced to a series of levels with every control at its standby level, and its
leak current and capacitance were read at each level. The retention is then
the integral of C / I over the level, from the lowest written 1 (write bench)
down to the lowest readable level (read_level bench), both at the same corner.
A held 0 rises until its leak current changes sign. At 27 C and below,
ngspice's gmin of 1e-15 S across every junction sets the leak rather than
the devices, so those cases are given with gmin = 1e-18 S as well. The table
comes from `make retention-table` on commit 8c3282c (extracted column,
nominal devices) and gives the worst of the 16 nodes.

=========================  ==============  ==============  ===============  ==========  ==========
Case                       1, wbl low      1, wbl high     0, wbl high      Written 1   Readable
=========================  ==============  ==============  ===============  ==========  ==========
sf, 70 C, 1.62 V           0.1186 s        1.4785 s        66.3 mV          1506.5 mV   619.0 mV
ff, 70 C, 1.62 V           0.2690 s        1.1419 s        38.8 mV          1450.6 mV   656.1 mV
ff, 70 C, 1.98 V           0.4047 s        1.7077 s        38.9 mV          1837.2 mV   637.1 mV
tt, 27 C, gmin 1e-15 S     14.62 s         22.63 s         40.1 mV          1685.9 mV   728.8 mV
tt, 27 C, gmin 1e-18 S     38.6 s          400.7 s         52.4 mV          1685.9 mV   728.8 mV
ss, 0 C, gmin 1e-15 S      20.98 s         21.21 s         8.7 mV           1522.7 mV   801.8 mV
ss, 0 C, gmin 1e-18 S      1679 s          11003 s         53.2 mV          1522.7 mV   801.8 mV
=========================  ==============  ==============  ===============  ==========  ==========

With wbl low a held 0 stays at 0 mV. At ss, 0 C even 1e-18 S leaves currents
near 1e-18 A, so those two figures are bounds set by the simulator rather
than the cell. One full hold of the column with wbl parked high for 1.6 s at
sf, 70 C checks the method: every held 1 reached the readable level within
1.85% of its predicted time (the worst node at 1.5118 s against 1.4846 s),
and the held 0s rose to 64.6 mV against a predicted 66.3 mV.

The spread of retention under mismatch, wbl parked high at sf, 70 C, comes
from the same target. Mismatch barely moves it, because with wbl high the
junction, not the write device's channel, carries most of the leak.

==============================  ====================  ====================
Figure                          Column, 20 samples    Single cell, 200
==============================  ====================  ====================
Cells                           320                   200
Nominal retention               1.4785 s              1.3431 s
Worst sample                    1.4749 s              1.3384 s
Sigma of ln(retention)          0.00242               0.00132
4.5 sigma retention             1.4657 s              1.3352 s
4.5 sigma over nominal          0.9913                0.9941
==============================  ====================  ====================

The single cell has its own drivers and lumped row and column loads, and
its node carries less capacitance than a drawn cell's. The retention monitor
takes the column's factor, 0.9913.

7 Retention monitor
===================

escram_retention_monitor tells a self-refresh sequencer when the array must be
refreshed. Its node rep carries 16 replica units, each the cell's write device
with its drain on vdd (the parked wbl level), a read device's gate and a
2.65 um MIM capacitor, and their write gates hang on a copy of the row's write
wordline driver. A pulse on arm charges rep through that driver to the level
that a row write reaches, and clears req. rep then leaks as a held 1 does with
wbl parked high. The unit carries about 17.4 fF against a drawn cell's
28.4 fF, so rep falls about 1.6 times as fast per volt, and gmin, which acts
per junction, cannot make the replica outlast the cells in simulation.

A current-starved detector watches rep. Its input pfet, source on vdd, trips
when its subthreshold current passes the off current of an lvt nfet, which
grows with temperature as the pfet's does, so the trip stays between 347 and
530 mV under vdd over the five corners and 0 to 70 C. Positive feedback then
snaps the detector, and req rises and stays high until the next arm. Between
trips the detector draws only the sink's off current and leakage.

The pins are given in the table below.

======  =========  ====================================================================
Pin     Direction  Function
======  =========  ====================================================================
arm     input      high re-arms: charges rep and clears req (50 ns in the bench)
req     output     rises when rep reaches the trip, held high until arm
vdd     supply     core supply, 1.62 to 1.98 V
vwr     supply     write wordline supply, 3.0 to 3.6 V
vss     ground
======  =========  ====================================================================

The monitor bench reads, in one run, the leak current and capacitance of rep
and of each of the 16 storage nodes of the extracted column by level, with wbl
parked high. The period is the integral of C / I for rep from the re-armed
level down to the trip. The cell's retention is the same integral for the
worst storage node from the same re-armed level down to 841.08 mV, the highest
of the five corners' lowest readable levels (fs, 0 C, 1.62 V), so it does not
count the written 1's extra height above the re-armed level. The guard is the
cell's retention times 0.9913, the 4.5 sigma factor of the column's spread
(section 6), over the period. The bench then lets the monitor run free from
one sweep step above its trip until req rises, and re-arms it in a short run,
for the power and the trip level.

The guard at each corner and temperature is given below, with signoff's gmin
of 1e-15 S and with 1e-18 S (`make monitor-table` on commit 2ae0e32; the
column extracted, the monitor a schematic, nominal devices).

=======  =========  =========  =========  =========  =========  =========
Corner   0 C        27 C       70 C       0 C        27 C       70 C
         1e-15 S    1e-15 S    1e-15 S    1e-18 S    1e-18 S    1e-18 S
=======  =========  =========  =========  =========  =========  =========
tt       5.53       5.89       5.42       (1.96)     4.74       5.37
ss       3.77       4.01       3.92       (1.48)     3.45       3.91
ff       7.81       8.23       7.57       no run     6.28       7.52
sf       3.08       3.16       3.16       no run     2.81       3.13
fs       5.88       6.40       7.24       (2.34)     5.66       7.27
=======  =========  =========  =========  =========  =========  =========

The period from the same runs is given below.

=======  =========  =========  =========  =========  =========  =========
Corner   0 C        27 C       70 C       0 C        27 C       70 C
         1e-15 S    1e-15 S    1e-15 S    1e-18 S    1e-18 S    1e-18 S
=======  =========  =========  =========  =========  =========  =========
tt       3.39 s     3.00 s     236 ms     (4924 s)   69.0 s     256 ms
ss       4.95 s     4.37 s     309 ms     (6347 s)   89.7 s     332 ms
ff       2.32 s     2.08 s     169 ms     no run     52.5 s     184 ms
sf       5.06 s     4.64 s     317 ms     no run     91.2 s     343 ms
fs       2.50 s     2.15 s     128 ms     (3144 s)   41.9 s     136 ms
=======  =========  =========  =========  =========  =========  =========

Every figure with signoff's gmin meets the guard of 2 that the monitor_guard
row asks, the least being 3.08 at sf, 0 C. At tt, 27 C the period is 3.00 s
with 1e-15 S and 69.0 s with 1e-18 S, over the aim of 1 s. With 1e-18 S at
27 C the least guard is 2.81 at sf.

The CI's monitor bench sweeps the level in 20 mV steps rather than the
table's 10 mV and lets the free run last longer (design notes, section 11).
Its free run trips 12 to 15 mV under the sweep's trip at some corners, which
lengthens the period there, and its least guard is 2.96 at sf, 0 C (period
5.29 s), with 3.11 at sf, 27 C and 3.11 at sf, 70 C (period 324 ms). The
powers of the CI run are 0.0074 nW at tt and 0.165 nW at ff, 70 C. The
replica's wordline driver is escram_wwl_driver, whose standby vwr current
this run's longer off devices cut, so both are lower than the table's
below, which comes from before that change.

The figures in parentheses are not resolved by the simulator. With gmin at
1e-18 S, the leak of one replica unit read in groups of 1, 2, 4 and 16 on one
node differs by 2.67 aA a unit at ss, at 0, 27 and 70 C alike, which is 261%
of the unit's leak at 0 C, 3.9% at 27 C and 0.016% at 70 C
(`make leak-resolution` on commit 54b1c8d). At 0 C with 1e-18 S every leak
that the bench reads, about 1 to 3 aA a replica unit or storage node, is
within that spread, so these guards measure ngspice rather than the circuit.
At ff and sf, 0 C with 1e-18 S, the free run's operating point was not found,
and the runs give no figures. Because each replica unit is built from the
cell's own devices, a unit and a cell leak alike when the devices set the
leak, and the guard then follows from the capacitance per unit and the two
voltage spans alone, about 3.3 at ss, 0 C (1.6 times a span of 644 mV to the
readable level over 315 mV to the trip).

The monitor's supply power over a whole period, the approach from its leak
currents plus one trip and re-arm, is given below (the same runs, gmin
1e-15 S).

==========================  ===========  ====================================
Case                        Power        Row
==========================  ===========  ====================================
tt, 27 C                    0.0201 nW    monitor_power, at most 0.5 nW
ff, 70 C                    0.688 nW     monitor_power_ff, at most 3 nW
sf, 70 C                    1.00 nW      highest of the 15 cases
==========================  ===========  ====================================

Under mismatch of the monitor and the column together, 30 samples at sf,
70 C (the monitor_guard_mismatch row), the trip lies between 1114.8 and
1139.4 mV against 1134.7 mV nominal, the period between 307 and 331 ms
against 311 ms, and the guard between 3.02 (sample 22) and 3.26 against
3.22, so the least sample keeps 1.5 times the row's guard of 2. The
monitor's power over a period lies between 0.73 and 1.56 nW in those
samples.

The period against temperature at tt is drawn in section 12.

8 Crossings and listed misses
=============================

Before the layout, each block's shortest bench was run at the crossings of the
specification's ranges, on the schematic with the first, unboosted write
wordline driver. The written 1 then stopped near 1.47 V whatever the core
supply: 510.0 mV below vdd at ss, vdd 1.98 V, vwr 3.0 V. The bootstrapped
driver mends it. `make curves` (commit 94f4d0b, extracted column) gives the
written level below.

================  ===============  ===============  ===============
Corner, vwr 3 V   vdd 1.62 V       vdd 1.8 V        vdd 1.98 V
================  ===============  ===============  ===============
ss, 0 C           97.29 mV         107.28 mV        132.61 mV
fs, 0 C           97.68 mV         106.98 mV        155.00 mV
================  ===============  ===============  ===============

The CI run on 71558ab, whose decks start every output latch decided, gives
132.61 mV at ss and 149.92 mV at fs with vdd at 1.98 V (row
write_level_high_vdd) and 97.29 mV at ss with vdd at 1.62 V.

Every written level at vdd 1.98 V in this datasheet (sections 5, 8 and
11.4) comes at a largest step of 5 ns. The step moves the write bench's
figure by up to about 15 mV, either way: on fa8ee62 the same deck at a
0.02 ns step gives 143.50 mV at ss, against 132.60 mV at 5 ns in the CI
run, and 158.21 mV at fs, against 173.32 mV (`signoff sim` of the write
bench at vdd 1.98 V, vwr 3.0 V on a copy with the step changed, extracted
column; design notes, section 14, note 10). The row's 200 mV holds at both
steps. The self-refresh slot's write (write_sr) was not run at a smaller
step.

All 23 crossings were run again on the extracted column with the boosted
driver (`make crossings` on the tree of commit ec62f65, doc/crossings.rst,
section 13). Every row that they carry is met, with one listed miss in that
run: at ss, one mismatch sample of the offset bench left q between the rails
in one step of its search and printed no offset, so the 30-sample offset row
was unmeasured there. The search now decides at every step (design notes,
6.5), and the same 30 samples give a sigma of 6.99 mV at ss against the 12 mV
limit (`signoff sim` of the offset bench at ss, 30 samples, on 8c3282c with
the new search).

9 Area
======

The drawn column is 5.6 um wide, so 16 columns abut side by side, and its
area is 622.97 um2 (escram_column.area_um2 from `signoff run` on the column's
configuration). The sense latch alone is 105.03 um2.

Both drawn blocks pass signoff's DRC (KLayout and Magic) and LVS in the
column's configuration (CI run on fb4a238). Implant enclosure of diffusion and tap (nsd.5a and
psd.5a, 0.125 um), which signoff's DRC does not report, is checked by the
script test tests/test_implant_enclosure.py on the latch alone and on the
flattened column; both keep it. Two columns side by side, and a column beside
its mirror image, keep difftap.3 (0.27 um) and the implants' width, spacing
and enclosure (0.38, 0.38 and 0.125 um) across the shared edge in a short
KLayout script run outside the project, not the kit's whole deck; no check of
the project abuts columns.

The macro is not drawn. As an estimate, 16 columns take 16 x 622.97 =
9,968 um2, and the row drivers, whose bootstrapped write wordline driver holds
a 5.5 x 5.5 um MIM, are estimated at about 3,300 um2 (a 30 um strip beside the
111 um tall array), about 13,300 um2 in all. escram_logic, the controller
with the self-refresh sequencer and the owner select, takes 14,533 um2 of
standard cells at 50% utilisation (flow bench).

10 Power
========

Standby power counts the leakage of array and periphery from both supplies,
averaged from 5 us to 10 us after the clock stops, plus the energy of a row
refresh times 4000 row refreshes a second. The standby bench takes the row
refresh from the burst that follows reset, driven by the controller's RTL
through d_cosim, as a sixteenth of its energy less the leakage over it.

==========================================  ===============  ==============================================
Item                                        Figure           Source
==========================================  ===============  ==============================================
Macro leakage, tt                           4.04 nW          extracted column, standby bench
Energy of a row refresh, tt                 7.47 pJ          extracted column, standby bench
Macro standby, tt                           33.91 nW         extracted column, standby bench
Logic at the refresh activity, tt           260.7 uW         routed netlist, flow bench
Burst before a clock stop, tt               118.56 pJ        extracted column, stop-cycle run
Burst after the restart, tt                 120.03 pJ        extracted column, stop-cycle run
Clock-stop cycle, tt                        238.59 pJ        extracted column, stop-cycle run
Macro standby from the restart burst, tt    30.71 nW         extracted column, stop-cycle run
Macro at one stop every 4 ms, tt            90.35 nW         extracted column, stop-cycle run
==========================================  ===============  ==============================================

With wbl parked high, the leakage that the bench averages over its 5 us is
mostly charge flowing into the 0s. A write leaves a 0 about 240 mV below
ground at tt, so its write device, with its gate at 0 V, conducts from the
high bitline. A run by hand of the CI's standby deck (clone of 71558ab, tt),
with every storage node read at both ends of that window, gives the 128 0s a
rise of 2.70 to 2.87 mV and the 128 1s of 0.02 mV in the 5 us, about 2.0 nA
into the 0s at about 28 fF a node, against 2.37 nA from vdd in all. The 0 rises
more slowly as it nears ground: the hold bench with wbl parked high takes a
held 0 from -242 to -104 mV in 8 ms at tt, so over a 4 ms refresh period
the 0s draw at most 128 x 28 fF x 138 mV / 4 ms = 0.12 nA, 0.22 nW. The
4.04 nW of the table therefore overstates the macro's leakage; it is kept as
the bench measures it. The stop-cycle figures below come from before the
parked bitlines and were not run again.

The logic's figure is its own at 20 MHz, taken from a gate-level
simulation of the routed escram_logic over one 250 us refresh period with the
sequencer idle and its oscillator stopped. Half of it is the controller's
clock tree and nearly all the rest the internal power of its flip-flops, so
it is about 7,700 times the macro's standby. A system that needs the macro's
figure stops the clock and leaves refresh to the sequencer (section 11),
and may then switch the controller off. The Liberty leakage of the routed
cells at tt, 25 C is 3.24 nW for the controller (585 cells), 2.00 nW for the
sequencer (418 cells) and 1.27 nW for the rest (257 cells: the isolation,
the owner select, both clock trees and the hold buffers).

A clock stop costs a burst before it and one after the restart. The
stop-cycle run (`make stop-cycle` at tt, outside CI, on commit 3e92981) drives
the macro from the controller's RTL through d_cosim through a user read, the
burst before the stop, 10 us with the clock stopped and the burst after the
restart, and reads all 49 rows correctly. A stop requested straight after a
completed burst, with no operation between, is acknowledged at once and costs
only the burst after the restart. The burst after reset starts from storage
nodes that .ic set to vdd, and its row refresh costs 2.9% less than one of the
burst after the restart, which starts from written levels, so standby from the
latter is also given. The last line adds one stop cycle every 4 ms, the most
that section 3 allows, to that standby.

11 Self-refresh
===============

11.1 Hand-over
--------------

The controller and the self-refresh sequencer pass the macro's controls to
each other by a four-phase handshake, and the owner select in escram_logic
follows the sequencer's owner flag. Each side reads the other's signals
through two flops of its own clock, and the owner changes only while both
sides hold every control at its standby level (wwl_en low, rwl_b high, sae
low, pre_b low, d_b low). The steps are given in the table below.

=========  ==========================================  ==============================================
Step       Controller (clk)                            Sequencer (osc_clk)
=========  ==========================================  ==============================================
Enter      on stop_req, finishes its burst, parks,     starts its oscillator on give, takes the
           raises give                                 controls, raises took, arms the monitor
Stopped    on took, raises stop_ack; clk may stop      on mon_req, a burst, then a new arm; its
           and the domain may be switched off          oscillator runs only for these
Leave      clk running and stop_req low, raises take   finishes the row under way, keeps vref up for
                                                       one slot, hands the controls back, raises given
Back       on given, runs its restart burst, drops     drops took and given once give and take are low
           give and take
=========  ==========================================  ==============================================

take and give reach the always-on domain through isolation that holds them,
and every other control of the controller, at its standby level while ctrl_on
is low. A controller reset while the sequencer owns the macro changes nothing
there. The controller comes out of reset in a check state, sees took, and
raises take as after a stop (or raises stop_ack again if stop_req is still
high). The power-on reset por_n resets only the always-on domain and the
controller's rst_n never reaches it.

11.2 Burst
----------

The sequencer's row slot is 14 half periods of its oscillator, E0 to E13,
with E0 a rising edge. The edges below are those of the controller's slot,
stretched so that at the shortest half period allowed (6 ns) every phase is
at least as long as at 20 MHz.

=========  ==============================================  ===============
Edge       Event                                           At 6 ns
=========  ==============================================  ===============
E0         pre_b rises (precharge ends)                    0 ns
E1         rwl_b of the row falls                          6 ns
E2         sae rises, one half period after rwl            12 ns
E3         rwl_b rises, sae falls, q taken                 18 ns
E4         pre_b falls, d_b = not q                        24 ns
E5         wwl_en of the row rises                         30 ns
E10        wwl_en falls, 5 half periods after its rise     60 ns
E12        d_b returns to all 0, one cycle after wwl_en    72 ns
E14        next slot                                       84 ns
=========  ==============================================  ===============

On mon_req the sequencer starts its oscillator, raises vref_en and waits
one slot for vref to settle, refreshes rows 0 to 15 in 16 slots, then pulses
arm for 5 half periods, lowers vref_en and stops the oscillator. vref must
therefore settle within 14 half periods, 117 ns at the oscillator's fastest
corner (ff, 0 C). A burst takes 17 slots, the oscillator's start and
synchroniser and the arm pulse, about 2.1 us at ff, 0 C and 4.6 us at ss,
70 C (section 11.3). The arm pulse is 42 to 92 ns long over that range. The
monitor bench arms the replica for 50 ns, and a shorter pulse leaves the
replica lower, so it trips sooner. Nothing in the sequencer is clocked
between bursts.

11.3 Refresh oscillator
-----------------------

escram_refresh_osc is a NAND and four inverters of long-channel devices
(L = 2.05 um). It starts within a cycle of en and, when en falls, finishes
the high phase under way and stops with clk low. Its pins are given below.

======  =========  ==================================================
Pin     Direction  Function
======  =========  ==================================================
en      in         runs while high
clk     out        clock to the sequencer, low when stopped
vdd     supply     core supply
vss     supply     ground
======  =========  ==================================================

The table below gives the shortest and longest half period at each corner
(osc bench, schematic). The rows osc_half_period_min and
osc_half_period_max bound them at 6 and 25 ns.

==========  ============  ============  ============  ============  ==========
Corner      0 C, min      0 C, max      70 C, min     70 C, max     Start, 0 C
==========  ============  ============  ============  ============  ==========
tt          11.09 ns      11.76 ns      12.66 ns      13.09 ns      10.38 ns
ss          15.89 ns      17.35 ns      17.43 ns      18.38 ns      15.09 ns
ff          8.35 ns       8.63 ns       9.78 ns       9.91 ns       7.71 ns
sf          15.18 ns      16.36 ns      16.17 ns      16.82 ns      14.06 ns
fs          13.64 ns      15.05 ns      15.13 ns      16.20 ns      13.00 ns
==========  ============  ============  ============  ============  ==========

At tt, 27 C the half period runs from 11.72 to 12.29 ns. The oscillator
starts 10.95 ns after en, takes 0.49 pJ a cycle and leaks 2.29 pW while
stopped (row osc_leakage, at most 0.3 nW). The stopped ring leaks most at
ff, 70 C (19.95 pW). No corner gives an edge after the last full high phase
(row osc_clean_stop).

11.4 Write and read at the self-refresh slot
--------------------------------------------

The write bench and the fast read's lowest readable level were run again
with the sequencer's slot at a 6 ns half period, at ss and fs, 0 C, vwr
3.0 V (benches write_sr and read_level_sr, extracted column). The
table below compares them with the controller's timing.

============  ===============  ===============  ===============  ===============
Case, 0 C     Written 1 below  Written 1 below  Lowest 1 read,   Lowest 1 read,
              vdd, controller  vdd, slot        fast read        slot
============  ===============  ===============  ===============  ===============
ss, 1.62 V    98.18 mV         90.04 mV         801.77 mV        764.39 mV
ss, 1.98 V    132.60 mV        109.62 mV        786.45 mV        749.53 mV
fs, 1.62 V    97.68 mV (a)     92.65 mV         847.53 mV        810.47 mV
fs, 1.98 V    173.32 mV (b)    148.81 mV        831.15 mV        795.06 mV
============  ===============  ===============  ===============  ===============

(a) From `make curves` on commit 94f4d0b (section 8), with the earlier wwl
driver. The CI runs the controller's write at fs with vwr 3.0 V only at vdd
1.98 V. (b) 149.92 mV with the earlier driver (CI run on 30d4317). Both
written-level columns come at the benches' 5 ns largest step (section 8).

At a 6 ns half period wwl_en is high for 30 ns against the controller's
25 ns, so the written 1 lands closer to vdd in every case. With sae one half
period after rwl the read takes a 1 that is 36 to 38 mV lower than the fast
read, with sae 3.5 ns after rwl, does. The monitor's guard, taken down to the
fast read's lowest readable level, therefore also holds for the sequencer's
read.

11.5 Logic
----------

escram_logic is routed as one block in the kit's OpenROAD flow with
sky130_fd_sc_hd. clk is timed at 20 MHz and osc_clk at a 6 ns half period,
the shortest that the rows allow and 1.4 times faster than the oscillator's
fastest corner, with the two clocks asynchronous to each other. The routed
figures are given below (flow bench).

==============================  ==================================
Figure                          Value
==============================  ==================================
Setup slack, slow, 5% derate    0.247 ns (osc_clk, sequencer to wwl_en)
Hold slack, fast, 5% derate     0.110 ns (clk, reset synchroniser)
Routing violations              0
Standard-cell area              14,533 um2 at 50% utilisation
Controller                      585 cells, 3.24 nW leakage
Sequencer                       418 cells, 2.00 nW leakage
Isolation, owner select, rest   257 cells, 1.27 nW leakage
==============================  ==================================

Leakage is the kit's Liberty at tt, 25 C, 1.8 V. The sequencer, the owner
select and the isolation stay powered in self-refresh, and the controller
may be switched off. Each edge of a sequencer output comes from one flop,
as in the controller, so none glitches.

11.6 System standby
-------------------

In self-refresh the controller may be switched off, and what must stay on
to keep the data is the parked macro, its bursts, the retention monitor, the
refresh oscillator, the sequencer with the owner select and the isolation,
and the system's reference while vref_en is high. The sr bench runs one
self-refresh on transistors at each corner: escram_logic in d_cosim with
the extracted macro, the monitor and the oscillator. The controller runs its
burst after reset and hands over, is switched off, the monitor trips (the
bench pulls the replica below its trip to stand in for the slow approach),
the sequencer runs its burst and re-arms, and the controller is powered
again, takes the macro back and reads and writes back every row in its
burst. The bench checks every storage node after the self-refresh burst and
every row that either burst writes back (row sr_errors). Each block has a
supply of its own. A second deck holds the same blocks parked, with every
control at its standby level and the reference off, and reads their
leakage from a window 150 to 200 us after the start. A burst's energy is
the gross energy from the trip to 1 us after the oscillator stops, less the
parked leakage over that time, and it is spread over the monitor's period
from the monitor bench's deck at the same corner.

The reference is a divider whose source impedance is the 10 kohm that the
datasheet allows, switched on by vref_en. vref_en rises one slot, 14 half
periods, before the burst's first read: 117 ns at the oscillator's fastest
corner (ff, 0 C) and 257 ns at its slowest (ss, 70 C), against 3.5 ns for the
divider with the 16 columns' vref capacitance. The reference's energy per
burst is 95.8 pJ at tt, 87.7 pJ at ff and 116.3 pJ at sf.

The monitor's period sets how often a burst is paid. It is given against
temperature in section 7 (3.39 s at tt, 0 C, 3.00 s at 27 C and 236 ms at
70 C, gmin 1e-15 S) and drawn in section 12. The sr bench's own runs give
3.13 s at tt, 169.4 ms at ff and 324.4 ms at sf.

The logic's lines come from the flow bench on the routed escram_logic. Its
leakage is that of the sequencer and of the whole top level, the owner
select, the isolation, both clock trees and the hold buffers, at tt from the
Liberty at 25 C (the power report) and at 70 C from each routed cell type
simulated on the kit's transistors in ngspice, its inputs stepped through
every combination. The same simulation at tt gives 4.54 nW,
1.39 times the Liberty. The energy of one burst comes from the power report
over a gate-level simulation of the routed netlist through one burst with
the oscillator at a 10 ns half period, at tt; at ff and sf it is scaled by
the square of the supply, as no Liberty exists at 70 C. The goals
sr_standby_tt, sr_standby_ff and sr_standby_sf add the lines. The table
below gives them (CI run on 297d72c; extracted columns, drivers, monitor and
oscillator schematics, logic routed).

==============================  ============  ============  ============
Line                            tt, 27 C      ff, 70 C      sf, 70 C
==============================  ============  ============  ============
Macro leakage, columns          0.0877        7.375         3.735
Macro leakage, wwl on vdd       0.0011        0.199         0.202
Macro leakage, wwl on vwr       0.0535        1.728         2.340
Macro leakage, rwl drivers      0.0015        0.020         0.008
Refresh, the macro's bursts     0.038         0.890         0.296
Monitor, over a whole period    0.0074        0.165         0.184
Oscillator, off and its bursts  0.022         0.487         0.162
Reference, its bursts           0.031         0.518         0.358
Always-on logic, leakage        3.264         85.80         24.73
Always-on logic, bursts         0.624         13.96         4.88
Total                           4.13          111.2         36.9
Goal                            4.9           30            30
Controller, switched off        3.24          65.26         24.11
==============================  ============  ============  ============

All lines are in nW. A burst costs the macro 119.1, 150.7 and 96.1 pJ at
tt, ff and sf, the oscillator 60.4, 79.1 and 47.3 pJ, and the always-on
logic 1,955 pJ at tt. The controller's line is its leakage as it would be
if it stayed powered (Liberty at tt, transistors at 70 C), and is not in the
total. At tt the total, 4.13 nW, meets the goal of 4.9 nW with the logic's
leakage from the Liberty, as the goal takes it; with its transistor figure
of 4.54 nW the total would be 5.41 nW. At 70 C the
always-on logic alone is over the goal: 85.8 nW at ff, where its
flip-flops, clock-tree buffers and hold delay cells leak most, and 24.7 of
the 36.9 nW at sf. Both goals are missed, and signoff/pending lists them
with the three attempts made (design notes, section 14, note 9). The macro
with its refresh, the monitor, the oscillator and the reference come to
11.4 nW at ff and 7.3 nW at sf. The sr bench gives 0 errors at all five
corners, and the parked macro leaks 0.0068 nW at ss and 0.016 nW at fs,
0 C.

A write-back leaves each 0 about 0.27 V under ground (tt). With wbl parked
high, the 0's write device, its gate at 0 V, then refills it from vdd in
subthreshold, a current that falls e-fold for every 39 mV of rise. This is
the tail after a clock stop that the standby bench's window reads as
leakage (section 10). Over a 4 ms period it costs 0.99 pJ a burst at tt,
0.91 pJ at ff and 0.61 pJ at sf (a split-supply copy of the standby bench
and a 4 ms hold of the parked column, run by hand on a copy of commit
22eefb3, schematic drivers). The sr bench counts a burst's energy to 1 us
after the oscillator stops, so the rest of the refill is left out of its
lines: at most 2.4 pJ a burst at ff (128 0s of 28 fF, each rising by at
most 0.34 V, from vdd at 1.98 V), 0.015 nW at ff's period of 169 ms.

The kit's latch array of 256 bits (sky130_fd_sc_hd__dlxtp_1 from the kit's
SPICE netlist, holding the checkerboard with every gate low and D low,
latch_array bench) draws 2.05 nW at tt and 53.55 nW at ff, 70 C.
At tt the latch array keeps its data at half of Escram's system standby. At
ff, 70 C, Escram's analog lines are a fifth of the latch array, and its
always-on logic alone is more than the whole array.

12 Curves
=========

The curves below are drawn by scripts/datasheet_curves.py from the runs of
`make curves` (commit 94f4d0b for the write and hold benches, 1f44264 for the
model bench; extracted column).

.. image:: curve_write_level.png

Written 1 below vdd after wordline kickback, against the core supply, at ss
and fs, 0 C, vwr 3.0 V.

.. image:: curve_read_margin.png

Worst read margin of the 16 cells after the 8 ms hold, against the delay from
rwl rise, at ss and fs, with sae held off for 25 ns. A stored 1 passes the
100 mV limit about 0.4 ns after rwl, well ahead of the fast read's sae.

.. image:: escram_column_layout.png

The drawn column, on its side in four strips (scripts/plot_layout.py).

.. image:: curve_droop.png

Droop of a written 1 over the 8 ms hold with clocks stopped and wbl low, model
(dashed) against extracted column (solid), at the five corners, from the
model bench's own runs.

.. image:: curve_monitor_period.png

The monitor's period against temperature at tt, with both values of gmin
(`make monitor-table` on commit 2ae0e32, extracted column, monitor
schematic). Below about 40 C the two curves part, because signoff's gmin sets
the leak there. With 1e-18 S the spread of 2.67 aA a unit is 53% of
the leak at 10 C and 11% at 20 C, and the 0 C point is not resolved.
