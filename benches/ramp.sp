* Droop and overshoot flags during a 10 mV/us ramp across 1.08 V to 1.32 V

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* monitored rail through 1 ohm, from the trim point up to 1.32 V, down to 1.08 V and back
* Each leg is at least 1 ns long, because a corner supply at either end leaves one leg empty.
.param ramp_at=1 rise_time={max((1.32-vdd)*100u, 1n)} fall_time=24u return_time={max((vdd-1.08)*100u, 1n)}
Vrail rail 0 PWL(0 {vdd} {ramp_at} {vdd} {ramp_at+rise_time} 1.32
+ {ramp_at+rise_time+fall_time} 1.08 {ramp_at+rise_time+fall_time+return_time} {vdd})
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
