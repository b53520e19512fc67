* Power-up from forced bad states, synthesised logic of both domains, clk at 50 MHz

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/build/synth/rds_keep.spice
.include $ROOT/build/synth/rds_ctrl.spice
.include $ROOT/build/synth/rds_recover.spice
.include $ROOT/spice/rds_logic.spice
.include $ROOT/spice/rds_top.spice
.include $ROOT/benches/top_fixture.inc

Vrail rail 0 {vdd}
Rrail rail vdd 1

* pd falls 1 ns before a falling clk edge, which is the first edge that the release synchroniser
* takes, so the release comes about one clock period after pd
Vclk clk_src 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
Vrst rst_src 0 {vdd}
Vpd pd_src 0 PWL(0 {vdd} 13.8n {vdd} 14n 0)
Vcal cal_src 0 0

* Case parameters, set with alterparam from the case that the run takes. In the powered cases vdd_sw
* starts charged while pd is still high, standing in for flops that came up in bad states as the header
* turned on. Each case is a run of its own, so that the three share the cores.
.param power_case=0
Vcase power_case 0 {power_case}
.param powered=1 state=10 count=0 valid=0 ready_bit=1
.param on={powered*vdd}
.param state3={floor(state/8)-2*floor(state/16)} state2={floor(state/4)-2*floor(state/8)}
.param state1={floor(state/2)-2*floor(state/4)} state0={state-2*floor(state/2)}
.param count3={floor(count/8)-2*floor(count/16)} count2={floor(count/4)-2*floor(count/8)}
.param count1={floor(count/2)-2*floor(count/4)} count0={count-2*floor(count/2)}

* switched rail, after the fixture's line so that this one holds
.ic v(xtop.vdd_sw)={on}

* Kept state in rds_retain: bank0 = 5, bank1 = 11, select = 1, cal_ok = 1 (bank bit 3 is stored inverted),
* and the edge bits 4 to 7 at 1010 in bank0 and 0101 in bank1.
* signoff renames a drawn block's inner nets in probes on a top-level instance only, so these name the
* extracted nets (x1/n becomes x1_n) and hold only for the extracted block.
.ic v(xtop.xretain.xbank0_0_x)={vdd} v(xtop.xretain.xbank0_0_s)=0 v(xtop.bank0_0)={vdd}
.ic v(xtop.xretain.xbank0_1_x)=0 v(xtop.xretain.xbank0_1_s)={vdd} v(xtop.bank0_1)=0
.ic v(xtop.xretain.xbank0_2_x)={vdd} v(xtop.xretain.xbank0_2_s)=0 v(xtop.bank0_2)={vdd}
.ic v(xtop.xretain.xbank0_3_x)={vdd} v(xtop.xretain.xbank0_3_s)=0 v(xtop.bank0_3)={vdd}
.ic v(xtop.xretain.xbank1_0_x)={vdd} v(xtop.xretain.xbank1_0_s)=0 v(xtop.bank1_0)={vdd}
.ic v(xtop.xretain.xbank1_1_x)={vdd} v(xtop.xretain.xbank1_1_s)=0 v(xtop.bank1_1)={vdd}
.ic v(xtop.xretain.xbank1_2_x)=0 v(xtop.xretain.xbank1_2_s)={vdd} v(xtop.bank1_2)=0
.ic v(xtop.xretain.xbank1_3_x)=0 v(xtop.xretain.xbank1_3_s)={vdd} v(xtop.bank1_3)=0
.ic v(xtop.xretain.xbank0_4_x)={vdd} v(xtop.xretain.xbank0_4_s)=0 v(xtop.bank0_4)={vdd}
.ic v(xtop.xretain.xbank0_5_x)=0 v(xtop.xretain.xbank0_5_s)={vdd} v(xtop.bank0_5)=0
.ic v(xtop.xretain.xbank0_6_x)={vdd} v(xtop.xretain.xbank0_6_s)=0 v(xtop.bank0_6)={vdd}
.ic v(xtop.xretain.xbank0_7_x)=0 v(xtop.xretain.xbank0_7_s)={vdd} v(xtop.bank0_7)=0
.ic v(xtop.xretain.xbank1_4_x)=0 v(xtop.xretain.xbank1_4_s)={vdd} v(xtop.bank1_4)=0
.ic v(xtop.xretain.xbank1_5_x)={vdd} v(xtop.xretain.xbank1_5_s)=0 v(xtop.bank1_5)={vdd}
.ic v(xtop.xretain.xbank1_6_x)=0 v(xtop.xretain.xbank1_6_s)={vdd} v(xtop.bank1_6)=0
.ic v(xtop.xretain.xbank1_7_x)={vdd} v(xtop.xretain.xbank1_7_s)=0 v(xtop.bank1_7)={vdd}
.ic v(xtop.xretain.xselect_x)={vdd} v(xtop.xretain.xselect_s)=0 v(xtop.select)={vdd}
.ic v(xtop.xretain.xcal_ok_x)={vdd} v(xtop.xretain.xcal_ok_s)=0 v(cal_ok)={vdd}

