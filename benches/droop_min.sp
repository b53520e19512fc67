* Smallest droop that moves the code (therm3, the cell on tap 7), after the trim search and at code 8

.include $ROOT/benches/core_load.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

.control
save vdd qb3 qb4 therm3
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

  * high end first: a droop of 250 mV must move the code
  let const.low = 0
  let const.high = 0.25
  let const.size = 0.25
  while (high - low) gt 1m
    alterparam step_size = $&size
    reset
    tran 1n 170n
    meas tran rest_vdd find v(vdd) at=18n
    meas tran rest_droop find v(therm3) at=18n
    meas tran max_droop max v(therm3) from=20n to=170n
    meas tran end_vdd find v(vdd) at=170n

    * a flag at rest gives no droop size
    if rest_droop gt rest_vdd/2
      echo "tap 7 reads high at rest, pass $&pass"
      let const.high = -1m
      let const.low = -1m
    else
      let const.moved = max_droop gt end_vdd/2
      if size eq 0.25
        if not moved
          echo "code does not move at 250 mV, pass $&pass"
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

  * a search that ends at code 8 makes the second pass the same run again
  if (pass eq 1) and (trim_code eq 8)
    let const.result[1] = result[0]
    let const.pass = 2
  end
end

let droop_mv = result[0]
let pretrim_mv = result[1]
echo "droop_mv = $&droop_mv"
echo "pretrim_mv = $&pretrim_mv"
.endc

.end
