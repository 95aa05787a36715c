===================
Escram design notes
===================

Each note gives a failure met while designing, its cause and its fix, and names
the run that showed it. Runs named "by hand" were single ngspice runs of a deck
that signoff had written, outside CI. Sections 1 to 4 come from the schematic,
or, in section 1, from single devices in the device tables
(scripts/device_tables.py). From section 5 on, a figure from a bench that holds
the column comes from the extracted column, with the row drivers as schematics,
unless it says otherwise. None comes from the model, which is not built.

1 Device tables
===============

1.1 Storage-node leakage hidden by gmin
---------------------------------------

The first off-current sweep of nfet_g5v0d10v5 at 70 C gave about 1.65 pA at
Vds 1.62 V for every width at L = 4 um. The floor was ngspice's gmin of 1e-12 S,
which is placed across every junction, not the device. With gmin at 1e-15 S the
same device leaks 0.18 pA/um at sf, 70 C. Every deck, the tables' and signoff's
(spice.options), now sets gmin=1e-15. Run: scripts/device_tables.py, ioff.csv.

1.2 Write device too short
--------------------------

At L = 1 um the write device leaks 12 pA/um at sf, 70 C (ioff.csv), several
times the 0.45 pA that the storage-node budget allows. L = 4 um brings it to
0.18 pA/um, so the cell uses 0.42 x 4 um.

1.3 Short p-channel devices leak in standby
-------------------------------------------

pfet_01v8 at L = 0.15 um leaks 318 pA/um at tt, 27 C, against 0.07 pA/um at
L = 0.3 um (ioff.csv). Every p-channel device that is off in standby (wbl
driver, rwl driver, precharge) takes L = 0.3 um.

2 Benches
=========

2.1 Default maximum step
------------------------

The first pattern run at tt had used 14.7 CPU minutes and was not finished when
it was stopped. ngspice limits the step to the print step (0.1 ns) unless a
maximum is given. A 420 ns piece of the deck run by hand took 688 time points and
33 s (15.7 ms an iteration for about 1,700 devices). The benches now set a
maximum step of 5 ns, and the hold 10 us; the edges of the control sources
still place time points where the circuit moves. The pattern at tt gave 0
errors with 1 ns (8 min 38 s of CPU, by hand) and with 5 ns (179 s of
analysis CPU, signoff sim pattern at tt). The hold deck at tt gave the same
figures with 1 us and 10 us (errors 0, margin 182.29 mV, access 3.65 ns, by
hand), in 144 s and 94 s.

2.2 Sense latches start metastable
----------------------------------

At the operating point each sense latch's NAND pair sits at its balanced point
and draws about 20 uA from vdd (327 uA for the macro at tt, standby deck run by
hand in the first working session). The transient keeps
that state until the first sae. The standby bench therefore reads a row before
its idle window, as the controller does after power-up.

2.3 First timed read with nothing to time
-----------------------------------------

The hold bench at fs and at sf printed no t_access_ns, so the access row was
not measured there (signoff sim hold, fs and sf, nominal). The access time is
taken when q crosses vdd/2 after rwl rises. The first fast read came straight
after the writes, and at those corners the operating point had left q at the
value that row 0 holds, so q never moved. A read of the last row, whose bit is
the other one, now comes before the timed reads, so every timed read moves q;
its own read is checked for errors but not timed. The schedule's test holds
that the first read is untimed and that every timed read follows a read of
the other value.

2.4 CPU time lost at each reset
-------------------------------

The offset bench's 30 runs summed to 3.5 s of CPU (signoff sim offset, tt, 30
samples). ngspice's "Total analysis time" that `rusage time` prints covers the
analysis since the last reset only, and that bench runs 14 analyses with a
reset before each. Every analysis in the offset and wwl benches is now followed
by its own `rusage time`, and scripts/bench_times.py adds every such line of a
run. Parsing and output writing are still not counted.

2.5 CI over its time aim
------------------------

With the extracted column, the bootstrapped drivers and the 15 stand-in latches
extracted from the latch's own layout, `make ci` took 33 min 19 s on 8 cores
(clone of 6b4b6f0), over the 30 minutes that CI aims at; the hold bench alone
used 9,927 s of its 14,008 s of analysis CPU. The stand-in latches only load
vref and sae, and the macro's configuration now takes them as schematics, as it
does the column's other children: the hold at tt then took 245 s of analysis
CPU for its four runs against 319 s, run side by side. The next run took
24 min 45 s (clone of 5e01f67). The column's own configuration keeps them
extracted, since its access row needs every block it simulates drawn.

3 Blocks on their own benches
=============================

Each block was run on its own bench at tt through `signoff sim` on the
schematic, nominal devices unless a sample count is given:

- escram_wwl_driver and escram_rwl_driver, wwl bench at tt: wwl rise 0.87 ns,
  fall 2.25 ns, level-shifter width margin 8.8 times, rwl delay 0.17 ns,
  leakage 4.4 pA from vwr. At fs: rise 1.12 ns, margin 4.76 times.
- escram_sense_latch, offset bench at tt, 30 mismatch samples: offset sigma
  7.31 mV (worst samples -21.5 and +10.0 mV), decision 216 to 255 ps after sae,
  kickback 9.4 to 9.6 fC into vref.
- escram_cell, escram_precharge, escram_wbl_driver and escram_sense_latch in
  escram_column, hold bench at tt (a run by hand of the deck that signoff
  wrote, in the first working session): errors 0, margin 182.29 mV, access
  3.65 ns.
- escram_cell written through escram_wbl_driver and escram_wwl_driver, write
  bench at ss: deficit 182.09 mV.

The macro netlist was typed out by scripts/write_netlists.py in the same
working session as these blocks; the pattern run at tt on the whole macro came
after the runs above.

