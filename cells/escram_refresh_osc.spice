* =============================================================================
* escram_refresh_osc.spice    gated ring oscillator for self-refresh
* =============================================================================
* Sizes from build/tables (make tables): gmid_*_01v8_0.5.csv, ioff.csv and
* delay_inv_01v8.csv. The tables end at L = 0.5 um, and the ring's lengths
* scale from there (long-channel current falls about as 1/L).

.subckt escram_refresh_osc en clk vdd vss

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
* A NAND on en and four inverters. Every ring device is 2.05 um long, so
* each stage takes about 2.4 ns with only the next stage's gates as load
* (delay grows about as L squared) and no load caps. That sets the half
* period at 12 ns at tt, 27 C, the geometric middle of 6 to 25 ns.
* nfet 0.42/2.05: gmid_nfet_01v8_0.5 gives 205 uA/um at 1.8 V, so about
* 50 uA/um at 2.05 um, 20 uA from the narrowest device.
* pfet 1.5/2.05: gmid_pfet_01v8_0.5 gives 44 uA/um, 4.6 times less than
* the nfet. 1.5 um holds the high phase within 5 % of the low one at tt
* without widening every gate load. The pfet's threshold (0.97 V at this
* length) sets most of the spread over corners. lvt pfets spread as
* widely and leak 3 pA each when off.

* nand: n0 = not (en and n4)
xnand_pfb  n0 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=2.05
+ ad=0.435  as=0.435  pd=3.58 ps=3.58
xnand_nfb  s0 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.05
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The en nfet sits on top, next to n0. When stopped, n4 is high and holds
* s0 at vss. With en at the bottom instead, s0 floated under a source
* follower and crept up for microseconds, still drawing 16 pA 2 us after
* the stop.
* 1/0.5 passes ten times the ring nfet's current, so it adds about 10 %
* to the nand's fall (gmid_nfet_01v8_0.5). ioff.csv: 0.13 pA/um off.
xnand_nen  n0 en s0  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5
+ ad=0.29   as=0.29   pd=2.58 ps=2.58

* Holds n0 high while en is low. It is kept weak (0.42/4, about 2 uA, a
* seventh of a ring pfet), because a strong pull-up would speed the last
* rise of n0 when en falls during it and shorten the last high phase.
xnand_pen  n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverters
xinv1_p    n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=2.05
+ ad=0.435  as=0.435  pd=3.58 ps=3.58
xinv1_n    n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.05
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p    n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=2.05
+ ad=0.435  as=0.435  pd=3.58 ps=3.58
xinv2_n    n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.05
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p    n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=2.05
+ ad=0.435  as=0.435  pd=3.58 ps=3.58
xinv3_n    n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.05
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p    n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=2.05
+ ad=0.435  as=0.435  pd=3.58 ps=3.58
xinv4_n    n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.05
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* clk is n4 inverted, so clk rises as n0 starts to rise. en falls just
* after that, while n0 is already going high, and the nand only holds the
* level that the ring was heading for. The high phase runs to full width,
* n4 rises once more, clk falls and the ring rests with clk low.
* Off (clk low), the pfet leaks 0.07 pA/um at L = 0.3 against 318 pA/um at
* 0.15 (ioff.csv, tt, 27 C). delay_inv_01v8 gives 85 ps into 10 fF for a
* 0.42/1 inverter at L = 0.15, so the edge is set by n4, which takes about
* 4 ns to cross at ss. clk still rises in 0.94 ns (10 to 90 %) at ss,
* 70 C. The devices are kept small because the inverter conducts through
* the whole of that crossing.
xout_p     clk n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.3
+ ad=0.29   as=0.29   pd=2.58 ps=2.58
xout_n     clk n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends escram_refresh_osc
