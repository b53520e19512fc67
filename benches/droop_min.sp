* Smallest droop that moves the code (therm3, the cell on tap 7) after the trim search and at code 8, and the fine trips

.include $ROOT/benches/core_load.inc

* monitored rail through 1 ohm, 200 ps edges
.param step_at=1 step_size=0 edge=200p
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-step_size})
Rrail rail vdd 1

* fine trip codes, lo + fine_step and hi - fine_step of the window, as the controller applies them
.param fine_step=1
.csparam fine_code_step = {fine_step}

.control
save vdd qb3 qb4 therm3
.include $ROOT/benches/trim_search.inc

* fine codes
setplot const
let fine_droop_code = trim_lo + fine_code_step
let fine_over_code = trim_hi - fine_code_step
let fine_code = 0
let fine_weight = 2^vector(4)
let fine_bit = vector(4)
let fine_bit0 = 0
let fine_bit1 = 0
let fine_bit2 = 0
let fine_bit3 = 0

* smallest step to 1 mV, one pass for each code
* pass 0: trimmed code, 1: code 8, 2: fine droop code, 3: fine overshoot code (a rising step on therm4)
let result = vector(4)
let pass = 0
let low = 0
let high = 0
let low_known = 0
let high_known = 0
let search_over = 0
let search_temp = -300
while pass lt 4
  if pass eq 1
    alterparam trim_b0 = 0
    alterparam trim_b1 = 0
    alterparam trim_b2 = 0
    alterparam trim_b3 = 1
  end
  if (pass ge 2) and trim_accepted
    if pass eq 2
      let const.fine_code = fine_droop_code
    else
      let const.fine_code = fine_over_code
    end
    let const.fine_bit = floor(fine_code/fine_weight) - 2*floor(fine_code/(2*fine_weight))
    let const.fine_bit0 = fine_bit[0]
    let const.fine_bit1 = fine_bit[1]
    let const.fine_bit2 = fine_bit[2]
    let const.fine_bit3 = fine_bit[3]
    alterparam trim_b0 = $&fine_bit0
    alterparam trim_b1 = $&fine_bit1
    alterparam trim_b2 = $&fine_bit2
    alterparam trim_b3 = $&fine_bit3
  end

  * The droop passes search 0 to 250 mV from 125 mV. The fine passes start between 16 and 48 mV,
  * where one to two trim steps of margin put the trip, and widen that range only if they must.
  let const.search_over = pass eq 3
  let const.high_known = 0
  if pass lt 2
    let const.low = 0
    let const.high = 0.25
    let const.low_known = 1
  else
    let const.low = 16m
    let const.high = 48m
    let const.low_known = 0
  end

  * the fine codes exist only for an accepted window
  if (pass lt 2) or trim_accepted
.include $ROOT/benches/trip_search.inc
  else
    echo "window not accepted, no fine code for pass $&pass"
    let const.high = -1m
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
let fine_droop_mv = result[2]
let fine_over_mv = result[3]
echo "droop_mv = $&droop_mv"
echo "pretrim_mv = $&pretrim_mv"
echo "fine_droop_code = $&fine_droop_code"
echo "fine_over_code = $&fine_over_code"
echo "fine_droop_mv = $&fine_droop_mv"
echo "fine_over_mv = $&fine_over_mv"
.endc

.end
