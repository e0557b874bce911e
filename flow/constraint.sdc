# Calibration logic constraints

current_design cal_ctrl

# Clocks
create_clock -name refclk -period 6.4 [get_ports refclk]
create_clock -name div_clk -period 0.89 [get_ports div_clk]

# The two clocks are asynchronous. The logic crosses between them only through
# the window's two-stage synchroniser, the counter's clear (released a refclk
# cycle before the window opens) and a read of the stopped counter three
# cycles after the window closes, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks div_clk]

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports against refclk
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock refclk -max 1.28 $data_inputs
set_input_delay -clock refclk -min 0.1 $data_inputs
set_output_delay -clock refclk -max 1.28 [all_outputs]
set_output_delay -clock refclk -min 0.0 [all_outputs]

# The start pins are tied at the top level and rst_n is released through a
# two-stage synchroniser, so these inputs keep their setup bound but get no
# hold or removal check.
set_false_path -hold -from [get_ports {start_code[*] start_step[*] rst_n}]
