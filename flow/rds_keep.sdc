# rds_keep, the always-on logic around rds_retain
source /opt/signoff/sdc.tcl

set period 20.0
set budget [expr {0.3 * $period}]
set async_budget 5.0
set clamp_budget 1.0

create_clock -name clk -period $period [get_ports clk]

# Each strobe is a flop of rds_ctrl, high for one period at most every other period. We make each
# a clock at its port, so that the data it writes into rds_retain and the bits it opens are timed
# against it.
foreach strobe {bank0_load bank1_load select_load cal_ok_set} {
  create_clock -name $strobe -period [expr {2 * $period}] -waveform [list 0 $period] [get_ports $strobe]
}

# awake changes only while every strobe is low, since rds_ctrl is held in reset until awake rises and
# pd resets rds_ctrl with the synchroniser. We cut its arc through the strobe clamps, which would
# otherwise make each a clock gate.
set_disable_timing -from B -to Y [get_cells {bank0_clamp bank1_clamp select_clamp cal_ok_set_clamp}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# Data into rds_retain
# rds_ctrl sets the data at or before the edge that starts a strobe and holds it past the strobe's end.
# The data reaches rds_retain a budget before the strobe closes, and the assembled netlist times it
# with the bit's own setup and hold.
set_input_delay -clock bank0_load -max $budget [get_ports bank_data_n]
set_input_delay -clock bank0_load -min 0 [get_ports bank_data_n]
set_input_delay -clock bank1_load -max $budget -add_delay [get_ports bank_data_n]
set_input_delay -clock bank1_load -min 0 -add_delay [get_ports bank_data_n]
set_input_delay -clock select_load -max $budget [get_ports select_data_n]
set_input_delay -clock select_load -min 0 [get_ports select_data_n]
set_output_delay -clock bank0_load -clock_fall -max $budget [get_ports bank_data]
set_output_delay -clock bank0_load -clock_fall -min 0 [get_ports bank_data]
set_output_delay -clock bank1_load -clock_fall -max $budget -add_delay [get_ports bank_data]
set_output_delay -clock bank1_load -clock_fall -min 0 -add_delay [get_ports bank_data]
set_output_delay -clock select_load -clock_fall -max $budget [get_ports select_data]
set_output_delay -clock select_load -clock_fall -min 0 [get_ports select_data]

# Stored bits out of rds_retain
# The strobes leave through their clamps as clocks, which the assembled netlist times at the bits. A
# bit changes only after the clock edge that opens its strobe, within a budget, and the kept trim
# reaches the pins and rds_ctrl.
set_input_delay {*}$outside -max $budget [get_ports {bank0 bank1 select}]
set_input_delay {*}$outside -min 0 [get_ports {bank0 bank1 select}]

# Clocked inputs and outputs of rds_ctrl's domain
set_input_delay {*}$outside -max $budget [get_ports {core_trim_n ready_n}]
set_input_delay {*}$outside -min 0 [get_ports {core_trim_n ready_n}]
set_output_delay {*}$outside -max $budget [get_ports {awake trim core_trim ready}]
set_output_delay {*}$outside -min 0 [get_ports {awake trim core_trim ready}]

# Asynchronous inputs
# rst_n and pdb at the pins, bounded but not timed against the clock, and rst_n to the bits' resets
set_max_delay $async_budget -ignore_clock_latency -from [get_ports {rst_n pdb}]
set_max_delay $async_budget -from [get_ports rst_n] -to [get_ports {bank_reset_n cal_ok_reset_n}]
set_false_path -hold -from [get_ports {rst_n pdb}]

# cal_ok_clear reaches the cal_ok bit's reset through two gates, which we bound as the other clamps.
# The bit's clear to the cal_ok pin is timed in the assembled netlist.
set_max_delay $clamp_budget -from [get_ports cal_ok_clear] -to [get_ports cal_ok_reset_n]

# Detection path through the clamps
# The comparator outputs and the encoder's flags are asynchronous, so we bound their clamps
set_max_delay $clamp_budget -from [get_ports {qb code_n droop_n over_n}] -to [get_ports {therm code droop over}]
