current_design trim_seq

# 12.8 MHz bench clock
create_clock -name clk -period 78.125 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# trim_en and rst_n come from the tester through the pads, the outputs drive the pin buffers
set_input_delay 15.625 -clock clk [get_ports {rst_n trim_en}]
set_output_delay 15.625 -clock clk [get_ports {rst conn test dacen held}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n trim_en}]
set_load 0.02 [all_outputs]

# 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
