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
| load | the next stage's surf_inv on the clean supply, its window taken from its own output (light_load = 1) |

Every run of the three benches uses the light load. The deck keeps the full load, whose window comes from its own
delay_line at the same code (light_load = 0), so you can check the light load by hand. The load's window only acts
on the load's own output, and the runs with and without its line gave the figures in the section on CPU time below.

Runs use trap with KLU and a time step of at most 1.25 ps (200 steps a cycle), except the duty seeds and the ripple
runs at 2 ps (the section on the 2-core budget below), and start from zero with uic
because div8 has no DC solution with its clock held low. stage_run writes a parameter file (run.inc) with the
header, netlist, code, mismatch, ripple and source, runs the deck in a folder of its own, and fails when ngspice
reports an error or the table ends before the stop time. The table holds v(src), v(in), v(xs1.sout), v(xs1.win),
v(xs1.winc) and v(next), which is also what the swing measurement of hop 1 and sout needs. That measurement is
called in one place, stage_swing in benches/lib/stage.sh, which says so when crasurf-meas has no swing command.

## Null search

find_null PERIOD_PS runs probes of 6 cycles at held codes (5 for the first probe, at all loads off), with the light
load and 2 ps steps, and reads the last 3 rising sout edges with `crasurf-meas probe`, which gives e (sout rising
less the nearest winc rising) extrapolated from those three cycles, D and τ_c, and reports a probe that lost or gained
an edge or whose e does not settle. A code is counted in units of 24 × band + fine. The band changes
at fine 28 going up, so a code keeps fine room on both sides, and a band hop is at equal load.

The search probes 0 units first and aims its second probe at the null that this probe implies. e falls about
1.19 ps for every ps of D, and one unit adds about 0.029 of the all-off D (0.026 to 0.032 at the nulls of every
corner, with and without doubled wires), so the second probe goes to e / (1.19 × 0.029 × D) units, rounded. From
there the search steps to the secant root of the last two probes until that root is a code already probed. It
keeps the probed code with the least |e| and fails when that e is more than one unit's change of e from zero. A
code far past the null drops edges, so a probe that loses an edge bounds the search from above, and the next probe
halves the way back to the highest code that kept every edge. The search stops after 8 probes.

The aimed probe lands within a few units, so the search takes 3 probes at every corner but ff. With a fixed second
probe at 24 units it took 4 at tt, ss, ff and ff with doubled wires, and 3 at tt and ss with doubled wires. At ff
the aim falls 9 units short (68 against 77), the secant from 0 lands one unit past the null, and the search takes
4 probes as before. The codes below are the same as those of the fixed second probe, and every e is the same
number, because the probe at a code does not depend on the probes before it.

| corner | probes | null code | e at the null (ps) | D (ps) | τ_c (ps) |
|---|---|---|---|---|---|
| tt | 0, 44, 45 | band 1 fine 21 | 0.238 | 106.96 | 17.72 |
| ss | 0, 25, 23 | band 0 fine 23 | 1.442 | 106.51 | 16.98 |
| ff | 0, 68, 78, 77 | band 3 fine 5 | 0.100 | 106.89 | 17.67 |
| tt, doubled wires | 0, 37, 34 | band 1 fine 10 | −0.370 | 107.08 | 18.40 |
| ss, doubled wires | 0, 19, 16 | band 0 fine 16 | 0.455 | 105.84 | 19.11 |
| ff, doubled wires | 0, 60, 62 | band 2 fine 14 | −0.477 | 107.80 | 17.42 |

## Figures

| bench | runs after the null search | figure |
|---|---|---|
| jitter | with 4 ps pk-pk input jitter, 27 cycles, and by hand (`make jitter`, JITTER_CLEAN=1) without it, side by side | out_pp_ps and self_pp_ps: crasurf-meas grid at the far end of hop 1 over 16 cycles (two 500 MHz periods) after 10 settling cycles, fitted per polarity, worse kept |
| ripple | without ripple and with 20 mV pk-pk at 500 MHz on vstage at 135° and 157.5°, 24 cycles each | added_pp_ps: crasurf-meas edgediff, the residual of the far-end edge time differences (ripple run less the clean run) over 16 cycles after 7 settling cycles, worse polarity and worse phase kept |
| duty | the nominal stage (13 cycles) and seeds 1 to 20 (9 cycles each), four workers | duty of the far end over 8 whole cycles (one divider period), from the first far-end edge of a seed and after 4 settling cycles of the nominal run, then crasurf-meas dutyspread, and the nominal run's own duty as nominal_duty_pct |

