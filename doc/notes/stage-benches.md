# Jitter, ripple and duty benches

The three benches run one transistor stage (spice/surf_stage.sp with every leaf block as transistors) at its
detector null, with a real source in front and the next stage's input behind it. They share the deck
benches/stage_bench.sp, the run helper benches/lib/stage.sh and the null search benches/lib/null.sh, and share no
results. Each bench finds its own null code, so it runs unchanged when the blocks change.

## Test bench

| part | what it is |
|---|---|
| source | a pwl clock with 20 ps edges crossing vdd/2 every 125 ps from 100 ps, into a hop_buffer on a clean supply |
| hop 0 | hop_wire from the source buffer to the stage input (in) |
| stage under test | surf_stage on its own supply source (vstage), code held by static sources, mc on its instance |
| hop 1 | hop_wire from the stage output to the far end (next) |
| load | the next stage's surf_inv, whose window comes from its own delay_line at the same code, on the clean supply |

Runs use trap with KLU and a time step of at most 1.25 ps (200 steps a cycle), and start from zero with uic
because div8 has no DC solution with its clock held low. stage_run writes a parameter file (run.inc) with the
header, netlist, code, mismatch, ripple and source, runs the deck in a folder of its own, and fails when ngspice
reports an error or the table ends before the stop time. The table holds v(src), v(in), v(xs1.sout), v(xs1.win),
v(xs1.winc) and v(next), which is also what the swing measurement of hop 1 and sout needs. That measurement is
called in one place, stage_swing in benches/lib/stage.sh, which says so when crasurf-meas has no swing command.

## Null search

find_null PERIOD_PS runs probes of 10 cycles at held codes and reads the last 3 rising sout edges with
`crasurf-meas probe`, which gives e (sout rising less the nearest winc rising), D and τ_c, and reports a probe that
lost or gained an edge. A code is counted in units of 24 × band + fine. The band changes at fine 28 going up, so a
code keeps fine room on both sides, and a band hop is at equal load. The search probes 0 and 24 units, then steps
to the secant root of the last two probes until that root is a code already probed, at most 6 probes. It keeps the
probed code with the least |e| and fails when that e is more than one unit's change of e from zero. A code past the
null by more than the window drops edges (ss with doubled wires drops them at 24 units), so a probe that loses an
edge bounds the search from above, and the next probe halves the way back to the highest code that kept every
edge. The search stops after 8 probes.

Probes leave the load's delay line out and take the load's window from its own output, because e does not reach
that far. At tt, band 1 fine 18, e read −0.146 ps with and without the load's line, and the run took 30 s instead
of 48 s (scratch runs by hand, schematic). The search took 4 probes at tt, 5 at ss and 6 at ff.

| corner | null code | e at the null (ps) | D (ps) | τ_c (ps) |
|---|---|---|---|---|
| tt | band 1 fine 18 | −0.05 | 105.9 | 18.3 |
| ss | band 0 fine 21 | −1.12 | 106.5 | 17.3 |
| ff | band 2 fine 25 | 0.25 | 105.6 | 18.3 |

## Figures

| bench | runs after the null search | figure |
|---|---|---|
| jitter | with and without 4 ps pk-pk input jitter, side by side, 27 cycles each | out_pp_ps and self_pp_ps: crasurf-meas grid at the far end of hop 1 over 16 cycles (two 500 MHz periods) after 10 settling cycles, fitted per polarity, worse kept |
| ripple | without ripple and with 20 mV pk-pk at 500 MHz on vstage at 0° and 22.5°, 27 cycles each | added_pp_ps: crasurf-meas edgediff, the residual of the far-end edge time differences (ripple run less the clean run) over the same 16 cycles, worse polarity and worse phase kept |
| duty | the nominal stage and seeds 1 to 20, 14 cycles each, four workers | duty of the far end over 8 whole cycles (one divider period) after 4 settling cycles, then crasurf-meas dutyspread |

The jitter moves every source edge at time t by 2 ps × sin(2π · 500 MHz · t). The grid of the stage input (far end
of hop 0) is printed as in_pp_ps, and the gain out_pp_ps / in_pp_ps and the slope g' that it implies through
H(f) = g' / (1 − (1 − g') exp(−jπ f / f_clk)) are printed as `#` lines. The edge difference of the jittered and
the clean run is printed too, as response_pp_ps with its own gain and slope, because it leaves out the stage's own
pattern. self_pp_ps is the deterministic pattern of a noiseless run and is not a random jitter.

Because 500 MHz divides the 4 GHz clock, each edge meets the ripple at one of eight phases. The second ripple run
moves the ripple by half a clock period (22.5° of 500 MHz), so each polarity meets the other eight phases.

The duty bench first reads the duty at the stage input in the probe at the null, and moves every falling source
edge by the error, because the source's own hop buffer skews a 50% pwl clock (to 49.4% at tt and 47.4% at ss). The
nominal run then reads 50.00% at the stage input at tt, 50.26% at ss and 50.00% at ff.

The duty seeds are the ngspice seed option, placed ahead of the header because ngspice keeps the first one it
reads. mc = 1 on the stage instance gives every device of the stage under test delvtrand = agauss(0, 20 mV /
sqrt(nfin)). The source, hop 0 and the load stay nominal.

## Results

Every figure below comes from the transistor schematic, with the benches run by hand at one corner each.

| figure | tt | ss | ff |
|---|---|---|---|
| out_pp_ps (limit 3.2) | 2.868 | 3.786 | 2.582 |
| self_pp_ps | 0.082 | 0.006 | 0.018 |
| in_pp_ps at the stage input | 4.143 | 4.179 | 4.139 |
| gain out_pp / in_pp, and g' | 0.692, 0.311 | 0.906, 0.556 | 0.624, 0.267 |
| response_pp_ps (edge difference), and g' | 2.881, 0.313 | 3.784, 0.555 | 2.583, 0.267 |
| added_pp_ps (limit 10), phase 0° and 22.5° | | 8.478, 8.112 | |
| duty_mean_pct, duty_sigma_pct | 49.51, 0.72 | 46.40, 1.13 | 50.47, 0.61 |
| error_3sigma_pct (limit 3) | 2.64 | 6.99 | 2.29 |
| nominal duty at sout and at the far end of hop 1 (%) | 50.30, 49.66 | 49.96, 46.68 | 50.41, 50.58 |

With every wire capacitance doubled (stretch rows), out_pp_ps is 3.348 at tt (g' 0.40, band 1 fine 8) and
added_pp_ps is 10.115 at ss (9.414 at 0°, band 0 fine 9), both above their limits.

The ripple adds 8.5 ps pk-pk to the rising far-end edges and 4.1 to 4.4 ps to the falling ones at ss. Note that the
ss stage works at g' = 0.56, and a stage at the design slope of 0.20 to 0.30 amplifies a change of its own delay
more (the architecture, section The surfing relation), so the ripple figure must be taken again when the blocks
change. The ss failures are in the jitter and duty notes.

## Starting the duty seeds from a saved state

Each duty seed starts from zero and settles for 4 cycles. A start from the nominal run's last point was tried
(scratch runs by hand at tt): the state was written as an ascii raw file and read back as .ic lines. ngspice
refuses .ic on the BSIM-CMG devices' own internal nodes (n.X#di, n.X#t), which then start at zero under uic, and
the far-end edges started 3.7 ps off and settled at the loop's own rate, no faster than from zero. Without uic the
operating point with every node held converged, but the transient then stopped with "Timestep too small" at
25 ps. A seed's mismatch moves its operating point anyway, so the short settle was kept.
