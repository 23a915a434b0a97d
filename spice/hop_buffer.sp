* Hop buffer

.subckt hop_buffer in out vdd vss mc=0

* Input inverter, 6 fins a side
* Its gates are the whole load on sout, which must stay small and fixed because the band sets the rest of it.
Ninputn first in vss vss nmos_lvt l=20n nfin=6 delvtrand={mc*agauss(0,0.02/sqrt(6),1)} $ fixed load on sout, which the window and the line's share were trimmed with
Ninputp first in vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mc*agauss(0,0.02/sqrt(6),1)} $ same as inputn

* Taper
* Every stage's rise and fall skew moves with the corner, by more at ss than at ff, and the input stage's skew on the
* slow sout edges moves the other way. The second stage and the driver are skewed against each other so that the
* alternating sum of the four stages stays flat from ss to ff and centres the far-end duty.
Nsecondn second first vss vss nmos_lvt l=20n nfin=48 delvtrand={mc*agauss(0,0.02/sqrt(48),1)} $ fast fall, its skew grows with the corner's delay
Nsecondp second first vdd vdd pmos_lvt l=20n nfin=10 delvtrand={mc*agauss(0,0.02/sqrt(10),1)} $ slow rise, one fin sets about 0.3 % of duty at ss
Nthirdn third second vss vss nmos_lvt l=20n nfin=26 delvtrand={mc*agauss(0,0.02/sqrt(26),1)} $ about 2 times the second stage's mean drive
Nthirdp third second vdd vdd pmos_lvt l=20n nfin=20 delvtrand={mc*agauss(0,0.02/sqrt(20),1)} $ equal to thirdn, a narrower one slowed the driver's fall

* Hop driver
* The NMOS is sized for a 26 ps far-end fall at ss with every wire load doubled. The PMOS is wider than a balanced
* inverter needs, so the far end rises early by more at ss than at ff, which offsets the second stage.
Ndriven out third vss vss nmos_lvt l=20n nfin=80 delvtrand={mc*agauss(0,0.02/sqrt(80),1)} $ 26 ps far-end fall at ss with wire loads doubled
Ndrivep out third vdd vdd pmos_lvt l=20n nfin=200 delvtrand={mc*agauss(0,0.02/sqrt(200),1)} $ 12 fins move the duty by about 0.16 % at tt and ss and 0.1 % at ff

* Wire loads
Cfirst first vss {0.15f*wire_scale}
Csecond second vss {0.15f*wire_scale}
Cthird third vss {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
.ends hop_buffer
