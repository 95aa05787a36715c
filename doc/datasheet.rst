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

   host <-> [ escram_ctrl ] -> wwl_en, rwl_b, d_b, pre_b, sae ; q -> escram_ctrl

Every figure below names its source: the extracted column (the drawn
escram_column, extracted, with schematic row drivers and stand-in latches on
vref), the schematic, or the model. Margins are untrimmed. Unless a run is
named, every figure comes from the CI run of `make ci` on a fresh clone of
commit 88664f0.

2 Pins
======

The macro's pins are listed below in the order of its subcircuit.

==================  =========  ==========================================================
Pin                 Direction  Function
==================  =========  ==========================================================
wwl_en0..15         in         write wordline enable of a row, 0 to vdd
rwl_b0..15          in         read wordline of a row, active low
d_b0..15            in         write data of a column, wbl = not d_b; 1 in standby
pre_b               in         read bitline precharge while low; 0 in standby
sae                 in         sense enable; q is taken at its rise and held while it is low
vref                in         read reference, vdd - 0.2 V
q0..15              out        read data of a column, 1 = stored 1
vdd                 supply     core supply
vwr                 supply     write wordline supply
vss                 supply     ground
==================  =========  ==========================================================

The controller's pins are listed below. Every macro control is one of its
outputs.

==================  =========  ==========================================================
Pin                 Direction  Function
==================  =========  ==========================================================
clk                 in         20 MHz clock; both edges are used
rst_n               in         reset, asserted asynchronously
stop_req            in         clock-stop request
stop_ack            out        parked after a burst; the clock may stop
req                 in         user request, four-phase with ready
we                  in         1 write, 0 read
addr[3:0]           in         row
wdata[15:0]         in         row data to write
ready               out        high once the request is served, until req falls
rdata[15:0]         out        row data of the last user read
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
Total time in stops and resets between bursts   at most 3.5 ms
Clock stops                                     at most one every 4 ms
==================================================================================

With vwr up and vdd down, the level shifters' state is undefined, so vdd must
come up first. vref is one net across the 16 latches. At 10 kohm the read
margin and access rows hold at ss, the corner of least margin (rows
read_margin_vref_10k and access_vref_10k).

The refresh timer stops with the clock. The controller therefore refreshes
all 16 rows back to back (a burst of 3.2 us) before it acknowledges a stop,
after the clock restarts, and after every reset. A row may be 4 ms old when a
stop or reset begins, so the time spent in stops and resets between two
completed bursts must not exceed 3.5 ms, which keeps every row younger than
7.6 ms. The controller cannot enforce this bound; the host must. Each stop
costs two bursts, and the power of section 8 holds for one stop every 4 ms at
most.

4 Timing
========

4.1 Fast read
-------------

