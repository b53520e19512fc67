# rds_ctrl, the wake-up and calibration controller
source /opt/signoff/sdc.tcl

set period 20.0
set budget [expr {0.3 * $period}]
set async_budget 5.0

create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# Port budgets
# rst_n is rds_keep's awake through a buffer, so recovery and removal are timed against it. select,
# cal_ok and both banks come from rds_retain's latches, and trim from rds_keep's multiplexer on them.
set_input_delay {*}$outside -max $budget [get_ports {rst_n select cal_ok trim bank0 bank1}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n select cal_ok trim bank0 bank1}]
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Asynchronous inputs, each into a synchroniser
set_max_delay $async_budget -ignore_clock_latency -from [get_ports {cal_start qb3 qb4}]
set_false_path -hold -from [get_ports {cal_start qb3 qb4}]

# sense goes straight to the core's trim, and reaches the port within the same bound
set_max_delay [expr {$async_budget + $budget}] -ignore_clock_latency -from [get_ports sense]
set_false_path -hold -from [get_ports sense]
