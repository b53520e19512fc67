* Detection delay and flag hold after a 200 mV droop step

.include $ROOT/benches/core_fixture.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0.2 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

.control
save vdd qb3 qb4 droop
.include $ROOT/benches/trim_search.inc

* 200 mV step at 50 ns
alterparam step_at = 50n
reset
tran 1n 1.5u
meas tran v_before find v(vdd) at=45n
meas tran v_after find v(vdd) at=100n
let v_mid = (v_before + v_after)/2
let flag_mid = v_after/2
meas tran t_step when v(vdd)=$&v_mid fall=1
meas tran t_rise when v(droop)=$&flag_mid rise=1
meas tran t_fall when v(droop)=$&flag_mid fall=1
let delay_ns = (t_rise - t_step)/1n
let hold_ns = (t_fall - t_rise)/1n
echo "delay_ns = $&delay_ns"
echo "hold_ns = $&hold_ns"
.endc

.end
