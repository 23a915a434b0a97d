* Trimmed delay line

* Load cell
* A cap plus its own wire is a whole number of 0.20 fF units, scaled by trim. While the cell is off, its follow
* switch ties the cap node to the follow net of its line node, so a cell that switches on finds its cap at the
* node's level whatever the phase. The 100 Mohm leak is kept for the operating point, which failed to converge at ff,
* -40 C without it when the cap node floated.
.subckt load_cell node on off follow vdd vss units=1 trim=1 mc=0
Nswitchn node on cap vss nmos_lvt l=20n nfin={units} delvtrand={mc*agauss(0,0.02/sqrt(units),1)} $ one fin a unit keeps the channel load in step with the cap
Nswitchp node off cap vdd pmos_lvt l=20n nfin={units} delvtrand={mc*agauss(0,0.02/sqrt(units),1)} $ full swing on both edges, like switchn
Nfollown follow off cap vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02,1)} $ one fin in every cell; half a fin a unit left 1.6 ps at tt and a fin a unit 2.7 ps
Nfollowp follow on cap vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02,1)} $ same as follown
Ccap cap vss {(trim*units*0.2-0.15)*1f*cscale}
Cwire cap vss {0.15f*wire_scale}
Rleak cap vss 100meg
.ends load_cell

* Follower
* One inverter drives the off caps of one line node. It is fed from the node before, so its output crosses with the
* node it follows and not a stage later.
.subckt follower before follow vdd vss fins=4 mc=0
Nfollowerp follow before vdd vdd pmos_lvt l=20n nfin={fins} delvtrand={mc*agauss(0,0.02/sqrt(fins),1)}
Nfollowern follow before vss vss nmos_lvt l=20n nfin={fins} delvtrand={mc*agauss(0,0.02/sqrt(fins),1)}
Cwfollow follow vss {0.15f*wire_scale}
.ends follower

* Gate-line driver
* fins follows the fin load of the line, about one fin for every six, so every line switches at the same time.
* fins sets the edges that switch the loads on and drop the edges that switch them off.
.subckt line_driver bar on off vdd vss fins=1 drop=fins mc=0
Nonp on bar vdd vdd pmos_lvt l=20n nfin={fins} delvtrand={mc*agauss(0,0.02/sqrt(fins),1)} $ drives the NMOS switches and offn, offp
Nonn on bar vss vss nmos_lvt l=20n nfin={drop} delvtrand={mc*agauss(0,0.02/sqrt(drop),1)} $ same as onp
Noffp off on vdd vdd pmos_lvt l=20n nfin={drop} delvtrand={mc*agauss(0,0.02/sqrt(drop),1)} $ drives the PMOS switches
Noffn off on vss vss nmos_lvt l=20n nfin={fins} delvtrand={mc*agauss(0,0.02/sqrt(fins),1)} $ same as offp
Cwon on vss {0.15f*wire_scale}
Cwoff off vss {0.15f*wire_scale}
.ends line_driver

* Coarse cell
* A cell copies the loads of f4 and f3 node by node, with one unit more on winc, so a band hop that lands on an edge
* in flight swaps equal loads on every node it has still to cross. A cell that also loaded n1 and put 4 units on each
* middle node moved that edge by 4.7 ps at ss even with ideal followers. The units on in load the surfing inverter,
* which then slows with the band like a line stage, so its window and held-edge lag follow D. The unit on winc lets
* tau_c grow with the band.
.subckt coarse_cell in n2 n3 n4 n5 winc on off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss mc=0
xina in on off in_follow vdd vss load_cell units=2 mc={mc} $ as xf4ina
xinb in on off in_follow vdd vss load_cell units=1 mc={mc} $ as xf4inb
xinc in on off in_follow vdd vss load_cell units=1 mc={mc} $ as xf3in
xn2a1 n2 on off n2_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xn2a2 n2 on off n2_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2b
xn2b n2 on off n2_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n2
xn3a1 n3 on off n3_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n3a
xn3a2 n3 on off n3_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n3b
xn3b n3 on off n3_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n3
xn4a1 n4 on off n4_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n4a
xn4a2 n4 on off n4_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n4b
xn4b n4 on off n4_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n4
xn5a1 n5 on off n5_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n5a
xn5a2 n5 on off n5_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n5b
xn5b n5 on off n5_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n5
xwinc winc on off winc_follow vdd vss load_cell units=1 mc={mc} $ one unit a band on tau_c
.ends coarse_cell

