Escram row drivers: bootstrapped wwl driver and rwl inverter, each on one row of cells
* =============================================================================
* wwl_driver.sp    row driver timing, boost, shifter margin and leakage
* =============================================================================

.param kprobe  = 1
.param rsource = 1k
.csparam vddc  = {vdd}
.csparam vwrc  = {vwr}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Each driver has its own supply sources, so their currents are its leakage.
vvdd     vdd     0  {vdd}
vvddwwl  vddwwl  0  {vdd}
vvwrwwl  vwrwwl  0  {vwr}
vvddrwl  vddrwl  0  {vdd}
vvwrprb  vwrprb  0  {vwr}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
* en high for the 25 ns write window, en_b low for a 10 ns read
ven    ensrc   0  pwl(0 0 2n 0 2.2n {vdd} 27n {vdd} 27.2n 0)
venb   enbsrc  0  pwl(0 {vdd} 60n {vdd} 60.2n 0 70n 0 70.2n {vdd})
ren    ensrc   en     {rsource}
renprb ensrc   enprb  {rsource}
renb   enbsrc  en_b   {rsource}

* row terminations
* Every cell of a row sits on its own column, so each shared bitline net is
* fed through 16 column terminations of 500 ohm in parallel.
vlow   low   0  0
vhigh  high  0  {vdd}
rwblw  low   wblw    31.25
rrblw  high  rblw    31.25
rwblp  low   wblp    31.25
rrblp  high  rblp    31.25
rwblr  low   wblr    31.25
rrblr  high  rblr    31.25
rrwlw  low   rwlw    500
rrwlp  low   rwlp    500
rwwlr  low   wwlr    500

* -----------------------------------------------------------------------------
* Write wordline driver and its row
* -----------------------------------------------------------------------------
* wbl low and sn at 0 invert the whole write channel, the largest wwl load.
xwwl en wwl vddwwl vwrwwl 0 escram_wwl_driver

* 16 columns at 6 um pitch: 96 um of row wire at 0.2 fF/um
cwwl wwl 0 19.2f
xw0   wwl wblw rwlw rblw 0 escram_cell
xw1   wwl wblw rwlw rblw 0 escram_cell
xw2   wwl wblw rwlw rblw 0 escram_cell
xw3   wwl wblw rwlw rblw 0 escram_cell
xw4   wwl wblw rwlw rblw 0 escram_cell
xw5   wwl wblw rwlw rblw 0 escram_cell
xw6   wwl wblw rwlw rblw 0 escram_cell
xw7   wwl wblw rwlw rblw 0 escram_cell
xw8   wwl wblw rwlw rblw 0 escram_cell
xw9   wwl wblw rwlw rblw 0 escram_cell
xw10  wwl wblw rwlw rblw 0 escram_cell
xw11  wwl wblw rwlw rblw 0 escram_cell
xw12  wwl wblw rwlw rblw 0 escram_cell
xw13  wwl wblw rwlw rblw 0 escram_cell
xw14  wwl wblw rwlw rblw 0 escram_cell
xw15  wwl wblw rwlw rblw 0 escram_cell

* -----------------------------------------------------------------------------
* Read wordline driver and its row
* -----------------------------------------------------------------------------
* Every cell stores a 1, so each read stack conducts and its access device
* shows rwl its whole channel.
xrwl en_b rwl vddrwl 0 escram_rwl_driver

