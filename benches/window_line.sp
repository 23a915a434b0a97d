crasurf window bench: delay line held at each code of a list in turn
.param edge=20p
.include setup.inc
.options method=trap rshunt=1e10

vline vline 0 {vdd}
vdrive vdrive 0 {vdd}

* Drive the line from a surfing inverter with its stage load
* The window input follows its own input, so the strong path makes every edge and in has the slope of sout.
vclk clk 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Nclkp drive clk vdrive vdrive pmos_lvt l=20n nfin=2
Nclkn drive clk 0 0 nmos_lvt l=20n nfin=2
xsource drive drive in vdrive 0 surf_inv
xbuffer in hop vdrive 0 hop_buffer
xhop hop hopend hop_wire

xdut in win winc c0 c1 c2 f0 f1 f2 f3 f4 vline 0 delay_line

* Load win with the surfing inverter's window gates and winc with the detector
xwindow drive win windowout vdrive 0 surf_inv
Cwindowout windowout 0 1f
xdetector in winc vdrive late vdrive 0 bbpd

* Copy of the g(s) bench's input path, timed for its source offsets
vsrc src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Nsrcp srcbuf src vdrive vdrive pmos_lvt l=20n nfin=4
Nsrcn srcbuf src 0 0 nmos_lvt l=20n nfin=4
Csrcbuf srcbuf 0 {0.15f*wire_scale}
xhop0buf srcbuf hop0 vdrive 0 hop_buffer
xhop0 hop0 dutin hop_wire
xdutin dutin drive dutout vdrive 0 surf_inv
Cdutout dutout 0 1f

.tran 1p {tstop} 0 {tmax}

* Source to in and source to the copied input, each direction
.meas tran lag_ref_rise trig v(clk) val={vdd/2} rise=2 targ v(in) val={vdd/2} rise=2
.meas tran lag_ref_fall trig v(clk) val={vdd/2} fall=2 targ v(in) val={vdd/2} fall=2
.meas tran lag_in_rise trig v(src) val={vdd/2} fall=2 targ v(dutin) val={vdd/2} rise=2
.meas tran lag_in_fall trig v(src) val={vdd/2} rise=2 targ v(dutin) val={vdd/2} fall=2

.control
set wr_singlescale
set wr_vecnames
run
wrdata line.wave v(in) v(win) v(winc) v(drive)
* Quit here, because in batch mode ngspice runs a deck with .meas lines a second time after its control section.
quit
.endc
.end
