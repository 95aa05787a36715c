* =============================================================================
* escram_sense_latch.spice    StrongARM sense latch with NAND set-reset latch
* =============================================================================

.subckt escram_sense_latch sae rbl vref q vdd vss

* Sizes from build/tables (make tables) and the offset bench (benches/offset.sp).

* tail
* gmid_nfet_01v8_0.15: 425 uA/um at Vgs 1.8 V, so 2 um passes up to 0.85 mA,
* near the input pair's 0.93 mA; the offset bench gives a decision 0.22 to
* 0.26 ns after sae. ioff.csv: 0.24 pA/um at tt, 27 C; it is the only path to
* vss in standby.
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* L = 0.5 for matching: 1.5 um2 a device gives an offset sigma of 7.3 mV in the
* offset bench (tt, 30 samples), under the 12 mV row. gmid_nfet_01v8_0.5:
* 155 uA/um at Vgs 1.6 V (vref), so the pair could pass 0.93 mA at sae.
xin_rbl di_rbl rbl  tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_ref di_ref vref tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* regenerative pair
* n: gmid_nfet_01v8_0.3, 218 uA/um at 1.6 V, half the input pair's width so the
* input pair sets the offset; p: 1/0.15 for speed (143 uA/um at 1.8 V). Both
* p devices sit at Vds = 0 while sae is low, so their L = 0.15 does not leak.
xcross_n_rbl out_rbl out_ref di_rbl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_n_ref out_ref out_rbl di_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_p_rbl out_rbl out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_p_ref out_ref out_rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* 0.5/0.15 pfets: 72 uA at 1.8 V (143 uA/um) charge about 10 fF a node by
* 1.8 V in about 0.25 ns (estimate), inside the 6 ns precharge; they are on in
* standby and see no Vds there.
xreset_out_rbl out_rbl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_out_ref out_ref sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_di_rbl  di_rbl  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_di_ref  di_ref  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, q side
* NAND pair; pfets at L = 0.2 leak 0.24 pA/um against 318 pA/um at L = 0.15
* (ioff.csv, tt, 27 C), and one in each NAND is off in standby. 1.5/0.2 gives
* 159 uA at 1.8 V (gmid_pfet_01v8_0.2) to drive q's 20 fF in about 0.2 ns;
* nfets 1/0.15 (425 uA/um), two in series, give about 0.2 mA down.
xq_p_out  q out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xq_p_fb   q qb      vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xq_n_out  q out_ref q_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xq_n_fb   q_mid qb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.145 as=0.29 pd=1.29 ps=2.58

* set-reset latch, qb side
xqb_p_out qb out_rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xqb_p_fb  qb q       vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xqb_n_out qb out_rbl qb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xqb_n_fb  qb_mid q   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.145 as=0.29 pd=1.29 ps=2.58

.ends escram_sense_latch