The jitter moves every source edge at time t by 2 ps × sin(2π · 500 MHz · t). The grid of the stage input (far end
of hop 0) is printed as in_pp_ps, and the gain out_pp_ps / in_pp_ps and the slope g' that it implies through
H(f) = g' / (1 − (1 − g') exp(−jπ f / f_clk)) are printed as `#` lines. The edge difference of the jittered and
the clean run is printed too, as response_pp_ps with its own gain and slope, because it leaves out the stage's own
pattern. self_pp_ps is the deterministic pattern of a noiseless run and is not a random jitter.

Because 500 MHz divides the 4 GHz clock, each edge meets the ripple at one of eight phases. The second ripple run
moves the ripple by half a clock period (22.5° of 500 MHz), so each polarity meets the other eight phases. The
ripple runs settle for 7 cycles, and the ripple leads by 135° (3 clock cycles), so that the measured edges meet it
at the same phases as after the 10 settling cycles of the jitter runs.

The duty bench first reads the duty at the stage input in the probe at the null, and moves every falling source
edge by the error, because the source's own hop buffer skews a 50% pwl clock (to 50.80% at tt, 50.95% at ss and
50.75% at ff). The nominal run then reads 50.01% at the stage input at tt, 50.00% at ss and 49.98% at ff.

A duty window opens a quarter period before a far-end rising edge and holds 9 rising edges, so 8 whole cycles. The
window of 8 periods used before held only 8 rising edges and so 7 cycles. On the same tables the two read the same
error_3sigma_pct within 0.001 % (2.773 and 2.772 at tt), because the detector's sampling cycle barely shows at the
far end, and the bench now checks that every seed gave 8 cycles.

The duty seeds are the ngspice seed option, placed ahead of the header because ngspice keeps the first one it
reads. mc = 1 on the stage instance gives every device of the stage under test delvtrand = agauss(0, 20 mV /
sqrt(nfin)). The source, hop 0 and the load stay nominal.

## Results

Every figure below comes from the transistor schematic, with the benches run by hand one corner at a time
(`CORNER=tt bash benches/jitter.sh`, and so on, with WIRE_SCALE=2 for doubled wires).

| figure | tt | ss | ff |
|---|---|---|---|
| out_pp_ps (limit 3.2) | 2.648 | 2.779 | 2.662 |
| self_pp_ps | 0.015 | 0.017 | 0.061 |
| in_pp_ps at the stage input | 4.140 | 4.140 | 4.139 |
| gain out_pp / in_pp, and g' | 0.640, 0.276 | 0.671, 0.296 | 0.643, 0.278 |
| response_pp_ps (edge difference), and g' | 2.650, 0.277 | 2.783, 0.297 | 2.666, 0.279 |
| added_pp_ps (limit 10), phase 0° and 22.5° | | 7.912, 8.518 | |
| duty_mean_pct, duty_sigma_pct | 51.070, 0.569 | 50.819, 0.636 | 51.297, 0.505 |
| error_3sigma_pct (limit 3) | 2.776 | 2.726 | 2.812 |
| nominal duty at sout and at the far end of hop 1 (%) | 50.20, 51.21 | 50.23, 50.95 | 50.31, 51.44 |

With every wire capacitance doubled, out_pp_ps is 2.677 at tt (g' 0.281, band 1 fine 10), 3.127 at ss (g' 0.360,
band 0 fine 16) and 2.748 at ff (g' 0.292, band 2 fine 14), and added_pp_ps is 8.940 at ss (8.918 at 0°). With the
planted fault weak_path_oversized (the weak path sized like the strong stacks), out_pp_ps is 3.690 at tt, 3.671 at
ss and 3.770 at ff, so the jitter_transfer row still fails it.

The ripple adds 7.9 to 8.5 ps pk-pk to the rising far-end edges and 7.5 to 7.8 ps to the falling ones at ss. A
stage at a lower slope g' amplifies a change of its own delay more (the architecture, section The surfing
relation), so the ripple figure must be taken again when the blocks change.

## CPU time