.subckt delay_line in win winc c0 c1 c2 f0 f1 f2 f3 f4 vdd vss mc=0

* Line inverters
Nline1p n1 in vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ with the unit cap, sets a fine step under 2.5 ps at ss
Nline1n n1 in vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline2p n2 n1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline2n n2 n1 vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline3p n3 n2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline3n n3 n2 vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline4p n4 n3 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline4n n4 n3 vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline5p n5 n4 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline5n n5 n4 vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline6p win n5 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Nline6n win n5 vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as line1p
Cwn1 n1 vss {0.15f*wire_scale}
Cwn2 n2 vss {0.15f*wire_scale}
Cwn3 n3 vss {0.15f*wire_scale}
Cwn4 n4 vss {0.15f*wire_scale}
Cwn5 n5 vss {0.15f*wire_scale}
Cwwin win vss {0.15f*wire_scale}

* Centring stage
Ncentrep winc win vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ one loaded line stage, tau_c near the window centre
Ncentren winc win vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as centrep
Cwwinc winc vss {0.15f*wire_scale}
Cwincfix winc vss {1.2f*cscale} $ in place of the fine bits' share on winc, sets tau_c near the window centre

* Decode band to thermometer
* t<k>b is low while the band is k or more. Each stacked device has as many fins as the stack is deep, so every
* output drives about like a 1-fin inverter. A coarse line still switches 6 to 13 ps after f4 and f3 at a hop.
* Stack nodes get a 100 Mohm leak because the operating point fails to converge at ff, -40 C without it.
Ndec1p0 dec1a c0 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ three in series, one fin of drive
Ndec1p1 dec1b c1 dec1a vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as dec1p0
Ndec1p2 t1b c2 dec1b vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as dec1p0
Ndec1n0 t1b c0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec1n1 t1b c1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec1n2 t1b c2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Cwt1b t1b vss {0.15f*wire_scale}
Cwdec1a dec1a vss {0.15f*wire_scale}
Cwdec1b dec1b vss {0.15f*wire_scale}
Rdec1a dec1a vss 100meg
Rdec1b dec1b vss 100meg

Ndec2p0 dec2a c2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two in series, one fin of drive
Ndec2p1 t2b c1 dec2a vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec2p0
Ndec2n0 t2b c2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec2n1 t2b c1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Cwt2b t2b vss {0.15f*wire_scale}
Cwdec2a dec2a vss {0.15f*wire_scale}
Rdec2a dec2a vss 100meg

Ndec3p0 dec3a c2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two in series, one fin of drive
Ndec3p1 t3b c1 dec3a vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec3p0
Ndec3p2 t3b c0 dec3a vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec3p0
Ndec3n0 t3b c2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec3n1 t3b c1 dec3b vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two in series, one fin of drive
Ndec3n2 dec3b c0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec3n1
Cwt3b t3b vss {0.15f*wire_scale}
Cwdec3a dec3a vss {0.15f*wire_scale}
Cwdec3b dec3b vss {0.15f*wire_scale}
Rdec3a dec3a vss 100meg
Rdec3b dec3b vss 100meg

Ndec4p t4b c2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ one fin of drive
Ndec4n t4b c2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ one fin of drive
Cwt4b t4b vss {0.15f*wire_scale}

Ndec5p0 t5b c2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec5p1 t5b c1 dec5b vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two in series, one fin of drive
Ndec5p2 dec5b c0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec5p1
Ndec5n0 t5b c2 dec5a vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two in series, one fin of drive
Ndec5n1 dec5a c1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec5n0
Ndec5n2 dec5a c0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec5n0
Cwt5b t5b vss {0.15f*wire_scale}
Cwdec5a dec5a vss {0.15f*wire_scale}
Cwdec5b dec5b vss {0.15f*wire_scale}
Rdec5a dec5a vss 100meg
Rdec5b dec5b vss 100meg

Ndec6p0 t6b c2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec6p1 t6b c1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec6n0 t6b c2 dec6a vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ two in series, one fin of drive
Ndec6n1 dec6a c1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.02/sqrt(2),1)} $ same as dec6n0
Cwt6b t6b vss {0.15f*wire_scale}
Cwdec6a dec6a vss {0.15f*wire_scale}
Rdec6a dec6a vss 100meg