4 Crossings
===========

4.1 Written 1 capped below a high core supply
---------------------------------------------

At ss, 0 C and vwr 3.0 V the written 1 stops at 1.470 V whatever vdd is, so the
deficit grows with the core supply: 509.98 mV at vdd 1.98 V, and 522.15 mV at
fs (`signoff sim signoff/escram.toml write --corner ss --at vdd=1.98 --at
vwr=3.0`, and the same at fs, schematic). The cause is the write device's
threshold with body effect at sn = 1.47 V, which leaves it off once wwl - sn
falls to about 1.53 V. Three attempts inside the cell and its driver were made
at ss, vdd 1.98 V, vwr 3.0 V, each on the schematic in a scratch copy of the
project, and none was kept:

1. A longer wwl pulse, 43 ns in place of 25 ns (the longest that fits inside
   the write's d_b window): 443.41 mV. The subthreshold tail charges the node
   by tens of mV for each doubling of the pulse, so no pulse that the 50 ns
   clock allows comes near 200 mV. A first try at 49 ns let wwl fall after d_b
   had changed and gave 698.03 mV, because the node followed wbl down.
2. A slower wwl fall to cut the kickback, with the output pull-down at
   0.42/2 um in place of 4/0.5 um: 504.26 mV. The device is nearly off when wwl
   falls, so the kickback is only a few mV of the deficit.
3. A shorter write device, L = 2 um in place of 4 um: 386.89 mV. Its off
   current at sf, 70 C and Vds 1.62 V rises from 0.20 pA to 3.25 pA (a single
   device at its operating point, ngspice by hand), which would take 1.24 V
   off a 21 fF node in 8 ms, so it fails retention long before it meets the
   write level.

The mend is a write wordline boosted above vwr, which escram_wwl_driver now
does (section 7). The case is the project row write_level_high_vdd.

4.2 Bitline kickback in the latch's own column
----------------------------------------------

The offset bench was moved to measure the latch inside escram_column. On the
schematic column, rbl then carried only the cells' drains and the precharge
drain, and the 10 kohm feed let the latch's kickback pull it down by 360 mV
within the decision, so every decision went the same way and the search found
no flip inside +-60 mV (`signoff sim signoff/escram.toml offset --corner tt`,
30 of 30 runs without a figure). The bitline's wire had been hung on rbl by
the level above until the column was drawn. The bench kept the estimate of
that wire until the extracted column carried its own.

4.3 Sizing probe that does not follow the cell
----------------------------------------------

The wwl bench finds the level shifter's width margin on a copy of the driver
(wwl_shifter_probe), not on escram_wwl_driver itself. With the pull-downs cut
from 2.0 to 0.6 um in a scratch copy, wwl_rise rose from 1.12 to 4.37 ns at fs
but wwl_width_margin still read 4.76 (`signoff sim signoff/escram.toml wwl
--corner fs`, schematic). The copy's probe_offset_ps (0 ps on the intact driver,
the difference of the two rise times) showed the drift but was not a row, so
the margin row guarded only the copy. It is now the project row
wwl_probe_match (at most 1 ps at fs).

5 Drawn column
==============

The column was drawn by scripts/draw_column.py (gdstk) and checked with
`signoff run signoff/column.toml --only drc,lvs,pex` after each change. The
rules named below are those that KLayout's deck or Magic's full rules
reported, except nsd.5a and psd.5a, which neither reports here (5.5).

5.1 MIM plates and their spacing
--------------------------------

The first storage MIM drew its met4 smaller than the via3 array needed
(m4.3); the met4 now encloses the array. Two MIMs 0.84 um apart left a 0.56 um
gap between their met3 enclosures, so the plates were separate shapes: Magic
reported capm.2b and capm.11, and LVS split vss. met3 now fills the gap, so
the bottom plates of neighbouring cells merge. The join between the vref MIM's
plate and the array's plate was narrower than the plate (capm.2b) and is now
full width.

5.2 Contacts and wires that came too close
------------------------------------------

The mcon landing pad on rwl came 0.13 um from the rbl via pad (met1.2); the
pad is left out where the row wire itself encloses the mcon. A horizontal li
pad on the precharge gate sat about 0.12 um from the drain and source li
(li.3); the contact is vertical now. A 0.075 um notch between the sn stub and
its via pad broke met2.2; the route is as wide as the pad. In the latch, an li
jog that overlapped by 0.10 um left inner corners 0.156 um apart (li.1), and li
bars shorter than the dummy gate pads left notches (li.3); both were
lengthened.

5.3 Latch block joined short of its vias
----------------------------------------

met2 stopped at the latch block's top edge while the vss and vref vias sat
below it, which gave met2.2 and left the vref MIM's top plate unconnected in
LVS. met2 now runs down to each via. The vdd strap existed only when the latch
was drawn, so the column without it failed m3.4_a and met3.6 while the latch
was still missing; the periphery now draws its own strap stubs.

5.4 Storage-node coupling
-------------------------

The first extraction gave 0.30 fF from one storage node to its pair neighbour
and 0.23 fF across the pair boundary, enough for a full-swing write to move a
neighbour by about 15 mV. Putting met4 only over the middle of each capm,
moving each via3 to the upper part of its pad, filling the pad gap with a vss
met3 and met4 shield and routing sn's met2 away from rbl cut these to 0.17 and
0.047 fF (signoff extract, build/extracted/escram_column.spice). The shield
met wide-metal spacing (met3.3c), met4.5a/b, via3 enclosure and met4 width,
each cleared by keeping 0.45 um from the top plates and 0.4 um from the
straps.

