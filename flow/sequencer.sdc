source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CONTROLLER ON THE SAME CLOCK
# Its registers are taken at the mean arrival of ours. Inputs change 0.5 to 10 ns after
# its edge, and it needs outputs 10 ns before the next one.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.5 $inputs
set_input_delay {*}$outside -max 10.0 $inputs
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max 10.0 [all_outputs]
