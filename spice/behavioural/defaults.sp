* Behavioural line and divider defaults

* A generic line of 60 ps at all loads off and 1.2 ps a unit with 16-unit coarse cells, tau_c of D/6, for the
* behavioural chain. Fitted values for a corner come from the chain bench's fit run instead.
.param line_d_rise=60e-12 line_d_fall=60e-12 line_units=0 line_step=1.2e-12 line_cell=16
.param line_tauc_rise=10e-12 line_tauc_fall=10e-12 line_cin=0.5f
.param line_win_rise=8e-12 line_win_fall=8e-12 line_winc_rise=8e-12 line_winc_fall=8e-12
.param div_logic_rise=5e-12 div_logic_fall=5e-12 div_en_rise=5e-12 div_en_fall=5e-12 div_slew=4e-12 div_cin=0.5f
