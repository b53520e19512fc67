* Detection delay and flag hold after a 200 mV droop step

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0.2 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

* bench supply for the stimulus drivers
Vbench vbench 0 {vdd}

* trim code, swept by the trim search
.param trim_sweep=1 trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
Vtrim0 trim0_src 0 PULSE({(1-trim_sweep)*trim_b0*vdd} {(trim_sweep+(1-trim_sweep)*trim_b0)*vdd} 700n 200p 200p 699.8n 1400n)
Vtrim1 trim1_src 0 PULSE({(1-trim_sweep)*trim_b1*vdd} {(trim_sweep+(1-trim_sweep)*trim_b1)*vdd} 1400n 200p 200p 1399.8n 2800n)
Vtrim2 trim2_src 0 PULSE({(1-trim_sweep)*trim_b2*vdd} {(trim_sweep+(1-trim_sweep)*trim_b2)*vdd} 2800n 200p 200p 2799.8n 5600n)
Vtrim3 trim3_src 0 PULSE({(1-trim_sweep)*trim_b3*vdd} {(trim_sweep+(1-trim_sweep)*trim_b3)*vdd} 5600n 200p 200p 5599.8n 11200n)
Vpd pd_src 0 0
Xdrv_trim0 trim0 trim0_src vbench 0 sg13g2_buf_1
Xdrv_trim1 trim1 trim1_src vbench 0 sg13g2_buf_1
Xdrv_trim2 trim2 trim2_src vbench 0 sg13g2_buf_1
Xdrv_trim3 trim3 trim3_src vbench 0 sg13g2_buf_1
Xdrv_pd pd pd_src vbench 0 sg13g2_buf_1

Xcore vdd 0 pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* encoder on the monitored rail, ready held high
Vready ready_src 0 {vdd}
Xdrv_ready ready ready_src vbench 0 sg13g2_buf_1
Xencoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 ready
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
+ droop over vdd 0 rds_encoder

* 10 fF on every output
Ctherm0 therm0 0 10f
Ctherm1 therm1 0 10f
Ctherm2 therm2 0 10f
Ctherm3 therm3 0 10f
Ctherm4 therm4 0 10f
Ctherm5 therm5 0 10f
Ctherm6 therm6 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cdroop droop 0 10f
Cover over 0 10f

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
