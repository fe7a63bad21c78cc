current_design wilrom_seq

# clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# port delays
source /opt/signoff/sdc.tcl
set outside   [at_mean_arrival clk]
set io_budget [expr {0.2 * $clk_period}]
set_input_delay  {*}$outside -max $io_budget $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max $io_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# EN is released asynchronously to CLK through en_meta and en_sync, and every other register loads its reset
# value on the first edge after the release, so the removal and hold checks of EN are cut
set_false_path -hold -from [get_ports EN]