What remains is enough to move the write level. The write bench at ss gives
195.86 mV on the extracted column against 181.95 mV on the schematic
(`signoff sim signoff/escram.toml write --corner ss`), and under 30 mismatch
samples 204.17 mV against 194.55 mV. The extraction shows 0.086 fF from sn to
wbl and 0.040 fF from sn to wwl, which move a 23 fF node by about 6 and 5 mV
when wbl and wwl fall after the write.

5.5 Implant enclosure at the block edges
---------------------------------------

The sense latch's two substrate tap strips ran the full block width, 0.095 um
from its top and bottom edges, inside psdm bands that end at the block's
edges. psdm therefore enclosed the taps by 0.095 um at the top and bottom and
by nothing at the sides, against 0.125 um (psd.5a), six places in the latch
and the same six in the column. A KLayout run on 644a1ba outside the project
reported them; signoff's DRC, which runs KLayout and Magic, passed on the
same layout. The strips now end 0.135 um from the side edges, half of
difftap.3, so that abutting blocks' strips stay 0.27 um apart, and are
0.25 um tall, a licon and 0.04 um each side (licon.5a), so that the psdm
bands enclose them by at least 0.125 um; the vss rails reach each
strip through 13 mcons instead of 15, which the shorter li now covers.
tests/test_implant_enclosure.py checks nsd.5a and psd.5a on the latch and
the flattened column and on small planted cases, and fails on the old strips.

6 Sense latch
=============

6.1 Threshold that remembered the last decision
-----------------------------------------------

Started from q = 0, a single decision of the first sense latch flipped at
-7.2 mV (schematic, tt); started from q = 1 it still read 1 up to +59.8 mV, a
memory of 67 mV (44 to 91 mV over the five corners, and 51 mV on the extracted
latch at tt). A read 0 that follows a read 1, the case of every refresh and of
the checkerboard, lost most of its margin, and the offset bench never saw it,
since it searched from q = 0 alone. The cause was the NAND set-reset latch on
the out nodes: the NAND input whose series node was held low showed 1.02 fF of
gate capacitance and the one whose series node floated 0.24 fF (operating point
and AC at 10 MHz, sae low), so the out node of the last winner was the lighter
one (6.93 against 7.77 fF). Adding 0.84 fF to one out node alone moved both
thresholds by 32 to 38 mV, about half of the memory; the rest was the low NAND
output starting to switch and kicking its out node back. Each out node now
drives an identical inverter (0.5/0.15 and 1.5/0.2 um), and the two inverters
set a NOR latch, so both out nodes see the same load in the same state at
every decision. The memory is -1.3 to -1.8 mV at all five corners, schematic
and extracted, and the decision is 28 to 42 ps faster; sae to q is 60 to
100 ps slower, at most 711 ps (extracted, ss). These figures came from hand
decks around the latch alone, with signoff's .spiceinit, in a scratch folder.
The offset bench now searches the threshold after a read 0 and after a read 1
and prints their difference, the project row latch_memory (within +-5 mV).

6.2 Offset that follows the bench's kickback
--------------------------------------------

The offset bench feeds rbl through 10 kohm into the column's bitline and vref
through 2 kohm with the column's MIM, so the latch's kickback moves rbl by
about 175 mV and vref by about 105 mV (tt). Its nominal offset therefore
carries a part that belongs to the bench network: +14.8 mV at ss, -3.2 mV at
tt and +2.6 mV at sf on the first latch (`signoff sim signoff/escram.toml
offset --corner ss,tt,sf --samples 0`, schematic column), whose NAND imbalance
happened to cancel much of it at tt. With the new latch the first decision
flips near +25 mV at tt, while rbl fed like vref gives +0.02 mV on the latch
alone. The locked row judges the offset's spread, and the hold bench, where
rbl floats as in a read, judges the margin and the errors.

6.3 Memory search read too early
--------------------------------

In the first CI run with the memory search, the offset bench at ss printed no
memory_mv: two decisions of the search left q between the rails when it was
read, 2 ns after the second sae, because a decision close to the threshold
slows down and ss is the slowest corner (`make ci` on a clone of e1af205). q is
now read 2.9 ns after sae, just before sae falls, and the search gives
-1.28 mV at ss and -0.99 to -1.21 mV at the other corners (`signoff sim
signoff/escram.toml offset --corner tt,ss,ff,sf,fs --samples 0`).

6.4 Hand runs without signoff's settings
----------------------------------------

A first comparison of the schematic and the extracted latch under mismatch
drew different samples, because the hand decks lacked signoff's .spiceinit
(ngbehavior=hsa). Every hand run was repeated with it, and the nominal figures
then matched signoff's exactly.

6.5 Offset search step left undecided
-------------------------------------

At ss, mismatch sample 4 printed no offset_mv, so the 30-sample latch_offset
row was unmeasured there (`make crossings` on ec62f65). Step 11 of the search
set rbl - vref within about 1 uV of that sample's flip, and the kickback
through the 10 kohm feed moved the input through the decision. The out nodes
sat together for about 1.1 ns, and q stood at 0.60 V when it was read 2.5 ns
after sae. The search had no rule for a late decision, and the memory search
had read a rising q of 0.24 V as 0 in sample 27. A step now decides when the
out-node split exceeds half the supply and q is past 70% towards that side;
otherwise it is run again with sae held 6 and then 12 ns, and after the third
read the sign of the split decides, since the input is then at the flip
within the latch's resolution. Sample 4 gives 22.94 mV and the sigma at ss
6.99 mV over 30 samples, and sample 27's memory_mv moved by one step, from
-1.318 to -1.355 mV (`signoff sim signoff/escram.toml offset --corner ss
--samples 30` on 8c3282c with the new search). The regeneration
time constant, now printed as tau_ps, is 60.2 ps at tt and 153.1 ps at ss,
where the out nodes regenerate near 0.73 V with both cross-coupled pairs
close to threshold. tests/test_offset.py runs the rule on the committed
netlists: the schematic column needed 40 fF on its read bitline, the drawn
column's own, because without it the kickback decided every read.

