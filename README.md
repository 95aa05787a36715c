# Escram

Escram is a 256-bit (16 x 16) three-transistor gain-cell eDRAM macro in SKY130 for
the always-on sample buffer of a wearable biosignal chip. Each cell writes through a
thick-oxide nfet_g5v0d10v5 on a 3.3 V write wordline and keeps its bit on a
cap_mim_m3_1, so that a stored 1 survives 8 ms at 70 C between refreshes. Reads use
the plain 3T scheme: a precharged read bitline, pulled down by a stored 1, is
compared with a reference by one StrongARM latch per column.

## 1 Block diagram

```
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
```

## 2 Results

The figures below come from one run of `make ci` (the test command of .ci/run)
on a fresh clone of commit 297d72c with an empty HOME. Benches that hold the
column (pattern, hold, write, standby, reset, offset, monitor, sr) simulate
escram_column extracted from its drawn layout; the row drivers, the stand-in
latches on vref and the retention monitor stay schematics, with estimated
wires between the blocks. The standby and reset benches take their controls
from the controller's RTL through d_cosim. The wwl bench is schematic only.
Nominal devices unless samples are given. The datasheet (doc/datasheet.rst)
gives every row with its source, the timing, the operating conditions, area,
power and the main curves.

| Row | Limit | Worst figure | Where | Source | Bench |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 errors | tt | extracted column | pattern |
| pattern_bits | at least 512 | 512 bits read | tt | extracted column | pattern |
| function | 0 bits | 0 errors at every corner | tt, ss, ff, sf, fs | extracted column | pattern |
| retention | 0 bits after 8 ms | 0 errors (a 1 drooped 21.50 mV) | ff, 1.62 V | extracted column | hold |
| access | at most 6 ns | 3.91 ns | ss; sae and pre_b through 500 ohm, other controls 1 kohm, 0.2 ns edges (datasheet 4.1) | extracted column | hold |
| access, column alone | at most 6 ns | 4.16 ns | ss | extracted column, row lines from sources | column hold (signoff/column.toml) |
| read_margin | at least 100 mV, 20 samples | 203.73 mV | ss, sample 15 | extracted column | hold |
| latch_offset | sigma at most 12 mV, 30 samples | 7.85 mV | tt; one latch on its own vref, sae through 500 ohm; shared sae and vref in the macro move it (datasheet 5) | extracted column | offset |
| write_level | at most 200 mV | 98.18 mV | ss | extracted column | write |
| standby | at most 300 nW | 33.91 nW (4.04 nW leakage, 7.47 pJ a row refresh) | tt | extracted column, controller RTL in d_cosim | standby |
| model_droop | at most 1 of allowance | 0.2140 | ff | model against extracted column | model |
| ctrl_bench | 0 checks | 0 failed checks, 26 self-refresh bursts a run | model and monitor period characterised at sf; oscillator at 6 and 25 ns | RTL around the model | ctrl |
| ctrl_reset | 0 outputs | 0 unknown outputs | | RTL in Icarus | ctrl |
| flow_drc | 0 violations | 0 | | routed netlist | flow |
| flow_setup | at least 0 ns | 0.247 ns | slow, 5% derate, osc_clk at 6 ns | routed netlist | flow |
| flow_hold | at least 0 ns | 0.110 ns | fast, 5% derate | routed netlist | flow |
| retention_50ms (stretch) | 0 bits after 50 ms | 0 errors | tt, 1.62 V | extracted column | hold |
| standby_100nw (stretch) | at most 100 nW | 33.91 nW | tt | extracted column, controller RTL in d_cosim | standby |

In that run signoff/column.toml gave SIGNOFF PASS, and signoff/escram.toml
SIGNOFF OPEN: every row of the specification and of the project is met (37
of 37) and all twelve planted faults are caught, and the two goals of the
system standby at 70 C, sr_standby_ff and sr_standby_sf, are missed and on
the pending list (section 8). Against the run on 30d4317, the wwl drivers'
standby vwr paths are longer: the macro's parked leakage fell from 17.27 to
9.32 nW at ff, wwl rises in 1.49 ns rather than 1.27 ns at fs, and the
written 1 at fs, vdd 1.98 V, vwr 3.0 V reads 173.32 mV rather than 149.92 mV
(largely the write bench's 5 ns largest step; about 2 mV at a 0.02 ns step,
design notes, section 14, note 10). The monitor's replica driver is the same cell, so
the monitor draws 0.0074 nW at tt rather than 0.0206 nW. Standby leakage is
4.04 nW rather than the 0.36 nW that the parked macro settles to: the 0s
that a write leaves below ground charge through their write devices from the
high bitline in the 5 us after the burst that the standby bench averages
(datasheet, sections 10 and 11.6).

