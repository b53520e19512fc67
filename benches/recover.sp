* Overshoot-recovery hold at the droop pin, rds_recover at transistor level on a 50 MHz clock

.include $ROOT/benches/core_domains.inc
.include $ROOT/build/synth/rds_recover.spice

* rds_recover on vdd_sw as in rds_logic, its reset from awake, recover high and its own 50 MHz clock
Vclock_run clock_run_src 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
Vrecover recover_src 0 {vdd}
Xdrv_clock_run clock_run clock_run_src vbench 0 sg13g2_buf_1
Xdrv_recover recover recover_src vbench 0 sg13g2_buf_1
Xrecover clock_run awake recover ready_sw qb3 qb4 hold vdd_sw 0 rds_recover

* Ladder time constants that model_tau fits to the extracted core, 326 ns at tt and 493 ns at slow. This
* bench runs only at those two corners, and slow is the one below 1.14 V.
.param tau={vdd < 1.14 ? 493n : 326n}
Vtau tau 0 {tau}

* Each case is a run of its own, so that they share the cores
.param recover_case=0
Vcase recover_case 0 {recover_case}

* The codes tested here do not depend on the trim: the droops of 100 and 150 mV and the rebound of
* 150 mV are all well past the trips at code 8 (78 to 83 mV before calibration), so the bench runs at
* code 8 and saves a trim search.
* A looser tolerance than the configuration's 1e-4, since the checks read pins and edges and a 200 ns
* stretch with the clock running took twice as long at 1e-4. At 1e-3, as in the macro bench, the runs at
* slow stopped with 'timestep too small' on a trim driver's inner nodes a few ns after a droop edge. The
* fixture's 1 Tohm shunt at every node cleared the first case and 2e-4 the last.
.option reltol=2e-4

* monitored rail through 1 ohm, 200 ps edges: from rest, or from drooped with drooped at 1, a droop of
* dip held for held, then a rebound above the rest level for rebound_for
.param t0=1 dip=0.15 held=100n rebound=0 rebound_for=100n edge=200p drooped=0
Vrail rail 0 PWL(0 {vdd-drooped*dip} {t0} {vdd-drooped*dip} {t0+edge} {vdd-dip} {t0+held} {vdd-dip}
+ {t0+held+edge} {vdd+rebound} {t0+held+rebound_for} {vdd+rebound} {t0+held+rebound_for+edge} {vdd})
Rrail rail vdd 1

