crasurf chain fit run, one transistor stage at the held code
.include chain_fit.inc

* Stage with ammeters on the line and divider inputs
* The instances are named as in spice/surf_stage.sp, so every node maps onto a chain stage for the reference start.
.subckt fit_stage in out c0 c1 c2 f0 f1 f2 f3 f4 late clk_logic vdd vss
xinv in win sout vdd vss surf_inv
vline sout line_in 0
xline line_in win winc c0 c1 c2 f0 f1 f2 f3 f4 vdd vss delay_line
xpd sout winc sample_en late vdd vss bbpd
vdiv sout div_in 0
xdiv div_in clk_logic sample_en vdd vss div8
xbuf sout out vdd vss hop_buffer
.ends fit_stage

* Supplies and code
vchain vdd 0 {vdd}
vsource vsrc 0 {vdd}
vnext vnx 0 {vdd}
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

* Stage, its hop and the next stage's input
xs1 hop0 out1 k0 k1 k2 k3 k4 k5 k6 k7 late1 clk1 vdd 0 fit_stage
xhop1 out1 hop1 hop_wire
xnext hop1 0 next vnx 0 surf_inv

* Start from zero, because div8 has no DC solution with its clock held
.tran {fit_step} {fit_stop} 0 {fit_step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata chain_fit.dat all
.endc
.end