7 Bootstrapped write wordline
=============================

On the drawn column the written 1 fell to 195.86 mV below vdd at ss, and 25 of
30 mismatch samples missed 200 mV (section 5.4), so the driver now boosts wwl
above vwr for the rest of the write window. The output pfet runs from a local
rail vb, fed from vwr through a 12/0.5 um switch. Once wwl has reached vwr, a
delay chain from the shifter's y node turns the switch off and drives a kick
from 0 to vdd into a 5.5 x 5.5 um MIM on vb, which lifts vb and wwl together
by 384 to 444 mV (wwl bench, boost_mv at fs, tt and ff). The output pfet's
source and well, the switch's well and the switch gate's inverter all sit on
vb, so no junction of theirs is forward-biased by the boost. With the boost
the write bench at ss gives 97.29 mV, 98.11 mV for the worst of 30 samples,
and 141.18 mV at vdd 1.98 V, vwr 3.0 V (`signoff sim signoff/escram.toml
write --corner ss`, extracted column, schematic drivers). The largest voltage
across a thick-oxide device is 4.23 V, gate to drain of the output pair at ff
as en falls, inside the 5 V rating (write deck at ff, by hand).

The failures met on the way:

1. A kick that swung to vwr made the boost grow with vwr, where it is not
   needed, and the fall of a strongly-on write device dumped its channel
   charge onto sn: 184 mV at ff, 1.62/3.6 V against 137 mV before. The last
   kick stage is supplied from vdd, so the boost follows the level that the
   written 1 must reach (167 mV there).
2. A two-phase release, ramping the kick down before wwl falls, gained only 7
   to 15 mV for 13 more devices and 5 to 10 ns of delay, and was dropped.
3. An 8 um rail switch let vb sag as the row charged, and wwl_rise at fs was
   2.40 ns. 12 um gives 1.27 ns.
4. The delay chain driven from x left the rail floating as x rose slowly at
   en fall, and the output pair drained it to 0.58 V below vwr. Driven from y,
   which falls at once, the switch is on again first (0.11 V).
5. Two 0.42/0.5 um nfets with vwr on their drains in standby leaked 410 pA at
   ff, 70 C. At L = 1 um the driver's vwr leakage is 168 pA.

Two costs remain. Where vwr is already 3.6 V the extra kickback lowers the
written 1 (fs, 1.62/3.6 V: 136.45 mV against 104.47 mV; ff at vdd 1.62 V:
167.82 mV against 135.93 mV), and a written 0 settles near -0.30 V at ff. The
switch's source junction is forward-biased by 0.46 V for a fraction of a ns
at en rise at ff, while vb sags; the driver's layout needs a well tap close to
it. The standby figure rises from 25.50 to 29.39 nW at tt (E_row 7.04 pJ).

8 Real-number model
===================

The model (model/escram_model.sv) takes every parameter from the model bench's
own characterisation of the extracted column and its drivers at the corner
(scripts/characterise.py, four short decks). The droop agreement at the five
corners is 0.0864 (tt), 0.0162 (ss), 0.2165 (ff), 0.1742 (sf) and 0.0406 (fs)
of the allowance, from `make curves` on commit 1f44264, about 70 s of CPU a
corner. The CI run on dd8e066 gave the same five figures, 77 to 84 s of CPU a
corner.

1. C_sn first came out at 168 fF. The rig drew 210 uA from vdd after the
   operating point until row 0's first wwl pulse (sf), inside the first
   write's window. The 15 stand-in latches on vref started at the balanced
   point of their NOR set-reset pair, q and qb both at 0.70 V (sf), which
   the operating point finds because the pair is matched and both its inputs
   are low with sae low, so each NOR conducted 7 uA until the boost edge of
   row 0's first write tipped it (note 2.2 met the same state in the macro).
   A .nodeset now starts every output latch decided in every deck that
   column_rig() or the macro writes: the column's q low, as in the offset
   bench, the stand-ins high, as their reads leave them, and the macro's q
   low. vdd then draws 0.9 nA before the first write at sf and 0.04 nA at
   tt, where it drew 339 uA in the write, hold, read_level, reset,
   retention-hold and retention-level decks and 362 uA in the column's own
   hold and the pattern (runs by hand of each deck on 8c3282c and with the
   nodeset, first 15 ns at tt). The tipping had moved wwl0's boosted peak from
   3.784 to 3.807 V, so row 0 was written 1.7 mV lower and set the write
   bench's tt figure (114.06 mV, 112.35 mV without it). C_sn from the first
   write is now 27.96 fF at sf; the schedule keeps the 0-to-1 write from a
   written 0 (28.18 fF), because that is where a real write starts.
2. A fixed 1 us leak step took 20 s of Icarus time for an 8 ms hold. Each
   node is now brought up to date only when it is written, sensed or probed,
   in steps of at most 1 mV, which takes 0.04 s.
3. The first read after the hold was wrong, because the delayed copies of
   pre_b switched at time 0, before the blocks that wait on them had started.
   They are held off until the parameter file has loaded.
4. Icarus 13 gave wrong counts for $countones of an XOR of two words, and has
   no real array indexed by string. Bits are counted in a loop, and the
   parameters are kept in a bounded list.
5. A sae raised on the same clock edge as rwl read correct data, because the
   sense check ran before the process that records rwl's rise in the same
   time step. The planted fault ctrl_sae_with_rwl passed the controller bench
   until the check was made to wait 1 ps (328 failures after).

9 Refresh controller and its flow
=================================

