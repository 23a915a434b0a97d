# surf_ctrl constraints, in ps and fF
current_design surf_ctrl

# Logic clock from the stage's divider, its period 10 % under that of 600 MHz
set period 1500
create_clock -name clk_logic -period $period [get_ports clk]

# Derate every delay by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set inputs [get_ports {late reg_addr[*] reg_wdata[*] reg_write}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

# Register port, launched by the tile's own registers on clk_logic. The read path from reg_addr to reg_rdata is
# combinational, so the port's input and output budgets share one cycle with the read mux: each takes 30 % of the
# period (the tile's clock-to-Q, decode and wire), which leaves 40 % inside. The earliest input is a register with
# nothing between, taken as zero.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -max [expr {0.30 * $period}] -clock clk_logic $register_inputs
set_input_delay -min 0 -clock clk_logic $register_inputs

# Detector decision. late changes 1.5 to 1.8 divider input cycles (19 to 23 % of the period) after clk_logic
# rises, and holds for the rest of the cycle.
set_input_delay -max [expr {0.25 * $period}] -clock clk_logic [get_ports late]
set_input_delay -min [expr {0.15 * $period}] -clock clk_logic [get_ports late]

# Reset is asserted asynchronously and released through the two-register synchroniser, so its port is not timed
set_false_path -from [get_ports rst_n_async]

# Outputs. Status and read data go to the tile's registers on clk_logic, with 30 % of the period for its wire and
# logic ahead of their setup. coarse and fine go to the line's gate drivers, and the same 30 % is their settling
# allowance within the cycle. The receivers' hold is taken as zero.
set_output_delay -max [expr {0.30 * $period}] -clock clk_logic [all_outputs]
set_output_delay -min 0 -clock clk_logic [all_outputs]
