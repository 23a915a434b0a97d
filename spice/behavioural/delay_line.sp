* Behavioural delay line

* Parameters named rise and fall belong to the edges launched by a rising or a falling in. d is in to win at the
* code of units load units, tauc is win to winc, win and winc are the 20 to 80% times of those outputs, and cin
* takes the charge of the transistor line's input over a swing. The defaults are global parameters, so a bench
* sets a fitted line with one .param file (spice/behavioural/defaults.sp holds a generic one).
.subckt delay_line in win winc c0 c1 c2 f0 f1 f2 f3 f4 vdd vss mc=0 d_rise={line_d_rise} d_fall={line_d_fall}
+ units={line_units} step={line_step} cell={line_cell} tauc_rise={line_tauc_rise} tauc_fall={line_tauc_fall}
+ win_rise={line_win_rise} win_fall={line_win_fall} winc_rise={line_winc_rise} winc_fall={line_winc_fall}
+ cin={line_cin}

* Load the input
Cin in vss {cin}

* Decode the code pins into load units
Bunits code vss V = {cell}*(u(v(c0,vss)-0.5*v(vdd,vss)) + 2*u(v(c1,vss)-0.5*v(vdd,vss))
+ + 4*u(v(c2,vss)-0.5*v(vdd,vss))) + u(v(f0,vss)-0.5*v(vdd,vss)) + 2*u(v(f1,vss)-0.5*v(vdd,vss))
+ + 4*u(v(f2,vss)-0.5*v(vdd,vss)) + 8*u(v(f3,vss)-0.5*v(vdd,vss)) + 16*u(v(f4,vss)-0.5*v(vdd,vss))

* Scale D and tau_c with the code, in seconds
Bdelay_rise delay_rise vss V = {d_rise} + {step}*(v(code,vss) - {units})
Bdelay_fall delay_fall vss V = {d_fall} + {step}*(v(code,vss) - {units})
Bchain_rise chain_rise vss V = (v(delay_rise,vss) - 0.7989*{win_rise})/4
Bchain_fall chain_fall vss V = (v(delay_fall,vss) - 0.7989*{win_fall})/4
Bbranch_rise branch_rise vss V = {tauc_rise}*v(delay_rise,vss)/{d_rise} + 0.7989*({win_rise} - {winc_rise})
Bbranch_fall branch_fall vss V = {tauc_fall}*v(delay_fall,vss)/{d_fall} + 0.7989*({win_fall} - {winc_fall})

* Sense the input and square each stage for the next
* Every threshold is a tanh about 1 ps wide in time at its input's mid-swing slope. A sharper one switches inside
* one time step, and each stage's start then lands on the time grid, which moved D by up to 3.5 ps at 2 ps steps.
Bt1 t1 vss V = 0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/(0.02*v(vdd,vss))))
Bt2 t2 vss V = 0.5*(1 + tanh((v(s1,vss) - 0.5)/v(chain_width,vss)))
Bt3 t3 vss V = 0.5*(1 + tanh((v(s2,vss) - 0.5)/v(chain_width,vss)))
Bt4 t4 vss V = 0.5*(1 + tanh((v(s3,vss) - 0.5)/v(chain_width,vss)))
Btw tw vss V = 0.5*(1 + tanh((v(s4,vss) - 0.5)/v(chain_width,vss)))
Btc tc vss V = 0.5*(1 + tanh((v(sc,vss) - 0.5)/v(branch_width,vss)))
Bchain_width chain_width vss V = min(0.486e-12/min(v(chain_rise,vss), v(chain_fall,vss)), 0.1)
Bbranch_width branch_width vss V = min(0.486e-12/min(v(branch_rise,vss), v(branch_fall,vss)), 0.1)

* Slew four equal stages and then each output
* A stage pulls up at t*y/(|y| + 0.05) of its full rise rate, y = 1 - s, and down at (1 - t)*s/(|s| + 0.05) of its
* full fall rate, so it crosses mid-swing 0.5347/rate after its target t does and takes 0.6693/rate from 20 to 80%.
* The rate follows the direction of the swing, which makes D and the edge shapes differ between rise and fall as on
* the transistor line. Because t enters linearly, the crossing does not depend on how fast t switches.

