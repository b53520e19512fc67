* Trim search case g, expects lo hi code accepted: 6 6 6 1
Vrail vdd 0 {vdd}
.param trim_sweep=1 trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
Vtrim0 trim0 0 PULSE({(1-trim_sweep)*trim_b0*vdd} {(trim_sweep+(1-trim_sweep)*trim_b0)*vdd} 350n 200p 200p 349.8n 700n)
Vtrim1 trim1 0 PULSE({(1-trim_sweep)*trim_b1*vdd} {(trim_sweep+(1-trim_sweep)*trim_b1)*vdd} 700n 200p 200p 699.8n 1400n)
Vtrim2 trim2 0 PULSE({(1-trim_sweep)*trim_b2*vdd} {(trim_sweep+(1-trim_sweep)*trim_b2)*vdd} 1400n 200p 200p 1399.8n 2800n)
Vtrim3 trim3 0 PULSE({(1-trim_sweep)*trim_b3*vdd} {(trim_sweep+(1-trim_sweep)*trim_b3)*vdd} 2800n 200p 200p 2799.8n 5600n)
Bcode code 0 V = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/v(vdd)
Bvalid valid 0 V = (v(code) > 5.5) * (v(code) < 6.5)
Bqb3 qb3 0 V = v(vdd)*(v(valid) > 0.5)
Bqb4 qb4 0 V = v(vdd)*(v(valid) < 0.5)
.control
save vdd qb3 qb4 code
.include $ROOT/benches/trim_search.inc
tran 10n 100n
meas tran final_code find v(code) at=90n
.endc
.end
