* Behavioural divide-by-8

* logic and en are the delays of clk_logic from the rising clk edge and of sample_en from the falling one, named by
* the output's own edge, slew is the 20 to 80% time of both outputs and cin takes the charge of the transistor
* divider's input over a swing. The defaults are global parameters, as for the behavioural line.
.subckt div8 clk clk_logic sample_en vdd vss mc=0 logic_rise={div_logic_rise} logic_fall={div_logic_fall}
+ en_rise={div_en_rise} en_fall={div_en_fall} slew={div_slew} cin={div_cin}

* Load the clock input
Cclk clk vss {cin}

* Sense the clock with split thresholds
* Counter masters open below 0.4 vdd and their slaves above 0.5 vdd, the retime master above 0.6 vdd and its
* slave below 0.5 vdd, so no count races through both and each count moves at a mid-swing crossing.
Blow low vss V = 0.5*(1 - tanh((v(clk,vss) - 0.4*v(vdd,vss))/0.01))
Bhigh high vss V = 0.5*(1 + tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.01))
Bretime_high retime_high vss V = 0.5*(1 + tanh((v(clk,vss) - 0.6*v(vdd,vss))/0.01))
Bretime_low retime_low vss V = 0.5*(1 - tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.01))

* Square the counter state
Bb0 b0 vss V = 0.5*(1 + tanh((v(q0,vss) - 0.5)/0.05))
Bb1 b1 vss V = 0.5*(1 + tanh((v(q1,vss) - 0.5)/0.05))
Bb2 b2 vss V = 0.5*(1 + tanh((v(q2,vss) - 0.5)/0.05))

* Count on rising clk edges
Bm0 vss m0 I = 4m*v(low,vss)*(1 - v(b0,vss) - v(m0,vss))
Bm1 vss m1 I = 4m*v(low,vss)*(v(b1,vss) + v(b0,vss) - 2*v(b1,vss)*v(b0,vss) - v(m1,vss))
Bm2 vss m2 I = 4m*v(low,vss)*(v(b2,vss) + v(b0,vss)*v(b1,vss) - 2*v(b2,vss)*v(b0,vss)*v(b1,vss) - v(m2,vss))
Bq0 vss q0 I = 4m*v(high,vss)*(v(m0,vss) - v(q0,vss))
Bq1 vss q1 I = 4m*v(high,vss)*(v(m1,vss) - v(q1,vss))
Bq2 vss q2 I = 4m*v(high,vss)*(v(m2,vss) - v(q2,vss))
Cm0 m0 vss 1f
Cm1 m1 vss 1f
Cm2 m2 vss 1f
Cq0 q0 vss 1f
Cq1 q1 vss 1f
Cq2 q2 vss 1f
Rm0 m0 vss 1T
Rm1 m1 vss 1T
Rm2 m2 vss 1T
Rq0 q0 vss 1T
Rq1 q1 vss 1T
Rq2 q2 vss 1T

* Retime the count of seven on falling clk edges
Bmr vss mr I = 4m*v(retime_high,vss)*(v(b0,vss)*v(b1,vss)*v(b2,vss) - v(mr,vss))
Bqr vss qr I = 4m*v(retime_low,vss)*(v(mr,vss) - v(qr,vss))
Cmr mr vss 1f
Cqr qr vss 1f
Rmr mr vss 1T
Rqr qr vss 1T
Bbr br vss V = 0.5*(1 + tanh((v(qr,vss) - 0.5)/0.05))

* Delay and slew each output
* Each output is a delay stage and a slew stage in series, as in the behavioural line.
Btl tl vss V = 0.5*(1 + tanh((v(dl,vss) - 0.5)/0.002))
Bte te vss V = 0.5*(1 + tanh((v(de,vss) - 0.5)/0.002))
Bdl vss dl I = 1f*0.5347*(v(b2,vss) - v(dl,vss))/(abs(v(b2,vss) - v(dl,vss)) + 0.05)
+ /(v(b2,vss) > v(dl,vss) ? {logic_rise - 0.7989*slew} : {logic_fall - 0.7989*slew})
Bde vss de I = 1f*0.5347*(v(br,vss) - v(de,vss))/(abs(v(br,vss) - v(de,vss)) + 0.05)
+ /(v(br,vss) > v(de,vss) ? {en_rise - 0.7989*slew} : {en_fall - 0.7989*slew})
Bol vss ol I = 1f*0.6693/{slew}*(v(tl,vss) - v(ol,vss))/(abs(v(tl,vss) - v(ol,vss)) + 0.05)
Boe vss oe I = 1f*0.6693/{slew}*(v(te,vss) - v(oe,vss))/(abs(v(te,vss) - v(oe,vss)) + 0.05)
Cdl dl vss 1f
Cde de vss 1f
Col ol vss 1f
Coe oe vss 1f
Rdl dl vss 1g
Rde de vss 1g
Rol ol vss 1g
Roe oe vss 1g

* Drive the outputs
Bclk_logic clk_logic vss V = v(vdd,vss)*v(ol,vss)
Bsample_en sample_en vss V = v(vdd,vss)*v(oe,vss)

.ends div8
