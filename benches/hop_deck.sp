hop buffer driving one hop into the next stage
.include hop_settings.sp
.param half={period/2} measure_from={50p + 6*period - period/4} measure_to={measure_from + 4*period}
.param measure_fall={measure_from + half} stop={50p + 14*period}

* Supplies
vsource vsource 0 {vdd}
vbuffer vbuffer 0 {vdd}
vload vload 0 {vdd}

* Source edge shaped like sout
* A 2-fin inverter drives a surfing inverter whose window follows its own input, so its strong path makes
* every edge against its own output load, as in the delay line bench.
vclock clock 0 pulse(0 {vdd} 50p 20p 20p {half - 20p} {period})
Nclockp drive clock vsource vsource pmos_lvt l=20n nfin=2
Nclockn drive clock 0 0 nmos_lvt l=20n nfin=2
xsource drive drive sout vsource 0 surf_inv

* Buffer and hop
xdut sout hop vbuffer 0 hop_buffer
xhop hop far hop_wire

* Next stage input, its own buffer as its load
xload far far loadout vload 0 surf_inv
xnext loadout nextout vload 0 hop_buffer

.tran 0.5p {stop} 0 0.5p

* Buffer delays, power over four whole cycles
.meas tran buffer_delay_rise trig v(sout) val={vdd/2} rise=1 td={measure_from} targ v(hop) val={vdd/2} rise=1 td={measure_from}
.meas tran buffer_delay_fall trig v(sout) val={vdd/2} fall=1 td={measure_fall} targ v(hop) val={vdd/2} fall=1 td={measure_fall}
.meas tran far_delay_rise trig v(sout) val={vdd/2} rise=1 td={measure_from} targ v(far) val={vdd/2} rise=1 td={measure_from}
.meas tran far_delay_fall trig v(sout) val={vdd/2} fall=1 td={measure_fall} targ v(far) val={vdd/2} fall=1 td={measure_fall}
.meas tran buffer_current avg i(vbuffer) from={measure_from} to={measure_to}

.control
set wr_singlescale
set wr_vecnames
run
wrdata hop.dat v(sout) v(hop) v(far)
* Quit here, because in batch mode ngspice runs a deck with .meas lines a second time after its control section.
quit
.endc
.end
