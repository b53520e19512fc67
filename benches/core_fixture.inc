* Core and encoder on the monitored rail vdd, with the bench drivers and 10 fF loads

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/benches/trim_drive.inc

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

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