The project's own rows, from the design reviews, the retention monitor, the
refresh oscillator and the self-refresh slot, are below.

| Row | Limit | Worst figure | Where | Source | Bench |
|---|---|---|---|---|---|
| write_level_high_vdd | at most 200 mV | 173.32 mV | fs, vdd 1.98 V, vwr 3.0 V; at the bench's 5 ns step, which moves it up to about 15 mV either way (datasheet 8) | extracted column | write |
| write_level_mismatch | at most 200 mV, 30 samples | 99.49 mV | ss, sample 21 | extracted column | write |
| held_data | 0 bits | 0 errors at every corner | all five | extracted column | hold |
| held_data_parked | 0 bits | 0 errors at every corner (a held 0 at most 18.49 mV, at sf) | all five, wbl parked high | extracted column | hold |
| read_margin_vref_10k | at least 100 mV | 218.35 mV | ss, vref through 10 kohm | extracted column | hold |
| access_vref_10k | at most 6 ns | 3.92 ns | ss, vref through 10 kohm | extracted column | hold |
| latch_memory | within 5 mV | -1.28 mV | ss | extracted column | offset |
| standby_errors | 0 bits | 0 errors (16 reads, 256 storage nodes) | tt | extracted column, controller RTL in d_cosim | standby |
| reset_write_back | 0 bits | 0 errors at every corner (the 0 released at -193.2 mV, at ss) | all five | extracted column, controller RTL in d_cosim | reset |
| wwl_rise | at most 3 ns | 1.49 ns | fs | schematic | wwl |
| wwl_width_margin | at least 1.5 times | 4.02 times | fs | schematic | wwl |
| wwl_probe_match | at most 1 ps | 0 ps | fs | schematic | wwl |
| monitor_guard | at least 2 times | 2.96 times | sf, 0 C (15 cases, 2.96 to 8.26) | extracted column, monitor schematic | monitor |
| monitor_guard_mismatch | at least 2 times, 30 samples | 3.01 times | sf, 70 C, sample 22 | extracted column, monitor schematic | monitor |
| monitor_power | at most 0.5 nW | 0.0074 nW | tt | monitor schematic | monitor |
| monitor_power_ff (stretch) | at most 3 nW | 0.165 nW | ff, 70 C | monitor schematic | monitor |
| osc_half_period_min | at least 6 ns | 8.35 ns | ff, 0 C (five corners at 0 and 70 C) | oscillator schematic | osc |
| osc_half_period_max | at most 25 ns | 18.38 ns | ss, 70 C | oscillator schematic | osc |
| osc_clean_stop | 0 edges | 0 edges | every corner at 0 and 70 C | oscillator schematic | osc |
| osc_leakage | at most 0.3 nW | 0.0023 nW | tt | oscillator schematic | osc |
| write_level_self_refresh | at most 200 mV | 148.81 mV | fs, 0 C, vdd 1.98 V, vwr 3.0 V, 6 ns half period | extracted column | write_sr |
| read_level_self_refresh | at most 0 mV | -36.09 mV | fs, 0 C, vdd 1.98 V, vwr 3.0 V, 6 ns half period | extracted column | read_level_sr |
| sr_errors | 0 bits | 0 errors at every corner (256 storage nodes after the self-refresh burst, 48 rows written back) | all five | extracted column, monitor and oscillator schematics, escram_logic RTL in d_cosim | sr |
| goal sr_standby_tt | at most 4.9 nW | 4.13 nW (analog lines 0.24, logic leakage 3.26 from the Liberty, logic bursts 0.62) | tt | sr and flow benches | sr, flow |
| goal sr_standby_ff | at most 30 nW | 111.15 nW, missed and pending (analog 11.38, logic leakage on transistors 85.80, logic bursts 13.96) | ff, 70 C | sr and flow benches | sr, flow |
| goal sr_standby_sf | at most 30 nW | 36.90 nW, missed and pending (analog 7.29, logic leakage 24.73, logic bursts 4.88) | sf, 70 C | sr and flow benches | sr, flow |
| latch_array_tt, latch_array_ff (stretch) | no limit | 2.05 nW at tt, 53.55 nW at ff | tt, ff | 256 kit latches on transistors | latch_array |