Ndec7p0 t7b c2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec7p1 t7b c1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec7p2 t7b c0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ alone, one fin
Ndec7n0 t7b c2 dec7a vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ three in series, one fin of drive
Ndec7n1 dec7a c1 dec7b vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as dec7n0
Ndec7n2 dec7b c0 vss vss nmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.02/sqrt(3),1)} $ same as dec7n0
Cwt7b t7b vss {0.15f*wire_scale}
Cwdec7a dec7a vss {0.15f*wire_scale}
Cwdec7b dec7b vss {0.15f*wire_scale}
Rdec7a dec7a vss 100meg
Rdec7b dec7b vss 100meg

* Invert fine bits
Nfine0p f0b f0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine0n f0b f0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine1p f1b f1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine1n f1b f1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine2p f2b f2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine2n f2b f2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine3p f3b f3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine3n f3b f3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine4p f4b f4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Nfine4n f4b f4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.02/sqrt(1),1)} $ minimum, like a decoder output
Cwf0b f0b vss {0.15f*wire_scale}
Cwf1b f1b vss {0.15f*wire_scale}
Cwf2b f2b vss {0.15f*wire_scale}
Cwf3b f3b vss {0.15f*wire_scale}
Cwf4b f4b vss {0.15f*wire_scale}

* Drive gate lines
* A coarse line carries 29 switch fins and 16 follow fins a side, f4 19 and 10, f3 9 and 5, f2 4 and 2, f1 2 and 2,
* and f0 1 and 1. At a band hop f4 trades places with a coarse cell, so its gate path copies a coarse line's: a decoder
* output's drain load on f4b, a 5-fin driver and dummy gates that bring its lines to a coarse line's fins. With a
* 3-fin driver alone, f4 left the line 10 ps before the coarse cell joined it at ss.
Ndummyf4bp f4b vdd vdd vdd pmos_lvt l=20n nfin=3 $ drain of a decoder's 3-fin stack
Ndummyf4bn0 f4b vss vss vss nmos_lvt l=20n nfin=1 $ drains of a decoder's parallel 1-fin devices
Ndummyf4bn1 f4b vss vss vss nmos_lvt l=20n nfin=1 $ same as dummyf4bn0
Ndummyf4onn vss f4on vss vss nmos_lvt l=20n nfin=10 $ brings f4on to a coarse line's 29 switch fins
Ndummyf4onp vdd f4on vdd vdd pmos_lvt l=20n nfin=5 $ and within one fin of its 16 follow fins
Ndummyf4offp vdd f4off vdd vdd pmos_lvt l=20n nfin=10 $ same as dummyf4onn, on f4off
Ndummyf4offn vss f4off vss vss nmos_lvt l=20n nfin=5 $ same as dummyf4onp, on f4off
xdrvt1 t1b t1on t1off vdd vss line_driver fins=5 mc={mc} $ 29 switch fins, one driver fin for six
xdrvt2 t2b t2on t2off vdd vss line_driver fins=5 mc={mc} $ same as drvt1
xdrvt3 t3b t3on t3off vdd vss line_driver fins=5 mc={mc} $ same as drvt1
xdrvt4 t4b t4on t4off vdd vss line_driver fins=5 mc={mc} $ same as drvt1
xdrvt5 t5b t5on t5off vdd vss line_driver fins=5 mc={mc} $ same as drvt1
xdrvt6 t6b t6on t6off vdd vss line_driver fins=5 mc={mc} $ same as drvt1
xdrvt7 t7b t7on t7off vdd vss line_driver fins=5 mc={mc} $ same as drvt1
xdrvf4 f4b f4on f4off vdd vss line_driver fins=3 drop=5 mc={mc} $ as a coarse line, with on edges slowed to 3 fins; with 4 and 5 the first hop down read 2.1 and 2.5 ps at ss
xdrvf3 f3b f3on f3off vdd vss line_driver fins=1 mc={mc} $ 9 switch fins
xdrvf2 f2b f2on f2off vdd vss line_driver fins=1 mc={mc} $ 4 switch fins
xdrvf1 f1b f1on f1off vdd vss line_driver fins=1 mc={mc} $ 2 switch fins
xdrvf0 f0b f0on f0off vdd vss line_driver fins=1 mc={mc} $ 1 switch fin

