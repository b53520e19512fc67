* Core alone after the trim search: a 200 mV droop step to the droop bit qb3, and how the cell on tap 7 tracks it

* the drawn core with the encoder and clamp loads on its outputs, and no power domains
.include $ROOT/benches/core_load.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0.2 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

.control
save vdd qb3 qb4 xcore.xcell3.mid xcore.xcell3.vc
.include $ROOT/benches/trim_search.inc

alterparam step_at = 50n
reset
tran 1n 200n
meas tran v_before find v(vdd) at=45n
meas tran v_after find v(vdd) at=100n
let v_mid = (v_before + v_after)/2
let bit_mid = v_after/2
meas tran t_step when v(vdd)=$&v_mid fall=1
meas tran t_bit when v(qb3)=$&bit_mid fall=1
let delay_ns = (t_bit - t_step)/1n
echo "delay_ns = $&delay_ns"

* VDD/2 node and master output of the cell on tap 7, 1 ns before and 5 ns after the step
meas tran d0 find v(vdd) at=49n
meas tran d5 find v(vdd) at=55n
meas tran m0 find v(xcore.xcell3.mid) at=49n
meas tran m5 find v(xcore.xcell3.mid) at=55n
meas tran c0 find v(xcore.xcell3.vc) at=49n
meas tran c5 find v(xcore.xcell3.vc) at=55n
let rho_fall_5ns = (m5 - m0)/(d5 - d0)
let vc_fall_5ns = (c5 - c0)/(d5 - d0)
echo "rho_fall_5ns = $&rho_fall_5ns"
echo "vc_fall_5ns = $&vc_fall_5ns"

.endc

.end
