* rds_bcmp tracking of supply steps, kick on the tap, delay at 30 mV overdrive

.param vtap={vdd/2} dstep=0 ron=1 son=0
.param t1=1.5u t2=2u t3=3u t4=3.5u t5=4.5u

* steps of -200 mV at t1 and +200 mV at t3, each undone 500 ns later, then dstep at t5
Vrail rail 0 PWL(0 {vdd} {t1} {vdd} {t1+0.2n} {vdd-0.2*son} {t2} {vdd-0.2*son} {t2+0.2n} {vdd}
+ {t3} {vdd} {t3+0.2n} {vdd+0.2*son} {t4} {vdd+0.2*son} {t4+0.2n} {vdd} {t5} {vdd} {t5+0.2n} {vdd-dstep})
Rrail rail vdd 1
Vbench vbench 0 {vdd}

* code 8 and power-down through kit buffers from the bench supply
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd0 trim0 lo vbench 0 sg13g2_buf_1
Xd1 trim1 lo vbench 0 sg13g2_buf_1
Xd2 trim2 lo vbench 0 sg13g2_buf_1
Xd3 trim3 hi vbench 0 sg13g2_buf_1
Xdb0 trimb0 hi vbench 0 sg13g2_buf_1
Xdb1 trimb1 hi vbench 0 sg13g2_buf_1
Xdb2 trimb2 hi vbench 0 sg13g2_buf_1
Xdb3 trimb3 lo vbench 0 sg13g2_buf_1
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

.control
save v(vdd) v(tap) v(qb) v(xdut.mid) v(tsrc)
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
.endc
.end