A host that drives the macro directly reads with the timing below, which sets
the access figure.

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
F3                                                d_b returns to all 1
=============  =================================  ==================================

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
    d_b     """""""""""""\_____/""""""   (a column written with 1)
    wwl_en  ________________/""\______
            R0 F0 R1 F1 R2 F2 R3 F3

5 Characteristics
=================

The table gives every row of the specification and the project's own rows,
with the worst figure over the corners that the row is judged at. The corners
are tt (1.8 V, 27 C, vwr 3.3 V), ss (1.62 V, 0 C, 3.0 V), ff (1.98 V, 70 C,
3.6 V), sf (fast n, slow p; 1.62 V, 70 C, 3.0 V) and fs (slow n, fast p;
1.62 V, 0 C, 3.6 V).

=======================  ========================  ============================  ==============  ===================  ===========
Row                      Limit                     Worst figure                  Where           Source               Bench
=======================  ========================  ============================  ==============  ===================  ===========
function_tt              0 bits                    0 errors                      tt              extracted column     pattern
pattern_bits             at least 512              512 bits read                 tt              extracted column     pattern
function                 0 bits                    0 errors                      every corner    extracted column     pattern
retention                0 bits after 8 ms         0 errors, 1 drooped 21.96 mV  ff, 1.62 V      extracted column     hold
access                   at most 6 ns              3.91 ns                       ss              extracted column     hold
access, column alone     at most 6 ns              4.16 ns                       ss              extracted column     column hold
read_margin              at least 100 mV           203.72 mV, 20 samples         ss              extracted column     hold
latch_offset             sigma at most 12 mV       7.85 mV, 30 samples           tt              extracted column     offset
write_level              at most 200 mV            97.29 mV                      ss              extracted column     write
standby                  at most 300 nW            29.81 nW                      tt              extracted column     standby
model_droop              at most 1 of allowance    0.2165                        ff              model, extr. column  model
ctrl_bench               0 checks                  0 failed checks               sf model        RTL around model     ctrl
ctrl_reset               0 outputs                 0                             RTL             RTL in Icarus        ctrl
flow_drc                 0 violations              0                             routed          flow                 flow
flow_setup               at least 0 ns             11.259 ns                     slow, 5% derate routed netlist       flow
flow_hold                at least 0 ns             0.114 ns                      fast, 5% derate routed netlist       flow
retention_50ms           stretch, 0 bits           0 errors                      tt, 1.62 V      extracted column     hold
standby_100nw            stretch, at most 100 nW   29.81 nW                      tt              extracted column     standby
write_level_high_vdd     at most 200 mV            155.00 mV                     fs, 1.98/3.0 V  extracted column     write
write_level_mismatch     at most 200 mV            98.09 mV, 30 samples          ss              extracted column     write
held_data                0 bits                    0 errors                      every corner    extracted column     hold
read_margin_vref_10k     at least 100 mV           218.33 mV                     ss              extracted column     hold
access_vref_10k          at most 6 ns              3.92 ns                       ss              extracted column     hold
latch_memory             within 5 mV               -1.28 mV                      ss              extracted column     offset
standby_errors           0 bits                    0 errors                      tt              extracted column     standby
reset_write_back         0 bits                    0 errors                      fs              extracted column     reset
wwl_rise                 at most 3 ns              1.27 ns                       fs              schematic            wwl
wwl_width_margin         at least 1.5 times        4.82 times                    fs              schematic            wwl
wwl_probe_match          at most 1 ps              0 ps                          fs              schematic            wwl
=======================  ========================  ============================  ==============  ===================  ===========

The model's droop after the 8 ms hold agrees with the extracted column's at
every corner: 0.0864, 0.0162, 0.2165, 0.1742 and 0.0406 of the allowance at
tt, ss, ff, sf and fs (the allowance is the larger of 15% of the column's droop
and 10 mV). At sf the column droops 58.54 mV and the model 60.28 mV. The
controller bench runs the controller around the model characterised at sf,
with the leak scaled 15.0 times so that a 1 reaches the lowest readable level
at exactly 8 ms, through three refresh periods, stops and resets at each half
cycle of a refresh slot, the two chains of 3.4 ms, and user requests at each
half cycle; it fails no check, and all 16 rows are lost when nothing refreshes
for 9 ms.

6 Crossings and listed misses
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

All 23 crossings were run again on the extracted column with the boosted
driver (`make crossings` on the tree of commit ec62f65, doc/crossings.rst,
section 13). Every row that they carry is met, with one listed miss: at ss,
one mismatch sample of the offset bench left q between the rails in one step
of its search and printed no offset, so the 30-sample offset row is
unmeasured there. The other 29 samples give a sigma of 6.95 mV, and the sf
case 7.96 mV, against the 12 mV limit.

7 Area
======

The drawn column is 5.6 um wide, so 16 columns abut side by side, and its
area is 622.97 um2 (escram_column.area_um2 from `signoff run` on the column's
configuration). The sense latch alone is 105.03 um2.

The macro is not drawn. As an estimate, 16 columns take 16 x 622.97 =
9,968 um2, and the row drivers, whose bootstrapped write wordline driver holds
a 5.5 x 5.5 um MIM, are estimated at about 3,300 um2 (a 30 um strip beside the
111 um tall array), about 13,300 um2 in all. The controller takes 8,558 um2
of standard cells at 56% utilisation (flow bench).

8 Power
=======

Standby power counts the leakage of array and periphery from both supplies,
averaged from 5 us to 10 us after the clock stops, plus the energy of a row
refresh times 4000 row refreshes a second. The standby bench takes the row
refresh from the burst that follows reset, driven by the controller's RTL
through d_cosim, as a sixteenth of its energy less the leakage over it.

==========================================  ===============  ==============================================
Item                                        Figure           Source
==========================================  ===============  ==============================================
Macro leakage, tt                           0.70 nW          extracted column, standby bench
Energy of a row refresh, tt                 7.28 pJ          extracted column, standby bench
Macro standby, tt                           29.81 nW         extracted column, standby bench
Controller at the refresh activity, tt      255.9 uW         routed netlist, flow bench
Burst before a clock stop, tt               118.56 pJ        extracted column, stop-cycle run
Burst after the restart, tt                 120.03 pJ        extracted column, stop-cycle run
Clock-stop cycle, tt                        238.59 pJ        extracted column, stop-cycle run
Macro standby from the restart burst, tt    30.71 nW         extracted column, stop-cycle run
Macro at one stop every 4 ms, tt            90.35 nW         extracted column, stop-cycle run
==========================================  ===============  ==============================================

The controller's figure is its own at 20 MHz, taken from a gate-level
simulation of the routed netlist over one 250 us refresh period. Half of it is
the clock tree and nearly all the rest the internal power of its 141
flip-flops, so it is about 8,000 times the macro's standby. A user adds the
two, and a system that needs the macro's figure must clock the controller
slower or gate its clock between refreshes.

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

9 Curves
========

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
