* Escram leak resolution: replica units in groups of 1, 2, 4 and 16 on their own forced levels

.param gmin_low=0
.param rforce=1meg
.csparam gmin_low_value={gmin_low}

* -----------------------------------------------------------------------------
* replica unit
* -----------------------------------------------------------------------------
* The monitor's replica unit as drawn in its subcircuit, so that a group of n
* identical units must leak exactly n times one unit.
.subckt leak_unit rep wl vdd vss
xwrite vdd wl rep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.087 as=0.174 pd=0.89 ps=1.78
xstore rep vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
.ends leak_unit

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl  wl  0 0

* -----------------------------------------------------------------------------
* groups
* -----------------------------------------------------------------------------
* Each group hangs on vdd through its own rforce and zero-volt sense source.
vsense1  vdd feed1  0
rforce1  feed1  rep1  {rforce}
vsense2  vdd feed2  0
rforce2  feed2  rep2  {rforce}
vsense4  vdd feed4  0
rforce4  feed4  rep4  {rforce}
vsense16 vdd feed16 0
rforce16 feed16 rep16 {rforce}

xg1u0  rep1  wl vdd vss leak_unit

xg2u0  rep2  wl vdd vss leak_unit
xg2u1  rep2  wl vdd vss leak_unit

xg4u0  rep4  wl vdd vss leak_unit
xg4u1  rep4  wl vdd vss leak_unit
xg4u2  rep4  wl vdd vss leak_unit
xg4u3  rep4  wl vdd vss leak_unit

xg16u0  rep16 wl vdd vss leak_unit
xg16u1  rep16 wl vdd vss leak_unit
xg16u2  rep16 wl vdd vss leak_unit
xg16u3  rep16 wl vdd vss leak_unit
xg16u4  rep16 wl vdd vss leak_unit
xg16u5  rep16 wl vdd vss leak_unit
xg16u6  rep16 wl vdd vss leak_unit
xg16u7  rep16 wl vdd vss leak_unit
xg16u8  rep16 wl vdd vss leak_unit
xg16u9  rep16 wl vdd vss leak_unit
xg16u10 rep16 wl vdd vss leak_unit
xg16u11 rep16 wl vdd vss leak_unit
xg16u12 rep16 wl vdd vss leak_unit
xg16u13 rep16 wl vdd vss leak_unit
xg16u14 rep16 wl vdd vss leak_unit
xg16u15 rep16 wl vdd vss leak_unit

.control
option numdgt=12
if gmin_low_value > 0.5
  option gmin=1e-18
end
op
rusage time

* leak a unit in each group, and the spread over the groups
let unit1  = i(vsense1)
let unit2  = i(vsense2) / 2
let unit4  = i(vsense4) / 4
let unit16 = i(vsense16) / 16
let high = max(max(unit1, unit2), max(unit4, unit16))
let low = min(min(unit1, unit2), min(unit4, unit16))
let spread = high - low
let ratio = spread / low
echo "unit_leak_1_a = $&unit1"
echo "unit_leak_2_a = $&unit2"
echo "unit_leak_4_a = $&unit4"
echo "unit_leak_16_a = $&unit16"
echo "spread_a = $&spread"
echo "spread_ratio = $&ratio"
.endc
.end