* Forced count: counting, count at count_start and the clock gate open. With forced at 0 every flop
* starts at its reset value.
.param forced=0 count_start=118
.param on={forced*vdd}
.param c6={floor(count_start/64)-2*floor(count_start/128)} c5={floor(count_start/32)-2*floor(count_start/64)}
.param c4={floor(count_start/16)-2*floor(count_start/32)} c3={floor(count_start/8)-2*floor(count_start/16)}
.param c2={floor(count_start/4)-2*floor(count_start/8)} c1={floor(count_start/2)-2*floor(count_start/4)}
.param c0={count_start-2*floor(count_start/2)}
.ic v(xrecover.gate_latched)={on} v(xrecover.xgate_latched_reg.qint)={on} v(xrecover.xgate_latched_reg.qint_b)=0
* the catch, release and synchroniser flops at their reset values in every case
.ic v(xrecover.caught)=0 v(xrecover.xcaught_reg.net5)=0 v(xrecover.xcaught_reg.net4)=0
+ v(xrecover.xcaught_reg.net1)={vdd} v(xrecover.xcaught_reg.net2)={vdd} v(xrecover.xcaught_reg.net6)={vdd}
.ic v(xrecover.seen_0)=0 v(xrecover.xseen_0_reg.net5)=0 v(xrecover.xseen_0_reg.net4)=0
+ v(xrecover.xseen_0_reg.net1)={vdd} v(xrecover.xseen_0_reg.net2)={vdd} v(xrecover.xseen_0_reg.net6)={vdd}
.ic v(xrecover.seen_1)=0 v(xrecover.xseen_1_reg.net5)=0 v(xrecover.xseen_1_reg.net4)=0
+ v(xrecover.xseen_1_reg.net1)={vdd} v(xrecover.xseen_1_reg.net2)={vdd} v(xrecover.xseen_1_reg.net6)={vdd}
.ic v(xrecover.released)=0 v(xrecover.xreleased_reg.net5)=0 v(xrecover.xreleased_reg.net4)=0
+ v(xrecover.xreleased_reg.net1)={vdd} v(xrecover.xreleased_reg.net2)={vdd} v(xrecover.xreleased_reg.net6)={vdd}
.ic v(xrecover.counting)={on} v(xrecover.xcounting_reg.net5)={on} v(xrecover.xcounting_reg.net4)={on}
+ v(xrecover.xcounting_reg.net1)={vdd-on} v(xrecover.xcounting_reg.net2)={vdd-on} v(xrecover.xcounting_reg.net6)={vdd-on}
.ic v(xrecover.count_6)={on*c6} v(xrecover.xcount_6_reg.net5)={on*c6} v(xrecover.xcount_6_reg.net4)={on*c6}
+ v(xrecover.xcount_6_reg.net1)={vdd-on*c6} v(xrecover.xcount_6_reg.net2)={vdd-on*c6} v(xrecover.xcount_6_reg.net6)={vdd-on*c6}
.ic v(xrecover.count_5)={on*c5} v(xrecover.xcount_5_reg.net5)={on*c5} v(xrecover.xcount_5_reg.net4)={on*c5}
+ v(xrecover.xcount_5_reg.net1)={vdd-on*c5} v(xrecover.xcount_5_reg.net2)={vdd-on*c5} v(xrecover.xcount_5_reg.net6)={vdd-on*c5}
.ic v(xrecover.count_4)={on*c4} v(xrecover.xcount_4_reg.net5)={on*c4} v(xrecover.xcount_4_reg.net4)={on*c4}
+ v(xrecover.xcount_4_reg.net1)={vdd-on*c4} v(xrecover.xcount_4_reg.net2)={vdd-on*c4} v(xrecover.xcount_4_reg.net6)={vdd-on*c4}
.ic v(xrecover.count_3)={on*c3} v(xrecover.xcount_3_reg.net5)={on*c3} v(xrecover.xcount_3_reg.net4)={on*c3}
+ v(xrecover.xcount_3_reg.net1)={vdd-on*c3} v(xrecover.xcount_3_reg.net2)={vdd-on*c3} v(xrecover.xcount_3_reg.net6)={vdd-on*c3}
.ic v(xrecover.count_2)={on*c2} v(xrecover.xcount_2_reg.net5)={on*c2} v(xrecover.xcount_2_reg.net4)={on*c2}
+ v(xrecover.xcount_2_reg.net1)={vdd-on*c2} v(xrecover.xcount_2_reg.net2)={vdd-on*c2} v(xrecover.xcount_2_reg.net6)={vdd-on*c2}
.ic v(xrecover.count_1)={on*c1} v(xrecover.xcount_1_reg.net5)={on*c1} v(xrecover.xcount_1_reg.net4)={on*c1}
+ v(xrecover.xcount_1_reg.net1)={vdd-on*c1} v(xrecover.xcount_1_reg.net2)={vdd-on*c1} v(xrecover.xcount_1_reg.net6)={vdd-on*c1}
.ic v(xrecover.count_0)={on*c0} v(xrecover.xcount_0_reg.net5)={on*c0} v(xrecover.xcount_0_reg.net4)={on*c0}
+ v(xrecover.xcount_0_reg.net1)={vdd-on*c0} v(xrecover.xcount_0_reg.net2)={vdd-on*c0} v(xrecover.xcount_0_reg.net6)={vdd-on*c0}

.control
save vdd qb3 qb4 droop over hold
alterparam trim_sweep = 0
setplot const
let unset = 1e30
let measure_failures = 0
let hold_errors = 0
let release_ns = 0
let rearm_errors = 0
let case_k = floor(@vcase[dc] + 0.5)
let half = 0
let tau_s = @vtau[dc]

* Hold of a 150 mV droop held 2 us, in two parts. From rest: the droop must set the hold and keep
* droop high while therm3 falls, 1.3 time constants in. Then from the drooped rail at the count that
* 2 us brings (94 of 123 after the three clocks of the synchroniser and reload): droop must stay high
* to the end of the droop and beyond. The count between the two is the logic bench's, which holds
* the full 128 clocks.
if case_k eq 0
  let t_stop = 20n + 1.3*tau_s + 60n
  alterparam t0 = 20n
  alterparam dip = 0.15
  alterparam held = 2u
  reset
  tran 1n $&t_stop
  let t_check = t_stop - 10n
  let m_low = unset
  let m_rest = unset
  let m_q3 = unset
  meas tran m_low min v(droop) from=32n to=$&t_check
  meas tran m_rest find v(vdd) at=10n
  meas tran m_q3 find v(qb3) at=$&t_check
  let const.measure_failures = measure_failures + (m_low eq unset) + (m_rest eq unset) + (m_q3 eq unset)
  let const.half = (m_rest - 0.15)/2
  let const.hold_errors = hold_errors + (m_low lt half)
  * therm3 must have fallen, or the case tested no hold
  let const.hold_errors = hold_errors + (m_q3 lt half)
  echo "hold from rest: droop low point $&m_low V, qb3 at $&t_check s $&m_q3 V"

  alterparam drooped = 1
  alterparam forced = 1
  alterparam count_start = 94
  alterparam t0 = 1
  reset
  tran 1n 160n
  let m_low = unset
  let m_q3 = unset
  meas tran m_low min v(droop) from=1n to=150n
  meas tran m_q3 min v(qb3) from=1n to=150n
  let const.measure_failures = measure_failures + (m_low eq unset) + (m_q3 eq unset)
  let const.hold_errors = hold_errors + (m_low lt half) + (m_q3 lt half)
  echo "hold at the end of the droop: droop low point $&m_low V, qb3 low point $&m_q3 V"
