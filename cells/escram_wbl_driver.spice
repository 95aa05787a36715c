* =============================================================================
* escram_wbl_driver.spice    write bitline inverter
* =============================================================================

.subckt escram_wbl_driver d_b wbl vdd vss

* pull-up
* Off in standby (d_b high), so L = 0.3 um: ioff.csv gives 0.07 pA/um at
* tt, 27 C against 318 pA/um at 0.15 um. 1 um (49 uA at 1.62 V,
* gmid_pfet_01v8_0.3) lifts about 30 fF of wbl in under 2 ns, far inside
* the 25 ns before wwl rises.
xup wbl d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down
* Holds wbl low through wwl's rise and in standby; 0.5 um gives over 100 uA.
xdown wbl d_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends escram_wbl_driver