The controller (rtl/escram_ctrl.sv) runs every operation in a slot of four
clock cycles and drives outputs that change on both edges as the AND or OR of
a rising-edge and a falling-edge flop, only one of which moves at each edge.
pre_b falls at R2, 25 ns after rwl, not at F1 as the plan's table gave, so
that precharge and evaluate never overlap without a delay cell.

1. A first plan started every burst at row 0. A stop requested just before a
   timed refresh then reached the late rows about 3 us after they were due,
   past 4 ms + 200 ns. Bursts start at the refresh pointer.
2. A timer wrap on the edge that parked the controller set a due refresh, and
   the next edge started it with stop_ack high. Due refreshes are gated off
   while parked, and the timer is frozen.
3. pre_b and d_b flops cleared by the asynchronous reset moved before the
   clock fall. Their rising-edge flops now clear only once the fall copy of
   the release is low.

The flow bench (scripts/flow.py) routes the controller with no violation in
about 3.5 min of CPU. The worst setup slack is 11.259 ns (slow) and the worst
hold slack 0.114 ns (fast), with the 5% derate. Its power at the refresh
activity is 255.9 uW at tt, half of it the clock tree, so the controller costs
about 8,000 times the macro's standby (flow bench on branch commit 961ccd3).

10 Standby and reset through d_cosim
====================================

The standby bench runs the controller's RTL in Icarus through d_cosim around
the macro (benches/standby_cosim.sv, `make cosim`), and the reset bench does
the same around one column (benches/reset_cosim.sv). ivlng passes one 32-bit
word a port, and a 40-bit output port hung ngspice until its time-out, so
the sequencers pack their outputs into ports of at most 32 bits.

1. The first run at tt printed 256 errors, although the logged q of row 0
   read the checkerboard that .ic stored. The .ic lines set the inverse of the
   pattern that the generated check expected, since wbl = not d_b stores the
   data bit itself. The .ic now takes its bits from the same checkerboard as
   the check, and a test holds the two together.
2. The same run measured a stop-cycle energy with one burst in it. The
   controller parks at once when a stop follows a completed burst with
   nothing after it, and the bench's stop came straight after the burst that
   follows reset. The whole stop cycle now reads row 0 between them, so the
   stop runs a burst of its own.
3. Outputs that the RTL holds unknown until its first clock edge drove the
   dac bridges' default 0.5 V, which half-opens a level shifter. The bridges
   now drive 0 V for an unknown.
4. A stop cycle of three bursts and a user read took 679 s of analysis CPU at
   tt (12.6 us, one thread, run alone; `signoff sim` of the standby bench on
   the tree committed as ec62f65, extracted column), about 70 s for each
   microsecond of activity, as the earlier bench through standard cells. The standby row is
   run late in CI, after the hold, offset and write runs, so that run would
   have set CI's length. The standby bench in CI now runs the burst after
   reset alone and stops the clock: leakage, the row refresh energy (a
   sixteenth of the burst), the 16 reads of the burst and all 256 storage
   nodes after its write-back. The whole stop cycle runs outside CI (`make
   stop-cycle`) for the datasheet.
5. The supply power after the clock stops falls for microseconds: 6.2 nW in
   the first 0.25 us, 2.6 nW at 0.5 to 1 us, 1.0 nW at 3 to 4 us and 0.69 nW
   at 7 to 7.9 us (extracted column, tt: that run's deck by hand, with the
   sequencer's stop lengthened to 8 us). Its excess over the last figure
   holds 0.005 pJ, nothing beside a row refresh, but an average
   from 0.5 us to 2 us read 2.0 nW. Leakage is now averaged from 5 us to
   10 us after the stop. The source of the tail was not traced.
6. Open: a helper's run of the standby bench at tt, during the work on
   retention, read 2.45 mA from the supplies until 101 ns. The sequencers
   declare rst_n low from time 0, so it never falls and the asynchronous
   reset never fires. rwl_b stays unknown until the first clock fall, the
   bridges drive that as 0 V, and every row's rwl is high until then. The
   stop-cycle deck starts the same way. It lies before every measured
   window, and it is not yet mended. The same helper saw the bypass decks'
   supply currents ring by about 1.95 uA on vwr and 0.16 uA on vdd from
   step to step, averaging near zero. Neither was run again here; both go
   with the system standby (design review V5).

11 CI time again
================

With the standby bench through d_cosim, `make ci` took 31 min 28 s (clone of
55111b7), over the 30 minutes that CI aims at.

1. ngspice runs its device loop in two OpenMP threads unless told otherwise.
   Alone, the hold deck at ss took 89 s of CPU in 49 s with two threads and
   45 s in 46 s with one, with the same output. Under CI's eight parallel
   runs the gain did not show: the hold's 108 runs took 7,889 s of analysis
   CPU with two threads (clone of dd8e066) and 8,058 s with one. Both
   configurations keep one thread a run.
2. Device bypass (`.option bypass=1`) skips a device whose terminals have not
   moved since its last evaluation. Decks of the CI runs on dd8e066 (hold at
   ss) and 55111b7 (hold at ff and sf, pattern and offset at tt), all on the
   extracted column, were run by hand with and without it, two to four at
   once. On the hold deck it took 15% off at sf and 21 to 24% off at ss and
   ff, and on the pattern deck 25%. It moved the hold figures by at most
   0.30 mV of margin, 0.2 ps of access and 0.01 mV of droop, and the held 0
   by up to 1.3 mV; the pattern's 512 reads were unchanged. On the offset
   search it moved the threshold by 0.66 mV and ran slower, so only the
   hold, column hold and pattern decks set it.

With bypass, `make ci` took 26 min 1 s (clone of 88664f0): the hold's 108
runs used 5,647 s of analysis CPU and the pattern's five 1,139 s, against
8,058 s and 1,292 s before.

3. With the retention monitor, `make ci` took 39 min 41 s (clone of 71558ab).
   The monitor bench's 47 runs and its planted fault's 15 took about 36 s of
   analysis CPU each, most of it in the level sweep (10 mV steps, 12 to 19 s)
   and the re-arm run (12 us in steps of 5 ns, 11 to 16 s). With 20 mV steps
   and steps of up to 20 ns in the re-arm (the arm pulse's edges are still
   breakpoints) a run took 11 to 13 s at sf (`signoff sim` of the monitor at
   sf, 0, 27 and 70 C, schematic monitor, extracted column, on a copy of
   3bdf34e with the two changes). The free run now starts 20 mV above the
   sweep's trip, and the trip moved by 2 to 6 mV, the period at 70 C from
   316.8 to 311.5 ms, and the guards from 3.080, 3.156 and 3.161 to 3.059,
   3.213 and 3.215 at 0, 27 and 70 C. The re-armed level moved by 0.12 mV.
4. The first whole CI run with 20 mV steps (clone of c00752d) gave no
   monitor figures at tt, 70 C and fs, 0 C, so monitor_guard and the low-trip
   fault failed. The free run, which starts one sweep step above the sweep's
   trip, lasted the replica's fall by 30 mV at the trip's leak, enough for a
   10 mV step but not for 20 mV: the transient trip lies 12 and 15 mV under
   the sweep's there. The run now lasts a step and 30 mV. With it, all 47
   runs of the bench give figures, and the least guard is 2.97 at sf, 0 C
   against 3.06 before, because the free run there now trips at 1078.5 mV
   (`signoff sim` of the monitor at every corner, temperature and sample,
   extracted column, monitor schematic).

With both, the oscillator, the sequencer's decks and its faults, `make ci`
took 29 min 16 s (clone of 30d4317). The monitor's 47 runs took 639 s of
CPU against 1,816 s, and the faults check 386 s against 669 s. An hour
later a clone of 4e44428, whose decks and figures are the same, took
39 min 42 s, with every bench's CPU time 30 to 60% higher (hold 6,163 s
against 4,498 s), so the 30-minute aim is met or missed with the machine's
speed at the time of the run.

