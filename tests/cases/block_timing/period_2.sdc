create_clock -name core_clock -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock core_clock [get_ports d]
set_output_delay 0.2 -clock core_clock [get_ports q]
