* Core alone after the trim search: a 200 mV droop step to the droop bit qb3, and how the cell on tap 7 tracks it

.include $ROOT/benches/core_fixture.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0.2 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

* Frozen copy of the cell for the threshold share. Its supply and master output are forced to what
* the cell on tap 7 shows before and 5 ns after the step, and a slow ramp of its tap up and down
* finds where the slave then switches. The frozen cell only sees static nodes, so the schematic serves.
* A DC sweep would need an operating point of the whole fixture at every point, which is fragile here.
.param frozen_vdd_value={vdd} frozen_vc_value={vdd/2}
Vfrozen_high frozen_high 0 {vdd}
Vfrozen_low frozen_low 0 0
Vfz frozen_vdd 0 {frozen_vdd_value}
Vfc xfrozen.vc 0 {frozen_vc_value}
Vft frozen_tap 0 PWL(0 {frozen_vdd_value/2-0.12} 200n {frozen_vdd_value/2+0.12} 400n {frozen_vdd_value/2-0.12})
Xfrozen frozen_vdd 0 frozen_tap frozen_low frozen_high frozen_low frozen_low frozen_low frozen_high
+ frozen_high frozen_high frozen_high frozen_low frozen_qb rds_bcmp
Cfrozen frozen_qb 0 10f

.control
save vdd qb3 qb4 xcore.xcell3.mid xcore.xcell3.vc frozen_qb frozen_tap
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

set step_plot = $curplot
setplot const
compose frozen_vdd_at values 0 0
compose frozen_vc_at values 0 0
compose frozen_th values 0 0
setplot $step_plot
let const.frozen_vdd_at[0] = d0
let const.frozen_vdd_at[1] = d5
let const.frozen_vc_at[0] = c0
let const.frozen_vc_at[1] = c5
setplot const
let frozen_k = 0
let frozen_half = 0
alterparam step_at = 1
while frozen_k lt 2
  let frozen_d = frozen_vdd_at[frozen_k]
  let frozen_c = frozen_vc_at[frozen_k]
  let const.frozen_half = frozen_d/2
  alterparam frozen_vdd_value = $&frozen_d
  alterparam frozen_vc_value = $&frozen_c
  reset
  tran 1n 400n
  meas tran frozen_up find v(frozen_tap) when v(frozen_qb)=$&frozen_half fall=1
  meas tran frozen_down find v(frozen_tap) when v(frozen_qb)=$&frozen_half rise=1
  let const.frozen_th[frozen_k] = (frozen_up + frozen_down)/2
  setplot const
  let frozen_k = frozen_k + 1
end
let share_fall_5ns = (frozen_th[1] - frozen_th[0])/(frozen_vdd_at[1] - frozen_vdd_at[0])
echo "share_fall_5ns = $&share_fall_5ns"
.endc

.end