12 Retention to failure and the retention monitor
=================================================

1. The retention-level decks first forced each storage node through a 1 ohm
   resistor. The current through it is the difference of two node voltages
   near 1.5 V over 1 ohm, and it came out with steps of about 1e-16 A, a
   tenth of a cell's leak at 27 C. The levels are forced by a source on the
   node itself, whose branch current ngspice solves directly.
2. That source on the node still leaves steps of about 0.9e-18 A, which at
   0 C with gmin at 1e-18 S is the whole leak. The monitor bench hangs every
   node on its level through 1 Mohm, where a femtoampere drops a nanovolt,
   and the current then varies smoothly down to 1e-18 A (monitor bench at
   sf, 0 C, gmin 1e-18 S, by hand on ff74421).
3. The hold decks with wbl parked high stretched d_b's last edge over the
   whole hold, because the parked level was written as a point at the end of
   the hold. The edge now ends when the hold starts.
4. The controller's parked-level check flagged writes that a reset cuts short,
   where d_b leaves 0 without a wwl_en pulse. Such a write may end in a reset,
   and the check allows it.
5. With wbl parked high the reset bench's write-back of a 1 no longer tests
   anything, since d_b is already at the level that writes a 1. The reset now
   lands halfway through the write-back of a 0.
6. `signoff sim --out` empties its folder first, so the retention-table target
   runs the write and read_level benches at ff, 1.62 V into folders of their
   own.
7. The monitor's first free run integrated its supply currents to a negative
   energy, because trapezoidal integration rang at 2 uA on both supplies
   after arm. Its transients use Gear integration.
8. ngspice passes a vector through `$&` with six digits. A probe 1 ns before
   the end of a 24 ms run fell after the end, and after a run of seconds the
   arm pulse's breakpoints merged and the replica was not recharged. The
   re-arm now has a short run of its own, which starts the replica 5 mV
   under the trip, and the figures at a run's end are read from its last
   point.
9. At ss, 0 C the free run tripped 5 mV under the DC sweep's trip: the
   detector's nodes move on femtoamperes and lag the falling replica. The
   period is taken to the free run's trip, and the bench fails if that lies
   more than a sweep step above the sweep's.
10. With only a .nodeset, the operating point of the free run landed on the
    tripped side of the bistable detector in one run at sf, 0 C, gmin
    1e-18 S. Each transient now sets the detector's two nodes with .ic.
11. A planted trip at the lowest readable level first tried a weaker input
    pfet (0.42/20 um): the detector never tripped above 0.8 V. A sink 330
    times wider trips at 0.91 V at sf, 0 C, with a guard of 1.90, and is the
    planted fault.
12. Note 2's smooth current does not make the leak right. With gmin at
    1e-18 S, replica units in groups of 1, 2, 4 and 16 on nodes of their own
    read 2.81, 1.87, 3.69 and 1.02 aA a unit at ss, 0 C, and differ by the
    same 2.67 aA a unit at 27 and 70 C (`make leak-resolution` on 54b1c8d).
    ngspice resolves a device's leak no better than that, so the 0 C guards
    with 1e-18 S (1.48 at ss, 1.96 at tt, 2.34 at fs) are listed in the
    datasheet as not resolved, and the deck's comment that claimed the
    current was resolved well under an attoampere was corrected.
13. The free run kept the deck's arm pulse at 1 s. With 1e-18 S at 27 C the
    replica needs about 2 s to fall its 10 mV to the trip, so arm re-armed
    it first and the run never tripped, at all five corners. arm now stays
    low for twice the free run.
