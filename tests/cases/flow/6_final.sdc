create_clock -name clk -period 1000.0000 [get_ports {CLK}]
set_clock_uncertainty -setup 0.2000 [get_clocks {clk}]
set_clock_uncertainty -hold 0.0500 [get_clocks {clk}]
set_propagated_clock [get_clocks {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {DOUT[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
