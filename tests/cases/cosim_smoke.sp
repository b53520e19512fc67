* d_cosim smoke test of rds_ctrl: reset, wake count and one calibration
.include $ROOT/spice/rds_ctrl_cosim.spice

* Supplies
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vbench vbench 0 {vdd}

* Stimulus through kit buffers on the bench supply. rst_n rises at 100 ns, cal_start at 4 us.
Vclk clk_source 0 PULSE(0 {vdd} 0 200p 200p 9.8n 20n)
Vrst rst_source 0 PWL(0 0 100n 0 100.2n {vdd})
Vpd pd_source 0 0
Vstart start_source 0 PWL(0 0 4u 0 4.0002u {vdd} 4.2u {vdd} 4.2002u 0)
Xdrive_clk clk_pin clk_source vbench 0 sg13g2_buf_1
Xdrive_rst rst_n rst_source vbench 0 sg13g2_buf_1
Xdrive_pd pd pd_source vbench 0 sg13g2_buf_1
Xdrive_start cal_start start_source vbench 0 sg13g2_buf_1

* The macro's clock NAND
Xpdb pdb pd vdd 0 sg13g2_inv_1
Xclock clk pdb clk_pin vdd 0 sg13g2_nand2_1

* Crude sensor: the sweep starts at 4.07 us and shows each code for 640 ns, the taps follow
* the code 100 ns late, and codes 5 to 11 are valid in both sweeps and at the check (code 8)
Vtap7 tap7_source 0 PWL(0 0 4.17u 0 4.1702u {vdd} 7.37u {vdd} 7.3702u 0
+ 14.41u 0 14.4102u {vdd} 17.61u {vdd} 17.6102u 0)
Vtap8 tap8_source 0 PWL(0 {vdd} 11.85u {vdd} 11.8502u 0 14.41u 0 14.4102u {vdd}
+ 22.09u {vdd} 22.0902u 0 24.65u 0 24.6502u {vdd})
Xdrive_tap7 tap7_high tap7_source vbench 0 sg13g2_buf_1
Xdrive_tap8 tap8_high tap8_source vbench 0 sg13g2_buf_1

Xdut clk rst_n pd cal_start tap7_high tap8_high trim_0 trim_1 trim_2 trim_3 ready cal_ok vdd 0 rds_ctrl

Cready ready 0 10f
Ccal_ok cal_ok 0 10f
Ctrim_0 trim_0 0 10f
Ctrim_1 trim_1 0 10f
Ctrim_2 trim_2 0 10f
Ctrim_3 trim_3 0 10f

.save v(vdd) v(ready) v(cal_ok) v(trim_0) v(trim_1) v(trim_2) v(trim_3)

.control
tran 1n 26u
meas tran supply AVG v(vdd) FROM = 1u TO = 2u
let half = supply / 2
let code = (v(trim_0) gt half) + 2 * (v(trim_1) gt half) + 4 * (v(trim_2) gt half) + 8 * (v(trim_3) gt half)
meas tran t_ready WHEN v(ready) = half RISE = 1
meas tran t_cal_start WHEN v(ready) = half FALL = 1
meas tran t_done WHEN v(ready) = half RISE = 2
meas tran t_cal_ok WHEN v(cal_ok) = half RISE = 1
meas tran code_reset FIND code AT = 3u
meas tran code_sweep_5 FIND code AT = 7.6u
meas tran code_sweep_12 FIND code AT = 22.3u
meas tran code_check FIND code AT = 24.9u
meas tran code_final FIND code AT = 25.9u
meas tran cal_ok_level FIND v(cal_ok) AT = 25.9u
* The first counted edge is at 150 ns, two edges after the release at 110 and 130 ns
let wake = (t_ready - 130n) / 20n
echo "wake_clocks = $&wake"
let t = t_ready * 1e9
echo "ready_ns = $&t"
let t = t_cal_start * 1e9
echo "sweep_start_ns = $&t"
let t = t_done * 1e9
echo "cal_done_ns = $&t"
let t = t_cal_ok * 1e9
echo "cal_ok_rise_ns = $&t"
echo "code_reset = $&code_reset"
echo "code_sweep_5 = $&code_sweep_5"
echo "code_sweep_12 = $&code_sweep_12"
echo "code_check = $&code_check"
echo "code_final = $&code_final"
let ok = cal_ok_level gt half
echo "cal_ok_final = $&ok"
.endc
.end