14. The re-arm run's operating point, with the detector tripped, did not
    converge at 0 C with 1e-18 S and ngspice stayed in its transient
    operating point for more than 18 minutes. The re-arm lasts 12 us, in
    which signoff's gmin moves the replica by about 1 uV, so it keeps that
    gmin.
15. ngspice goes on after an operating point that it could not find. At ff
    and sf, 0 C with 1e-18 S the free run started that way and reported a
    trip at 0 s. monitor_figures now refuses a run whose log holds such a
    failure, and signoff reports the run as failed as well.
16. The period curve expected the run folders to be named corner, temp and
    gmin_low in that order. signoff orders the swept parameters by name, so
    the curve script now reads them in any order.
17. Note 5's reset bench ran at fs alone, the corner of the slowest wordline
    fall. There the planted early release of d_b (ctrl_reset_releases_d_b)
    leaves the write-back's 0 at 451 mV, which slow n at 0 C still reads as
    0, and the CI run on 54b1c8d reported the fault as not caught. The same
    patched copy leaves the 0 at 563 mV at ff, where it reads as 1, and at
    411 mV at sf (`signoff sim` of the reset bench on the patched copy of
    54b1c8d, extracted column, one corner a run). The row reset_write_back
    is now read at every corner; the unpatched controller leaves the 0
    between -297 and -196 mV at ff, sf, tt and ss (the CI run on 71558ab,
    extracted column).

13 Self-refresh
===============

1. The refresh oscillator's first ring, L = 4 um with lvt pfets, ran at a
   28.6 ns half period at tt (hand runs on the kit's library, outside
   signoff). The estimate had taken more current per unit of gate
   capacitance than the devices give. Delay grows about as L squared, so the
   length was cut to 2.5 um and then tuned.
2. Each lvt pfet that is off in the stopped ring leaked 3.2 pA, about 12 pW
   at tt in all, and spread no less over the corners (2.36 times against
   2.19 for regular pfets). The ring uses pfet_01v8 throughout.
3. With the en nfet at the bottom of the NAND's stack, the supply drew
   174 pA from 0.1 to 0.6 us after a stop and still 16 pA at 2 us, against
   1.2 pA settled. The node between the two nfets floated and charged
   through the feedback nfet, which acted as a source follower. The en nfet
   now sits next to the NAND's output, where the stopped ring's feedback
   nfet holds the node at vss, and the off leakage is 2.29 pW at tt, 27 C
   (osc bench, schematic).
4. At L = 2.1 um the half periods ran from 8.74 to 19.23 ns over the five
   corners at 0 and 70 C, 1.46 times from the lower bound and 1.30 times from
   the upper. At 2.05 um they run from 8.35 ns (ff, 0 C) to 18.38 ns (ss,
   70 C), 1.39 and 1.36 times (osc bench, schematic, one `signoff sim` a
   corner at 0 and 70 C).
5. The osc bench counted edges as a mean times a length, which gave
   9.9999999 for 10 at fs, 70 C, so it reported fewer than 10 cycles and no
   figures. The counts are now rounded.
6. The stop-cycle deck ends 100 ns after the last event that it must see.
   With the hand-over the controller waits for given through its two flops
   before its restart burst, so the burst ended at 20,625 ns, past the
   deck's end of 20.6 us (test_cosim's check of the sequencers). The deck
   now ends at 21 us.
7. The first routed power of escram_logic read 901.5 uW at the refresh
   activity against 256.2 uW for the controller alone. osc_clk has no
   transition in the gate-level simulation, and OpenSTA then took it as
   running at its constrained 12 ns period, which clocked the sequencer's
   flops and clock tree at 83 MHz. The power session now deletes osc_clk
   before it reads the activity, and gives 260.7 uW (OpenSTA by hand on
   the routed netlist of a `signoff sim` of the flow).
8. Kept modules named in SYNTH_KEEP_MODULES were not kept, because the slang
   front end names an instance's module after its parent
   (escram_selfrefresh$escram_logic.sequencer). The flow synthesises
   hierarchically instead, and the cells of each block are told apart in
   the routed netlist by their instance prefixes (controller/ and
   sequencer/); the rest, named top, are the isolation, the owner select,
   the clock trees and the hold buffers.
9. The planted fault ctrl_park_precharge_off switched the precharge off on
   stop_ack. With the hand-over, stop_ack rises only once the sequencer owns
   the macro, and the owner select then gives the macro the sequencer's
   pre_b, so the patched pre_b never reached a bitline and the first whole
   CI run (clone of c00752d) reported the fault as not caught. stop_ack used
   to be the controller's parked state, so the patch now switches the
   precharge off on parked, which also covers the hand-over's wait for took
   and the time from given to the restart burst. The ctrl bench fails 138
   checks with it, every one a change of owner with the controller's
   controls away from standby (`signoff sim` of ctrl on a patched copy).

14 System standby in self-refresh
=================================

1. The first self-refresh deck ran escram_logic in d_cosim with its 20 MHz
   clock made inside the logic. Each clock edge then fell inside a step
   that ngspice had already solved, d_cosim cut that step back to the edge,
   and when the shorter step failed too, ngspice went back behind the time
   that the logic had run to. The Icarus shim prints a time-reversal error,
   and an output event of the logic may be lost. Gear integration made it
   worse (more rejected steps), and a 5 ns largest step did not cure it.
   Every event of the logic now follows one of its inputs, and the clock
   comes from a pulse source in the deck, whose edges are breakpoints of
   the steps. A digital oscillator (d_osc) for the clock still gave the
   errors, because its events are not breakpoints of the analog steps.
2. The always-on flops never reset in the first testbench, because por_n
   started low with no edge for their asynchronous resets. por_n now falls
   at time zero.
3. Icarus counted $countones of an XOR of two expressions as 4 where one
   bit differed. The difference is now held in a variable and then counted.