* release synchroniser at 00, clock high while pd is high
.ic v(xtop.xlogic.xkeep.sync_0)=0 v(xtop.xlogic.xkeep.xsync_0_reg.net5)=0 v(xtop.xlogic.xkeep.xsync_0_reg.net4)=0
+ v(xtop.xlogic.xkeep.xsync_0_reg.net1)={vdd} v(xtop.xlogic.xkeep.xsync_0_reg.net2)={vdd}
+ v(xtop.xlogic.xkeep.xsync_0_reg.net6)={vdd}
.ic v(xtop.awake)=0 v(xtop.xlogic.xkeep.xawake_reg.net5)=0 v(xtop.xlogic.xkeep.xawake_reg.net4)=0
+ v(xtop.xlogic.xkeep.xawake_reg.net1)={vdd} v(xtop.xlogic.xkeep.xawake_reg.net2)={vdd}
+ v(xtop.xlogic.xkeep.xawake_reg.net6)={vdd}

* rds_recover with a hold under way, caught and counting high, in the powered cases
.ic v(xtop.xlogic.xrecover.caught)={on} v(xtop.xlogic.xrecover.xcaught_reg.net5)={on}
+ v(xtop.xlogic.xrecover.xcaught_reg.net4)={on} v(xtop.xlogic.xrecover.xcaught_reg.net1)={vdd-on}
+ v(xtop.xlogic.xrecover.xcaught_reg.net2)={vdd-on} v(xtop.xlogic.xrecover.xcaught_reg.net6)={vdd-on}
.ic v(xtop.xlogic.xrecover.counting)={on} v(xtop.xlogic.xrecover.xcounting_reg.net5)={on}
+ v(xtop.xlogic.xrecover.xcounting_reg.net4)={on} v(xtop.xlogic.xrecover.xcounting_reg.net1)={vdd-on}
+ v(xtop.xlogic.xrecover.xcounting_reg.net2)={vdd-on} v(xtop.xlogic.xrecover.xcounting_reg.net6)={vdd-on}

