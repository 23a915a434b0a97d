crasurf stage bench: one surfing stage between hop 0 and hop 1
.include run.inc
.options method=trap rshunt=1e10 klu

* Supplies
* Only the stage under test sits on vstage, which carries the ripple. Source and load stay on vclean.
vstage vstage 0 dc {vdd} sin({vdd} {ripple_amplitude} {ripple_frequency} 0 0 {ripple_phase})
vclean vclean 0 {vdd}

* Held code
vc0 c0 0 {c0*vdd}
vc1 c1 0 {c1*vdd}
vc2 c2 0 {c2*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}

* Source through a hop buffer and hop 0
xsource clock src vclean 0 hop_buffer
xhop0 src in hop_wire

* Stage under test
xs1 in out c0 c1 c2 f0 f1 f2 f3 f4 late clk_logic vstage 0 surf_stage mc={mc}

* Hop 1 and the next stage's input
* With light_load = 0 the load's window comes from its own delay line at the same code, so it opens near the same D.
* Every bench run takes light_load = 1, which leaves that line out and takes the window from the load's output, because
* that window acts on the load's output only. The jitter, ripple and duty figures moved by 0.004 ps or % at most, the
* far-end edge (hop1_rise_ps) by 0.04 ps, and a run takes about 0.6 of the time.
xhop1 out next hop_wire
.if (light_load == 1)
xload next load_out load_out vclean 0 surf_inv
.else
xload next load_win load_out vclean 0 surf_inv
xloadline load_out load_win load_winc c0 c1 c2 f0 f1 f2 f3 f4 vclean 0 delay_line
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata stage.dat v(src) v(in) v(xs1.sout) v(xs1.win) v(xs1.winc) v(next)
.endc
.end
