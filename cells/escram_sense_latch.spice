* =============================================================================
* escram_sense_latch.spice    StrongARM sense latch with NAND set-reset latch
* =============================================================================

.subckt escram_sense_latch sae rbl vref q vdd vss

* tail
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xin_rbl di_rbl rbl  tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_ref di_ref vref tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* regenerative pair
xcross_n_rbl out_rbl out_ref di_rbl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_n_ref out_ref out_rbl di_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_p_rbl out_rbl out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_p_ref out_ref out_rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xreset_out_rbl out_rbl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_out_ref out_ref sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_di_rbl  di_rbl  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_di_ref  di_ref  sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, q side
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
