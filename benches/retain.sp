* Retention block: write, hold through pd and rail steps, reset, timing and leakage per bit

.include $ROOT/build/xschem/rds_retain.spice

* Monitored rail through 1 ohm: ramp up with the resets low, then a droop to 0.9 V and a 300 mV step
* down and back, each with 200 ps edges, while the bits hold pattern A
Vrail rail 0 PWL(0 0 100n {vdd} 450n {vdd} 450.2n 0.9 650n 0.9 650.2n {vdd} 800n {vdd} 800.2n {vdd-0.3}
+ 900n {vdd-0.3} 900.2n {vdd})
Rrail rail vdd 1

* The block on its own meter; its drivers and loads sit on vdd as rds_keep's cells do
Vretain vdd vretain 0

* Strobes from NAND2 clamps and data from NOR2 clamps as in rds_keep, each input inverted here
Vload0 load0 0 PWL(0 0 220n 0 220.2n {vdd} 240n {vdd} 240.2n 0 1020n 0 1020.2n {vdd} 1040n {vdd} 1040.2n 0
+ 1150n 0 1150.2n {vdd} 1200n {vdd} 1200.2n 0 1260n 0 1260.2n {vdd} 1280n {vdd} 1280.2n 0)
Vload1 load1 0 PWL(0 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 1070n 0 1070.2n {vdd} 1090n {vdd} 1090.2n 0
+ 1260n 0 1260.2n {vdd} 1280n {vdd} 1280.2n 0)
Vload_select load_select 0 PWL(0 0 300n 0 300.2n {vdd} 320n {vdd} 320.2n 0 1100n 0 1100.2n {vdd} 1120n {vdd}
+ 1120.2n 0 1260n 0 1260.2n {vdd} 1280n {vdd} 1280.2n 0)
Vload_cal_ok load_cal_ok 0 PWL(0 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
Xclamp0 bank0_gate_drive load0 vdd vdd 0 sg13g2_nand2_1
Xclamp1 bank1_gate_n load1 vdd vdd 0 sg13g2_nand2_1
Xclamp_select select_gate_n load_select vdd vdd 0 sg13g2_nand2_1
Xclamp_cal_ok cal_ok_gate_n load_cal_ok vdd vdd 0 sg13g2_nand2_1
Vmeter_gate bank0_gate_drive bank0_gate_n 0

* Data lines: 0 until pattern A for bank0 at 200 ns and for bank1 at 250 ns, all high at 360 ns and all
* low at 400 ns with every strobe shut, pattern B at 1000 and 1050 ns, the transparent change at 1170 ns,
* all high at 1250 ns and low again at 1290 ns. Lines 4 to 7 repeat lines 0 to 3, so neighbouring lines
* and bits hold opposite values in patterns A and B.
Vdata_n0 data_n0 0 PWL(0 {vdd} 250n {vdd} 250.2n 0 360n 0 400n 0 400.2n {vdd} 1000n {vdd} 1000.2n 0 1050n 0
+ 1050.2n {vdd} 1170n {vdd} 1170.2n 0 1250n 0 1290n 0 1290.2n {vdd})
Vdata_n1 data_n1 0 PWL(0 {vdd} 200n {vdd} 200.2n 0 250n 0 250.2n {vdd} 360n {vdd} 360.2n 0 400n 0 400.2n {vdd}
+ 1050n {vdd} 1050.2n 0 1170n 0 1170.2n {vdd} 1250n {vdd} 1250.2n 0 1290n 0 1290.2n {vdd})
Vdata_n2 data_n2 0 PWL(0 {vdd} 250n {vdd} 250.2n 0 360n 0 400n 0 400.2n {vdd} 1000n {vdd} 1000.2n 0 1050n 0
+ 1050.2n {vdd} 1170n {vdd} 1170.2n 0 1250n 0 1290n 0 1290.2n {vdd})
Vdata_n3 data_n3 0 PWL(0 {vdd} 200n {vdd} 200.2n 0 250n 0 250.2n {vdd} 360n {vdd} 360.2n 0 400n 0 400.2n {vdd}
+ 1050n {vdd} 1050.2n 0 1170n 0 1170.2n {vdd} 1250n {vdd} 1250.2n 0 1290n 0 1290.2n {vdd})
Vselect_n select_n 0 PWL(0 {vdd} 200n {vdd} 200.2n 0 400n 0 400.2n {vdd} 1250n {vdd} 1250.2n 0 1290n 0
+ 1290.2n {vdd})
Vcal_ok_n cal_ok_n 0 PWL(0 {vdd} 200n {vdd} 200.2n 0 400n 0 400.2n {vdd} 1000n {vdd} 1000.2n 0 1290n 0
+ 1290.2n {vdd})
Xdata0 bank_data0_drive data_n0 0 vdd 0 sg13g2_nor2_1
Xdata1 bank_data1 data_n1 0 vdd 0 sg13g2_nor2_1
Xdata2 bank_data2 data_n2 0 vdd 0 sg13g2_nor2_1
Xdata3 bank_data3 data_n3 0 vdd 0 sg13g2_nor2_1
Xdata4 bank_data4 data_n0 0 vdd 0 sg13g2_nor2_1
Xdata5 bank_data5 data_n1 0 vdd 0 sg13g2_nor2_1
Xdata6 bank_data6 data_n2 0 vdd 0 sg13g2_nor2_1
Xdata7 bank_data7 data_n3 0 vdd 0 sg13g2_nor2_1
Xdata_select select_data select_n 0 vdd 0 sg13g2_nor2_1
Xdata_cal_ok cal_ok_data cal_ok_n 0 vdd 0 sg13g2_nor2_1
Vmeter_data bank_data0_drive bank_data0 0

* Resets low through power-up and again at 1460 ns, through the buffer, the input buffer and the AND2
* that drive them in the macro
Vreset reset 0 PWL(0 0 150n 0 150.2n {vdd} 1460n {vdd} 1460.2n 0 1500n 0 1500.2n {vdd})
Xreset_bank bank_reset_drive reset vdd 0 sg13g2_buf_1
Xreset_select select_reset_n reset vdd 0 sg13g2_buf_1
Xreset_cal_ok cal_ok_reset_n reset vdd vdd 0 sg13g2_and2_1
Vmeter_reset bank_reset_drive bank_reset_n 0

Xretain vretain 0 bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
+ bank_data0 bank_data1 bank_data2 bank_data3 bank_data4 bank_data5 bank_data6 bank_data7
+ select_data cal_ok_data bank_reset_n select_reset_n cal_ok_reset_n
+ bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
+ bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok rds_retain

* Next stage: the kept-trim multiplexers of rds_keep, one more multiplexer for each pair of edge-distance
* bits in place of rds_ctrl's own choice between the banks, and cal_ok's pin load
Xmux0 trim0 bank0_0 bank1_0 select vdd 0 sg13g2_mux2_1
Xmux1 trim1 bank0_1 bank1_1 select vdd 0 sg13g2_mux2_1
Xmux2 trim2 bank0_2 bank1_2 select vdd 0 sg13g2_mux2_1
Xmux3 trim3 bank0_3 bank1_3 select vdd 0 sg13g2_mux2_1
Xmux4 edge0 bank0_4 bank1_4 select vdd 0 sg13g2_mux2_1
Xmux5 edge1 bank0_5 bank1_5 select vdd 0 sg13g2_mux2_1
Xmux6 edge2 bank0_6 bank1_6 select vdd 0 sg13g2_mux2_1
Xmux7 edge3 bank0_7 bank1_7 select vdd 0 sg13g2_mux2_1
Ctrim0 trim0 0 5f
Ctrim1 trim1 0 5f
Ctrim2 trim2 0 5f
Ctrim3 trim3 0 5f
Cedge0 edge0 0 5f
Cedge1 edge1 0 5f
Cedge2 edge2 0 5f
Cedge3 edge3 0 5f
Ccal_ok cal_ok 0 10f

.control
save vdd bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n bank_data0 bank_data1 bank_data2 bank_data3
save bank_data4 bank_data5 bank_data6 bank_data7
save bank_reset_n select_reset_n cal_ok_reset_n xretain.xbank0_0.g
save bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
save bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok
save i(vretain) i(vmeter_gate) i(vmeter_data) i(vmeter_reset)
tran 0.1n 1750n

let unset = 1e30
let m_level = unset
meas tran m_level avg v(vdd) from=150n to=200n
let measure_failures = m_level eq unset
let half = m_level/2
let low_limit = 0.2*m_level
let high_limit = 0.8*m_level
let low_end = 0.1*m_level
let high_end = 0.9*m_level

* Stored pattern at each check: power-up reset, pattern A, A after the rail events, pattern B,
* B after the transparent window, all ones, all zeros. Bits in the order of the save lines.
compose check_times values 190e-9 360e-9 1000e-9 1140e-9 1240e-9 1450e-9 1550e-9
compose expect_bank0 values 0 170 170 85 85 255 0
compose expect_bank1 values 0 85 85 170 170 255 0
compose expect_select values 0 1 1 0 0 1 0
compose expect_cal_ok values 0 1 1 1 1 1 0
let state_errors = 0
let check_k = 0
while check_k lt 7
  let at = check_times[check_k]
  let bit_k = 0
  foreach bit bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7 bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok
    if bit_k lt 8
      let word = expect_bank0[check_k]
      let position = bit_k
    else
      let word = expect_bank1[check_k]
      let position = bit_k - 8
    end
    let expect = floor(word/(2^position)) - 2*floor(word/(2^(position + 1)))
    if bit_k eq 16
      let expect = expect_select[check_k]
    end
    if bit_k eq 17
      let expect = expect_cal_ok[check_k]
    end
    let m_value = unset
    meas tran m_value find v($bit) at=$&at
    let measure_failures = measure_failures + (m_value eq unset)
    if expect eq 1
      let state_errors = state_errors + (m_value lt high_limit)
    else
      let state_errors = state_errors + (m_value gt low_limit)
    end
    let bit_k = bit_k + 1
  end
  let check_k = check_k + 1
end

* Writes: strobe open to q at 50% and at 90% of its swing, for every bit that changes
set write_strobes = ( bank0_gate_n bank0_gate_n bank1_gate_n bank1_gate_n select_gate_n cal_ok_gate_n bank0_gate_n bank0_gate_n bank0_gate_n bank0_gate_n bank1_gate_n bank1_gate_n bank1_gate_n bank1_gate_n select_gate_n )
set write_starts = ( 219n 219n 269n 269n 299n 329n 1019n 1019n 1019n 1019n 1069n 1069n 1069n 1069n 1099n )
set write_edges = ( rise rise rise rise rise rise fall fall rise rise fall fall rise rise fall )
set write_rises = ( 1 1 1 1 1 1 0 0 1 1 0 0 1 1 0 )
set write_bits = ( bank0_1 bank0_3 bank1_0 bank1_2 select cal_ok bank0_1 bank0_3 bank0_0 bank0_2 bank1_0 bank1_2 bank1_1 bank1_3 select )
* bits 7:4 of both banks
set write_strobes = ( $write_strobes bank0_gate_n bank0_gate_n bank1_gate_n bank1_gate_n bank0_gate_n bank0_gate_n bank0_gate_n bank0_gate_n bank1_gate_n bank1_gate_n bank1_gate_n bank1_gate_n )
set write_starts = ( $write_starts 219n 219n 269n 269n 1019n 1019n 1019n 1019n 1069n 1069n 1069n 1069n )
set write_edges = ( $write_edges rise rise rise rise fall fall rise rise fall fall rise rise )
set write_rises = ( $write_rises 1 1 1 1 0 0 1 1 0 0 1 1 )
set write_bits = ( $write_bits bank0_5 bank0_7 bank1_4 bank1_6 bank0_5 bank0_7 bank0_4 bank0_6 bank1_4 bank1_6 bank1_5 bank1_7 )
let gate_q_max = 0
let write_max = 0
let write_k = 1
while write_k le 27
  set k = "$&write_k"
  set strobe = $write_strobes[$k]
  set start = $write_starts[$k]
  set edge = $write_edges[$k]
  set bit = $write_bits[$k]
  let rises = $write_rises[$k]
  if rises eq 1
    let end_level = high_end
  else
    let end_level = low_end
  end
  let m_open = unset
  let m_half = unset
  let m_end = unset
  meas tran m_open when v($strobe)=$&half fall=1 td=$start
  meas tran m_half when v($bit)=$&half $edge=1 td=$start
  meas tran m_end when v($bit)=$&end_level $edge=1 td=$start
  let measure_failures = measure_failures + (m_open eq unset) + (m_half eq unset) + (m_end eq unset)
  let gate_q_max = max(gate_q_max, m_half - m_open)
  let write_max = max(write_max, m_end - m_open)
  let write_k = write_k + 1
end

* Strobe close to the pass gate's n side off, as the hold that a bit needs
let close_max = 0
foreach start 239n 1039n 1199n 1279n
  let m_close = unset
  let m_off = unset
  meas tran m_close when v(bank0_gate_n)=$&half rise=1 td=$start
  meas tran m_off when v(xretain.xbank0_0.g)=$&low_end fall=1 td=$start
  let measure_failures = measure_failures + (m_close eq unset) + (m_off eq unset)
  let close_max = max(close_max, m_off - m_close)
end

* Data to q through the open bank0 latch, both edges
let data_q_max = 0
foreach bit 0 1 2 3 4 5 6 7
  let m_data = unset
  let m_q = unset
  meas tran m_data when v(bank_data$bit)=$&half cross=1 td=1169n
  meas tran m_q when v(bank0_$bit)=$&half cross=1 td=1169n
  let measure_failures = measure_failures + (m_data eq unset) + (m_q eq unset)
  let data_q_max = max(data_q_max, m_q - m_data)
end

* Reset to q, every bit from 1
let reset_q_max = 0
let bit_k = 0
foreach bit bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7 bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok
  set reset_pin = bank_reset_n
  if bit_k eq 16
    set reset_pin = select_reset_n
  end
  if bit_k eq 17
    set reset_pin = cal_ok_reset_n
  end
  let m_reset = unset
  let m_q = unset
  meas tran m_reset when v($reset_pin)=$&half fall=1 td=1459n
  meas tran m_q when v($bit)=$&half fall=1 td=1459n
  let measure_failures = measure_failures + (m_reset eq unset) + (m_q eq unset)
  let reset_q_max = max(reset_q_max, m_q - m_reset)
  let bit_k = bit_k + 1
end

* Output edges of bank0_1 with the multiplexer load
let m_rise_start = unset
let m_rise_end = unset
let m_fall_start = unset
let m_fall_end = unset
meas tran m_rise_start when v(bank0_1)=$&low_end rise=1 td=219n
meas tran m_rise_end when v(bank0_1)=$&high_end rise=1 td=219n
meas tran m_fall_start when v(bank0_1)=$&high_end fall=1 td=1019n
meas tran m_fall_end when v(bank0_1)=$&low_end fall=1 td=1019n
let measure_failures = measure_failures + (m_rise_start eq unset) + (m_rise_end eq unset)
let measure_failures = measure_failures + (m_fall_start eq unset) + (m_fall_end eq unset)

* Input capacitance of one bit from the charge of one edge: the bank0 strobe's eight bits, data line
* 0's two shut pass gates, the bank reset's sixteen bits
let m_gate_charge = unset
let m_data_charge = unset
let m_reset_charge = unset
meas tran m_gate_charge integ i(vmeter_gate) from=218n to=232n
meas tran m_data_charge integ i(vmeter_data) from=248n to=262n
meas tran m_reset_charge integ i(vmeter_reset) from=148n to=162n
let measure_failures = measure_failures + (m_gate_charge eq unset) + (m_data_charge eq unset)
let measure_failures = measure_failures + (m_reset_charge eq unset)

* Leakage per bit with the strobes shut and the data low, as in power-down: all ones, then all zeros
let m_leak_one = unset
let m_leak_zero = unset
meas tran m_leak_one avg i(vretain) from=1350n to=1450n
meas tran m_leak_zero avg i(vretain) from=1600n to=1700n
let measure_failures = measure_failures + (m_leak_one eq unset) + (m_leak_zero eq unset)

let errors = state_errors + measure_failures
let write_ns = write_max*1e9
let gate_q_ns = gate_q_max*1e9
let close_ns = close_max*1e9
let data_q_ns = data_q_max*1e9
let reset_q_ns = reset_q_max*1e9
let q_rise_ns = (m_rise_end - m_rise_start)*1e9
let q_fall_ns = (m_fall_end - m_fall_start)*1e9
let cap_gate_ff = abs(m_gate_charge)/m_level/8*1e15
let cap_data_ff = abs(m_data_charge)/m_level/2*1e15
let cap_reset_ff = abs(m_reset_charge)/m_level/16*1e15
let leak_one_na = m_leak_one/18*1e9
let leak_zero_na = m_leak_zero/18*1e9
echo "state_errors = $&state_errors"
echo "measure_failures = $&measure_failures"
echo "errors = $&errors"
echo "write_ns = $&write_ns"
echo "gate_q_ns = $&gate_q_ns"
echo "close_ns = $&close_ns"
echo "data_q_ns = $&data_q_ns"
echo "reset_q_ns = $&reset_q_ns"
echo "q_rise_ns = $&q_rise_ns"
echo "q_fall_ns = $&q_fall_ns"
echo "cap_gate_ff = $&cap_gate_ff"
echo "cap_data_ff = $&cap_data_ff"
echo "cap_reset_ff = $&cap_reset_ff"
echo "leak_one_na = $&leak_one_na"
echo "leak_zero_na = $&leak_zero_na"
.endc

.end
