create_clock -name clk_logic -period 1500.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk_logic}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