* Weight the pulls after the first stage
* Each weight is the eighth power of 1 - (1 - u)*(1 - t) or of 1 - u*t, u being the target one stage up, which
* switched a stage earlier. It stays 1 except while t switches to u's level, so the pull that holds the old rail lets
* go then, and an edge that comes closely after another is not held back, as a plain gate by u would.
Bup2 up2 vss V = pow(1 - (1 - v(t1,vss))*(1 - v(t2,vss)), 8)
Bdown2 down2 vss V = pow(1 - v(t1,vss)*v(t2,vss), 8)
Bup3 up3 vss V = pow(1 - (1 - v(t2,vss))*(1 - v(t3,vss)), 8)
Bdown3 down3 vss V = pow(1 - v(t2,vss)*v(t3,vss), 8)
Bup4 up4 vss V = pow(1 - (1 - v(t3,vss))*(1 - v(t4,vss)), 8)
Bdown4 down4 vss V = pow(1 - v(t3,vss)*v(t4,vss), 8)
Bupw upw vss V = pow(1 - (1 - v(t4,vss))*(1 - v(tw,vss)), 8)
Bdownw downw vss V = pow(1 - v(t4,vss)*v(tw,vss), 8)
Bupc upc vss V = pow(1 - (1 - v(tw,vss))*(1 - v(tc,vss)), 8)
Bdownc downc vss V = pow(1 - v(tw,vss)*v(tc,vss), 8)

* Slew the stages
Bs1 vss s1 I = 1f*0.5347*(v(t1,vss)*(1 - v(s1,vss))/(abs(1 - v(s1,vss)) + 0.05)/v(chain_rise,vss)
+ - (1 - v(t1,vss))*v(s1,vss)/(abs(v(s1,vss)) + 0.05)/v(chain_fall,vss))
Bs2 vss s2 I = 1f*0.5347*(v(t2,vss)*v(up2,vss)*(1 - v(s2,vss))/(abs(1 - v(s2,vss)) + 0.05)/v(chain_rise,vss)
+ - (1 - v(t2,vss))*v(down2,vss)*v(s2,vss)/(abs(v(s2,vss)) + 0.05)/v(chain_fall,vss))
Bs3 vss s3 I = 1f*0.5347*(v(t3,vss)*v(up3,vss)*(1 - v(s3,vss))/(abs(1 - v(s3,vss)) + 0.05)/v(chain_rise,vss)
+ - (1 - v(t3,vss))*v(down3,vss)*v(s3,vss)/(abs(v(s3,vss)) + 0.05)/v(chain_fall,vss))
Bs4 vss s4 I = 1f*0.5347*(v(t4,vss)*v(up4,vss)*(1 - v(s4,vss))/(abs(1 - v(s4,vss)) + 0.05)/v(chain_rise,vss)
+ - (1 - v(t4,vss))*v(down4,vss)*v(s4,vss)/(abs(v(s4,vss)) + 0.05)/v(chain_fall,vss))
Bsw vss sw I = 1f*0.6693*(v(tw,vss)*v(upw,vss)*(1 - v(sw,vss))/(abs(1 - v(sw,vss)) + 0.05)/{win_rise}
+ - (1 - v(tw,vss))*v(downw,vss)*v(sw,vss)/(abs(v(sw,vss)) + 0.05)/{win_fall})
Bsc vss sc I = 1f*0.5347*(v(tw,vss)*v(upw,vss)*(1 - v(sc,vss))/(abs(1 - v(sc,vss)) + 0.05)/v(branch_rise,vss)
+ - (1 - v(tw,vss))*v(downw,vss)*v(sc,vss)/(abs(v(sc,vss)) + 0.05)/v(branch_fall,vss))
Bswc vss swc I = 1f*0.6693*(v(tc,vss)*v(upc,vss)*(1 - v(swc,vss))/(abs(1 - v(swc,vss)) + 0.05)/{winc_rise}
+ - (1 - v(tc,vss))*v(downc,vss)*v(swc,vss)/(abs(v(swc,vss)) + 0.05)/{winc_fall})
Cs1 s1 vss 1f
Cs2 s2 vss 1f
Cs3 s3 vss 1f
Cs4 s4 vss 1f
Csw sw vss 1f
Csc sc vss 1f
Cswc swc vss 1f
Rs1 s1 vss 1g
Rs2 s2 vss 1g
Rs3 s3 vss 1g
Rs4 s4 vss 1g
Rsw sw vss 1g
Rsc sc vss 1g
Rswc swc vss 1g

* Drive the outputs
Bwin win vss V = v(vdd,vss)*v(sw,vss)
Bwinc winc vss V = v(vdd,vss)*(1 - v(swc,vss))

.ends delay_line