The crossings of the specification's ranges and the retention spread were run on
the schematic before the column was drawn, with the first write wordline driver,
and the crossings again on the extracted column with the boosted driver; both
are recorded in doc/crossings.rst. The CPU time of each bench is printed at
the end of every CI run. The run on 297d72c used 16,591 s in 278 runs (hold
5,415 s in 113, sr 5,302 s in 5, offset 1,279 s in 35, pattern 1,167 s in 5,
monitor 724 s in 47, write 549 s in 33, flow 451 s, ctrl 368 s, model 323 s
in 5, read_level_sr 313 s in 4, standby 254 s, osc 116 s in 11, the column's
own hold 136 s in 5, write_sr 69 s in 4, wwl 55 s, latch_array 42 s in 2,
reset 29 s in 5). Decks count ngspice's analysis time and the command
benches (ctrl, flow, model, sr, latch_array) the CPU time of their children.
make ci took 53 min 23 s on 8 cores, over the 30-minute aim of the
specification: the spec check took 2,680 s and the faults check 394 s. The
sr bench alone takes about 1,000 s of CPU a corner, 80 s a simulated
microsecond while a burst runs, and its five runs start late in the spec
check. On 30d4317 make ci took 29 min 16 s, and 39 min 42 s an hour later
on 4e44428 with the same decks. The miss is listed in signoff/pending.

## 3 Blocks

Every leaf block is a hand-written SPICE subcircuit in cells/, sized from the
gm/ID, off-current and delay tables that `make tables` writes with ngspice
(scripts/device_tables.py). The column and the macro are regular arrays of those
blocks, typed out by scripts/write_netlists.py. The table lists the ports in
subcircuit order.

