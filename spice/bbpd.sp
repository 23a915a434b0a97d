* StrongARM bang-bang detector

.subckt bbpd data winc sample_en late vdd vss mc=0

* Tail
* The comparator fires on every winc edge and sample_en gates only the hold latch. A tail switched by sample_en
* floated up to 0.46 V between decisions, which delayed the one evaluation in eight that counts.
Nclk tail winc vss vss nmos_lvt l=20n nfin=12 delvtrand={mc*agauss(0,0.02/sqrt(12),1)} $ early, short integration on a slow sout edge

* Input pair
* data is compared with winc itself, so the comparator's latency is common to both inputs and cancels.
* A pair of 4 fins gives 14 mV sigma, about 0.6 ps on a 24 mV/ps edge.
Nind da data tail vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.02/sqrt(4),1)} $ 4 fins trade offset against load on sout
Ninc db winc tail vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.02/sqrt(4),1)} $ matches Nind

* Regenerative latch
Nla outa outb da vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, light load on da
Nlb outb outa db vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ matches Nla
Npa outa outb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, only restores the high side
Npb outb outa vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ matches Npa

* Precharge
Nprea outa winc vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, half a period to recover
Npreb outb winc vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ matches Nprea

* Dummy load on data
* Copy the gates that winc drives besides Ninc, so both inputs see the same capacitance and slew.
Ndumn vss data vss vss nmos_lvt l=20n nfin=12 delvtrand={mc*agauss(0,0.02/sqrt(12),1)} $ copy of Nclk
Ndump vdd data vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ copy of Nprea and Npreb

* Output buffers
* The hold latch loads outa and outb through these inverters, whose state before a decision never changes.
* Driving the latch gates directly left a 0.4 ps hysteresis from the previous decision.
Nbap ia outa vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, equal light load on outa
Nban ia outa vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, equal light load on outa
Nbbp ib outb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ matches Nbap
Nbbn ib outb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ matches Nban

* Hold latch
* Each side is a NOR whose set input passes only while sample_en is high.
Nsp1 late ia sp1 vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, static hold
Nse1 late sample_en sp1 vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, holds while disabled
Nsp2 sp1 lateb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, static hold
Nsn1 late ia sn1 vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, static hold
Nsg1 sn1 sample_en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, light load on sample_en
Nsn2 late lateb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, static hold
Nsp3 lateb ib sp3 vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ mirror of Nsp1
Nse3 lateb sample_en sp3 vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ mirror of Nse1
Nsp4 sp3 late vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ mirror of Nsp2
Nsn3 lateb ib sn3 vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ mirror of Nsn1
Nsg3 sn3 sample_en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ mirror of Nsg1
Nsn4 lateb late vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ mirror of Nsn2

* Wire loads
Cw1 tail vss {0.15f*wire_scale}
Cw2 da vss {0.15f*wire_scale}
Cw3 db vss {0.15f*wire_scale}
Cw4 outa vss {0.15f*wire_scale}
Cw5 outb vss {0.15f*wire_scale}
Cw6 late vss {0.15f*wire_scale}
Cw7 lateb vss {0.15f*wire_scale}
Cw8 sp1 vss {0.15f*wire_scale}
Cw9 sp3 vss {0.15f*wire_scale}
Cw10 ia vss {0.15f*wire_scale}
Cw11 ib vss {0.15f*wire_scale}
Cw12 sn1 vss {0.15f*wire_scale}
Cw13 sn3 vss {0.15f*wire_scale}

.ends bbpd
