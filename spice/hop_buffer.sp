* Hop buffer

.subckt hop_buffer in out vdd vss mc=0

* Input inverter, 6 fins a side
* Its gates are the whole load on sout, which must stay small and fixed because the band sets the rest of it.
Ninputn first in vss vss nmos_lvt l=20n nfin=6 delvtrand={mc*agauss(0,0.02/sqrt(6),1)} $ fixed load on sout, taper of 2 to 2.7 from here on
Ninputp first in vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mc*agauss(0,0.02/sqrt(6),1)} $ same as inputn

* Taper
Nsecondn second first vss vss nmos_lvt l=20n nfin=12 delvtrand={mc*agauss(0,0.02/sqrt(12),1)} $ twice the input stage
Nsecondp second first vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mc*agauss(0,0.02/sqrt(12),1)} $ equal to secondn, a wider one stretched the far end's high time
Nthirdn third second vss vss nmos_lvt l=20n nfin=32 delvtrand={mc*agauss(0,0.02/sqrt(32),1)} $ about 2.7 times the second stage
Nthirdp third second vdd vdd pmos_lvt l=20n nfin=40 delvtrand={mc*agauss(0,0.02/sqrt(40),1)} $ wider pmos evens rise and fall

* Hop driver
* The NMOS is sized for a 26 ps far-end fall at ss with every wire load doubled. The PMOS is 18% wider, which with
* the second stage's equal pair centres the far-end duty between ss and ff.
Ndriven out third vss vss nmos_lvt l=20n nfin=80 delvtrand={mc*agauss(0,0.02/sqrt(80),1)} $ 26 ps far-end fall at ss with wire loads doubled
Ndrivep out third vdd vdd pmos_lvt l=20n nfin=94 delvtrand={mc*agauss(0,0.02/sqrt(94),1)} $ at 104 fins the far end was high for 51.4 % of the cycle at ff

* Wire loads
Cfirst first vss {0.15f*wire_scale}
Csecond second vss {0.15f*wire_scale}
Cthird third vss {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
.ends hop_buffer
