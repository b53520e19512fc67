* Detection delay for a droop to 0.9 V from the low end of the static range

.include $ROOT/benches/core_fixture.inc

* monitored rail through 1 ohm, 200 ps edges, down to 0.9 V
.param step_at=1 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} 0.9)
Rrail rail vdd 1

.control
save vdd qb3 qb4 droop
.include $ROOT/benches/trim_search.inc

alterparam step_at = 50n
reset
tran 1n 200n
meas tran v_before find v(vdd) at=45n
meas tran v_after find v(vdd) at=100n
let v_mid = (v_before + v_after)/2
let flag_mid = v_after/2
meas tran t_step when v(vdd)=$&v_mid fall=1
meas tran t_rise when v(droop)=$&flag_mid rise=1
let delay_ns = (t_rise - t_step)/1n
echo "delay_ns = $&delay_ns"
.endc

.end
