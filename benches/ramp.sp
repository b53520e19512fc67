* Droop and overshoot flags during a 10 mV/us ramp across 1.08 V to 1.32 V

.include $ROOT/benches/core_fixture.inc

* monitored rail through 1 ohm, from the trim point up to 1.32 V, down to 1.08 V and back
* Each leg is at least 1 ns long, because a corner supply at either end leaves one leg empty.
.param ramp_at=1 rise_time={max((1.32-vdd)*100u, 1n)} fall_time=24u return_time={max((vdd-1.08)*100u, 1n)}
Vrail rail 0 PWL(0 {vdd} {ramp_at} {vdd} {ramp_at+rise_time} 1.32
+ {ramp_at+rise_time+fall_time} 1.08 {ramp_at+rise_time+fall_time+return_time} {vdd})
Rrail rail vdd 1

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
.endc

.end
