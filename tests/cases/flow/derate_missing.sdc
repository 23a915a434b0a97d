create_clock -name clk_logic -period 1500.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
