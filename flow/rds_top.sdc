# Assembled logic, the four routed blocks and rds_retain with the input buffers, the pd inverter and the
# clock NAND2
set period 20.0
set async_budget 5.0
set detect_budget 3.0
set output_budget [expr {0.5 * $period}]

create_clock -name clk -period $period [get_ports clk]

# Strobe clocks
# rds_ctrl's flops run on the falling edge of clk, since the clock NAND2 inverts it. Each strobe is
# high for one period, so after its clamp the bits of rds_retain are open from one falling edge to the
# next. We make a clock of each clamp's output, so that the data is timed against its strobe with the
# bit's setup and hold.
foreach clamp {bank0_clamp bank1_clamp select_clamp cal_ok_set_clamp} {
  create_generated_clock -name $clamp -source [get_ports clk] -edges {2 4 6} \
    [get_pins logic/keep/$clamp/Y]
}

# rds_recover's flops that a rise of therm3 and a rise of over clock, as in flow/rds_recover.sdc. The
# clocks sit on their pins, so that qb stays a data input to the encoder and rds_ctrl.
create_clock -name droop_edge -period $period [get_pins logic/recovery/caught*/CLK]
create_clock -name over_edge -period $period [get_pins logic/recovery/released*/CLK]
set_clock_groups -asynchronous -group {clk bank0_clamp bank1_clamp select_clamp cal_ok_set_clamp} \
  -group droop_edge -group over_edge
set_propagated_clock [all_clocks]

# awake changes only while every strobe is low, since rds_ctrl is held in reset until awake rises and
# pd resets rds_ctrl with the synchroniser. We cut its arc through the strobe clamps, so that each
# strobe clock follows its flop alone.
set_disable_timing -from B -to Y \
  [get_cells {logic/keep/bank0_clamp logic/keep/bank1_clamp logic/keep/select_clamp logic/keep/cal_ok_set_clamp}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n pd cal_start sense recover}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports qb]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# rst_n, pd, cal_start, sense and recover are bounded but not timed against the clock. sense goes
# straight to the core's trim, which reaches its pins within the same bound.
set_max_delay $async_budget -ignore_clock_latency -from [get_ports {rst_n pd cal_start sense recover}]
set_max_delay [expr {$async_budget + $period - $output_budget}] -ignore_clock_latency \
  -from [get_ports sense] -to [get_ports core_trim]
set_false_path -hold -from [get_ports {rst_n pd cal_start sense recover}]

# The comparator outputs reach the flag and code pins within the detection budget, and rds_ctrl's
# synchronisers within the same bound
set_max_delay $detect_budget -ignore_clock_latency -from [get_ports qb]
set_false_path -hold -from [get_ports qb]

# The hold that a rise of therm3 sets, and the early release by over, reach the droop pin within the
# same budget
set_max_delay $detect_budget -from [get_clocks {droop_edge over_edge}] -to [get_ports droop]

# Status and trim pins settle within half a period of the falling edge that launches them
set_output_delay -clock clk -clock_fall -max [expr {$period - $output_budget}] \
  [get_ports {ready cal_ok trim core_trim}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {ready cal_ok trim core_trim}]

# rds_ctrl reads the bank words and the select for the fine codes only while ready is high, and ready
# rises two clocks after the select strobe opens and three after a bank strobe opens. Those paths to the
# core's trim get two clocks. The kept trim itself reaches rds_ctrl through rds_keep's multiplexer in one.
set_multicycle_path -setup 2 -through [get_pins {logic/ctrl/bank0* logic/ctrl/bank1* logic/ctrl/select}] \
  -to [get_ports core_trim]
set_multicycle_path -hold 1 -through [get_pins {logic/ctrl/bank0* logic/ctrl/bank1* logic/ctrl/select}] \
  -to [get_ports core_trim]

# awake changes only while every strobe is low, so what it launches into the kept bits, through the
# data clamps, the clear clamp or the cal_ok bit's data, never meets an open bit
set bits [get_cells -filter "ref_name == rds_retain_bit" retain/*]
set_false_path -through [get_pins {logic/keep/asleep_driver/A logic/keep/cal_ok_clear_clamp/B}] -to $bits
set_false_path -from [get_clocks clk] -to [get_pins retain/cal_ok_bit/d]

# rds_ctrl never changes the bank or select data on the edge that closes its strobe, and the logic
# bench checks that in every case. The data moves one clock after that edge at the earliest, so we
# check the bit's hold against that launch. Against the closing edge itself the data would have to
# trail the strobe by the bit's whole hold, though it never moves there.
set_multicycle_path -hold 1 -start -from [get_clocks clk] \
  -to [get_pins {retain/bank*_bit/d retain/select_bit/d}]