4. A switch element (sw) that pulled the replica down opened in one step at
   the trip and stalled the Newton iterations, and the cut steps fell behind
   the logic's time again. The pull and the reference's top branch are now
   behavioural conductances that follow their control's 0.2 ns edge.
   Written with {} around a parameter expression inside the behavioural
   current, the divider gave 1.638 V for 1.6 V; the conductance is now a
   .param and named in the expression.
5. The monitor's detector snaps through its positive feedback when it
   trips, and ngspice cut its steps there behind the time to which the
   logic had run on req. req now reaches the logic 20 ns after it crosses.
6. The deck costs about 80 s of CPU a simulated microsecond while the
   controller or the sequencer runs (tt, one thread with XSPICE's trtol),
   about 12 ms a Newton iteration of the 16 extracted columns, and it stops
   as soon as the logic has finished. XSPICE lowers trtol to 1 in any deck
   with A devices. Set back to ngspice's default of 7 (set xtrtol=7), it took
   27% off a 2 us stretch, but the sense latches' decisions were then taken
   in steps of 0.25 ns, and at ff some reads of a 0 came out as 1: rbl at
   2.08 V against vref at 1.79 V, and q did not move. Which reads failed
   changed with the largest step (25 or 5 ns), and none failed with trtol
   at 1, so the deck keeps XSPICE's trtol.
7. At ss the parked-leakage deck read 55 uW from the columns' supply: the
   .nodeset on the 16 output latches left each at its metastable point,
   0.73 V, and with nothing switching no step tipped it. The deck now holds
   every q low through the operating point with .ic, and reads 0.0052 nW.
8. The flow bench's transistor leakage stops with a time step too small on
   an inner node of one cell at a count edge (clkdlybuf4s15_1 at 0.3 s in
   one netlist, a21bo_2 or or3b_1 in others) in some routed netlists but
   not in the committed one. A 1 us edge in place of 100 ps, a Gray-code count, a
   shunt capacitance on every node and a tenfold smaller largest step did not cure
   it, so a change of the flow that gives such a netlist cannot be landed
   until the deck is made robust (note 9, attempt 3).
9. The goals sr_standby_ff and sr_standby_sf are missed, and the always-on
   logic is the line that sets them. Three attempts were recorded (attempt 2
   from the CI run on 297d72c, the others estimated as stated below):

   ========  ==================================================  ============  ============
   Attempt   Change                                              ff, 70 C      sf, 70 C
   ========  ==================================================  ============  ============
   1         the design as landed before this work               about 120 nW  about 50 nW
   2         the wwl drivers' standby vwr paths lengthened       111.15 nW     36.90 nW
             (xpdl 2/0.5 to 4/1, xdeln and xbsbn 1 to 2 um
             long); landed
   3         both clock trees from clkbuf_4 in place of          about 97 nW   about 34 nW
             clkbuf_16, no hold check on q; not landed
   ========  ==================================================  ============  ============

   Attempt 1 is the CI run's lines with the earlier driver's parked macro
   (17.27 nW at ff, 19.36 nW at sf) and monitor (0.66 and 1.00 nW).
   Attempt 2 cut the macro's parked leakage from 17.27 to 9.32 nW at ff and
   from 19.36 to 6.28 nW at sf (parked-leakage deck, extracted columns),
   and kept wwl_rise (1.49 ns at fs), the width margin (4.02) and the
   written levels (98.18 mV at ss, worst mismatch sample 99.49 mV). Attempt
   3 routed with 0.310 ns of setup and 0.104 ns of hold slack, cut the
   always-on Liberty leakage at tt from 3.264 to 3.107 nW and the burst from
   1.955 to 1.650 nJ, and took the top level's ff leakage from 47.6 to about
   36 nW (the committed run's figures for each cell type; 34 cells of types
   that run did not simulate, 26 clkbuf_4 among them, taken at their Liberty
   leakage's ratio to a simulated cell's). Its q inputs kept their 16 chains of
   delay cells, so the chains are not the hold check on q, and its netlist
   stops the transistor leakage deck (note 8). The logic's leakage on
   transistors at ff, 70 C is 85.8 nW, almost three times the goal: 95 flip-flops
   of the sequencer leak 22 nW, the 27 clkbuf_16 of both clock trees 17 nW
   and 98 delay cells 13 nW. Meeting 30 nW there needs the sequencer's data
   registers switched off between bursts, or always-on logic built from
   longer devices than the kit's cells.

10. With the wwl driver's longer off devices, the write bench at fs, vdd
    1.98 V, vwr 3.0 V read a written 1 173.3 mV under vdd against 149.9 mV
    before, and write_sr at fs moved by a similar 20.7 mV. Most of that is
    the bench's largest step of 5 ns: the same decks at a 0.02 ns step give
    156.4 mV with the earlier driver and 158.2 mV with the new one (runs by
    hand on copies of commit 22eefb3 with each driver), so the change itself
    costs about 2 mV. At ss the step errs low: on a copy of fa8ee62 the
    write bench (extracted column) at vdd 1.98 V, vwr 3.0 V gives
    143.50 mV at 0.02 ns against 132.60 mV at 5 ns, and 158.21 mV at fs.
    The rows stay under their 200 mV.

11. The self-refresh deck stops as soon as done rises. ngspice then prints
    "condition met", one line from doAnalyses and "tran simulation
    interrupted". The doAnalyses line read "pause requested" at ff and sf
    but "Too many iterations without convergence" at tt, ss and fs in the CI
    run on 297d72c, each time straight after "condition met". Every mark
    and done were reached before it, and the run's figures are those of a
    finished sequence, so the line is taken as the stop's own. A run that
    did not reach done would print unfinished = 1 and count 256 errors.
