crasurf window bench: detector driver slopes against load
.param edge=20p
.include setup.inc
.options method=trap rshunt=1e10

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vhold sample_en 0 {vdd}

* One falling source edge for every driver
vsrc src 0 pwl(0 {vdd} {100p-edge/2} {vdd} {100p+edge/2} 0)

* Driver copies with growing loads, each into the data and clock inputs of a detector
.subckt driverpair src vdrive vdd sample_en load=1f
Ndatap data src vdrive vdrive pmos_lvt l=20n nfin=2
Ndatan data src 0 0 nmos_lvt l=20n nfin=2
Cdata data 0 {load}
Nclockp clock src vdrive vdrive pmos_lvt l=20n nfin=2
Nclockn clock src 0 0 nmos_lvt l=20n nfin=2
Cclock clock 0 {load}
xpd data clock sample_en late vdd 0 bbpd
.ends driverpair
xd0 src vdrive vdd sample_en driverpair load=0.01f
xd1 src vdrive vdd sample_en driverpair load=1f
xd2 src vdrive vdd sample_en driverpair load=2f
xd3 src vdrive vdd sample_en driverpair load=4f
xd4 src vdrive vdd sample_en driverpair load=8f
xd5 src vdrive vdd sample_en driverpair load=16f

.tran 1p 400p 0 1p

* Time from 45 to 55 % and delay from the source, for each load
.meas tran slope0 trig v(xd0.data) val={0.45*vdd} rise=1 targ v(xd0.data) val={0.55*vdd} rise=1
.meas tran slope1 trig v(xd1.data) val={0.45*vdd} rise=1 targ v(xd1.data) val={0.55*vdd} rise=1
.meas tran slope2 trig v(xd2.data) val={0.45*vdd} rise=1 targ v(xd2.data) val={0.55*vdd} rise=1
.meas tran slope3 trig v(xd3.data) val={0.45*vdd} rise=1 targ v(xd3.data) val={0.55*vdd} rise=1
.meas tran slope4 trig v(xd4.data) val={0.45*vdd} rise=1 targ v(xd4.data) val={0.55*vdd} rise=1
.meas tran slope5 trig v(xd5.data) val={0.45*vdd} rise=1 targ v(xd5.data) val={0.55*vdd} rise=1
.meas tran clockslope0 trig v(xd0.clock) val={0.45*vdd} rise=1 targ v(xd0.clock) val={0.55*vdd} rise=1
.meas tran clockslope1 trig v(xd1.clock) val={0.45*vdd} rise=1 targ v(xd1.clock) val={0.55*vdd} rise=1
.meas tran clockslope2 trig v(xd2.clock) val={0.45*vdd} rise=1 targ v(xd2.clock) val={0.55*vdd} rise=1
.meas tran clockslope3 trig v(xd3.clock) val={0.45*vdd} rise=1 targ v(xd3.clock) val={0.55*vdd} rise=1
.meas tran clockslope4 trig v(xd4.clock) val={0.45*vdd} rise=1 targ v(xd4.clock) val={0.55*vdd} rise=1
.meas tran clockslope5 trig v(xd5.clock) val={0.45*vdd} rise=1 targ v(xd5.clock) val={0.55*vdd} rise=1
.meas tran delay0 trig v(src) val={vdd/2} fall=1 targ v(xd0.data) val={vdd/2} rise=1
.meas tran delay1 trig v(src) val={vdd/2} fall=1 targ v(xd1.data) val={vdd/2} rise=1
.meas tran delay2 trig v(src) val={vdd/2} fall=1 targ v(xd2.data) val={vdd/2} rise=1
.meas tran delay3 trig v(src) val={vdd/2} fall=1 targ v(xd3.data) val={vdd/2} rise=1
.meas tran delay4 trig v(src) val={vdd/2} fall=1 targ v(xd4.data) val={vdd/2} rise=1
.meas tran delay5 trig v(src) val={vdd/2} fall=1 targ v(xd5.data) val={vdd/2} rise=1
.meas tran clockdelay0 trig v(src) val={vdd/2} fall=1 targ v(xd0.clock) val={vdd/2} rise=1
.meas tran clockdelay1 trig v(src) val={vdd/2} fall=1 targ v(xd1.clock) val={vdd/2} rise=1
.meas tran clockdelay2 trig v(src) val={vdd/2} fall=1 targ v(xd2.clock) val={vdd/2} rise=1
.meas tran clockdelay3 trig v(src) val={vdd/2} fall=1 targ v(xd3.clock) val={vdd/2} rise=1
.meas tran clockdelay4 trig v(src) val={vdd/2} fall=1 targ v(xd4.clock) val={vdd/2} rise=1
.meas tran clockdelay5 trig v(src) val={vdd/2} fall=1 targ v(xd5.clock) val={vdd/2} rise=1
.end
