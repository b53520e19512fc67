# rds_recover, the overshoot-recovery hold
source /opt/signoff/sdc.tcl

set period 20.0
set budget [expr {0.3 * $period}]
set async_budget 5.0
set detect_budget 2.0

create_clock -name clk -period $period [get_ports clk]

# A fall of qb3 (a rise of therm3) clocks caught and a rise of qb4 clocks released. Both come at any
# time, so each is a clock of its own with no timed paths to clk. caught's way into clk is the
# two-flop synchroniser, and released clears the flops on clk only while their D equals their reset
# value (rtl/rds_recover.sv).
create_clock -name droop_edge -period $period [get_ports qb3]
create_clock -name over_edge -period $period [get_ports qb4]
set_clock_groups -asynchronous -group clk -group droop_edge -group over_edge

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# rst_n is rds_keep's awake through a buffer, and ready comes from rds_ctrl's flop through its clamp, so
# recovery and removal are timed against them
set_input_delay {*}$outside -max $budget [get_ports {rst_n ready}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n ready}]

# recover is a pin of the macro
set_max_delay $async_budget -ignore_clock_latency -from [get_ports recover]
set_false_path -hold -from [get_ports recover]

# hold reaches the droop pin through the encoder at any time, so it gets no output delay. The set and
# the early release reach it within the detection budget, and so do the flops on clk.
set_max_delay $detect_budget -from [get_clocks {clk droop_edge over_edge}] -to [get_ports hold]
set_max_delay [expr {$budget + $detect_budget}] -from [get_ports {rst_n ready}] -to [get_ports hold]
