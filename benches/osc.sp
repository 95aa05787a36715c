Escram refresh oscillator: start, half periods, clean stop, leakage and energy
* =============================================================================
* osc.sp    refresh oscillator start, stop, leakage and energy
* =============================================================================

.param t_en       = 20n
.param t_stop     = 1
.param edge       = 100p
.param stop_delay = 1n
.csparam vddc     = {vdd}
.csparam t_en_c   = {t_en}
.csparam delay_c  = {stop_delay}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
* Stands in for the sequencer's flop, with its 100 ps edges. The first run
* leaves en high (t_stop = 1 s) and finds the 10th rising edge of clk. The
* second run lowers en stop_delay after that edge, as the sequencer does.
ven en 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd} {t_stop} {vdd} {t_stop + edge} 0)

* -----------------------------------------------------------------------------
* Oscillator and its load
* -----------------------------------------------------------------------------
* 10 fF for the input of one sky130_fd_sc_hd__clkbuf_2 and its wire
xosc en clk vdd vss escram_refresh_osc
cclk clk 0 10f

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.control
save v(clk) v(en) i(vvdd)
option numdgt=9
* Only vectors made here, in the const plot, last through the analyses.
let half = vddc / 2
let stop_at = 0
let run_end = 0
let rises = 0
let falls = 0
let after = 0

* run with en held high
tran 50p 1u 0 50p
rusage time
let above = v(clk) gt half
let count = length(above)
let step = above[1, count - 1] - above[0, count - 2]
* mean times length gives a count, rounded because it is a float
let rises = floor(mean(step gt 0.5) * (count - 1) + 0.5)
if rises < 10
  echo "osc: clk gave fewer than 10 rising edges in 1 us, so no figures"
else
  meas tran t_rise10 when v(clk)=$&half rise=10
  let stop_at = t_rise10 + delay_c
  let run_end = stop_at + 6.5u
end

* run with en lowered after the 10th rising edge
* The 50 ps step is kept through the quiet 6.5 us as well, so that a runt
* after the stop cannot hide between steps.
if stop_at > 0
  alterparam t_stop = $&stop_at
  reset
  tran 50p $&run_end 0 50p
  rusage time

  * edges of clk, all of them and those after en falls
  meas tran t_en_rise when v(en)=$&half rise=1
  meas tran t_en_fall when v(en)=$&half fall=1
  let above = v(clk) gt half
  let count = length(above)
  let step = above[1, count - 1] - above[0, count - 2]
  let late = time[1, count - 1] gt t_en_fall
  let rises = floor(mean(step gt 0.5) * (count - 1) + 0.5)
  let falls = floor(mean(step lt -0.5) * (count - 1) + 0.5)
  let after = floor(mean(abs(step) * late) * (count - 1) + 0.5)
  * Before en rises the run holds the operating point with en low, the
  * state in which the oscillator powers up.
  meas tran idle_clk max v(clk) from=0 to=$&t_en_c

  if (rises < 10) | (falls < 10) | (after < 1)
    echo "osc: clk did not give 10 full cycles and a fall after en fell, so no figures"
  else
    * half periods from the first rising edge to the stop
    let high_min = 1
    let high_max = 0
    let low_min = 1
    let low_max = 0
    foreach k 1 2 3 4 5 6 7 8 9 10
      meas tran t_up when v(clk)=$&half rise=$k
      meas tran t_down when v(clk)=$&half fall=$k
      let high = t_down - t_up
      if high < high_min
        let high_min = high
      end
      if high > high_max
        let high_max = high
      end
      if $k = 1
        let t_first = t_up
      end
      if $k = 2
        let t_second = t_up
      end
      if $k > 1
        let low = t_up - t_last_down
        if low < low_min
          let low_min = low
        end
        if low > low_max
          let low_max = low
        end
      end
      let t_last_down = t_down
    end
    let last_high = high

    * after the stop: one fall, then nothing
    * The peak is taken from 2 ns after the last fall, once the edge is over.
    let quiet_from = t_last_down + 2n
    meas tran stop_peak max v(clk) from=$&quiet_from to=$&run_end

    * energy over cycles 2 to 10, leakage 2 to 6 us after the stop
    meas tran charge integ i(vvdd) from=$&t_second to=$&t_up
    let leak_from = t_last_down + 2u
    let leak_to = t_last_down + 6u
    meas tran leak avg i(vvdd) from=$&leak_from to=$&leak_to

    let half_period_min_ns = 1e9 * min(high_min, low_min)
    let half_period_max_ns = 1e9 * max(high_max, low_max)
    let start_ns = 1e9 * (t_first - t_en_rise)
    let stop_edges = after - 1
    let last_high_ns = 1e9 * last_high
    let stop_peak_mv = 1e3 * (stop_peak - v(clk)[count - 1])
    let leakage_nw = -1e9 * vddc * leak
    let energy_pj_per_cycle = -1e12 * vddc * charge / 8
    echo "half_period_min_ns = $&half_period_min_ns"
    echo "half_period_max_ns = $&half_period_max_ns"
    if idle_clk < 0.1 * vddc
      echo "start_ns = $&start_ns"
    else
      echo "osc: clk was not low before en rose, so no start_ns"
    end
    echo "stop_edges = $&stop_edges"
    echo "last_high_ns = $&last_high_ns"
    echo "stop_peak_mv = $&stop_peak_mv"
    echo "leakage_nw = $&leakage_nw"
    echo "energy_pj_per_cycle = $&energy_pj_per_cycle"
  end
end
.endc

.end