| Block | Ports | Contents |
|---|---|---|
| escram_cell | wwl wbl rwl rbl vss | nfet_g5v0d10v5 0.42/4 write device, cap_mim_m3_1 3.4 x 3.4 um, read stack of two nfet_01v8 0.6/0.15 |
| escram_wwl_driver | en wwl vdd vwr vss | 1.8 V input inverter, cross-coupled g5v0d10v5 level shifter, g5v0d10v5 output inverter on a local rail that a 5.5 x 5.5 um MIM boosts about 0.4 V above vwr during the write |
| escram_rwl_driver | en_b rwl vdd vss | one CMOS inverter |
| escram_precharge | pre_b rbl vdd | pfet_01v8 2/0.3 |
| escram_wbl_driver | d_b wbl vdd vss | one CMOS inverter |
| escram_sense_latch | sae rbl vref q vdd vss | StrongARM latch, matched inverters on its out nodes and a NOR set-reset latch, q = 1 when rbl < vref |
| escram_column | wwl0..15 rwl0..15 d_b pre_b sae vref q wbl rbl vdd vss | 16 cells, precharge, wbl driver, sense latch, 20 fF of vref MIM; drawn |
| escram_macro | wwl_en0..15 rwl_b0..15 d_b0..15 pre_b sae vref q0..15 vdd vwr vss | 16 columns, 16 wwl and 16 rwl drivers, estimated hookup wires |
| escram_retention_monitor | arm req vdd vwr vss | 16 replica storage nodes (the cell's write device from vdd, its read gate, a 2.65 x 2.65 um MIM) on one node, charged through a row's own wwl driver on arm; a current-starved trip detector that latches req until the next arm |
| escram_refresh_osc | en clk vdd vss | gated ring of a NAND and four inverters, every device 2.05 um long, nfet 0.42 um and pfet 1.5 um wide; stops with clk low and then draws only leakage |

Data is written through wbl = not d_b, and a stored 1 reads as q = 1. A refresh
reads a row and writes it back with d_b = not q. Between operations, in reset and
in every clock stop the controller holds d_b at 0, so the write bitlines park high
and a held 1 leaks 5 to 12 times less at 70 C than into a low bitline. vref is vdd - 0.2 V, fed through
2 kohm in the benches; at ss, the corner of least margin, the margin and access
also hold with 10 kohm (rows read_margin_vref_10k and access_vref_10k). The power-up order is vdd before vwr.

## 4 Layout

One column (escram_column) is drawn by scripts/draw_column.py with gdstk, and the
sense latch on its own by scripts/layout_sense_latch.py, both on shared
primitives (scripts/layout_primitives.py). `make gds` writes build/gds/; no GDS
is committed. The column is 5.6 um wide, so that 16 columns abut side by side,
and each cell is 5.41 um tall, set by the 3.4 um MIM and its spacings. From top
to bottom it holds 8 mirrored pairs of cells (86.56 um), the precharge, write
driver and vref MIM (5.6 um), and the sense latch (18.755 um). wwl and rwl run
across on met1, wbl and rbl down on met2, and the MIMs' vss bottom plates merge
into one met3 sheet. The latch's input and cross-coupled pairs are mirrored
about the column's centre line, with shorted dummies at the ends of each row.
signoff gives escram_column.area_um2 = 622.97 um2 and escram_sense_latch.area_um2
= 105.03 um2 (`signoff run signoff/column.toml`). doc/escram_column_layout.png
shows the column on its side, cut into four strips (scripts/plot_layout.py).

## 5 Timing

A row operation takes two cycles of the 50 ns controller clock. A write sets d_b on
a clock rise and raises wwl_en for the next half cycle. A read ends precharge on a
clock rise, raises rwl on the fall, fires sae on the next rise, and ends on the
following fall, with precharge back 2 ns after rwl and sae are low. The benches'
fast read raises rwl 2 ns after precharge ends and fires sae 3.5 ns after rwl.
In self-refresh the sequencer runs the same phases in a slot of 14 half
periods of the refresh oscillator (8.35 to 18.38 ns over the corners at 0 and
70 C), with wwl_en high for five of them, so 30 ns or more at the 6 ns that
the slot is designed for (datasheet, section 11).

## 6 Tools and commands

The project needs ngspice, Python 3 with pytest and gdstk, GNU make, the SKY130
PDK under PDK_ROOT, and `signoff`, the sign-off command of this machine (`signoff
help`), which runs Magic, netgen and KLayout for the drawn column. The layout
picture needs KLayout's Python module ($PYTHON_EXE).
Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

On a fresh machine these two commands do all the set-up:

    make pattern     # the whole macro's pattern at tt
    make ci          # the tests: tables, generated sources, script tests, signoff run, pending, CPU times

`make bench BENCH=hold CORNER=sf` runs one bench at one corner, nominal.
`make tables`, `make netlists` and `make decks` rewrite the generated files, and
`make gds` draws the column. `make crossings` and `make retention-spread` run the
crossings of the specification's ranges and the single-cell retention spread,
outside CI; doc/crossings.rst records them. `make retention-table` gives the
retention to failure of the extracted column at five cases, wbl low and parked
high, with one full hold to check it and the spread under mismatch, and `make
monitor-table` the retention monitor's guard over the corners and temperatures
with both values of gmin and its period against temperature; the datasheet
records both (sections 6 and 7). `make leak-resolution` reads replica units in
groups of 1, 2, 4 and 16 at ss with gmin 1e-18 S, whose spread is the least
leak that ngspice resolves. `make ci` runs `signoff run` on
signoff/column.toml (DRC, LVS, extraction and the access row of the drawn
column) and on signoff/escram.toml (every row, with the extracted column in
every bench that holds it). Among the script tests, tests/test_implant_enclosure.py
checks nsd.5a and psd.5a on the drawn blocks, which signoff's DRC does not
report.

## 7 Model, controller and flow

The real-number model (model/escram_model.sv) integrates each storage node's
leak over its characterised curve and keeps a read bitline state per column,
so that q changes only at sae rise and only when the phases were kept. The
model bench (scripts/model_bench.py) characterises the extracted column and
its drivers at the corner, holds 8 ms in Icarus and in ngspice, and prints
droop_agreement. The refresh controller (rtl/escram_ctrl.sv) runs one row
refresh every 250 us on a 20 MHz clock, bursts all 16 rows around clock stops
and resets, and serves user reads and writes between refreshes. For a clock
stop it hands the macro to the self-refresh sequencer
(rtl/escram_selfrefresh.sv), which refreshes all 16 rows on the refresh
oscillator's clock each time the retention monitor trips, and takes it back
by a four-phase handshake when the clock runs again. rtl/escram_logic.sv
holds both, the isolation of the controller's outputs and the owner select.
The ctrl bench (scripts/ctrl_bench.py) characterises the model and runs the
monitor bench at sf, and runs the logic's testbench around the model, the
monitor's period and the oscillator at both ends of its range
(tb/escram_ctrl_tb.sv), and the controller's reset test, in Icarus. The flow
bench (scripts/flow.py) takes escram_logic through the kit's stock OpenROAD
flow with sky130_fd_sc_hd at 20 MHz and the oscillator's clock at a 6 ns half
period, slow and fast corners and a 5% derate, and prints the cells and
leakage of the controller and the sequencer, the always-on logic's leakage
from its routed cells simulated on the kit's transistors at tt, ff and sf
(scripts/cell_leakage.py), and the always-on energy of one self-refresh burst
from a gate-level simulation (tb/escram_sr_power_tb.sv). The sr bench
(scripts/sr_bench.py) runs escram_logic in d_cosim through one self-refresh
of the extracted macro, the monitor and the oscillator on transistors
(benches/sr.sp, benches/sr_cosim.sv), reads the parked blocks' leakage by
supply (benches/sr_leak.sp) and the monitor's period, and prints the system
standby's analog lines; the goals sr_standby_tt, sr_standby_ff and
sr_standby_sf of signoff/escram.toml add the flow bench's logic lines. The
latch_array bench (scripts/latch_array.py) simulates the kit's 256-bit
latch array for comparison. The standby and reset benches run the controller's
RTL in Icarus through ngspice's d_cosim, with a short sequencer each
(benches/standby_cosim.sv, benches/reset_cosim.sv, built by `make cosim`), so
the refresh and the reset order are proved on transistors by the product's own
logic. These need Icarus Verilog and the OpenROAD flow under FLOW_HOME; the
curves (`make curves`) need matplotlib.

## 8 Open items

signoff/pending lists every row that is not met, with its figure, and every
part of the specification that is not built yet. It holds four rows: the
goals sr_standby_ff (111.15 nW) and sr_standby_sf (36.90 nW) against 30 nW,
which three recorded attempts did not meet because the always-on logic's
standard cells leak 85.8 nW at ff, 70 C on their own (design notes, section
14, note 9); the logic's burst energy at 70 C, which is scaled from tt
rather than simulated on transistors; and ci_time, 53 min 23 s for make ci
on 297d72c (section 2). Twelve planted
faults are caught in CI: wwl_pulldown_narrow and wwl_boost_cap_short
(circuits; the second moves the model's written level), sn_via3_missing
(layout), rdata_no_reset (logic, reset test), four controller slips of the
design review caught by the ctrl bench, the reset slip of design review R8
caught again on transistors by the reset bench (at ff, where the 0 that the
early release leaves at 563 mV reads as 1; `signoff sim` of the reset bench
on a patched copy of 54b1c8d, extracted column), a retention monitor that
trips at the lowest readable level, caught by monitor_guard, and the two
self-refresh faults of design review U1 and U2 (a hand-over on a
synchronised busy flag, and a sequencer that the controller's reset
reaches), caught by the ctrl bench. The retention monitor's guard with gmin
at 1e-18 S is recorded at 27 and 70 C. At 0 C with 1e-18 S the whole leak
lies within the 2.67 aA a unit that ngspice resolves, so those three guards
are listed as not resolved and two more runs found no operating point
(datasheet, section 7). The drawn macro is the next step, and design
review V4 waits for it. doc/design_review.rst
gives the review findings and the runs that cover them. doc/design_notes.rst
keeps the design failures met so far.
