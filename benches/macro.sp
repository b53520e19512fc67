* Whole macro with its logic co-simulated as RTL: wake, calibrate, droop and overshoot steps

.include $ROOT/spice/rds_core.spice
.include $ROOT/spice/rds_logic_cosim.spice
.include $ROOT/spice/rds_top.spice
.include $ROOT/benches/top_fixture.inc

* monitored rail through 1 ohm, 200 ps edges
.param t1=15.2u t2=16.7u t3=18.2u hold=100n edge=200p
Vrail rail 0 PWL(0 {vdd}
+ {t1} {vdd} {t1+edge} {vdd-0.15} {t1+hold} {vdd-0.15} {t1+hold+edge} {vdd}
+ {t2} {vdd} {t2+edge} {vdd-0.3} {t2+hold} {vdd-0.3} {t2+hold+edge} {vdd}
+ {t3} {vdd} {t3+edge} {vdd+0.15} {t3+hold} {vdd+0.15} {t3+hold+edge} {vdd})
Rrail rail vdd 1

* stimulus, 50 MHz clock
Vclk clk_src 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
* rst_n pulses low after the start, so that the always-on latches reset on its level
Vrst rst_src 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 100n 0 100.2n {vdd})
Vpd pd_src 0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
Vcal cal_src 0 PWL(0 0 3.7u 0 3.7002u {vdd} 3.9u {vdd} 3.9002u 0)

* ngspice's own tolerance, since the checks read codes and edges. Trap stops with 'timestep too small'
* during the trim sweep. Gear runs through with a logic delay of 1 ns, longer than the step ceiling.
.option reltol=1e-3 method=gear
.param ctrl_delay=1n

.control
save vdd code0 code1 code2 droop over ready cal_ok trim0 trim1 trim2 trim3
* A 2 or 5 ns step ceiling stopped with 'timestep too small' at 0.78 us with the logic at transistor
* level, so the ceiling stays at 1 ns. The run goes on 20 ns past the last check, which a measure at the
* very end would miss.
tran 1n 19.72u
let half = 0.5*v(vdd)

* checks: time, expected code, droop, over, ready
compose chk_time values 3.6u 15u 15.215u 16.7u 16.715u 18.2u 18.215u 19.7u
compose chk_code values 3 3 4 3 5 3 2 3
compose chk_droop values 0 0 1 0 1 0 0 0
compose chk_over values 0 0 0 0 0 0 1 0
let errors = 0
let i = 0
while i lt length(chk_time)
  let t = chk_time[i]
  meas tran m_c0 find v(code0) at=$&t
  meas tran m_c1 find v(code1) at=$&t
  meas tran m_c2 find v(code2) at=$&t
  meas tran m_dr find v(droop) at=$&t
  meas tran m_ov find v(over) at=$&t
  meas tran m_rd find v(ready) at=$&t
  meas tran m_vd find v(vdd) at=$&t
  let th = m_vd/2
  let code = (m_c0 gt th) + 2*(m_c1 gt th) + 4*(m_c2 gt th)
  let bad = (code ne chk_code[i]) + ((m_dr gt th) ne chk_droop[i]) + ((m_ov gt th) ne chk_over[i]) + (m_rd lt th)
  echo "check at $&t: code $&code droop $&m_dr over $&m_ov ready $&m_rd, $&bad wrong"
  let errors = errors + bad
  let i = i + 1
end

* calibration result
meas tran m_ok find v(cal_ok) at=15u
meas tran m_t0 find v(trim0) at=15u
meas tran m_t1 find v(trim1) at=15u
meas tran m_t2 find v(trim2) at=15u
meas tran m_t3 find v(trim3) at=15u
let trim = (m_t0 gt 0.6) + 2*(m_t1 gt 0.6) + 4*(m_t2 gt 0.6) + 8*(m_t3 gt 0.6)
let errors = errors + (m_ok lt 0.6)
meas tran ready_at when v(ready)=0.6 rise=1
let wake_us = (ready_at - 200n)*1e6
echo "trim = $&trim"
echo "cal_ok = $&m_ok"
echo "wake_us = $&wake_us"
echo "errors = $&errors"
.endc
.end