end

* Release: a droop just above the trip held 100 ns, and 150 mV droops held 0.5 and 1.5 time constants,
* each followed by a 150 mV rebound. droop must stay high until over rises and fall within 20 ns of it.
if (case_k ge 1) and (case_k le 3)
  compose case_dip values 0.1 0.15 0.15
  compose case_held values 100e-9 0 0
  let case_held[1] = 0.5*tau_s
  let case_held[2] = 1.5*tau_s
  let dip_k = case_dip[case_k - 1]
  let held_k = case_held[case_k - 1]
  let t_stop = 20n + held_k + 60n
  alterparam t0 = 20n
  alterparam dip = $&dip_k
  alterparam held = $&held_k
  alterparam rebound = 0.15
  reset
  tran 1n $&t_stop
  let m_over = unset
  let m_fall = unset
  let m_rest = unset
  meas tran m_rest find v(vdd) at=10n
  let level = m_rest/2
  meas tran m_over when v(over)=$&level rise=1
  meas tran m_fall when v(droop)=$&level fall=1
  let const.measure_failures = measure_failures + (m_over eq unset) + (m_fall eq unset) + (m_rest eq unset)
  if (m_over lt unset) and (m_fall lt unset)
    let gap_ns = (m_fall - m_over)*1e9
    let const.release_ns = gap_ns
    * a droop pin that fell before over rose lost its hold
    let const.hold_errors = hold_errors + (gap_ns lt 0)
    echo "release: dip $&dip_k V held $&held_k s, over at $&m_over s, droop falls $&gap_ns ns after"
  end
end

* Rearm: the count starts at 118 of its 123, so without a droop the hold ends about six clocks in, by
* 200 ns. A 20 ns droop at 35 ns, between the clock's edges, whose therm3 pulse is over long before,
* must restart the count and keep droop high to 300 ns.
if case_k eq 4
  alterparam forced = 1
  alterparam count_start = 118
  alterparam t0 = 1
  reset
  tran 1n 200n
  let m_start = unset
  let m_end = unset
  let m_rest = unset
  meas tran m_rest find v(vdd) at=4n
  meas tran m_start find v(droop) at=5n
  meas tran m_end find v(droop) at=195n
  let const.measure_failures = measure_failures + (m_start eq unset) + (m_end eq unset) + (m_rest eq unset)
  let const.half = m_rest/2
  * the forced state must give a hold that ends, or the case proves nothing
  let const.rearm_errors = rearm_errors + (m_start lt half) + (m_end gt half)
  echo "rearm without a droop: droop at 5 ns $&m_start V, at 195 ns $&m_end V"

  alterparam t0 = 35n
  alterparam held = 20n
  reset
  tran 1n 310n
  let m_low = unset
  let m_q3 = unset
  meas tran m_low min v(droop) from=5n to=300n
  meas tran m_q3 find v(qb3) at=150n
  let const.measure_failures = measure_failures + (m_low eq unset) + (m_q3 eq unset)
  let const.rearm_errors = rearm_errors + (m_low lt half) + (m_q3 lt half)
  echo "rearm: droop low point $&m_low V, qb3 at 150 ns $&m_q3 V"
end

* a measure that failed fails the case's rows
let hold_errors = hold_errors + measure_failures
let rearm_errors = rearm_errors + measure_failures
if measure_failures gt 0
  let release_ns = 1000
end
echo "measure_failures = $&measure_failures"
if case_k le 3
  echo "hold_errors = $&hold_errors"
end
if (case_k ge 1) and (case_k le 3)
  echo "release_ns = $&release_ns"
end
if case_k eq 4
  echo "rearm_errors = $&rearm_errors"
end
.endc

.end
