crasurf chain settling run, behavioural delay_line and div8 fitted at this corner
.include chain_settle.inc

* Supplies and code
vchain vdd 0 {vdd}
vsource vsrc 0 {vdd}
vreceive vrx 0 {vdd}
vc0 k0 0 {code_c0*vdd}
vc1 k1 0 {code_c1*vdd}
vc2 k2 0 {code_c2*vdd}
vf0 k3 0 {code_f0*vdd}
vf1 k4 0 {code_f1*vdd}
vf2 k5 0 {code_f2*vdd}
vf3 k6 0 {code_f3*vdd}
vf4 k7 0 {code_f4*vdd}

* Source through a hop driver and hop 0
xsource clock src vsrc 0 hop_buffer
xhop0 src hop0 hop_wire

xchain hop0 hop4 k0 k1 k2 k3 k4 k5 k6 k7 k0 k1 k2 k3 k4 k5 k6 k7 k0 k1 k2 k3 k4 k5 k6 k7 k0 k1 k2 k3 k4 k5 k6 k7
+ late1 late2 late3 late4 clk1 clk2 clk3 clk4 vdd 0 surf_chain

* Receiver, a next stage's input
xreceiver hop4 0 rxout vrx 0 surf_inv

* Keep 1 ps steps. Against 0.5 ps the hop phases move by under 0.5 ps, and at 2 ps by up to 1.95 ps.
.tran 1p {settle_stop} 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata chain_settle.dat v(src) v(hop0) v(xchain.hop1) v(xchain.hop2) v(xchain.hop3) v(hop4)
+ v(xchain.xs1.sout) v(xchain.xs2.sout) v(xchain.xs3.sout) v(xchain.xs4.sout)
+ v(xchain.xs1.winc) v(xchain.xs2.winc) v(xchain.xs3.winc) v(xchain.xs4.winc)
+ v(xchain.xs1.sample_en) v(xchain.xs2.sample_en) v(xchain.xs3.sample_en) v(xchain.xs4.sample_en)
+ i(vchain)
.endc
.end
