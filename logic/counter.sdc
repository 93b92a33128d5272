# Counter constraints

current_design counter

# clock
create_clock -name clk -period 100 [get_ports clk]

# ports
set inputs [all_inputs -no_clocks]
set_input_delay 20 -clock clk $inputs
set_output_delay 20 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
