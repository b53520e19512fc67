* Bench supply, trim code drivers and pd driver, shared by the core benches

* bench supply for the stimulus drivers
Vbench vbench 0 {vdd}

* trim code, swept by the trim search
.param trim_sweep=1 trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
Vtrim0 trim0_src 0 PULSE({(1-trim_sweep)*trim_b0*vdd} {(trim_sweep+(1-trim_sweep)*trim_b0)*vdd} 350n 200p 200p 349.8n 700n)
Vtrim1 trim1_src 0 PULSE({(1-trim_sweep)*trim_b1*vdd} {(trim_sweep+(1-trim_sweep)*trim_b1)*vdd} 700n 200p 200p 699.8n 1400n)
Vtrim2 trim2_src 0 PULSE({(1-trim_sweep)*trim_b2*vdd} {(trim_sweep+(1-trim_sweep)*trim_b2)*vdd} 1400n 200p 200p 1399.8n 2800n)
Vtrim3 trim3_src 0 PULSE({(1-trim_sweep)*trim_b3*vdd} {(trim_sweep+(1-trim_sweep)*trim_b3)*vdd} 2800n 200p 200p 2799.8n 5600n)
Vpd pd_src 0 0
Xdrv_trim0 trim0 trim0_src vbench 0 sg13g2_buf_1
Xdrv_trim1 trim1 trim1_src vbench 0 sg13g2_buf_1
Xdrv_trim2 trim2 trim2_src vbench 0 sg13g2_buf_1
Xdrv_trim3 trim3 trim3_src vbench 0 sg13g2_buf_1
Xdrv_pd pd pd_src vbench 0 sg13g2_buf_1
