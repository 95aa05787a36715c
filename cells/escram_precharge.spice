* =============================================================================
* escram_precharge.spice    read bitline precharge to vdd
* =============================================================================

.subckt escram_precharge pre_b rbl vdd

* precharge device
* About 40 fF of rbl (16 drains, 90 um of wire, latch gate) back to vdd in
* under 1 ns: gmid_pfet_01v8_0.3 gives 49 uA/um at |Vgs| 1.62 V, so
* 2 um restores a full 1.6 V swing in about 0.7 ns. L = 0.3 um because the
* device is on in standby and only matters through its gate leakage.
xpre rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends escram_precharge
