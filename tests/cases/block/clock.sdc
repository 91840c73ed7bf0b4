create_clock -name clk -period 4.0 [get_ports clk]