* 96 um of row wire at 0.2 fF/um; its met1 resistance (about 90 ohm) adds
* under 5 ps, so the far-end cell sits on the driver's node.
crwl rwl 0 19.2f
xr0   wwlr wblr rwl rblr 0 escram_cell
xr1   wwlr wblr rwl rblr 0 escram_cell
xr2   wwlr wblr rwl rblr 0 escram_cell
xr3   wwlr wblr rwl rblr 0 escram_cell
xr4   wwlr wblr rwl rblr 0 escram_cell
xr5   wwlr wblr rwl rblr 0 escram_cell
xr6   wwlr wblr rwl rblr 0 escram_cell
xr7   wwlr wblr rwl rblr 0 escram_cell
xr8   wwlr wblr rwl rblr 0 escram_cell
xr9   wwlr wblr rwl rblr 0 escram_cell
xr10  wwlr wblr rwl rblr 0 escram_cell
xr11  wwlr wblr rwl rblr 0 escram_cell
xr12  wwlr wblr rwl rblr 0 escram_cell
xr13  wwlr wblr rwl rblr 0 escram_cell
xr14  wwlr wblr rwl rblr 0 escram_cell
xr15  wwlr wblr rwl rblr 0 escram_cell

.ic v(xr0.sn)={vdd}  v(xr1.sn)={vdd}  v(xr2.sn)={vdd}  v(xr3.sn)={vdd}
.ic v(xr4.sn)={vdd}  v(xr5.sn)={vdd}  v(xr6.sn)={vdd}  v(xr7.sn)={vdd}
.ic v(xr8.sn)={vdd}  v(xr9.sn)={vdd}  v(xr10.sn)={vdd} v(xr11.sn)={vdd}
.ic v(xr12.sn)={vdd} v(xr13.sn)={vdd} v(xr14.sn)={vdd} v(xr15.sn)={vdd}

* -----------------------------------------------------------------------------
* Sizing probe
* -----------------------------------------------------------------------------
* A copy of escram_wwl_driver, used only to find the margin of the shifter.
* The narrowest pull-down that still flips is below the 0.42 um that can be
* drawn, so the probe widens both pull-ups by kpu instead. The largest kpu
* that still flips is the pull-down width margin. Every other device must
* stay exactly as in the cell, which probe_offset_ps checks at kpu = 1.
.subckt wwl_shifter_probe en wwl vdd vwr vss kpu=1
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdl x en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=1.0
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdr y enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpul x y vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w={0.42*kpu} l=1.0
+ ad={0.1218*kpu} as={0.1218*kpu} pd={2*(0.42*kpu+0.29)} ps={2*(0.42*kpu+0.29)}
xpur y x vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w={0.42*kpu} l=1.0
+ ad={0.1218*kpu} as={0.1218*kpu} pd={2*(0.42*kpu+0.29)} ps={2*(0.42*kpu+0.29)}
xoutp wwl x vb vb sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutn wwl x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrail vb rail_gate vwr vb sky130_fd_pr__pfet_g5v0d10v5 w=12.0 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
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
xrgp rail_gate boost_b vb vb sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgn rail_gate boost_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkkbp kick_b rail_gate vwr vwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkkbn kick_b rail_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickp kick kick_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickn kick kick_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost vb kick sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends wwl_shifter_probe

xprobe enprb wwlprb vdd vwrprb 0 wwl_shifter_probe kpu={kprobe}

* same row load as the driver under test
cwwlprb wwlprb 0 19.2f
xp0   wwlprb wblp rwlp rblp 0 escram_cell
xp1   wwlprb wblp rwlp rblp 0 escram_cell
xp2   wwlprb wblp rwlp rblp 0 escram_cell
xp3   wwlprb wblp rwlp rblp 0 escram_cell
xp4   wwlprb wblp rwlp rblp 0 escram_cell
xp5   wwlprb wblp rwlp rblp 0 escram_cell
xp6   wwlprb wblp rwlp rblp 0 escram_cell
xp7   wwlprb wblp rwlp rblp 0 escram_cell
xp8   wwlprb wblp rwlp rblp 0 escram_cell
xp9   wwlprb wblp rwlp rblp 0 escram_cell
xp10  wwlprb wblp rwlp rblp 0 escram_cell
xp11  wwlprb wblp rwlp rblp 0 escram_cell
xp12  wwlprb wblp rwlp rblp 0 escram_cell
xp13  wwlprb wblp rwlp rblp 0 escram_cell
xp14  wwlprb wblp rwlp rblp 0 escram_cell
xp15  wwlprb wblp rwlp rblp 0 escram_cell

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.control
save en wwl en_b rwl wwlprb i(vvddwwl) i(vvwrwwl) i(vvddrwl)
tran 10p 1u 0 0.5n
rusage time

