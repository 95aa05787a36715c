* =============================================================================
* escram_wwl_driver.spice    write wordline level shifter, vdd to vwr
* =============================================================================
* Sizes from build/tables (make tables), checked at fs, 0 C, 1.62/3.6 V.

.subckt escram_wwl_driver en wwl vdd vwr vss

* input inverter
* gmid_nfet_01v8_0.15: 425 uA/um at 1.8 V, so 0.42 um drives the 4 fF gate
* of the right pull-down in well under 50 ps; the pfet is on in standby.
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-downs
* gmid_nfet_g5v0d10v5_0.5: 77 uA/um at Vgs 1.62 V (tt), thick oxide because
* the drains see vwr.
xpdl x en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdr y enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pull-ups
* gmid_pfet_g5v0d10v5_1: 67 uA/um at Vgs 3.3 V, so 0.42/1.0 gives about
* 28 uA of contention; ioff.csv: 4 fA/um at tt, 27 C.
xpul x y vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur y x vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* delay_inv_g5v0_x4: 8/4 um gives 183 ps into 100 fF at tt; one row is about
* 100 fF, and the tail to vwr - 50 mV is about six of those.
xoutp wwl x vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutn wwl x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends escram_wwl_driver
