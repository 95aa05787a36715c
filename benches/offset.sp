* Escram sense latch: input offset search, decision time, kickback and leakage in the column
* =============================================================================
* offset.sp    sense latch offset, speed and kickback in the column
* =============================================================================

.param vref_drop = 0.2
.param diff_a    = 0
.param diff_b    = 0
.param t0        = 1n
.param sae_high  = 3n

.include ../cells/escram_column.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* From a 2 kohm source, as in the macro. The column carries its own vref MIM.
vvref src_vref 0 {vdd - vref_drop}
rvref src_vref vref 2k
vsense_ref vref vref_pin 0

* -----------------------------------------------------------------------------
* Read bitline
* -----------------------------------------------------------------------------
* While sensing, the precharge is off and the read stack is a current source,
* so rbl is fed through 10 kohm: it floats through the decision (40 fF gives
* 0.4 ns) but settles between decisions. rbl moves 2 ns after each sae fall,
* so a longer sae pulse never moves it during a decision.
vrbl src_rbl 0 pwl(0 {vdd - vref_drop + diff_a}
+ {t0 + sae_high + 2n}      {vdd - vref_drop + diff_a}
+ {t0 + sae_high + 2.2n}    {vdd - vref_drop + diff_b}
+ {t0 + 2*sae_high + 9n}    {vdd - vref_drop + diff_b}
+ {t0 + 2*sae_high + 9.2n}  {vdd - vref_drop + diff_a})
rrbl src_rbl rbl 10k
vsense_rbl rbl rbl_pin 0

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------
* Three pulses of sae_high with 7 ns low between them (10 ns apart at the
* default 3 ns). The offset search uses only the first.
vsae src_sae 0 pwl(0 0
+ {t0}                     0      {t0 + 0.2n}                {vdd}
+ {t0 + sae_high}          {vdd}  {t0 + sae_high + 0.2n}     0
+ {t0 + sae_high + 7n}     0      {t0 + sae_high + 7.2n}     {vdd}
+ {t0 + 2*sae_high + 7n}   {vdd}  {t0 + 2*sae_high + 7.2n}   0
+ {t0 + 2*sae_high + 14n}  0      {t0 + 2*sae_high + 14.2n}  {vdd}
+ {t0 + 3*sae_high + 14n}  {vdd}  {t0 + 3*sae_high + 14.2n}  0)
rsae src_sae sae 500
cwire_sae sae vss 16f

* -----------------------------------------------------------------------------
* Column
* -----------------------------------------------------------------------------
* The latch is measured inside the column, so that its drawn neighbourhood
* counts. Every row is off and wbl is held low (d_b high); the 16 cells hold
* 0 and load rbl with their drains. The precharge is off (pre_b high).
vpre_b src_pre_b 0 {vdd}
rpre_b src_pre_b pre_b 500
vd_b src_d_b 0 {vdd}
rd_b src_d_b d_b 1000
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ d_b pre_b sae vref_pin q wbl rbl_pin vdd vss escram_column
cwire_q q vss 20f

.nodeset v(q)=0
.csparam first_sae = {t0}

.control
save v(vdd) v(q) v(xcol.xsense.out_rbl) v(xcol.xsense.out_ref)

* Every tran opens a new plot, and only vectors made before the first one
* (in the const plot) last through the searches.
let search_low      = -0.15
let search_high     = 0.15
let steps           = 13
let searches        = 3
let first_width     = 3e-9
let reads_allowed   = 3
let late_reads      = 0
let split_decisions = 0
let search          = 0
let low             = 0
let high            = 0
let step            = 0
let middle          = 0
let read            = 0
let decision        = 0
let width           = 0
let stop            = 0
let first_at        = 0
let half            = 0
let wrong_first     = 0
let offset_found    = 0
let flip            = 0
let threshold_q0    = 0
let threshold_q1    = 0
let memory_found    = 0
let regen_side      = 0
let end_below       = 0
let end_above       = 0

* ------------------------------------------------------------------------------
* Decision rule
* ------------------------------------------------------------------------------
* A read decides when the out nodes are split by more than half the supply and
* q is past 70% of the way to the side that the split points to (out_rbl high
* is q = 1). An undecided step is simulated again with sae held twice as long,
* up to three reads (sae 3, 6 and 12 ns). If the last read is still undecided,
* the input is at the flip within the latch's resolution and the sign of the
* split decides, since either branch keeps the flip inside the bracket.