The table gives the `# cpu_seconds` line of each bench run by hand, one bench at a time, before this revision (the
2 ps null probes, commit 8b761b6) and after it. Other runs shared the machine (load average 4 to 8 on eight
cores), so a figure moves by 10 to 30% from run to run. The sign-off run's figures are given where no run by hand
was made before.

| bench | corner | before | after | target |
|---|---|---|---|---|
| jitter | tt | 204 s | 143 s, 163 s (two runs) | 150 s |
| jitter | ss | 197 s | 147 s | 150 s |
| jitter | ff | 273 s | 155 s | 150 s |
| jitter, doubled wires | tt, ss, ff | 322, 313, 345 s (sign-off) | 166, 188, 183 s | 150 s |
| ripple | ss | 380 s | 150 s | 220 s |
| ripple, doubled wires | ss | 400 s (sign-off) | 236 s | 220 s |
| duty | tt | 1107 s | 294 s | 450 s |
| duty | ss | 1116 s | 507 s, 496 s (two runs) | 450 s |
| duty | ff | 1044 s | 411 s | 450 s |
| jitter with weak_path_oversized | tt, ss, ff | 301, 264, 313 s (sign-off) | 151, 123, 158 s | |

The cuts are the light load in every measured run, the aimed second null probe, and a shorter duty seed run. The
time step stays at 1.25 ps in every measured run and 2 ps in the probes. The jitter bench at tt, ss and ff sits at its
target within the noise. The jitter bench with doubled wires stays 10 to 25% over its target, the ripple bench with
doubled wires 7% and the duty bench at ss 10%. A duty seed at ss takes the same number of time points as at tt
(2030 against 2031) but more CPU.

### Light load

Leaving the load's delay line out takes about 40% off each run. Two 27-cycle runs at ss, side by side, took 109 s
with the line and 68 s without it. The figures, each before and after on the same null code, are below.

| figure | corner | with the load's line | light load |
|---|---|---|---|
| out_pp_ps | tt | 2.649 | 2.648 |
| self_pp_ps | tt | 0.015 | 0.015 |
| response_pp_ps | tt | 2.651 | 2.650 |
| added_pp_ps | ss | 8.517 | 8.518 |
| error_3sigma_pct, seeds measured after one settling cycle | tt, ss, ff | 2.774, 2.717, 2.816 | 2.775, 2.720, 2.817 |
| hop1_rise_ps, hop1_fall_ps | tt | 7.42, 7.34 | 7.46, 7.37 |

The limited figures move by 0.004 ps or % at most. Against the sign-off run, out_pp_ps and self_pp_ps read the same
within 0.001 ps at ss and ff and at every corner with doubled wires, and added_pp_ps with doubled wires read 8.940
against 8.939. The far-end edge itself is about 0.04 ps slower with the light load, because the load's window
follows its output at once and not a line delay later, so the load's input sees a slightly different gate load
during the edge.

### Duty seeds

A seed ran 13 cycles after the first 100 ps, 4 to settle, 8 to measure and one for the window's place. The stage
surfs from its first edges. On the seed tables of the sign-off run, the far-end duty over 8 whole cycles read as
below against the settling cycles before the window.

| settling cycles | 4 | 2 | 1 | 0 |
|---|---|---|---|---|
| error_3sigma_pct at tt | 2.774 | 2.775 | 2.776 | 2.777 |
| error_3sigma_pct at ss | 2.710 | 2.714 | 2.718 | 2.724 |
| error_3sigma_pct at ff | 2.817 | 2.815 | 2.813 | 2.809 |

A seed is now measured from its first far-end edge and ends an eighth of a period after its ninth rising edge, so
it runs 9.1 cycles instead of 13. That moves error_3sigma_pct by 0.016 % at most (ss), which is under a tenth of
the margin to the limit at every corner (0.029 % at ss, 0.018 % at ff). The nominal run keeps 4 settling cycles,
because it also prints the edge times of sout and hop 1, and those settle more slowly (sout_rise_ps read 33.80 ps
after one cycle and 34.14 ps after four at tt). A start from a saved state does not help (the section below).

