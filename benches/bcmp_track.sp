* rds_bcmp tracking of supply steps, kick on the tap, delay at 30 mV overdrive

.param vtap={vdd/2} dstep=0 ron=1 son=0
.param t1=1.5u t2=2u t3=3u t4=3.5u t5=4.5u

* steps of -200 mV at t1 and +200 mV at t3, each undone 500 ns later, then dstep at t5
Vrail rail 0 PWL(0 {vdd} {t1} {vdd} {t1+0.2n} {vdd-0.2*son} {t2} {vdd-0.2*son} {t2+0.2n} {vdd}
+ {t3} {vdd} {t3+0.2n} {vdd+0.2*son} {t4} {vdd+0.2*son} {t4+0.2n} {vdd} {t5} {vdd} {t5+0.2n} {vdd-dstep})
Rrail rail vdd 1
Vbench vbench 0 {vdd}

* trim code and power-down through kit buffers from the bench supply
.param code=8
Vs0 s0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vs1 s1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs2 s2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs3 s3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vsb0 sb0 0 {vdd-vdd*(floor(code/1)-2*floor(code/2))}
Vsb1 sb1 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
Vsb2 sb2 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
Vsb3 sb3 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd0 trim0 s0 vbench 0 sg13g2_buf_1
Xd1 trim1 s1 vbench 0 sg13g2_buf_1
Xd2 trim2 s2 vbench 0 sg13g2_buf_1
Xd3 trim3 s3 vbench 0 sg13g2_buf_1
Xdb0 trimb0 sb0 vbench 0 sg13g2_buf_1
Xdb1 trimb1 sb1 vbench 0 sg13g2_buf_1
Xdb2 trimb2 sb2 vbench 0 sg13g2_buf_1
Xdb3 trimb3 sb3 vbench 0 sg13g2_buf_1
Xdpd pd lo vbench 0 sg13g2_buf_1
Xdpdb pdb hi vbench 0 sg13g2_buf_1

* Tap held from the bench supply through the ladder's Thevenin (50 kOhm, 0.8 pF). Its source does not
* follow vdd, so whatever the tap does in the first ns after a supply step comes through the cell.
Vtsrc tsrc0 0 {vtap}
Vramp tsrc tsrc0 PWL(0 {-0.15*ron} 0.5u {-0.15*ron} 4.5u {0.15*ron} 8.5u {-0.15*ron})
Xrt tsrc tap sub! rhigh w=1e-6 l=36e-6 m=1 b=0
Xct tap 0 cap_cmim w=23e-6 l=23e-6 m=1
Vsub sub! 0 0

Xdut vdd 0 tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 qb rds_bcmp
Cload qb 0 10f

* Frozen copy for the threshold share. Its supply and master output are forced to what the DUT
* shows at a given time, and a DC sweep of its tap finds where the slave then switches.
Vfz frozen_vdd 0 {vdd}
Vfc xfrozen.vc 0 {vdd/2}
Vft frozen_tap 0 {vdd/2}
Xfrozen frozen_vdd 0 frozen_tap pd pdb trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 frozen_qb rds_bcmp
Cfrozen frozen_qb 0 10f

