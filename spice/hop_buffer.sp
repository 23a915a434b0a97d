* Hop buffer

.subckt hop_buffer in out vdd vss mc=0

* Input inverter, 6 fins a side
* Its gates are the whole load on sout, which must stay small and fixed because the band sets the rest of it.
Ninputn first in vss vss nmos_lvt l=20n nfin=6 delvtrand={mc*agauss(0,0.02/sqrt(6),1)} $ fixed load on sout, which the window and the line's share were trimmed with
Ninputp first in vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mc*agauss(0,0.02/sqrt(6),1)} $ same as inputn

* Taper
* The second stage is skewed to a fast fall and the third stage and driver to a fast rise. Their skews cancel at tt,
* and the driver's grows faster from ff to ss, so the sum turns against the input stage and sout, which skew the far
* end high at ff and low at ss.
Nsecondn second first vss vss nmos_lvt l=20n nfin=54 delvtrand={mc*agauss(0,0.02/sqrt(54),1)} $ 4 fins lower the far-end duty by 0.29 % at ss and 0.22 % at ff
Nsecondp second first vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mc*agauss(0,0.02/sqrt(12),1)} $ one fin raises the duty by 0.27 % at ss and 0.16 % at ff
Nthirdn third second vss vss nmos_lvt l=20n nfin=29 delvtrand={mc*agauss(0,0.02/sqrt(29),1)} $ 2 fins raise the duty by 0.23 % at ss
Nthirdp third second vdd vdd pmos_lvt l=20n nfin=19 delvtrand={mc*agauss(0,0.02/sqrt(19),1)} $ 2 fins lower the duty by 0.89 % at ss and 0.49 % at ff, the most sensitive size

* Hop driver
* The NMOS is wider than the 80 fins that a 26 ps far-end fall at ss with doubled wires needs, because the slower
* falling input that 80 fins gave the next stage raised its jitter_transfer there from 3.005 to 3.077 ps.
Ndriven out third vss vss nmos_lvt l=20n nfin=138 delvtrand={mc*agauss(0,0.02/sqrt(138),1)} $ far end falls in 18.8 ps at ss with wire loads doubled
Ndrivep out third vdd vdd pmos_lvt l=20n nfin=214 delvtrand={mc*agauss(0,0.02/sqrt(214),1)} $ 12 fins raise the duty by 0.31 % at ss and 0.16 % at ff

* Wire loads
Cfirst first vss {0.15f*wire_scale}
Csecond second vss {0.15f*wire_scale}
Cthird third vss {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
.ends hop_buffer
