# Self-test controller constraints

source /opt/signoff/sdc.tcl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load like the neighbouring logic and the macro pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Budget ports against the registers' mean clock arrival
set outside [at_mean_arrival clk]
set chip_inputs [get_ports {rst_n bist_start en we a[*] d[*]}]
set_input_delay {*}$outside -max 4.0 $chip_inputs
set_input_delay {*}$outside -min 0.2 $chip_inputs

# Read data follows the macro's access time, at most 5 ns at the slow corner
set_input_delay {*}$outside -max 5.0 [get_ports {ram_q[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {ram_q[*]}]

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
