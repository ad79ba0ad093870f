create_clock -name core_clock -period [get_ports clk