* Switched flops, all at 0 V in the unpowered case. We hold the clock gate latch open, so that
* gclk is high with the NAND2 output and the masters hold the forced values too.
.ic v(xtop.xlogic.xctrl.gate_latched)={on} v(xtop.xlogic.xctrl.xgate_latched_reg.qint)={on}
+ v(xtop.xlogic.xctrl.xgate_latched_reg.qint_b)=0
.ic v(xtop.xlogic.xctrl.state_3)={on*state3} v(xtop.xlogic.xctrl.xstate_3_reg.net5)={on*state3}
+ v(xtop.xlogic.xctrl.xstate_3_reg.net4)={on*state3} v(xtop.xlogic.xctrl.xstate_3_reg.net1)={on*(1-state3)}
+ v(xtop.xlogic.xctrl.xstate_3_reg.net2)={on*(1-state3)} v(xtop.xlogic.xctrl.xstate_3_reg.net6)={on*(1-state3)}
.ic v(xtop.xlogic.xctrl.state_2)={on*state2} v(xtop.xlogic.xctrl.xstate_2_reg.net5)={on*state2}
+ v(xtop.xlogic.xctrl.xstate_2_reg.net4)={on*state2} v(xtop.xlogic.xctrl.xstate_2_reg.net1)={on*(1-state2)}
+ v(xtop.xlogic.xctrl.xstate_2_reg.net2)={on*(1-state2)} v(xtop.xlogic.xctrl.xstate_2_reg.net6)={on*(1-state2)}
.ic v(xtop.xlogic.xctrl.state_1)={on*state1} v(xtop.xlogic.xctrl.xstate_1_reg.net5)={on*state1}
+ v(xtop.xlogic.xctrl.xstate_1_reg.net4)={on*state1} v(xtop.xlogic.xctrl.xstate_1_reg.net1)={on*(1-state1)}
+ v(xtop.xlogic.xctrl.xstate_1_reg.net2)={on*(1-state1)} v(xtop.xlogic.xctrl.xstate_1_reg.net6)={on*(1-state1)}
.ic v(xtop.xlogic.xctrl.state_0)={on*state0} v(xtop.xlogic.xctrl.xstate_0_reg.net5)={on*state0}
+ v(xtop.xlogic.xctrl.xstate_0_reg.net4)={on*state0} v(xtop.xlogic.xctrl.xstate_0_reg.net1)={on*(1-state0)}
+ v(xtop.xlogic.xctrl.xstate_0_reg.net2)={on*(1-state0)} v(xtop.xlogic.xctrl.xstate_0_reg.net6)={on*(1-state0)}
.ic v(xtop.xlogic.xctrl.count_3)={on*count3} v(xtop.xlogic.xctrl.xcount_3_reg.net5)={on*count3}
+ v(xtop.xlogic.xctrl.xcount_3_reg.net4)={on*count3} v(xtop.xlogic.xctrl.xcount_3_reg.net1)={on*(1-count3)}
+ v(xtop.xlogic.xctrl.xcount_3_reg.net2)={on*(1-count3)} v(xtop.xlogic.xctrl.xcount_3_reg.net6)={on*(1-count3)}
.ic v(xtop.xlogic.xctrl.count_2)={on*count2} v(xtop.xlogic.xctrl.xcount_2_reg.net5)={on*count2}
+ v(xtop.xlogic.xctrl.xcount_2_reg.net4)={on*count2} v(xtop.xlogic.xctrl.xcount_2_reg.net1)={on*(1-count2)}
+ v(xtop.xlogic.xctrl.xcount_2_reg.net2)={on*(1-count2)} v(xtop.xlogic.xctrl.xcount_2_reg.net6)={on*(1-count2)}
.ic v(xtop.xlogic.xctrl.count_1)={on*count1} v(xtop.xlogic.xctrl.xcount_1_reg.net5)={on*count1}
+ v(xtop.xlogic.xctrl.xcount_1_reg.net4)={on*count1} v(xtop.xlogic.xctrl.xcount_1_reg.net1)={on*(1-count1)}
+ v(xtop.xlogic.xctrl.xcount_1_reg.net2)={on*(1-count1)} v(xtop.xlogic.xctrl.xcount_1_reg.net6)={on*(1-count1)}
.ic v(xtop.xlogic.xctrl.count_0)={on*count0} v(xtop.xlogic.xctrl.xcount_0_reg.net5)={on*count0}
+ v(xtop.xlogic.xctrl.xcount_0_reg.net4)={on*count0} v(xtop.xlogic.xctrl.xcount_0_reg.net1)={on*(1-count0)}
+ v(xtop.xlogic.xctrl.xcount_0_reg.net2)={on*(1-count0)} v(xtop.xlogic.xctrl.xcount_0_reg.net6)={on*(1-count0)}
.ic v(xtop.xlogic.xctrl.valid)={on*valid} v(xtop.xlogic.xctrl.xvalid_reg.net5)={on*valid}
+ v(xtop.xlogic.xctrl.xvalid_reg.net4)={on*valid} v(xtop.xlogic.xctrl.xvalid_reg.net1)={on*(1-valid)}
+ v(xtop.xlogic.xctrl.xvalid_reg.net2)={on*(1-valid)} v(xtop.xlogic.xctrl.xvalid_reg.net6)={on*(1-valid)}
.ic v(xtop.xlogic.xctrl.ready)={on*ready_bit} v(xtop.xlogic.xctrl.xready_reg.net5)={on*ready_bit}
+ v(xtop.xlogic.xctrl.xready_reg.net4)={on*ready_bit} v(xtop.xlogic.xctrl.xready_reg.net1)={on*(1-ready_bit)}
+ v(xtop.xlogic.xctrl.xready_reg.net2)={on*(1-ready_bit)} v(xtop.xlogic.xctrl.xready_reg.net6)={on*(1-ready_bit)}

