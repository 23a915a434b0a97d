set_timing_derate -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late 1.0100
