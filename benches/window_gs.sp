crasurf window bench: g(s) of the real stage with the window from the line
.param edge=20p
.include setup.inc
.options method=trap rshunt=1e10

vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Code of the band in use
vc0 c0 0 {c0*vdd}
vc1 c1 0 {c1*vdd}
vc2 c2 0 {c2*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}

* Reference edges that play sout's previous edge, driven and loaded as in the line sweep
Nclkp drive clk vdrive vdrive pmos_lvt l=20n nfin=2
Nclkn drive clk 0 0 nmos_lvt l=20n nfin=2
xsource drive drive ref vdrive 0 surf_inv
xrefbuffer ref refhop vdrive 0 hop_buffer
xrefhop refhop refend hop_wire

* Window from a delay line at the code
xline ref win winc c0 c1 c2 f0 f1 f2 f3 f4 vdd 0 delay_line

* Input through hop 0
Nsrcp srcbuf src vdrive vdrive pmos_lvt l=20n nfin=4
Nsrcn srcbuf src 0 0 nmos_lvt l=20n nfin=4
Csrcbuf srcbuf 0 {0.15f*wire_scale}
xhop0buf srcbuf hop0 vdrive 0 hop_buffer
xhop0 hop0 in hop_wire

* Device under test with the stage's own blocks on sout
xdut in win sout vdd 0 surf_inv
xload sout loadwin loadwinc c0 c1 c2 f0 f1 f2 f3 f4 vdd 0 delay_line
xpd sout winc sample_en late vdd 0 bbpd
xdiv sout clk_logic sample_en vdd 0 div8

* Next stage through hop 1
xbuf sout hop1 vdd 0 hop_buffer
xhop1 hop1 rxin hop_wire
xrx rxin 0 rxout vdrive 0 surf_inv

* Start from zero, because the operating point with div8 fails at ss. The sources stay idle for 3.5 cycles, so that
* the lines and the divider settle before the sweep, and the table starts 0.2 cycle before its first edge.
.tran 1p {tstop} {tstart} {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata gs.wave v(in) v(win) v(sout) v(winc) v(xpd.outa) v(xpd.outb) v(sample_en) v(rxin)
.endc
.end
