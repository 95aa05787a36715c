* =============================================================================
* escram_wwl_driver.spice    bootstrapped write wordline driver, vdd to vwr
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
* the drains see vwr. xpdl is off with vwr on its drain in standby, so it
* is 1 um long: at 2/0.5 it leaked 145 pA at ff, 70 C, 3.6 V, most of the
* driver's standby current. gmid_nfet_g5v0d10v5_1: 32 uA/um at 1.62 V, so
* 4 um gives 128 uA, 83% of the short device, and leaks 16 pA there. xpdr is
* on in standby and keeps its length.
xpdl x en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=1.0
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* 100 fF, and the tail to vwr - 50 mV is about six of those. The pfet's
* source and well sit on the local rail vb, so the boost never forward-biases
* its junctions.
xoutp wwl x vb vb sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutn wwl x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail switch
* It feeds the output pfet in series, so it is half as wide again: about
* 1.6 mA at Vsg 3.3 V (gmid_pfet_g5v0d10v5_0.5, 135 uA/um). At 8 um the rail
* sagged as the row charged and wwl took 2.4 ns to reach vwr - 50 mV at fs.
* Its well is vb, the higher of its two terminals once the rail is boosted.
* While the row charges, vb still dips up to 0.46 V under vwr (ff), which
* briefly forward-biases the source junction; keep the well tap close.
xrail vb rail_gate vwr vb sky130_fd_pr__pfet_g5v0d10v5 w=12.0 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* boost delay
* Driven from y, which falls at once when en falls, so the switch is back on
* before x has risen far enough to let the output stage drain the floating
* rail. The 0.42/2 pull-down (gmid_nfet_g5v0d10v5_2: 86 uA/um at 3.0 V, so
* about 36 uA) discharges the 15 fF MOS cap only as fast as y rises through
* the weak shifter pull-up, which holds the boost off until wwl has reached
* vwr. The pfet resets it at once. xdeln, xbsbn and xkkbn sit off with vwr on
* their drains in standby. xdeln and xbsbn are 2 um long (ioff.csv: 1.6
* against 5.9 pA/um at 1 um, ff, 70 C, 1.62 V), which delays the boost by
* about 0.7 ns at fs. xkkbn keeps 1 um, because a slower kick lowered the
* boost by 17 mV at fs.
xdelp delay_b y vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdeln delay_b y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelc vss delay_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2.0
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xbstp boost delay_b vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbstn boost delay_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbsbp boost_b boost vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbsbn boost_b boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail switch gate
* Supplied from vb, so the gate follows the boosted rail and the switch stays
* fully off. delay_inv_g5v0: 157 ps into 20 fF.
xrgp rail_gate boost_b vb vb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgn rail_gate boost_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick
* Taken from the switch gate, so the kick rises only after the switch is off
* and falls only after it is on again. The last stage swings to vdd, not vwr,
* so the boost grows with the core level that the written 1 must reach and
* stays smallest at vwr 3.6 V, where more would only add kickback. Its input
* reaches vwr, hence thick oxide. delay_inv_g5v0: 327 ps into 50 fF.
xkkbp kick_b rail_gate vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkkbn kick_b rail_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickp kick kick_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickn kick kick_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost cap
* 64 fF nominal against about 130 fF of row, switch and output devices lifts
* vb and wwl by about a third of vdd (0.6 to 0.7 V at 1.98 V).
xboost vb kick sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.ends escram_wwl_driver
