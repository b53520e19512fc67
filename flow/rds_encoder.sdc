# rds_encoder, combinational
set detect_budget 2.0

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

# The comparator outputs and rds_recover's hold are asynchronous, and ready changes only with the
# controller's state, so every path is bounded as part of the detection delay
set_max_delay $detect_budget -from [all_inputs] -to [all_outputs]
