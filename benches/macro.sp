* Whole macro with its co-simulated controller: wake, calibrate, droop and overshoot steps

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/spice/rds_ctrl_cosim.spice
.include $ROOT/spice/rds_top.spice

* monitored rail through 1 ohm, 200 ps edges
.param t1=26.5u t2=29u t3=31.5u hold=100n edge=200p
Vrail rail 0 PWL(0 {vdd}
+ {t1} {vdd} {t1+edge} {vdd-0.15} {t1+hold} {vdd-0.15} {t1+hold+edge} {vdd}
+ {t2} {vdd} {t2+edge} {vdd-0.3} {t2+hold} {vdd-0.3} {t2+hold+edge} {vdd}
+ {t3} {vdd} {t3+edge} {vdd+0.15} {t3+hold} {vdd+0.15} {t3+hold+edge} {vdd})
Rrail rail vdd 1

* bench supply for the stimulus drivers
Vbench vbench 0 {vdd}

* stimulus, 50 MHz clock
Vclk clk_src 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
* rst_n falls after the start, because the co-simulated RTL resets only on an edge of rst_n
Vrst rst_src 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 100n 0 100.2n {vdd})
Vpd pd_src 0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
Vcal cal_src 0 PWL(0 0 4u 0 4.0002u {vdd} 4.2u {vdd} 4.2002u 0)
Xdrv_clk clk clk_src vbench 0 sg13g2_buf_1
Xdrv_rst rst_n rst_src vbench 0 sg13g2_buf_1
Xdrv_pd pd pd_src vbench 0 sg13g2_buf_1
Xdrv_cal cal_start cal_src vbench 0 sg13g2_buf_1

Xtop vdd 0 clk rst_n pd cal_start
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over ready cal_ok trim0 trim1 trim2 trim3 rds_top

* 10 fF on every output
C0 therm0 0 10f
C1 therm1 0 10f
C2 therm2 0 10f
C3 therm3 0 10f
C4 therm4 0 10f
C5 therm5 0 10f
C6 therm6 0 10f
C7 code0 0 10f
C8 code1 0 10f
C9 code2 0 10f
C10 droop 0 10f
C11 over 0 10f
C12 ready 0 10f
C13 cal_ok 0 10f
C14 trim0 0 10f
C15 trim1 0 10f
C16 trim2 0 10f
C17 trim3 0 10f

.control
save vdd code0 code1 code2 droop over ready cal_ok trim0 trim1 trim2 trim3
tran 1n 34u
let half = 0.5*v(vdd)

* checks: time, expected code, droop, over, ready
compose chk_time values 3.6u 26u 26.515u 29u 29.015u 31.5u 31.515u 34u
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
meas tran m_ok find v(cal_ok) at=26u
meas tran m_t0 find v(trim0) at=26u
meas tran m_t1 find v(trim1) at=26u
meas tran m_t2 find v(trim2) at=26u
meas tran m_t3 find v(trim3) at=26u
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
