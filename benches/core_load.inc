* Core loaded as in the macro but without the power domains, for benches that read the cell outputs

.include $ROOT/spice/rds_core.spice
.include $ROOT/build/synth/rds_encoder.spice
.include $ROOT/benches/trim_drive.inc

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* With the encoder's new droop gate the operating point failed at some corners, with 'timestep too
* small' on a trim driver's inner node, where it had converged before. A 1 Tohm shunt at every node,
* about 1 pA at the rail, cleared each case and moved the delay of core_step at slow by 0.2 ps.
.option rshunt=1e12

Xcore vdd 0 pd trim0 trim1 trim2 trim3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 rds_core

* The outputs carry what they carry in rds_top, the encoder's inputs and one clamp input each, here
* on vdd. The header and the always-on block make the operating point slow and fragile, and they
* do not change where a cell flips.
Xready_tie ready vdd 0 sg13g2_tiehi
Xlow_tie clamp_low vdd 0 sg13g2_tielo
Xencoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 ready clamp_low code_n0 code_n1 code_n2 droop_n over_n vdd 0 rds_encoder
Xclamp0 therm0 qb0 clamp_low vdd 0 sg13g2_nor2_1
Xclamp1 therm1 qb1 clamp_low vdd 0 sg13g2_nor2_1
Xclamp2 therm2 qb2 clamp_low vdd 0 sg13g2_nor2_1
Xclamp3 therm3 qb3 clamp_low vdd 0 sg13g2_nor2_1
Xclamp4 therm4 qb4 clamp_low vdd 0 sg13g2_nor2_1
Xclamp5 therm5 qb5 clamp_low vdd 0 sg13g2_nor2_1
Xclamp6 therm6 qb6 clamp_low vdd 0 sg13g2_nor2_1
Ctherm0 therm0 0 10f
Ctherm1 therm1 0 10f
Ctherm2 therm2 0 10f
Ctherm3 therm3 0 10f
Ctherm4 therm4 0 10f
Ctherm5 therm5 0 10f
Ctherm6 therm6 0 10f
