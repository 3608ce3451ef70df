current_design jiaseg_trim

set clk_period 500
set input_max 100
set input_min 10
set output_max 100
set output_min 0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# TESTER PINS
# The tester changes its inputs 10 to 100 ns after a rising clock edge and strobes the outputs
# 100 ns before the next one.
set inputs [all_inputs -no_clocks]
set_input_delay -max $input_max -clock clk $inputs
set_input_delay -min $input_min -clock clk $inputs
set_input_transition 1.0 $inputs
set_output_delay -max $output_max -clock clk [all_outputs]
set_output_delay -min $output_min -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
