crasurf window bench: one stage at its null through the two source phase steps
.param edge=20p
.include setup.inc
.options method=trap rshunt=1e10

vstage vdd 0 {vdd}
vsource vsrc 0 {vdd}
vreceive vrx 0 {vdd}

vc0 c0 0 {c0*vdd}
vc1 c1 0 {c1*vdd}
vc2 c2 0 {c2*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}

* Source with real edges through a hop driver and hop 0
xsource clock src vsrc 0 hop_buffer
xhop0 src hop0 hop_wire

xstage hop0 out c0 c1 c2 f0 f1 f2 f3 f4 late clk_logic vdd 0 surf_stage

* Next stage's input through hop 1
xhop1 out hop1 hop_wire
xreceiver hop1 0 rxout vrx 0 surf_inv

* Start from zero, because div8 has no DC solution with its clock held low
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.wave v(hop0) v(hop1) v(xstage.sout)
.endc
.end
