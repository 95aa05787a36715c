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

RESULTS_TABLE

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
