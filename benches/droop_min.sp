* Smallest droop that moves the code, after the trim search and at code 8

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0 edge=200p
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

* bisection over the droop size to 1 mV, trimmed code first, then code 8
setplot const
let result = vector(2)
let pass = 0
let low = 0
let high = 0
let size = 0
let moved = 0
alterparam step_at = 20n
while pass lt 2
  if pass eq 1
    alterparam trim_b0 = 0
    alterparam trim_b1 = 0
    alterparam trim_b2 = 0
    alterparam trim_b3 = 1
  end

  * high end first: a droop of 500 mV must move the code
  let const.low = 0
  let const.high = 0.5
  let const.size = 0.5
  while (high - low) gt 1m
    alterparam step_size = $&size
    reset
    tran 1n 170n
    meas tran rest_vdd find v(vdd) at=18n
    meas tran rest_droop find v(droop) at=18n
    meas tran max_droop max v(droop) from=20n to=170n
    meas tran end_vdd find v(vdd) at=170n

    * a flag at rest gives no droop size
    if rest_droop gt rest_vdd/2
      echo "droop flag set at rest, pass $&pass"
      let const.high = -1m
      let const.low = -1m
    else
      let const.moved = max_droop gt end_vdd/2
      if size eq 0.5
        if not moved
          echo "code does not move at 500 mV, pass $&pass"
          let const.low = high
        end
      else
        if moved
          let const.high = size
        else
          let const.low = size
        end
      end
    end
    let const.size = (low + high)/2
  end
  let const.result[pass] = high/1m
  let const.pass = pass + 1
end

let droop_mv = result[0]
let pretrim_mv = result[1]
echo "droop_mv = $&droop_mv"
echo "pretrim_mv = $&pretrim_mv"
.endc

.end
