current_design opal_ctrl

# 2 MHz bench clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# EN, the comparators and LED_ON are asynchronous to CLK; their budgets keep the paths bounded
set_input_delay 100 -clock clk [get_ports {pre_ok pg led_on}]
set_input_delay 100 -clock clk [get_ports en]
set_output_delay 100 -clock clk [all_outputs]
set_input_transition 1.0 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
