* Surfing inverter

.subckt surf_inv in win out vdd vss mc=0

* Weak path, always on
* Its delay over the strong one sets the hold slope g'. Two in series keep the weak path alone inside the 4.8 GHz
* half period at ss, where three left a held edge too little time to finish its swing.
Nweakn1 out in weakn1 vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ sets g' with weakn2
Nweakn2 weakn1 in vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ see weakn1
Nweakp1 out in weakp1 vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ two in series like weakn
Nweakp2 weakp1 in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two fins match the rise hold to the fall

* Strong pull-down, enabled while win is high
* The load on out is the line's band-switched share, so the strong delay and the window grow with D.
Nstrongn lown in vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ fast enough to swing out fully at ss
Nwindown out win lown vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as strongn, on the output side

* Strong pull-up, enabled while win is low
Nstrongp highp in vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.02/sqrt(4),1)} $ one fin more than strongn evens rise and fall
Nwindowp out win highp vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as windown

* Wire loads
Cout out vss {0.15f*wire_scale}
Cweakn1 weakn1 vss {0.15f*wire_scale}
Cweakp1 weakp1 vss {0.15f*wire_scale}
Clown lown vss {0.15f*wire_scale}
Chighp highp vss {0.15f*wire_scale}
.ends surf_inv