The figures of the whole bench by hand are below, before (7 cycles after 4 settling cycles, with the load's line)
and after (8 cycles from the first far-end edge, light load). Every one moves by less than 0.03 %.

| figure | corner | before | after |
|---|---|---|---|
| error_3sigma_pct | tt, ss, ff | 2.773, 2.710, 2.820 | 2.776, 2.726, 2.812 |
| duty_mean_pct | tt, ss, ff | 51.043, 50.773, 51.281 | 51.070, 50.819, 51.297 |
| duty_sigma_pct | tt, ss, ff | 0.576, 0.646, 0.513 | 0.569, 0.636, 0.505 |

With every wire capacitance doubled the jitter bench runs the jittered stage alone. The row there judges out_pp_ps,
which that run gives, so the clean run, self_pp_ps and the response are left out and the bench says so. The
measured window then starts from the jittered run's own far-end edge, a few ps from where the clean run puts it,
which keeps the same edges in the window.

### What stays

The jitter runs keep their 10 settling cycles. The far-end edges settle by half each cycle from about
19 ps at the first edge, so 0.018 ps is left at the first measured edge after 10 cycles and 0.036 ps after 9 (tt).
The grid fit over two 500 MHz periods also depends on where the window falls in that period. On the same jittered
table, a window one cycle earlier read out_pp_ps 2.824 instead of 2.649, so a shorter settle needs the jitter moved
by the same number of cycles, and one cycle less already leaves too much of the start in out_pp_ps. The edge
differences of the ripple runs settle within 0.01 ps after 7 cycles, so the ripple bench now settles for 7 with
the ripple started 135° later (3 of its 27 cycles). The self_pp_ps and ripple grid lines that it prints as `#`
lines then carry the start, and no row reads them. The section below gives the figures.

Saving only the six vectors that the table holds (`.save`) made no difference that this machine's noise shows, and
the first 100 ps before the first source edge cost under 1 s of a run.

### Ripple settling

The ripple bench settles for 7 cycles in place of 10, with the ripple started 135° later, so each run is 24 cycles
long in place of 27. The table compares the bench before the cut (the last sign-off run, and a run by hand of the
bench as it was) with the bench after it, run by hand (`CORNER=ss bash benches/ripple.sh`, and the same with
`WIRE_SCALE=2`), all from the schematic. The null code is the same in every run (band 0 fine 23, and fine 16 with
doubled wires).

| figure | ss, before | ss, after | ss doubled wires, before | ss doubled wires, after |
|---|---|---|---|---|
| added_pp_ps | 8.518 | 8.520 | 8.940 | 8.941 |
| added_0_pp_ps (rising, falling) | 7.912 (7.912, 7.550) | 7.910 (7.910, 7.552) | 8.918 (8.918, 7.560) | 8.914 (8.914, 7.558) |
| added_1_pp_ps (rising, falling) | 8.518 (8.518, 7.809) | 8.520 (8.520, 7.810) | 8.940 (8.940, 6.875) | 8.941 (8.941, 6.876) |
| self_pp_ps | 0.017 | 0.117 | 0.020 | 0.189 |
| ripple_0_pp_ps, ripple_1_pp_ps | 7.915, 8.514 | 7.924, 8.497 | 8.920, 8.943 | 8.948, 8.966 |
| hop1 and sout edges and swings | | within 0.01 ps, 0.1 mV and 0.01 % of before | | within 0.01 ps, 0.1 mV and 0.01 % of before |
| cpu_seconds, sign-off run | 220 | | 193 | |
| cpu_seconds by hand | 199, 267 (two runs) | 234, 130 (two runs) | 120 | 177 |

added_pp_ps moved by 0.002 ps at most. self_pp_ps and the grid lines of the ripple runs now carry the start, and no
row reads them. Three of the 27 cycles of each run are saved, and the null search is unchanged, so the cut saves
about a tenth of the bench. That is far inside the spread of CPU time from run to run on this machine, where the
same bench took from 130 to 267 s in the runs above, so the CPU figures by hand show no saving on their own.

## Cuts for the 2-core budget

The plan (section Budgets) gives each run 2 CPU minutes for jitter and ripple and 5 for duty, on the host that
printed 10,232 s for a whole `.ci/run`. Three cuts were made, each compared before and after at one corner or more
with the benches run by hand (`WORKERS=1`, schematic, other runs sharing the machine, so CPU seconds read up to half
again high and are compared only within one table).

### First null probe

The probe at all loads off does not surf, because the window closes long before sout, so its e and D are settled
from the first edges. Cut from the 10-cycle tables of the search at tt, ss and tt with doubled wires, 5 cycles read
e and D within 0.001 ps of 10, and 4 cycles read e up to 0.12 ps off. The first probe now runs 5 cycles. The
probes near the null keep 10, because e there still moves by about half its distance to the end each cycle (e at
tt, 45 units, reads 2.293, 0.732 and 0.238 ps after 5, 7 and 10 cycles), and their e decides the code.

The aim from the first probe is the same number, so the search takes the same probes and picks the same code with
the same e at every corner and wire load (the table in the section on the null search). The search alone
(benches/lib/null.sh by hand, one corner at a time) took the CPU seconds below.

| corner | before | after |
|---|---|---|
| tt | 76 s | 66 s |
| ss | 74 s | 61 s |
| tt, doubled wires | 72 s | 62 s |
| ss, ff and ff with doubled wires | | 59, 96 and 66 s |

### Null probes of six cycles

The probes near the null now run 6 cycles in place of 10. Their e approaches its final value geometrically, the
distance shrinking by a ratio r of 0.49 to 0.55 each cycle, so `crasurf-meas probe` takes the last three cycles x0, x1
and x2 and reads e by Aitken's delta-squared, x2 − (x2 − x1)² / ((x2 − x1) − (x1 − x0)). It does so only while the
steps contract (|r| at most 0.8). When both steps are under 0.02 ps, which is solver noise on a settled probe, the
mean of the three cycles is kept. A kept probe whose e neither contracts nor has settled makes find_null fail.

The extrapolation was checked on two 10-cycle probe tables of the jitter bench at ss (band 0 fine 24 and 25, cut to
6, 7 and 10 cycles, schematic). The mean of the last three of 10 cycles, as the search read it before, was 0.06 ps
high, because e was still moving.

| probe | per-cycle e, cycles 3 to 10 (ps) | mean of cycles 8 to 10 | extrapolated, 6 cycles | 7 cycles | 10 cycles |
|---|---|---|---|---|---|
| band 0 fine 24 | 4.841, 3.424, 2.700, 2.344, 2.147, 2.048, 1.998, 1.973 | 2.006 | 1.999 | 1.904 | 1.948 |
| band 0 fine 25 | 3.550, 1.795, 0.895, 0.436, 0.204, 0.095, 0.035, 0.006 | 0.045 | −0.043 | −0.033 | −0.023 |

The extrapolated e moves by about 0.05 ps with the number of cycles, a fortieth of a fine step there, and the same
code is picked. The other probe tables then on the machine (27, from the jitter, duty and chain benches of trial
netlists at tt, ss and ff) all read as settled at 6 and 7 cycles. The duty bench reads the stage input's duty from the
null probe's table, which now holds 3 whole cycles after its 2-period start in place of 5, and on three tables the
duty read the same to 0.0001 %.

### Duty seeds at 2 ps

The seeds run at 2 ps steps, 125 a cycle, in place of 1.25 ps. The step moves the rising and falling far-end edges
of a seed nearly alike, so a seed's duty moved by 0.027 % at most and by 0.012 % rms over the 20 seeds at ff, with
no common shift (0.002 % on the mean). The nominal
run keeps 1.25 ps, because it also prints the edge times of sout and hop 1. Before is the bench at commit 4dd5bee
(at ff a run alongside this one, at tt and ss the figures of the Results section), after is the bench with the
cheaper first probe and the seeds at 2 ps. The ff runs before and after each shared the machine with one other
bench, and the tt and ss runs after the cut ran side by side. A second ff run after the cut, alongside a jitter run,
read the same figures in 508 s.

| figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| error_3sigma_pct (limit 3) | 2.776, 2.775 | 2.726, 2.719 | 2.812, 2.823 |
| duty_mean_pct | 51.070, 51.071 | 50.819, 50.818 | 51.297, 51.295 |
| duty_sigma_pct | 0.569, 0.568 | 0.636, 0.634 | 0.505, 0.509 |
| cpu_seconds | 493 s after | 450 s after | 860 s, 487 s |

error_3sigma_pct moved by 0.011 % at most, 6 % of the margin at ff, the corner with the least, and the bench at ff
took 0.57 of the CPU.

### Ripple runs at 2 ps

added_pp_ps is the difference of the far-end edges of two runs on the same source edges, so the step's own error,
which moves an edge by a few tenths of a ps, falls out of it. The three ripple runs now take 2 ps steps. The null
code was the same in every run (band 0 fine 23, and fine 16 with doubled wires).

| figure | ss before | ss after | ss doubled before | ss doubled after |
|---|---|---|---|---|
| added_pp_ps (limit 10) | 8.520 | 8.490 | 8.941 | 8.942 |
| added_0_pp_ps, rising and falling | 7.910, 7.552 | 7.893, 7.528 | 8.914, 7.558 | 8.892, 7.548 |
| added_1_pp_ps, rising and falling | 8.520, 7.810 | 8.490, 7.786 | 8.941, 6.876 | 8.942, 6.867 |
| hop1_rise_ps, hop1_fall_ps | 12.21, 11.49 | 12.25, 11.53 | 22.79, 21.32 | 22.79, 21.34 |
| sout_rail_gap_pct | 2.01 | 2.02 | 4.99 | 5.03 |
| cpu_seconds | 237 | 204, 220 (two runs) | 248 | 140 |

added_pp_ps moved by 0.03 ps at most, 2 % of the margin at ss. Each run holds 3328 time points in place of 5182.
At ss the bench's CPU fell by less than that, within the spread that the machine's load gives from run to run. The
swing figures come from the ripple run at 0°, and at 2 ps a peak can fall between two time points, so the rail gaps
read up to 0.2 % of vdd larger. No row reads them. The jitter bench now takes 2 ps steps too (the section below).

### Jitter bench: the jittered stage alone, at 2 ps

The row judges out_pp_ps, which the jittered run gives alone. The clean twin gave self_pp_ps (0.015 to 0.061 ps) and
response_pp_ps (within 0.01 ps of out_pp_ps at every corner), so sign-off now runs the jittered stage alone, as it
already did with doubled wires, and `make jitter` (JITTER_CLEAN=1) keeps the twin. The measured window then starts
from the jittered run's own far-end edge, which keeps the same 16 edges in it. The jittered run (and the twin)
also takes 2 ps steps in place of 1.25 ps, because out_pp_ps is a peak-to-peak of edge deviations, so a step error
common to every edge falls out of it. Every run below is the bench by hand (`WORKERS=1`, schematic, two to five
runs sharing the machine), against the sign-off run of commit 2aad429.

| figure | corner | before | twin left out, 1.25 ps | twin left out, 2 ps |
|---|---|---|---|---|
| out_pp_ps (limit 3.2) | tt | 2.648 | 2.648 | 2.615 |
| | ss | 2.779 | | 2.782 |
| | ff | 2.662 | | 2.661 |
| out_pp_ps with hop_cap_per_segment applied | ss | 3.264 | | 3.277 |
| slope g' from the gain | tt | 0.276 | 0.276 | 0.271 |
| hop1_rise_ps, hop1_fall_ps | tt | 7.46, 7.37 | 7.46, 7.37 | 7.49, 7.45 |
| cpu_seconds | tt, ss, ff | 201, 187, 273 (sign-off run) | 96 at tt | 61, 68, 76 |

out_pp_ps moved by 0.033 ps at most, 6 % of the margin at tt, and the hop capacitance fault is still caught at ss,
by 0.077 ps. The swing figures read a few hundredths of a ps slower at 2 ps, and the peaks past the rails up to
3 mV smaller, because a peak can fall between time points. No row reads them. The bench with its twin at 2 ps
(`JITTER_CLEAN=1`, tt, by hand) read out_pp_ps 2.615, response_pp_ps 2.617 and self_pp_ps 0.017 ps in 159 s.

## Starting the duty seeds from a saved state

Each duty seed starts from zero. A start from the nominal run's last point was tried (scratch runs by hand at
tt): the state was written as an ascii raw file and read back as .ic lines. ngspice refuses .ic on the BSIM-CMG
devices' own internal nodes (n.X#di, n.X#t), which then start at zero under uic, and the far-end edges started
3.7 ps off and settled at the loop's own rate, no faster than from zero. Without uic the
operating point with every node held converged, but the transient then stopped with "Timestep too small" at
25 ps. A seed's mismatch moves its operating point anyway, so every seed starts from zero.