* Small fine bits
* f2 sits on n2 and n3 and f1 on n4 and n5, so each sees one rising and one falling node. The trims of 0 to 4.5%
* come from single-bit runs at tt.
xf0n4 n4 f0on f0off n4_follow vdd vss load_cell units=1 trim=1.045 mc={mc} $ one unit, the LSB; trim from its single-bit run
xf1n4 n4 f1on f1off n4_follow vdd vss load_cell units=1 trim=1.01 mc={mc} $ half of f1, on n4, which swings against n5
xf1n5 n5 f1on f1off n5_follow vdd vss load_cell units=1 trim=1.01 mc={mc} $ half of f1, on n5
xf2n2 n2 f2on f2off n2_follow vdd vss load_cell units=2 mc={mc} $ half of f2; its single-bit run needed no trim
xf2n3 n3 f2on f2off n3_follow vdd vss load_cell units=2 mc={mc} $ as xf2n2

* f3 and f4
* Both sit on n2 to n5 like the small bits, with a share on in so that the window still grows with the code. No fine
* bit loads win or winc, because a share there moved tau_c at the f3 carry alone (2.8 ps at ss), and the detector
* error then stepped by 2.3 times its mean step. The trims take out the D that a unit on in adds through the slower
* sout edge, about half a unit at ss. f4 is split into ten cells, as many as f0 to f3 have, because every cell's
* follow switch adds the same small load whatever its size, and with five cells D fell by up to 0.46 ps at the f4
* carry at ff.
xf3in in f3on f3off in_follow vdd vss load_cell units=1 mc={mc} $ a third of f4's share, so sout's load grows with the code
xf3n2 n2 f3on f3off n2_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ 0.95 takes out the D of the unit on in
xf3n3 n3 f3on f3off n3_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n2
xf3n4 n4 f3on f3off n4_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n2
xf3n5 n5 f3on f3off n5_follow vdd vss load_cell units=2 trim=0.95 mc={mc} $ as xf3n2

xf4ina in f4on f4off in_follow vdd vss load_cell units=2 mc={mc} $ with xf4inb, three units, as on the line before, keep sout's load at the null
xf4inb in f4on f4off in_follow vdd vss load_cell units=1 mc={mc} $ see xf4ina
xf4n2a n2 f4on f4off n2_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ 0.92 takes out the D of the three units on in
xf4n2b n2 f4on f4off n2_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xf4n3a n3 f4on f4off n3_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xf4n3b n3 f4on f4off n3_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xf4n4a n4 f4on f4off n4_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xf4n4b n4 f4on f4off n4_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xf4n5a n5 f4on f4off n5_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a
xf4n5b n5 f4on f4off n5_follow vdd vss load_cell units=2 trim=0.92 mc={mc} $ as xf4n2a

* Followers
* Each drives up to 50 off units at band 0 fine 0. n2 and n4 take four fins, n5 three and n3 two. Four fins on every
* node left the first hop down 1.3 steps long at ff, three on n3 and n5 left it at 0.99 steps, and three on n2 to n5
* left the hop up 1.0 step short at ss. The gate load adds to D at every code alike. in has no node before it, so its
* follower is a buffer, whose lag ends before any edge that a hop can meet in flight. winc carries one unit a band.
xfollowin1 in in_followb vdd vss follower fins=1 mc={mc} $ small, because it loads sout
xfollowin2 in_followb in_follow vdd vss follower fins=4 mc={mc} $ as xfollown2
xfollown2 n1 n2_follow vdd vss follower fins=4 mc={mc} $ from n1, which no cell loads now
xfollown3 n2 n3_follow vdd vss follower fins=2 mc={mc} $ two fins took the first hop down at ff from 0.99 to 0.41 steps
xfollown4 n3 n4_follow vdd vss follower fins=4 mc={mc} $ as xfollown2
xfollown5 n4 n5_follow vdd vss follower fins=3 mc={mc}
xfollowwinc win winc_follow vdd vss follower fins=1 mc={mc} $ seven units at most

* Coarse cells
xt1 in n2 n3 n4 n5 winc t1on t1off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}
xt2 in n2 n3 n4 n5 winc t2on t2off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}
xt3 in n2 n3 n4 n5 winc t3on t3off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}
xt4 in n2 n3 n4 n5 winc t4on t4off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}
xt5 in n2 n3 n4 n5 winc t5on t5off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}
xt6 in n2 n3 n4 n5 winc t6on t6off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}
xt7 in n2 n3 n4 n5 winc t7on t7off in_follow n2_follow n3_follow n4_follow n5_follow winc_follow vdd vss coarse_cell mc={mc}

.ends delay_line