.control
save v(vdd) v(tap) v(qb) v(xdut.mid) v(xdut.vc) v(tsrc) v(frozen_qb)
* threshold at the corner's supply from a slow ramp of the tap source, up and down
tran 5n 8.5u
meas tran vd0 find v(vdd) at=0.4u
let hq = vd0/2
meas tran tup find v(tap) when v(qb)=$&hq fall=1 from=0.6u
meas tran tdown find v(tap) when v(qb)=$&hq rise=1 from=4.5u
let th = (tup + tdown)/2
* the step that moves the VDD/2 node 70 mV down, for 30 mV of overdrive from 40 mV below threshold
let vt = th - 0.04
let hstep = vd0 - 0.07
let hq2 = (vd0 - 0.14)/2
set vtset = $&vt
set hs = $&hstep
set hq2s = $&hq2
set ths = $&th
alterparam vtap = $vtset
alterparam ron = 0
alterparam dstep = 0.14
alterparam son = 1
reset
tran 0.1n 5u
meas tran c0 find v(xdut.vc) at=1.499u
meas tran c5 find v(xdut.vc) at=1.505u
meas tran c50 find v(xdut.vc) at=1.55u
meas tran cr0 find v(xdut.vc) at=2.999u
meas tran cr5 find v(xdut.vc) at=3.005u
meas tran cr50 find v(xdut.vc) at=3.05u
meas tran m0 find v(xdut.mid) at=1.499u
meas tran d0 find v(vdd) at=1.499u
meas tran m5 find v(xdut.mid) at=1.505u
meas tran d5 find v(vdd) at=1.505u
meas tran m50 find v(xdut.mid) at=1.55u
meas tran d50 find v(vdd) at=1.55u
meas tran r0 find v(xdut.mid) at=2.999u
meas tran e0 find v(vdd) at=2.999u
meas tran r5 find v(xdut.mid) at=3.005u
meas tran e5 find v(vdd) at=3.005u
meas tran r50 find v(xdut.mid) at=3.05u
meas tran e50 find v(vdd) at=3.05u
* kick from the +200 mV step, where the slave does not switch and add its own swing
meas tran k0 find v(tap) at=2.999u
meas tran k2 find v(tap) at=3.002u
meas tran tstep when v(vdd)=$hs fall=1 from=4.4u
meas tran tq when v(qb)=$hq2s fall=1 from=4.4u
let rho_fall_5ns = (m5 - m0)/(d5 - d0)
let rho_fall_50ns = (m50 - m0)/(d50 - d0)
let rho_rise_5ns = (r5 - r0)/(e5 - e0)
let rho_rise_50ns = (r50 - r0)/(e50 - e0)
let kick = (k2 - k0)/(e5 - e0)
let delay = (tq - tstep)*1e9
let thmv = $ths*1000
echo "threshold_mv = $&thmv"
echo "rho_fall_5ns = $&rho_fall_5ns"
echo "rho_fall_50ns = $&rho_fall_50ns"
echo "rho_rise_5ns = $&rho_rise_5ns"
echo "rho_rise_50ns = $&rho_rise_50ns"
echo "kick = $&kick"
echo "delay_ns = $&delay"

* slave threshold with the state frozen before each step and 5 ns and 50 ns after it
set step_plot = $curplot
setplot const
compose frozen_vdd_at values 0 0 0 0 0 0
compose frozen_vc_at values 0 0 0 0 0 0
compose frozen_th values 0 0 0 0 0 0
setplot $step_plot
let const.frozen_vdd_at[0] = d0
let const.frozen_vdd_at[1] = d5
let const.frozen_vdd_at[2] = d50
let const.frozen_vdd_at[3] = e0
let const.frozen_vdd_at[4] = e5
let const.frozen_vdd_at[5] = e50
let const.frozen_vc_at[0] = c0
let const.frozen_vc_at[1] = c5
let const.frozen_vc_at[2] = c50
let const.frozen_vc_at[3] = cr0
let const.frozen_vc_at[4] = cr5
let const.frozen_vc_at[5] = cr50
setplot const
let frozen_k = 0
while frozen_k lt 6
  let frozen_d = frozen_vdd_at[frozen_k]
  let frozen_c = frozen_vc_at[frozen_k]
  let frozen_half = frozen_d/2
  let frozen_from = frozen_half - 0.25
  let frozen_to = frozen_half + 0.25
  alter Vfz dc = $&frozen_d
  alter Vfc dc = $&frozen_c
  dc Vft $&frozen_from $&frozen_to 0.25m
  meas dc frozen_cross find v(frozen_tap) when v(frozen_qb)=$&frozen_half cross=1
  let const.frozen_th[frozen_k] = frozen_cross
  setplot const
  let frozen_k = frozen_k + 1
end
let share_fall_5ns = (frozen_th[1] - frozen_th[0])/(frozen_vdd_at[1] - frozen_vdd_at[0])
let share_fall_50ns = (frozen_th[2] - frozen_th[0])/(frozen_vdd_at[2] - frozen_vdd_at[0])
let share_rise_5ns = (frozen_th[4] - frozen_th[3])/(frozen_vdd_at[4] - frozen_vdd_at[3])
let share_rise_50ns = (frozen_th[5] - frozen_th[3])/(frozen_vdd_at[5] - frozen_vdd_at[3])
echo "share_fall_5ns = $&share_fall_5ns"
echo "share_fall_50ns = $&share_fall_50ns"
echo "share_rise_5ns = $&share_rise_5ns"
echo "share_rise_50ns = $&share_rise_50ns"
.endc
.end
