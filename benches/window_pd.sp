crasurf window bench: detector offset on one mismatch seed, edges shaped like the stage's
.param edge=20p
.include setup.inc
.options method=trap rshunt=1e10

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vhold sample_en 0 {vdd}

* Drivers loaded for the slopes of sout and winc at the stage's flip
Ndatap data datasrc vdrive vdrive pmos_lvt l=20n nfin=2
Ndatan data datasrc 0 0 nmos_lvt l=20n nfin=2
Cdata data 0 {cdata}
Nclockp clock clocksrc vdrive vdrive pmos_lvt l=20n nfin=2
Nclockn clock clocksrc 0 0 nmos_lvt l=20n nfin=2
Cclock clock 0 {cclock}

xpd data clock sample_en late vdd 0 bbpd mc=1

* Merge breakpoints closer than 0.02 ps, which a data corner next to a clock corner otherwise makes
.option minbreak=0.02p
* Take 2 ps steps at most, which moved the offset 3 sigma over 20 seeds by 0.03 ps at most against 1 ps at tt
.tran 0.5p {tstop} 0 2p

.control
set wr_singlescale
set wr_vecnames
run
wrdata pd.wave v(data) v(clock) v(xpd.outa) v(xpd.outb)
.endc
.end
