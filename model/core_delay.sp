* Extracted core after a 200 mV droop, with tap 7 held: delay to qb3

* model/bench.py puts the corner's models, the core with tap 7 as its last port, the kit cells and
* the load of benches/core_load.inc ahead of this
.param trim_sweep=0 trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param tap=0.56
.param step_at=10n edge=200p

* The detection row steps the rail from 1.2 V to 1.0 V at every corner, so the droop here is the same.
Vrail rail 0 PWL(0 {vdd} {step_at} {vdd} {step_at+edge} {vdd-0.2})
Rrail rail vdd 1

* We hold the tap stiff, with an ideal source in place of the ladder, so that the overdrive stays put
* and carries no kick. The model adds the kick on its own, from the cell's kick in the share run.
Vtap held_tap 0 {tap}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(qb3) v(held_tap) v(trim0) v(trim1) v(trim2) v(trim3)
tran 0.1n 25n 0 0.1n
wrdata core_delay.txt v(vdd) v(qb3) v(held_tap)
meas tran trim_level0 find v(trim0) at=5n
meas tran trim_level1 find v(trim1) at=5n
meas tran trim_level2 find v(trim2) at=5n
meas tran trim_level3 find v(trim3) at=5n
echo "trim_level0 = $&trim_level0"
echo "trim_level1 = $&trim_level1"
echo "trim_level2 = $&trim_level2"
echo "trim_level3 = $&trim_level3"
.endc
