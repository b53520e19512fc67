* Core supply current at rest, after the trim search

.include $ROOT/spice/rds_core.spice

* With the default charge tolerance the transient stalled with 'timestep too small' after
* trim steps, where a cell output switches slowly. 1e-16 cleared every case we met.
.option chgtol=1e-16

* monitored rail through 1 ohm, feeding the core alone
Vrail rail 0 {vdd}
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
