* Droop and overshoot flags during a 10 mV/us ramp across 1.08 V to 1.32 V

.include $ROOT/benches/core_fixture.inc

* monitored rail through 1 ohm, from the trim point up to 1.32 V, down to 1.08 V and back
* Each leg is at least 1 ns long, because a corner supply at either end leaves one leg empty.
* The fine codes start their ramp at 1.32 V or 1.08 V in place of the trim point.
.param ramp_at=1 ramp_start={vdd}
.param rise_time={max((1.32-ramp_start)*100u, 1n)} fall_time=24u return_time={max((ramp_start-1.08)*100u, 1n)}
Vrail rail 0 PWL(0 {ramp_start} {ramp_at} {ramp_start} {ramp_at+rise_time} 1.32
+ {ramp_at+rise_time+fall_time} 1.08 {ramp_at+rise_time+fall_time+return_time} {ramp_start})
Rrail rail vdd 1

* fine trip codes, lo + fine_step and hi - fine_step of the window, as the controller applies them
.param fine_step=1
.csparam fine_code_step = {fine_step}
.csparam drive_level = {vdd}

.control
save vdd qb3 qb4 droop over
.include $ROOT/benches/trim_search.inc

* ramp 100 ns after the start, 48 us in all
alterparam ramp_at = 100n
reset
tran 100n 48.2u

* flags: every crossing of half the rail, and a flag already high at the start
let droop_high = v(droop) gt 0.5*v(vdd)
let over_high = v(over) gt 0.5*v(vdd)
let points = length(droop_high)
let last = points - 1
let before = points - 2
let droop_edges = mean(abs(droop_high[1,$&last] - droop_high[0,$&before]))*(points - 1)
let over_edges = mean(abs(over_high[1,$&last] - over_high[0,$&before]))*(points - 1)
let flags = droop_edges + over_edges + droop_high[0] + over_high[0]
echo "droop_edges = $&droop_edges"
echo "over_edges = $&over_edges"
echo "flags = $&flags"

* fine codes and their bits
setplot const
let fine_droop_code = trim_lo + fine_code_step
let fine_over_code = trim_hi - fine_code_step
let fine_weight = 2^vector(4)
let fine_droop_bit = floor(fine_droop_code/fine_weight) - 2*floor(fine_droop_code/(2*fine_weight))
let fine_over_bit = floor(fine_over_code/fine_weight) - 2*floor(fine_over_code/(2*fine_weight))
let fine_bit0 = 0
let fine_bit1 = 0
let fine_bit2 = 0
let fine_bit3 = 0
let fine_leg = 0
let fine_ramp_flags = 0
let switch_flags = 0
echo "fine_droop_code = $&fine_droop_code"
echo "fine_over_code = $&fine_over_code"