* ------------------------------------------------------------------------------
* Threshold searches
* ------------------------------------------------------------------------------
* Bisection of rbl - vref over +-150 mV, 13 steps (0.04 mV). The offset search
* takes the first decision, read 0.5 ns before sae falls. The other two take
* the second decision, read 0.1 ns before its sae falls, after a first that
* reads 0 (rbl 100 mV over vref) or 1 (100 mV under); q after the first is
* read 1 ns before the second sae. Their difference is the latch's memory of
* its last decision, which a read 0 after a read 1 meets in every refresh.
while search < searches
  if search = 0
    set search_name = offset
    set searched = diff_a
  end
  if search = 1
    set search_name = after_read_0
    set searched = diff_b
    alterparam diff_a = 0.1
  end
  if search = 2
    set search_name = after_read_1
    alterparam diff_a = -0.1
  end
  let low  = search_low
  let high = search_high
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    alterparam $searched = $&middle
    let read = 0
    let decision = -1
    let width = first_width
    while decision < 0 and read < reads_allowed
      alterparam sae_high = $&width
      if search = 0
        let stop = first_sae + width - 0.5e-9
      else
        let stop = first_sae + 2 * width + 6.9e-9
      end
      reset
      tran 5p $&stop
      rusage time
      let half = v(vdd)[0] / 2
      let last = length(v(q)) - 1
      let final = v(q)[last]
      let split = v(xcol.xsense.out_rbl) - v(xcol.xsense.out_ref)
      let split_end = split[last]
      let width_ns = 1e9 * width

      * first decision of the memory searches
      if search > 0
        let first_at = first_sae + width + 6e-9
        meas tran first_read find v(q) at=$&first_at
        if (search = 1 and first_read > half) or (search = 2 and first_read < half)
          let wrong_first = wrong_first + 1
        end
      end

      if split_end > half and final > 1.4 * half
        let decision = 1
      end
      if split_end < -half and final < 0.6 * half
        let decision = 0
      end
      let read = read + 1
      if decision < 0 and read < reads_allowed
        echo "$search_name step $&step undecided at sae $&width_ns ns (split $&split_end V, q $&final V): read again"
        let width = 2 * width
        let late_reads = late_reads + 1
      end
      if decision < 0 and read >= reads_allowed
        echo "$search_name step $&step decided by the split's sign at sae $&width_ns ns (split $&split_end V, q $&final V)"
        let decision = 0
        if split_end > 0
          let decision = 1
        end
        let split_decisions = split_decisions + 1
      end
    end

    if decision = 1
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end

  * search results
  if high < search_high and low > search_low
    if search = 0
      let offset_found = 1
      let flip = (low + high) / 2
      let offset_mv = 1000 * flip
      echo "offset_mv = $&offset_mv"
    end
    if search = 1
      let threshold_q0 = (low + high) / 2
      let memory_found = memory_found + 1
    end
    if search = 2
      let threshold_q1 = (low + high) / 2
      let memory_found = memory_found + 1
    end
  else
    echo "$search_name search: the flip lies outside the bracket"
  end
  let search = search + 1
end

if memory_found = 2 and wrong_first = 0
  let offset_q0_mv = 1000 * threshold_q0
  let offset_q1_mv = 1000 * threshold_q1
  let memory_mv = offset_q1_mv - offset_q0_mv
  echo "offset_q0_mv = $&offset_q0_mv"
  echo "offset_q1_mv = $&offset_q1_mv"
  echo "memory_mv = $&memory_mv"
end
if wrong_first > 0
  echo "memory search: $&wrong_first first decisions went the wrong way"
end
echo "late_reads = $&late_reads"
echo "split_decisions = $&split_decisions"

