* Trim bench, one surfing stage closed through surf_ctrl
.include @HEADER@
.include @NETLIST@
.include @HOP_WIRE@
.include @STAGE@
.options method=trap klu

* Bridges to the logic
* Every bridge and the co-simulation get 1 ps delays, because the XSPICE default of 1 ns is four clock periods.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_codes dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p

* Supply, clock and logic reset
* The clock's edges are those of the null probes, 20 ps ramps crossing vdd/2 every half period from 100 ps.
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 90p 20p 20p @HIGH@p @PERIOD@p)
vreset reset 0 pwl(0 0 @RELEASE@p 0 @RELEASE_END@p {vdd})

* Source through a hop buffer and hop 0
xsource clk near vdd 0 hop_buffer
xhop0 near in hop_wire

* Stage under test and hop 1
xs1 in out c0 c1 c2 f0 f1 f2 f3 f4 late clk_logic vdd 0 surf_stage
xhop1 out next hop_wire

* Next stage's input as the load
* Its window is its own output, as in the null probes. The stage's detector error read the same within 0.001 ps at
* every code at tt with a window from six loaded inverters.
xload next load_out load_out vdd 0 surf_inv

* Controller
aclock [clk_logic late reset] [clock_d late_d reset_d] to_logic
actrl [clock_d late_d reset_d]
+ [c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d state2_d state1_d state0_d range_d lost_d locked_d] logic
acodes [c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d locked_d] [c2 c1 c0 f4 f3 f2 f1 f0 locked] to_codes

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(xs1.sout) v(xs1.winc) v(late) v(xs1.sample_en) v(clk_logic) v(locked)
stop when v(locked) > @HALF_VDD@
tran @STEP@p @STOP@p 0 @STEP@p uic
wrdata @TABLE@ v(in) v(xs1.sout) v(xs1.winc) v(late) v(xs1.sample_en) v(clk_logic) v(locked)
.endc
.end
