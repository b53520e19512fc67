* Core supply current at rest, after the trim search

.include $ROOT/spice/rds_core.spice

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* monitored rail through 1 ohm, feeding the core alone
Vrail rail 0 {vdd}
Rrail rail vdd 1

.include $ROOT/benches/trim_drive.inc

Xcore vdd 0 pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* 10 fF on every output, and no gate on the measured rail
Cqb0 qb0 0 10f
Cqb1 qb1 0 10f
Cqb2 qb2 0 10f
Cqb3 qb3 0 10f
Cqb4 qb4 0 10f
Cqb5 qb5 0 10f
Cqb6 qb6 0 10f

.control
save vdd qb3 qb4 i(Vrail)
.include $ROOT/benches/trim_search.inc

* average over the second half of 1 us at rest
tran 10n 1u
meas tran rail_current avg i(Vrail) from=500n to=1u
let active_ua = -rail_current/1u
echo "active_ua = $&active_ua"
.endc

.end
