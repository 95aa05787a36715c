* =============================================================================
* escram_sense_latch.spice    StrongARM sense latch with NOR set-reset latch
* =============================================================================

.subckt escram_sense_latch sae rbl vref q vdd vss

* Sizes from build/tables (make tables) and the offset bench (benches/offset.sp).

* tail
* gmid_nfet_01v8_0.15: 425 uA/um at Vgs 1.8 V, so 2 um passes up to 0.85 mA,
* near the input pair's 0.93 mA; the outs split 0.20 ns after sae at tt and
* 0.25 ns at ss. ioff.csv: 0.24 pA/um at tt, 27 C; it is the only path to vss
* in standby.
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

* out inverters
* One matched inverter on each out node, so that both out nodes carry the
* same gates in the same state at every sae rise, whatever q holds.
* n 0.5/0.15: 212 uA at 1.8 V (gmid_nfet_01v8_0.15); on in standby.
* p 1.5/0.2: off in standby with vdd across it, so L = 0.2 (ioff.csv: 0.24
* pA/um at tt, 27 C, against 318 pA/um at 0.15); 159 uA lifts the NOR input
* (about 8 fF) in about 90 ps at tt. At n:p = 212:159 the inverter trips
* below vdd/2, well under the 1.15 V that the losing out node dips to.
xinv_n_rbl reset_q out_rbl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.1425 as=0.1238 pd=1.57 ps=1.115
xinv_p_rbl reset_q out_rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
+ ad=0.4275 as=0.45 pd=3.57 ps=3.34
xinv_n_ref set_q   out_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.1425 as=0.1238 pd=1.57 ps=1.115
xinv_p_ref set_q   out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2
+ ad=0.4275 as=0.45 pd=3.57 ps=3.34

* NOR set-reset latch, q side
* q rises through the two pfets in series into its 20 fF: 3 um each gives
* about 170 ps for that step at tt and 260 ps at ss. The input pfet is on in
* standby, so it keeps L = 0.15 (143 uA/um); the feedback pfet is off in one
* of the two NORs with vdd across it, so L = 0.2. The feedback pfet sits at
* the output because its gate switches last. nfets 0.75/0.15 (320 uA) pull q
* down in about 120 ps at tt.
xq_p_in  q_mid reset_q vdd   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.39 as=0.45 pd=3.26 ps=3.34
xq_p_fb  q     qb      q_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2
+ ad=0.855 as=0.39 pd=6.57 ps=3.26
xq_n_in  q     reset_q vss   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+ ad=0.1069 as=0.1238 pd=1.035 ps=1.115
xq_n_fb  q     qb      vss   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+ ad=0.1069 as=0.2138 pd=1.035 ps=2.07

* NOR set-reset latch, qb side
* Matched to the q side, so that set_q and reset_q carry equal loads.
xqb_p_in qb_mid set_q vdd    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.39 as=0.45 pd=3.26 ps=3.34
xqb_p_fb qb     q     qb_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2
+ ad=0.855 as=0.39 pd=6.57 ps=3.26
xqb_n_in qb     set_q vss    vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+ ad=0.1069 as=0.1238 pd=1.035 ps=1.115
xqb_n_fb qb     q     vss    vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
+ ad=0.1069 as=0.2138 pd=1.035 ps=2.07

.ends escram_sense_latch
