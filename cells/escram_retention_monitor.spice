* =============================================================================
* escram_retention_monitor.spice    replica leak monitor for self-refresh
* =============================================================================
* Sizes from build/tables (make tables), ioff.csv and gmid_*.csv. The lvt
* off currents below are the kit's at 1.62 V, W/L 1/1 um, gmin 1e-15 S.

.subckt escram_retention_monitor arm req vdd vwr vss

* -----------------------------------------------------------------------------
* Replica wordline
* -----------------------------------------------------------------------------
* A row's own driver, so arm charges the replica to the level that a row
* write reaches, boost and wordline kickback included.
xdrv arm rwwl vdd vwr vss escram_wwl_driver

* -----------------------------------------------------------------------------
* Replica units
* -----------------------------------------------------------------------------
* Each unit is a cell with wbl parked high: the cell's write device with its
* drain on vdd and its one source junction on rep, and the read device's
* gate. The 16 write gates load rwwl exactly as a row loads wwl.
* The 2.65 um MIM (15.7 fF nominal) is smaller than the cell's 3.4 um, so
* with its devices and a sixteenth of xin's gate a unit holds about 17.4 fF
* against 28.4 fF for a drawn cell, and the replica falls about 1.6 times as
* fast. That also puts more junctions per farad on rep than on a cell's
* node, so gmin cannot make the replica outlast the cells.
xwrite0  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense0  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore0  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite1  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense1  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore1  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite2  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense2  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore2  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite3  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense3  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore3  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite4  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense4  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore4  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite5  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense5  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore5  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite6  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense6  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore6  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite7  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense7  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore7  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite8  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense8  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore8  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite9  vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense9  vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore9  rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite10 vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense10 vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore10 rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite11 vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense11 vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore11 rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite12 vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense12 vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore12 rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite13 vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense13 vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore13 rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite14 vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense14 vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore14 rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xwrite15 vdd rwwl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense15 vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore15 rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* -----------------------------------------------------------------------------
* Arm inverter
* -----------------------------------------------------------------------------
* Every device here that sits off with vdd across it is 0.5 um long:
* ioff.csv gives pfet_01v8 3.2e-10 A/um at 0.15 um and 5.6e-13 A/um at
* 0.5 um (tt, 27 C).
xarmn arm_b arm vss vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmp arm_b arm vdd vdd sky130_fd_pr__pfet_01v8      w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Trip stage
* -----------------------------------------------------------------------------
* The input pfet trips when its subthreshold current (about 90 mV a decade,
* gmid_pfet_01v8) passes the sink's. Its source on vdd makes the trip track
* vdd, as the written level does. 4/1 keeps its gate to about 10 fF of rep.
xin   a     rep  vdd   vdd sky130_fd_pr__pfet_01v8     w=4   l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* The sink is the off current of an lvt nfet, 0.54 pA/um at tt, 27 C and
* 10 pA/um at sf, 70 C. A sink that stayed within a decade let the pfet's
* threshold move the trip by about 260 mV over the corners and 0 to 70 C;
* this one grows with temperature as the pfet's current does and holds the
* trip between 0.35 and 0.54 V under vdd. 3 um puts it at 0.17 to 31 pA.
xsink sunk  vss  vss   vss sky130_fd_pr__nfet_01v8_lvt w=3   l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* Opened by b once tripped, so the latched state draws only leakage.
xcut  a     b    sunk  vss sky130_fd_pr__nfet_01v8     w=1   l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Positive feedback: once b starts to fall, a is pulled to vdd and the trip
* snaps. The smallest pfet that outruns the sink.
xfb   a     b    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clears a during arm, well over xfb.
xclra a     arm  vss   vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Starved second stage
* -----------------------------------------------------------------------------
* b's only pull-up is the off current of an lvt pfet, so this stage draws no
* more than that while a rises slowly. It is 39 fA/um at sf, 0 C, well over
* the pull-down's leakage and gmin on b, and 12 nA/um at fs, 70 C, cut by
* xhold as soon as req rises.
xlimit b    vdd  fed   vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold fed   req  vdd   vdd sky130_fd_pr__pfet_01v8     w=1   l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Thick and long, so it leaks under 1 fA/um at Vgs 0 (gmid_nfet_g5v0d10v5_4)
* and needs a near 0.5 V to beat the limiter.
xpull b     a    vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sets b during arm, over xpull.
xsetb b     arm_b vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* b moves only once the trip has snapped, so a plain inverter draws no
* crowbar current. It drives a few fF of sequencer input.
xoutn req   b    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp req   b    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends escram_retention_monitor
