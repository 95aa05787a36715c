* Escram sense latch: input offset search, decision time, kickback and leakage in the column
* =============================================================================
* offset.sp    sense latch offset, speed and kickback in the column
* =============================================================================

.param vref_drop = 0.2
.param diff_a    = 0
.param diff_b    = 0
.param t0        = 1n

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
* 0.4 ns) but settles between decisions.
vrbl src_rbl 0 pwl(0 {vdd - vref_drop + diff_a}
+ {t0 + 5n}   {vdd - vref_drop + diff_a} {t0 + 5.2n}  {vdd - vref_drop + diff_b}
+ {t0 + 15n}  {vdd - vref_drop + diff_b} {t0 + 15.2n} {vdd - vref_drop + diff_a})
rrbl src_rbl rbl 10k
vsense_rbl rbl rbl_pin 0

* -----------------------------------------------------------------------------
* Sense enable
* -----------------------------------------------------------------------------
* Three decisions 10 ns apart: the search uses only the first.
vsae src_sae 0 pwl(0 0
+ {t0}       0 {t0 + 0.2n}  {vdd} {t0 + 3n}    {vdd} {t0 + 3.2n}  0
+ {t0 + 10n} 0 {t0 + 10.2n} {vdd} {t0 + 13n}   {vdd} {t0 + 13.2n} 0
+ {t0 + 20n} 0 {t0 + 20.2n} {vdd} {t0 + 23n}   {vdd} {t0 + 23.2n} 0)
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

.control
save v(vdd) v(q)

* Every tran opens a new plot, and only vectors made before the first one
* (in the const plot) last through the searches.
let half = 0
let after = 0
let failed = 0
let threshold_q0 = 0
let threshold_q1 = 0

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Bisection of rbl - vref over +-150 mV, 13 steps (0.04 mV), one decision each.
let low   = -0.15
let high  = 0.15
let step  = 0
let fuzzy = 0
while step < 13
  let middle = (low + high) / 2
  alterparam diff_a = $&middle
  reset
  tran 5p 3.5n
  rusage time
  let half = v(vdd)[0] / 2
  let final = v(q)[length(v(q)) - 1]
  if abs(final - half) < 0.4 * half
    let fuzzy = fuzzy + 1
  end
  if final > half
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
if fuzzy > 0
  echo "offset search: $&fuzzy decisions left q between the rails"
else
  if high < 0.15 and low > -0.15
    let offset_mv = 1000 * (low + high) / 2
    echo "offset_mv = $&offset_mv"
  else
    echo "offset search: the flip lies outside +-150 mV"
  end
end

* ------------------------------------------------------------------------------
* Threshold after a read 0 and after a read 1
* ------------------------------------------------------------------------------
* The first decision reads 0 (rbl 100 mV over vref) or 1 (100 mV under), and
* the second is searched as above. Their difference is the latch's memory of
* its last decision, which a read 0 after a read 1 meets in every refresh.
* q is read 2.9 ns after the second sae, just before it falls: near the
* threshold the decision slows, and 2 ns left q between the rails at ss.
while after < 2
  if after = 0
    alterparam diff_a = 0.1
  else
    alterparam diff_a = -0.1
  end
  let low   = -0.15
  let high  = 0.15
  let step  = 0
  while step < 13
    let middle = (low + high) / 2
    alterparam diff_b = $&middle
    reset
    tran 5p 13.9n
    rusage time
    let half = v(vdd)[0] / 2
    let final = v(q)[length(v(q)) - 1]
    meas tran first_read find v(q) at=10n
    if abs(final - half) < 0.4 * half
      let failed = failed + 1
    end
    if (after = 0 and first_read > half) or (after = 1 and first_read < half)
      let failed = failed + 1
    end
    if final > half
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  if high > 0.149 or low < -0.149
    let failed = failed + 1
  end
  if after = 0
    let threshold_q0 = (low + high) / 2
  else
    let threshold_q1 = (low + high) / 2
  end
  let after = after + 1
end
if failed > 0
  echo "memory search: $&failed decisions were wrong, undecided or out of range"
else
  let offset_q0_mv = 1000 * threshold_q0
  let offset_q1_mv = 1000 * threshold_q1
  let memory_mv = offset_q1_mv - offset_q0_mv
  echo "offset_q0_mv = $&offset_q0_mv"
  echo "offset_q1_mv = $&offset_q1_mv"
  echo "memory_mv = $&memory_mv"
end

* ------------------------------------------------------------------------------
* Decision time and kickback
* ------------------------------------------------------------------------------
* Three decisions at +-100 mV: the first sets q = 0, the second reads 1 and the
* third reads 0, so both timed decisions move q.
alterparam diff_a = 0.1
alterparam diff_b = -0.1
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
