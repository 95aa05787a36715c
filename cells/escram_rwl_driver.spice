* =============================================================================
* escram_rwl_driver.spice    read wordline inverter
* =============================================================================
* Sizes from build/tables (make tables): delay_inv_01v8*.csv and ioff.csv.

.subckt escram_rwl_driver en_b rwl vdd vss

* pull-up
* ioff.csv: pfet_01v8 leaks 318 pA/um at L = 0.15 but 0.07 pA/um at L = 0.3
* (tt, 27 C), and this device is off in standby, so it takes L = 0.3.
* gmid_pfet_01v8_0.3: 71 uA/um at 1.8 V, half of L = 0.15, so 4 um matches
* a 2 um short pfet, between delay_inv_01v8 and _x4 (about 140 ps into 40 fF).
xpu rwl en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down
* gmid_nfet_01v8_0.15: 425 uA/um at 1.8 V, 1 um ends the read in about 100 ps.
xpd rwl en_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends escram_rwl_driver