* timing
let vddhalf = vddc/2
let wwlhigh = vwrc - 0.05
meas tran ten_up   when v(en)=$&vddhalf   rise=1
meas tran twwl_up  when v(wwl)=$&wwlhigh  rise=1
meas tran ten_dn   when v(en)=$&vddhalf   fall=1
meas tran twwl_dn  when v(wwl)=0.05       fall=1
meas tran tenb_dn  when v(en_b)=$&vddhalf fall=1
meas tran trwl_up  when v(rwl)=$&vddhalf  rise=1
meas tran tenb_up  when v(en_b)=$&vddhalf rise=1
meas tran trwl_dn  when v(rwl)=$&vddhalf  fall=1

* standby leakage, en low and en_b high
meas tran iddwwl  avg i(vvddwwl)  from=300n to=1u
meas tran iwrwwl  avg i(vvwrwwl)  from=300n to=1u
meas tran iddrwl  avg i(vvddrwl)  from=300n to=1u

let rise_ns         = (twwl_up - ten_up)*1e9
let fall_ns         = (twwl_dn - ten_dn)*1e9
let rwl_delay_ns    = (trwl_up - tenb_dn)*1e9
let rwl_fall_ns     = (trwl_dn - tenb_up)*1e9
let wwl_leak_vdd_pa = -iddwwl*1e12
let wwl_leak_vwr_pa = -iwrwwl*1e12
let rwl_leak_vdd_pa = -iddrwl*1e12
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "wwl_leak_vdd_pa = $&wwl_leak_vdd_pa"
echo "wwl_leak_vwr_pa = $&wwl_leak_vwr_pa"
echo "rwl_leak_vdd_pa = $&rwl_leak_vdd_pa"

* boost
* The level is taken just before en falls; its half-way point times the kick.
meas tran vwwl_set  find v(wwl) at=10n
meas tran vwwl_end  find v(wwl) at=26.9n
meas tran vwwl_peak max v(wwl) from=2n to=60n
let boost_mv       = (vwwl_end - vwrc)*1000
let boost_droop_mv = (vwwl_set - vwwl_end)*1000
let wwl_peak_v     = vwwl_peak
let boosthalf      = vwrc + (vwwl_end - vwrc)/2
meas tran tboost when v(wwl)=$&boosthalf rise=1
let boost_ns = (tboost - ten_up)*1e9
echo "boost_mv = $&boost_mv"
echo "boost_ns = $&boost_ns"
echo "boost_droop_mv = $&boost_droop_mv"
echo "wwl_peak_v = $&wwl_peak_v"

* probe check
meas tran tprb_up when v(wwlprb)=$&wwlhigh rise=1
let probe_offset_ps = abs(tprb_up - twwl_up)*1e12
echo "probe_offset_ps = $&probe_offset_ps"

* pull-down width margin
* Geometric bisection of kpu between 1 and 32, 10 steps. Every tran opens a
* new current plot, so the bounds are kept in shell variables. A flip must
* hold wwl high 24.9 ns after en rises and low 24.9 ns after it falls.
let vwrhalf = vwrc/2
set vwrhalf = "$&vwrhalf"
set lo = 1
set hi = 32
repeat 10
  let mid = sqrt($lo * $hi)
  set mid = "$&mid"
  alterparam kprobe = $mid
  reset
  tran 10p 53n
  rusage time
  meas tran vprbup find v(wwlprb) at=27n
  meas tran vprbdn find v(wwlprb) at=52n
  if (vprbup > $vwrhalf) & (vprbdn < $vwrhalf)
    set lo = $mid
  else
    set hi = $mid
  end
end
echo "width_margin = $lo"
.endc

.end
