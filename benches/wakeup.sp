* Wake-up from power-down at 19.2 MHz and at 50 MHz, taps discharged at each start

.include $ROOT/spice/rds_core.spice
.include $ROOT/spice/rds_logic_cosim.spice
.include $ROOT/spice/rds_top.spice
.include $ROOT/benches/top_fixture.inc

Vrail rail 0 {vdd}
Rrail rail vdd 1

* 19.2 MHz until 10 us, then 50 MHz, chosen by a kit mux on the bench supply
.param tslow=52.083n tfast=20n
Vclk_slow clk_slow 0 PULSE(0 {vdd} 10n 200p 200p {tslow/2-200p} {tslow})
Vclk_fast clk_fast 0 PULSE(0 {vdd} 10n 200p 200p {tfast/2-200p} {tfast})
Vsel sel 0 PWL(0 0 10u 0 10.0002u {vdd})
Xmux clk_src clk_slow clk_fast sel vbench 0 sg13g2_mux2_1

* pd falls at 0.1 us and again at 11 us, after 2 us parked
* rst_n falls after the start, because the co-simulated RTL resets only on an edge of rst_n
Vrst rst_src 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 50n 0 50.2n {vdd})
Vpd pd_src 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 9u 0 9.0002u {vdd} 11u {vdd} 11.0002u 0)
Vcal cal_src 0 0

* ngspice's own tolerance, since the checks read codes and edges. Gear at this tolerance makes the
* logic's co-simulation report a time reversal as vdd_sw powers up, so we integrate with trap.
* The logic answers 1 ns after its inputs, longer than the step ceiling of the tran line.
.option reltol=1e-3 method=trap
.param ctrl_delay=1n

.control
save vdd pd code0 code1 code2 droop over ready therm3 therm4
tran 1n 14.8u
meas tran vdd_rest find v(vdd) at=1u
let th = 0.5*vdd_rest

* first wake-up, 19.2 MHz
meas tran ready_slow when v(ready)=$&th rise=1
let wake_us = (ready_slow - 100.1n)*1e6
* second wake-up, 50 MHz
meas tran ready_fast when v(ready)=$&th rise=2
let wake_fast_us = (ready_fast - 11.0001u)*1e6

* code at ready must be the rest code 3 with no flag
let code_errors = 0
compose at_ready values 0 0
let at_ready[0] = ready_slow + 5n
let at_ready[1] = ready_fast + 5n
let i = 0
while i lt 2
  let t = at_ready[i]
  meas tran m_c0 find v(code0) at=$&t
  meas tran m_c1 find v(code1) at=$&t
  meas tran m_c2 find v(code2) at=$&t
  meas tran m_dr find v(droop) at=$&t
  meas tran m_ov find v(over) at=$&t
  let code = (m_c0 gt th) + 2*(m_c1 gt th) + 4*(m_c2 gt th)
  let bad = (code ne 3) + (m_dr gt th) + (m_ov gt th)
  echo "at ready $&t: code $&code droop $&m_dr over $&m_ov"
  let code_errors = code_errors + bad
  let i = i + 1
end
echo "wake_us = $&wake_us"
echo "wake_fast_us = $&wake_fast_us"
echo "code_errors = $&code_errors"
.endc
.end
