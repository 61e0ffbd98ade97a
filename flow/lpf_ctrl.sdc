# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVE AND LOAD
# The range switches' gates load SEL_HI with 192 um2 and SEL_LO with 48 um2 of
# nfet_01v8_lvt. The loads below round that up.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 2.0 [get_ports sel_hi]
set_load 0.5 [get_ports sel_lo]
set_load 0.01 [get_ports ready]

# ASYNCHRONOUS INPUTS
# range_in and rst_n have no clock, so no hold check applies to them. Each is
# held to one period into its synchroniser (range_in at its first flop, rst_n
# at the clear pins of the reset pair) to keep its wire short. The zero input
# delay only hands the ports to the timer, and the max delay sets the bound.
set_input_delay 0 -clock clk [get_ports {range_in rst_n}]
set_max_delay 50 -ignore_clock_latency -from [get_ports {range_in rst_n}]
set_false_path -hold -from [get_ports {range_in rst_n}]

# CLOCKED OUTPUTS
# READY is sampled on CLK, and the switches move on the same edge.
set_output_delay -max 10 -clock clk [get_ports {sel_lo sel_hi ready}]
set_output_delay -min 0 -clock clk [get_ports {sel_lo sel_hi ready}]