* The unpowered case found no operating point at slow, with the switched domain's inner nodes held
* only by leakage. A 1 Gohm shunt at every node gives them a path, about 1 nA at the rail.
.option rshunt=1e9

.control
save vdd pd xtop.vdd_sw xtop.awake ready droop over cal_ok trim0 trim1 trim2 trim3
save xtop.xlogic.xctrl.state_3 xtop.xlogic.xctrl.state_2 xtop.xlogic.xctrl.state_1 xtop.xlogic.xctrl.state_0
save xtop.xlogic.xctrl.count_3 xtop.xlogic.xctrl.count_2 xtop.xlogic.xctrl.count_1 xtop.xlogic.xctrl.count_0
save xtop.xlogic.xctrl.valid xtop.xlogic.xctrl.ready xtop.xlogic.xkeep.sync_0
save xtop.xlogic.xrecover.caught xtop.xlogic.xrecover.counting
save xtop.bank0_4 xtop.bank0_5 xtop.bank0_6 xtop.bank0_7 xtop.bank1_4 xtop.bank1_5 xtop.bank1_6 xtop.bank1_7

* FINISH; CHECK at the last count with valid high; unpowered domain for the inrush
setplot const
compose case_powered values 1 1 0
compose case_state values 10 2 0
compose case_count values 0 15 0
compose case_valid values 0 1 0
compose case_ready values 1 1 0
compose case_stop values 200e-9 200e-9 120e-9
* kept pins trim0 trim1 trim2 trim3 cal_ok: trim 11, cal_ok 1
compose pin_expect values 1 1 0 1 1
let unset = 1e30
let case_k = @vcase[dc]
let case_p = case_powered[case_k]
let case_s = case_state[case_k]
let case_c = case_count[case_k]
let case_v = case_valid[case_k]
let case_r = case_ready[case_k]
let stop = case_stop[case_k]
alterparam powered = $&case_p
alterparam state = $&case_s
alterparam count = $&case_c
alterparam valid = $&case_v
alterparam ready_bit = $&case_r
reset
tran 0.5n $&stop

let m_level = unset
meas tran m_level avg v(vdd) from=4n to=13n
let half = m_level/2
let low_limit = 0.2*m_level
let high_limit = 0.8*m_level
let m_vdd_min = unset
meas tran m_vdd_min min v(vdd) from=13.8n to=$&stop
let m_pd_fall = unset
meas tran m_pd_fall when v(pd)=$&half fall=1
let m_release = unset
meas tran m_release when v(xtop.awake)=$&half rise=1
let measure_failures = (m_level eq unset) + (m_vdd_min eq unset) + (m_pd_fall eq unset) + (m_release eq unset)
let dip_mv = (m_level - m_vdd_min)*1e3
let release_ns = (m_release - m_pd_fall)*1e9

* the kept pins must stay near their rails for the whole run
let trim_errors = 0
let cal_ok_errors = 0
let pin_k = 0
foreach pin trim0 trim1 trim2 trim3 cal_ok
  let m_low = unset
  let m_high = unset
  meas tran m_low min v($pin) from=0 to=$&stop
  meas tran m_high max v($pin) from=0 to=$&stop
  let measure_failures = measure_failures + (m_low eq unset) + (m_high eq unset)
  if pin_expect[pin_k] eq 1
    let bad = m_low lt high_limit
  else
    let bad = m_high gt low_limit
  end
  if pin_k lt 4
    let trim_errors = trim_errors + bad
  else
    let cal_ok_errors = cal_ok_errors + bad
  end
  let pin_k = pin_k + 1
end

