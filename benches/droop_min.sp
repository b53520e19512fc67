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
let rest_high = 0
let stop_at = 0
alterparam step_at = 20n
while pass lt 2
  if pass eq 1
    alterparam trim_b0 = 0
    alterparam trim_b1 = 0
    alterparam trim_b2 = 0
    alterparam trim_b3 = 1
  end

  * 125 mV first, and 250 mV only when 125 mV does not move the code
  let const.low = 0
  let const.high = 0.25
  let const.size = 0.125
  while (high - low) gt 1m
    alterparam step_size = $&size
    reset
    * A trial stops once the flag passes 0.6 V, half the rest supply, which is above half of any
    * drooped supply. So a trial that stops has moved the code, and only those that do not run on.
    save vdd therm3
    stop when therm3 > 0.6
    tran 1n 170n
    let const.stop_at = time[length(time) - 1]
    let const.rest_high = stop_at lt 20n
    if not rest_high
      meas tran rest_vdd find v(vdd) at=18n
      meas tran rest_droop find v(therm3) at=18n
      let const.rest_high = rest_droop gt rest_vdd/2
    end
    if stop_at lt 169.999n
      let const.moved = 1
    else
      meas tran max_droop max v(therm3) from=20n to=170n
      meas tran end_vdd find v(vdd) at=170n
      let const.moved = max_droop gt end_vdd/2
    end
    delete all

    * a flag at rest gives no droop size
    if rest_high
      echo "tap 7 reads high at rest, pass $&pass"
      let const.high = -1m
      let const.low = -1m
    else
      if moved
        let const.high = size
      else
        let const.low = size
      end
      if (size eq 0.25) and (not moved)
        echo "code does not move at 250 mV, pass $&pass"
        let const.low = high
      end
    end
    if (size eq 0.125) and (not moved)
      let const.size = 0.25
    else
      let const.size = (low + high)/2
    end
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