* ------------------------------------------------------------------------------
* Regeneration time constant
* ------------------------------------------------------------------------------
* Two decisions with rbl 0.1 mV below and 0.1 mV above the offset. tau is the
* time that the gap between their out-node splits takes to grow from 10 to
* 100 mV, over ln 10. The gap is used rather than one split because the input
* still moves with the kickback through the decision, and that common motion
* cancels in the difference. Both decisions must end on opposite sides.
if offset_found = 1
  let regen_side = -1
  while regen_side < 2
    let regen_input = flip + 0.0001 * regen_side
    alterparam diff_a = $&regen_input
    alterparam sae_high = 3n
    reset
    tran 2p 3.5n
    rusage time
    linearize v(xcol.xsense.out_rbl) v(xcol.xsense.out_ref)
    let regen_split = v(xcol.xsense.out_rbl) - v(xcol.xsense.out_ref)
    if regen_side < 0
      set below_flip = $curplot
      let end_below = regen_split[length(regen_split) - 1]
    else
      let end_above = regen_split[length(regen_split) - 1]
    end
    let regen_side = regen_side + 2
  end
  let regen_gap = {$below_flip}.regen_split - regen_split
  if end_below > half and end_above < -half
    meas tran regen_from when regen_gap=0.01 cross=last
    meas tran regen_to   when regen_gap=0.1  cross=last
    let tau_ps = 1e12 * (regen_to - regen_from) / ln(10)
    echo "tau_ps = $&tau_ps"
  else
    echo "regeneration: the decisions 0.1 mV either side of the offset did not part"
  end
end

* ------------------------------------------------------------------------------
* Decision time and kickback
* ------------------------------------------------------------------------------
* Three decisions at +-100 mV: the first sets q = 0, the second reads 1 and the
* third reads 0, so both timed decisions move q.
alterparam diff_a = 0.1
alterparam diff_b = -0.1
alterparam sae_high = 3n
reset
save v(vdd) v(q) v(sae) v(rbl) v(vref) v(xcol.xsense.out_rbl) v(xcol.xsense.out_ref) i(vsense_ref) i(vsense_rbl)
tran 2p 25n
rusage time
let split = v(xcol.xsense.out_rbl) - v(xcol.xsense.out_ref)
let low_half = -half
let sae_start = 0.1 * v(vdd)[0]
meas tran sae_one   when v(sae)=$&half rise=2
meas tran sae_zero  when v(sae)=$&half rise=3
meas tran kick_from when v(sae)=$&sae_start rise=2
meas tran split_one  when split=$&half rise=1 td=5n
meas tran split_zero when split=$&low_half fall=1 td=15n
meas tran q_one  when v(q)=$&half rise=1 td=5n
meas tran q_zero when v(q)=$&half fall=1 td=15n
meas tran charge_ref integ i(vsense_ref) from=$&kick_from to=$&split_one
meas tran charge_rbl integ i(vsense_rbl) from=$&kick_from to=$&split_one
meas tran vref_before find v(vref) at=$&kick_from
meas tran rbl_before  find v(rbl) at=$&kick_from
meas tran vref_least min v(vref) from=$&kick_from to=$&split_one
meas tran rbl_least  min v(rbl) from=$&kick_from to=$&split_one
let decision_ps = 1e12 * max(split_one - sae_one, split_zero - sae_zero)
let q_delay_ps  = 1e12 * max(q_one - sae_one, q_zero - sae_zero)
* Charge drawn through the column's vref and rbl ports while the latch decides;
* the column's own vref MIM and bitline supply the rest of the kickback.
let vref_port_fc = 1e15 * charge_ref
let rbl_port_fc = 1e15 * charge_rbl
let kick_vref_mv = 1000 * (vref_before - vref_least)
let kick_rbl_mv  = 1000 * (rbl_before - rbl_least)
echo "decision_ps = $&decision_ps"
echo "q_delay_ps = $&q_delay_ps"
echo "vref_port_fc = $&vref_port_fc"
echo "rbl_port_fc = $&rbl_port_fc"
echo "kick_vref_mv = $&kick_vref_mv"
echo "kick_rbl_mv = $&kick_rbl_mv"

* ------------------------------------------------------------------------------
* Column leakage
* ------------------------------------------------------------------------------
* sae stays low: the first edge is moved past the end of the run.
alterparam t0 = 1u
reset
save v(vdd) i(vvdd)
tran 1n 300n
rusage time
meas tran supply_current avg i(vvdd) from=100n to=300n
* The whole column's vdd current with the precharge off, not the latch alone.
let column_leakage_pw = -1e12 * supply_current * v(vdd)[0]
echo "column_leakage_pw = $&column_leakage_pw"
.endc

.end