* With the fine droop code only cell 7 is close to its tap, and only a falling rail, where the taps
* lag above their share, brings the tap toward its threshold. A rising rail widens that margin, and
* cell 8 then has more margin than in the centred ramp above. The fine overshoot code mirrors this,
* so each code runs the whole range in its one risky direction.
if trim_accepted
  while fine_leg lt 2
    if fine_leg eq 0
      let const.fine_bit0 = fine_droop_bit[0]
      let const.fine_bit1 = fine_droop_bit[1]
      let const.fine_bit2 = fine_droop_bit[2]
      let const.fine_bit3 = fine_droop_bit[3]
      alterparam ramp_start = 1.32
    else
      let const.fine_bit0 = fine_over_bit[0]
      let const.fine_bit1 = fine_over_bit[1]
      let const.fine_bit2 = fine_over_bit[2]
      let const.fine_bit3 = fine_over_bit[3]
      alterparam ramp_start = 1.08
    end
    alterparam trim_b0 = $&fine_bit0
    alterparam trim_b1 = $&fine_bit1
    alterparam trim_b2 = $&fine_bit2
    alterparam trim_b3 = $&fine_bit3
    reset
    tran 100n 24.2u
    meas tran leg_start find v(vdd) at=50n
    meas tran leg_end find v(vdd) at=24.1u

    let droop_high = v(droop) gt 0.5*v(vdd)
    let over_high = v(over) gt 0.5*v(vdd)
    let points = length(droop_high)
    let last = points - 1
    let before = points - 2
    let droop_edges = mean(abs(droop_high[1,$&last] - droop_high[0,$&before]))*(points - 1)
    let over_edges = mean(abs(over_high[1,$&last] - over_high[0,$&before]))*(points - 1)
    let leg_flags = droop_edges + over_edges + droop_high[0] + over_high[0]
    echo "fine ramp $&fine_leg from $&leg_start V to $&leg_end V: droop edges $&droop_edges, over edges $&over_edges, flags $&leg_flags"
    let const.fine_ramp_flags = fine_ramp_flags + leg_flags
    let const.fine_leg = fine_leg + 1
  end

  * sense changes at rest: centred, fine droop, centred, fine overshoot, centred
  * Each bit is a pulse source that leaves the centred level for the first hold, the second or both.
  * A hold of 1 us is ten time constants of the VDD/2 node at its slowest crossing.
  alterparam ramp_start = $&drive_level
  alterparam ramp_at = 1
  alterparam trim_b0 = $&trim_bit0
  alterparam trim_b1 = $&trim_bit1
  alterparam trim_b2 = $&trim_bit2
  alterparam trim_b3 = $&trim_bit3
  reset
  let switch_first = abs(fine_droop_bit - trim_bit)
  let switch_second = abs(fine_over_bit - trim_bit)
  let switch_both = switch_first*switch_second
  let switch_low = trim_bit*drive_level
  let switch_high = (trim_bit + (switch_first + switch_second - switch_both)*(1 - 2*trim_bit))*drive_level
  let switch_delay = 100n + 2u*(1 - switch_first)
  let switch_period = 2u*switch_both + 1 - switch_both
  let switch_width = 1u - 200p
  let switch_low0 = switch_low[0]
  let switch_low1 = switch_low[1]
  let switch_low2 = switch_low[2]
  let switch_low3 = switch_low[3]
  let switch_high0 = switch_high[0]
  let switch_high1 = switch_high[1]
  let switch_high2 = switch_high[2]
  let switch_high3 = switch_high[3]
  let switch_delay0 = switch_delay[0]
  let switch_delay1 = switch_delay[1]
  let switch_delay2 = switch_delay[2]
  let switch_delay3 = switch_delay[3]
  let switch_period0 = switch_period[0]
  let switch_period1 = switch_period[1]
  let switch_period2 = switch_period[2]
  let switch_period3 = switch_period[3]
  alter @vtrim0[pulse] = [ $&switch_low0 $&switch_high0 $&switch_delay0 200p 200p $&switch_width $&switch_period0 ]
  alter @vtrim1[pulse] = [ $&switch_low1 $&switch_high1 $&switch_delay1 200p 200p $&switch_width $&switch_period1 ]
  alter @vtrim2[pulse] = [ $&switch_low2 $&switch_high2 $&switch_delay2 200p 200p $&switch_width $&switch_period2 ]
  alter @vtrim3[pulse] = [ $&switch_low3 $&switch_high3 $&switch_delay3 200p 200p $&switch_width $&switch_period3 ]
  save vdd droop over trim0 trim1 trim2 trim3
  tran 10n 4.1u

  * codes that the core saw in each hold
  let switch_codes = vector(5)
  let k = 0
  while k lt 5
    let at_k = 50n + (k gt 0)*(k*1u - 450n)
    meas tran code_bit0 find v(trim0) at=$&at_k
    meas tran code_bit1 find v(trim1) at=$&at_k
    meas tran code_bit2 find v(trim2) at=$&at_k
    meas tran code_bit3 find v(trim3) at=$&at_k
    let switch_codes[k] = (code_bit0 gt drive_level/2) + 2*(code_bit1 gt drive_level/2) + 4*(code_bit2 gt drive_level/2) + 8*(code_bit3 gt drive_level/2)
    let k = k + 1
  end
  echo "sense change codes: $&switch_codes"

  let droop_high = v(droop) gt 0.5*v(vdd)
  let over_high = v(over) gt 0.5*v(vdd)
  let points = length(droop_high)
  let last = points - 1
  let before = points - 2
  let droop_edges = mean(abs(droop_high[1,$&last] - droop_high[0,$&before]))*(points - 1)
  let over_edges = mean(abs(over_high[1,$&last] - over_high[0,$&before]))*(points - 1)
  let const.switch_flags = droop_edges + over_edges + droop_high[0] + over_high[0]
  echo "sense changes: droop edges $&droop_edges, over edges $&over_edges"
else
  * no fine code without an accepted window, so both checks fail
  echo "window not accepted, no fine code"
  let const.fine_ramp_flags = -1
  let const.switch_flags = -1
end
echo "fine_ramp_flags = $&fine_ramp_flags"
echo "switch_flags = $&switch_flags"
.endc

.end
