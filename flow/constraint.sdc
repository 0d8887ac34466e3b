# trim_search on the tester, clocked with the macro at 50 MHz

create_clock -name clk -period 20 [get_ports clk]

# inputs
# dout is valid 6 ns after the edge, but the macro gives no earliest time at
# which it can change, so we check its hold against the edge itself.
set_input_delay -max 6 -clock clk [get_ports {dout[*]}]
set_input_delay -min 0 -clock clk [get_ports {dout[*]}]
set_input_delay 2 -clock clk [get_ports {rst_n start pass_hot limit_code[*]}]

# outputs
# The -max values are the macro's setup on its own pins and the tester's on
# the results. Neither states a hold time, so -min is 0.
set macro_pins [get_ports {cs we addr[*] din[*] trim[*]}]
set result_pins [get_ports {busy cold_code[*] cold_valid hot_code[*] hot_valid final_code[*] final_valid flag}]
set_output_delay -max 1 -clock clk $macro_pins
set_output_delay -max 2 -clock clk $result_pins
set_output_delay -min 0 -clock clk [concat $macro_pins $result_pins]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
