* =============================================================================
* escram_cell.spice    three-transistor gain cell with MIM storage cap
* =============================================================================
* Sizes from build/tables (make tables): ioff.csv at 70 C and gmid_*.csv at tt.

.subckt escram_cell wwl wbl rwl rbl vss

* write device
* L = 4 um keeps the off current at sf, 70 C, Vds 1.62 V near 0.2 pA (0.74 pA
* at L = 3 um), W x L = 1.68 um2 gives a threshold sigma of 6.3 mV.
xwrite wbl wwl sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage cap
* 3.4 x 3.4 um gives 21 fF at cap low, above the 20 fF that retention needs.
xstore sn vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* read stack
* 0.6 um reads a 1.0 V node 100 mV past vref well inside 3.5 ns (about 25 uA
* at Vgs 1.0 V, tt); the read word device sits on the bitline side, so an
* unselected cell shows rbl only its own drain junction.
xsense mid sn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xaccess rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.174 as=0.087 pd=1.78 ps=0.89

.ends escram_cell