* the kept edge bits, which reach no pin, must stay near their rails too
compose edge_expect values 1 0 1 0 0 1 0 1
let edge_errors = 0
let edge_k = 0
foreach node xtop.bank0_4 xtop.bank0_5 xtop.bank0_6 xtop.bank0_7 xtop.bank1_4 xtop.bank1_5 xtop.bank1_6 xtop.bank1_7
  let m_low = unset
  let m_high = unset
  meas tran m_low min v($node) from=0 to=$&stop
  meas tran m_high max v($node) from=0 to=$&stop
  let measure_failures = measure_failures + (m_low eq unset) + (m_high eq unset)
  if edge_expect[edge_k] eq 1
    let edge_errors = edge_errors + (m_low lt high_limit)
  else
    let edge_errors = edge_errors + (m_high gt low_limit)
  end
  let edge_k = edge_k + 1
end

* ready and the flags must not rise
let rises = 0
let peak_mv = 0
foreach pin ready droop over
  let m_high = unset
  meas tran m_high max v($pin) from=0 to=$&stop
  let measure_failures = measure_failures + (m_high eq unset)
  let rises = rises + (m_high gt half)
  if m_high*1e3 gt peak_mv
    let peak_mv = m_high*1e3
  end
end

* the forced states must be there at the start, or the case proves nothing
let flop_expect = vector(12)
let flop_expect[0] = floor(case_s/8) - 2*floor(case_s/16)
let flop_expect[1] = floor(case_s/4) - 2*floor(case_s/8)
let flop_expect[2] = floor(case_s/2) - 2*floor(case_s/4)
let flop_expect[3] = case_s - 2*floor(case_s/2)
let flop_expect[4] = floor(case_c/8) - 2*floor(case_c/16)
let flop_expect[5] = floor(case_c/4) - 2*floor(case_c/8)
let flop_expect[6] = floor(case_c/2) - 2*floor(case_c/4)
let flop_expect[7] = case_c - 2*floor(case_c/2)
let flop_expect[8] = case_v
let flop_expect[9] = case_r
let flop_expect[10] = case_p
let flop_expect[11] = case_p
let flop_k = 0
let force_errors = 0
foreach node xtop.xlogic.xctrl.state_3 xtop.xlogic.xctrl.state_2 xtop.xlogic.xctrl.state_1 xtop.xlogic.xctrl.state_0 xtop.xlogic.xctrl.count_3 xtop.xlogic.xctrl.count_2 xtop.xlogic.xctrl.count_1 xtop.xlogic.xctrl.count_0 xtop.xlogic.xctrl.valid xtop.xlogic.xctrl.ready xtop.xlogic.xrecover.caught xtop.xlogic.xrecover.counting
  let start = v($node)[0]
  if flop_expect[flop_k] eq 1
    let force_errors = force_errors + (start lt high_limit)
  else
    let force_errors = force_errors + (start gt low_limit)
  end
  let flop_k = flop_k + 1
end
let force_errors = force_errors + (v(xtop.xlogic.xkeep.sync_0)[0] gt low_limit) + (v(xtop.awake)[0] gt low_limit)
if case_p eq 1
  let force_errors = force_errors + (v(xtop.vdd_sw)[0] lt 0.99*m_level)
else
  let force_errors = force_errors + (v(xtop.vdd_sw)[0] gt 0.01*m_level)
end

let m_sw = unset
meas tran m_sw find v(xtop.vdd_sw) at=$&m_release
let measure_failures = measure_failures + (m_sw eq unset)

* vdd_sw charge time, in the unpowered case
if case_p eq 0
  let m_charge = unset
  let sw_ninety = 0.9*m_level
  meas tran m_charge when v(xtop.vdd_sw)=$&sw_ninety rise=1
  let measure_failures = measure_failures + (m_charge eq unset)
  let charge_ns = (m_charge - m_pd_fall)*1e9
end

let errors = trim_errors + cal_ok_errors + edge_errors + rises + force_errors + measure_failures
echo "trim_errors = $&trim_errors"
echo "cal_ok_errors = $&cal_ok_errors"
echo "edge_errors = $&edge_errors"
echo "rises = $&rises"
echo "force_errors = $&force_errors"
echo "measure_failures = $&measure_failures"
echo "errors = $&errors"
echo "dip_mv = $&dip_mv"
echo "peak_mv = $&peak_mv"
echo "release_ns = $&release_ns"
echo "release_sw_v = $&m_sw"
if case_p eq 0
  echo "charge_ns = $&charge_ns"
end
.endc
.end
