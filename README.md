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

Every figure below comes from the schematic: the leaf blocks as hand-written
transistor netlists with estimated wire loads, no layout. Each was printed by
`signoff sim signoff/escram.toml BENCH --corner C` on 2026-12-24, nominal devices
unless samples are given; the whole `signoff run` of CI prints the same rows at
every corner and sample, and its verdict is the one that counts.

| Row | Limit | Worst figure | Where | Bench run |
|---|---|---|---|---|
| function_tt | 0 bits | 0 errors | tt | pattern at tt |
| pattern_bits | at least 512 | 512 bits read | tt | pattern at tt |
| function | 0 bits | 0 errors at every corner | tt, ss, ff, sf, fs | pattern at each corner |
| retention | 0 bits after 8 ms | 0 errors (storage node of a 1 drooped 26.4 mV) | ff, 1.62 V | hold at ff, vdd 1.62 V |
| access | at most 6 ns | 3.71 ns | fs | hold at each corner |
| read_margin | at least 100 mV, 20 samples | 158.72 mV nominal; 159.23 mV worst of 20 samples | ss | hold at each corner nominal; hold at ss, 20 samples |
| latch_offset | sigma at most 12 mV, 30 samples | 7.31 mV | tt | offset at tt, 30 samples |
| write_level | at most 200 mV | 182.09 mV | ss | write at ss |
| standby | at most 300 nW | 23.36 nW (1.41 nW leakage, 5.49 pJ a row refresh) | tt | standby at tt |
| standby_errors (project) | 0 bits | 0 errors | tt | standby at tt |
| wwl_rise (project) | at most 3 ns | 1.12 ns | fs | wwl at fs |
| wwl_width_margin (project) | at least 1.5 times | 4.76 times | fs | wwl at fs |
| retention_50ms (stretch) | 0 bits after 50 ms | 0 errors | tt, 1.62 V | hold at tt |
| standby_100nw (stretch) | at most 100 nW | 23.36 nW | tt | standby at tt |
| model_droop | at most 1 of allowance | not built | | |
| ctrl_bench, ctrl_reset | 0 | not built | | |
| flow_drc, flow_setup, flow_hold | 0 violations, 0 ns slack | not built | | |

Nominal read margins by corner (hold, worst of 16 cells, fast and late sae):
tt 182.29, ss 158.72, ff 207.98, sf 168.74 and fs 177.66 mV. Under mismatch only
the lowest corner, ss, was run while designing; CI runs 20 samples at every
corner.

Nothing is drawn yet, so no figure comes from an extracted column. The rows that
the specification holds on the extracted column (retention, access, model droop)
stay open until the drawn column passes its own configuration.

## 3 Blocks

Every leaf block is a hand-written SPICE subcircuit in cells/, sized from the
gm/ID, off-current and delay tables that `make tables` writes with ngspice
(scripts/device_tables.py). The column and the macro are regular arrays of those
blocks, typed out by scripts/write_netlists.py. The table lists the ports in
subcircuit order.

| Block | Ports | Contents |
|---|---|---|
| escram_cell | wwl wbl rwl rbl vss | nfet_g5v0d10v5 0.42/4 write device, cap_mim_m3_1 3.4 x 3.4 um, read stack of two nfet_01v8 0.6/0.15 |
| escram_wwl_driver | en wwl vdd vwr vss | 1.8 V input inverter, cross-coupled g5v0d10v5 level shifter, g5v0d10v5 output inverter |
| escram_rwl_driver | en_b rwl vdd vss | one CMOS inverter |
| escram_precharge | pre_b rbl vdd | pfet_01v8 2/0.3 |
| escram_wbl_driver | d_b wbl vdd vss | one CMOS inverter |
| escram_sense_latch | sae rbl vref q vdd vss | StrongARM latch and NAND set-reset latch, q = 1 when rbl < vref |
| escram_column | wwl0..15 rwl0..15 d_b pre_b sae vref q wbl rbl vdd vss | 16 cells, precharge, wbl driver, sense latch, 20 fF of vref MIM |
| escram_macro | wwl_en0..15 rwl_b0..15 d_b0..15 pre_b sae vref q0..15 vdd vwr vss | 16 columns, 16 wwl and 16 rwl drivers, estimated wire loads |

Data is written through wbl = not d_b, and a stored 1 reads as q = 1. A refresh
reads a row and writes it back with d_b = not q. vref is vdd - 0.2 V, fed through
2 kohm. The power-up order is vdd before vwr.

## 4 Timing

A row operation takes two cycles of the 50 ns controller clock. A write sets d_b on
a clock rise and raises wwl_en for the next half cycle. A read ends precharge on a
clock rise, raises rwl on the fall, fires sae on the next rise, and ends on the
following fall, with precharge back 2 ns after rwl and sae are low. The benches'
fast read raises rwl 2 ns after precharge ends and fires sae 3.5 ns after rwl.

## 5 Tools and commands

The project needs ngspice, Python 3 with pytest, GNU make, the SKY130 PDK under
PDK_ROOT, and `signoff`, the sign-off command of this machine (`signoff help`).
Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

On a fresh machine these two commands do all the set-up:

    make pattern     # the whole macro's pattern at tt
    make ci          # the tests: tables, generated sources, script tests, signoff run, pending, CPU times

`make bench BENCH=hold CORNER=sf` runs one bench at one corner, nominal.
`make tables`, `make netlists` and `make decks` rewrite the generated files.

## 6 Open items

signoff/pending lists every row that is not met, with its figure, and every part
of the specification that is not built yet: the real-number model, the refresh
controller with its bench and flow, the drawn column, and the four planted faults.
doc/design_review.rst gives the review findings and the runs that cover them.
doc/design_notes.rst keeps the design failures met so far.
