# Window bench

The window bench (`benches/window.sh`, `make window`) measures the surfing bounds on D, the band overlap, the
detector's offset in the stage, the step of the detector error at every fine carry and the behaviour of one stage
through phase steps, all on the real stage at one corner. Every
block comes from the netlist that the run is given, and nothing is set by hand for a corner, so the bench runs
unchanged when the blocks change. Its characterisation is in `benches/lib/characterise.sh`, whose
functions any bench can call for just the part it needs.

## How it measures

| step | deck | what it gives |
|---|---|---|
| D at every band end | window_line.sp, 500 ps clock, each code held 3 cycles | d_rise, d_fall, τ_c per code, and the source delays that time the g(s) sweep |
| band in use at 3.2, 3.6, 4.0, 4.4 and 4.8 GHz | none (`crasurf-meas pick`) | the band and null code by the logic's rule |
| D over the whole 4 GHz band | window_line.sp, 250 ps clock, each fine code held 2 cycles | step_max_ps, the codes for the margins |
| g(s) of each band in use, at its slowest and its fastest clock | window_gs.sp | g(s) and the rail distance per sout edge, the detector's flip on the stage's own edges |
| error step at every fine carry of the 4 GHz band | none (`crasurf-meas soutlag`, `crasurf-meas errorsteps`) | error_step_max_ps, error_step_mean_ps, the worst carry |
| phase steps at 3.2 and 4.8 GHz | window_step.sp | edges_lost |

The line is driven from a surfing inverter whose window follows its own input, with a hop buffer and hop on its
input node, and its win and winc nodes are loaded by the window gates of a surfing inverter and by a detector. The
code pins step through a list in one run, and a code is measured on the edges that leave at least 0.4 T after its
code was set and reach win before the next code. Edge n of the input is paired with edge n of win, so a lost or
added edge stops the bench.

In the g(s) deck a reference edge train, driven and loaded like the line sweep's input, plays sout's previous edge.
It drives a delay line at the code, whose win opens the surfing inverter under test and whose winc clocks the
stage's detector. The input reaches the surfing inverter through a hop buffer and hop 0. sout carries a second delay
line at the same code (its input share, which follows the band when the line puts band loads on its input), the
detector, the divider, and the hop buffer with hop 1 and the next stage's input. The input edge is swept from
−0.95 to +0.12 of T/2 against win, in steps of T/120 from −0.7 to −0.05 of T/2 and T/60 outside. The comparator fires on every winc
edge, so every cycle gives a decision from outa and outb (read T/4 after winc), and the flip of the sweep is the
detector's offset in the stage (e = sout crossing less winc crossing). Its resolution is printed as flip_gap_ps.

Each g(s) sweep is timed from the source lags of the band-end run, which are read at band 0 fine 0. The line's share
on in lengthens the reference edge's lag with the code (from 18.4 ps at band 0 fine 0 to 65.0 ps at band 7 fine 31
at tt on the rebalanced line), so the bench adds to lag_ref_rise and lag_ref_fall the change of the lag of in from
drive between band 0 fine 0 and the sweep's code, taken from the band-end run (`soutlag`, linear in fine between the
band ends). Without it the sweep of band 4 at tt ended at s = +2.6 ps in place of about +19 ps, short of the surfing
interval's high end, and the bench stopped.

The detector's mismatch seeds are no longer run in this bench. The chain bench runs them. The functions that ran
them stay in `benches/lib/characterise.sh`. The figures below that name the seeds come from earlier runs.

The forced band hops are no longer run in this bench. The model bench forces one band hop each way after a stay at
one code, which is the chain's own case, and feeds the shift to the model (the note on the model characterisation,
section Band hop). The figures below that name hop_excursion_ps come from this bench's earlier runs, which forced
the two band hops on either side of the 4 GHz band 32 times each, spaced by T + T/32, so that each direction landed
on 16 phases of the period. Repeated hops read a different excursion from a first hop, because an off cell's cap node
keeps the level it was left at, so that run and its measurement (hopexc) were removed.

## Surfing interval and bounds

The surfing interval is read on each g(s) sweep. It starts from the longest run of the 2 ps grid where g' of both sout
edges is at most 0.5, and its late end s_hi is where g' passes 0.5. Its deep end s_lo is the higher of two ends, the one
where g' passes 0.5 and the deepest arrival from which every arrival up to the run's late end still finishes. A held
edge finishes when sout comes within 5 % of vdd of its rail before the next input edge of either direction arrives, and
both sout edges must finish. The walk down starts at the interval's late end. It first started at the middle of the
slope's run, and on a heavy sout (G3 at ss, the note on the surfing window that follows D) held edges there already
failed to finish, so the bench stopped with an error where a short interval was the answer. Both ends are interpolated
between grid points, and the bench prints which condition set s_lo (slope or finish).

The finishing is read from the sweep's own wave by `crasurf-meas railgap`, which writes rail.dat next to
g_cycles.dat. For every swept cycle it takes vdd less the highest sout between the rising sout crossing and the next
crossing of in, and the lowest sout over the same span after a falling crossing, both in % of vdd. A negative
distance means that sout went past its rail. The last rising edge of a sweep has no input edge after it, so it is
read to the end of the run, far above every interval.

A falling line edge opens the window for a rising sout edge, so the bounds on D_fall come from g of rising sout and
the bounds on D_rise from falling sout. D_lo = T/2 − g(s_hi) and D_hi = T/2 − g(s_lo), and each code's margin is
its distance from the nearer bound as a share of its own D, the worse polarity kept. margin_pct takes the best code
of the band in use and null_margin_pct the code at the detector null, each worst over the five clocks.

At the best code the stage holds rising sout where g_rise(s) = T/2 − D_fall and falling sout where g_fall(s) =
T/2 − D_rise. The bench prints sout's rail distance at those two arrivals on every clock's `# period` line, and
sout_rail_gap_pct is the worst over the clocks and both edges. The bench fails when either arrival lies outside the
sweep.

## Sweeps per clock

A band is swept at the null code of the slowest clock that uses it, and again at the null code of the fastest
clock that uses it when that is another clock, so no band gets more than two sweeps. The second sweep runs in a
folder of its own (gs_band0_fast for band 0) with 4 ps steps. The 4 GHz band's first sweep keeps its 2 ps steps and gives the detector offset and
the error steps, also where 4 GHz has a second sweep of its own. With every wire capacitance doubled the same rule
applies.

A clock that has a sweep of its own reads its bounds from that sweep alone. A clock between the two reads both and
keeps the tighter bound at each end, which is the worse of the two margins at every code, and its best code is
chosen on those bounds. The bench lists its sweeps in sweeps.txt and prints a `#` line for each sweep that a clock
reads, with its interval, the condition that set s_lo and the swing at the best code. Note that a sweep at a slower
clock leaves a held edge more time to finish than a faster clock does, so the finish end of the fastest clock comes
from its own sweep.

## Null code on both sides of a band overlap

The bands overlap, so the D that a clock's null needs can also lie in the adjacent band. Where the predicted error
of an adjacent band passes the offset between its fine 0 and fine 31, the bench takes that band's code nearest the
null and prints its margin at the clock's period, read on that band's sweeps as a clock without a sweep of its own
would read them. Where the adjacent band has no sweep at the corner, the line says so. null_margin_pct stays the
margin of the code that the pick rule holds, and null_margin_overlap_pct is the worst of the other bands' codes that
could be read. Where none could be read, a `#` line says so in its place.

## Reading a run folder again

You can read the window of an earlier run folder again without simulating. First write the rail file of each sweep
from its wave, with the sweep's cycle count (the rows of g_cycles.dat plus its early cycles) and its stop time
(tstop in setup.inc), for example at ss:

```
crasurf-meas railgap --table RUN/gs_band0/gs.wave --vdd 0.665 --cycles 52 --stop-ps 14000 > rail_band0.dat
```

Then list the sweeps in a file, one row `band period_ps cycles_file rail_file` per sweep, with the period that the
sweep was made at (period in its setup.inc), and read the window on the run's line table. OFFSET is offset_ps in
the 4 GHz band's flip.txt.

```
crasurf-meas window --table RUN/line_codes.dat --sweeps sweeps.txt --s-step 2 \
  --periods-ps 312.5,277.778,250,227.273,208.333 --offset-ps OFFSET --cell-units 24
```

## Error step at each fine carry

The drift trim holds a code by dithering between the two codes on either side of the detector null, so the step of
the detector error e at a carry is what a held stage sees. e is the rising sout crossing less the rising winc
crossing, and a code change moves it through D, through τ_c and through sout's own delay, which the line's share on
in (sout) sets. The bench takes every carry of the band that 4 GHz uses, fine k to k + 1 for k = 0 to 30, from runs
it already makes.

Against a fixed input the stage settles so that D_rise + D_fall + g_rise + g_fall = T. With g' of each sout edge
held at its value at the null, a change of D_rise, D_fall and of the delay of each sout edge then fixes the change
of g_rise in closed form (`rising_g_change` in meas/window.cpp), and e = g_rise − τ_c. With equal g' on the two
edges, a change of D alike on both edges moves g_rise by exactly as much, and a change of sout's delay alike on both
edges moves nothing, because the loop absorbs it by moving s. Only the part of sout's delay change that differs
between the two edges then reaches e, 1/(2 − g') of it. Unequal g' shares both out unevenly, and the figure takes
the measured g' of each edge. The inputs are these:

| input | where it comes from |
|---|---|
| D_rise, D_fall, τ_c at every code of the band | the line run over the whole 4 GHz band (line_codes.dat) |
| change of sout's delay at each code, per edge | lag of in from drive, the source surfing inverter's input, in the same run (`soutlag`) |
| g' of rising and falling sout | the band's g(s) sweep, where g_rise = τ_c + offset and g_fall = T − D_rise − D_fall − g_rise at the null |

The source inverter in the line run makes every edge on its strong path, as the stage's surfing inverter does near
the null, and in carries the code's share, so the change of its lag from code to code stands for the change of
sout's delay. The figure leaves out the change of g' from code to code, the difference between the source
inverter's load and the stage's real sout load (the detector, the divider and the next line share it), and
anything the g(s) sweep's 2 ps time step hides. τ_c is read on the sampled edge only (falling win to rising winc).
A step is positive when e falls as the code rises. error_step_max_ps is the largest size of a step over the 31
carries, a step that moves e backwards counting as much as a forward one, error_step_mean_ps their mean, and error_step_worst_carry names the carry. Every carry is printed as a `#` line with
its parts (line, τ_c and sout). The bench fails when a code or its lag is missing or g' at the null is not between
0 and 1.

With every wire capacitance doubled (`WIRE_SCALE=2`) the bench stops after the margins and the overlap, which are
all that its rows there judge, and every g(s) sweep takes 4 ps steps, the 4 GHz band's included.

The step runs hold one stage at its null code and delay the source by 0.3·T/2 at 6 T, then bring it back at 14 T.
Edges are counted on hop 0 and hop 1 from 4 T to 22 T, so each step is followed by 8 T in which the stage settles.

## Figures

All figures are from the schematic (transistors), window bench run by hand (`bash benches/window.sh`), with two
ngspice runs at a time at tt and one at ss and ff.

| figure | tt | ss | ff |
|---|---|---|---|
| margin_pct, best code, worst of five frequencies | 8.90 (3.2 GHz) | 9.93 (4.0 GHz) | 6.80 (3.2 GHz) |
| null_margin_pct, code at the detector null | 6.38 (4.8 GHz) | −3.12 (4.8 GHz) | 1.49 (3.2 GHz) |
| band_overlap_ps | 9.38 | 12.19 | 6.53 |
| step_max_ps, whole 4 GHz band and the band ends | 1.84 (band 1) | 2.99 (band 0) | 1.04 (band 3) |
| offset_ps in the stage at 4 GHz (flip gap) | −0.172 (0.57) | −0.690 (0.80) | +0.226 (0.60) |
| sout and winc slopes at the flip (mV/ps) | 12.3, 20.6 | 8.5, 19.6 | 15.8, 20.6 |
| offset over 20 seeds, mean and sigma (ps) | −0.573, 1.299 | −1.363, 1.886 | 0.022, 0.957 |
| offset_3sigma_ps, \|mean\| + 3 sigma | 4.47 | 7.02 | 2.89 |
| edges_lost_3g2 | 0 | 0 | 0 |
| edges_lost_4g8 | 2 | 2 | 0 |
| hop_excursion_ps, worst of the seven band hops | 7.72 (band 0 to 1) | 11.60 (band 0 to 1) | 5.42 (band 0 to 1) |
| cpu_seconds | 1294 | 1321 | 1250 |

These figures come from an earlier run of the bench. The figures of the current blocks, before and after the CPU
cuts, are in the section on CPU time below. Those figures take the deep end from g' alone and read each band on one sweep. The
figures of the present reading, with the finish end and the second sweeps, are in the note on the surfing window
that follows D, section Window read with finishing held edges and a sweep per clock.

The bands in use are 1 and 2 at tt (band 2 at 3.2 and 3.6 GHz, band 1 at 4.0 to 4.8 GHz), 0 and 1 at ss, and 2, 3
and 4 at ff, where the line is fastest.

## What failed

**The window is too narrow at every corner.** At tt, W is 26.6 ps for the falling line edge at band 2 at 3.2 GHz,
against 0.2 D plus a step of about 29 ps, so no code of band 2 reaches 10 % and margin_pct is 8.90. It is 9.93 at ss
(4 GHz) and 6.80 at ff (3.2 GHz, W of 22.1 ps at band 4 against D near 141 ps). This is the fixed window of
the design review, finding T1. It is not fixed here. The window that follows D, with a share of every band-switched
load on sout, is the fix in the plan, and the bench measures it as it stands in the netlist.

**The detector null sits off the window centre.** At 3.2 GHz the null code (band 2 fine 14) is three fine steps
below the best code (fine 17), and at 4.8 GHz (band 1 fine 7) four steps above the best code (fine 3), which leaves
null_margin_pct at 6.4 % against the 10 % stretch row (tt). τ_c of one line stage tracks the window centre at neither
end of the range. Not fixed.

**A pulse is lost on the early step at 4.8 GHz (tt and ss).** At tt and band 1 fine 7, the −0.3·T/2 step leaves a
sout pulse of about 137 ps that hop 1 and the next stage's input swallow, so edges_lost_4g8 is 2, a dropped clock. ss
loses the same two edges at band 0 fine 13, and ff loses none. In a scratch
run at fine 6, one step lower, no edge was lost. This is the held-edge lag of the design review, finding T1, met at
tt at the top of the range. Not fixed here.

**The detector mismatch is larger than the static error allows.** With the stage's slopes (sout 12.3 mV/ps, winc
20.6 mV/ps at tt) the offset over 20 seeds has a sigma of 1.30 ps, and |mean| + 3 sigma is 4.47 ps at tt and 7.02 ps
at ss, where sout rises at 8.5 mV/ps, above the 4 ps static error row by itself. The input pair of 4 fins and the 1-fin latch devices set it. Not fixed. The comparator
must be resized, and the 3 sigma added to the static error estimate.

**A band hop moves an edge in flight by several fine steps.** At tt, forcing band 0 fine 29 to band 1 fine 6 and
back moved one edge 7.72 ps outside the span of the two codes (about 1.2 ps wide), and every hop moved some edge by
1.9 ps or more, against a budget of one step. The worst edge moved 11.60 ps at ss and 5.42 ps at ff, both at the hop
from band 0. This is the design review's finding T3 (every gate line has the same
1-fin driver). Not fixed in this netlist.

**At ss the detector null lies outside the surfing interval at 4.8 GHz.** The null code (band 0 fine 13) puts D
3.1 % of D below D_lo, so the stage parks in the held region, and at 4 GHz the null code is only 0.2 % inside. This is
the ss failure of the design review, finding T1, seen in the window. Not fixed here.

**At ss the line can't carry 4 GHz in the upper bands.** Held at band 4 fine 29 and above, win kept 1 to 4 of 42
edges, because a node can't finish its swing in a 125 ps pulse. These bands are never used at 4 GHz at ss, so the
bench forces the hop of a band whose D at fine 31 passes 300 ps at 2 GHz instead, and prints the clock it used.

**The g(s) run had no operating point at ss.** ngspice stopped at the first time point on node ref. The deck now
starts from zero (uic), holds its sources idle for 3.5 cycles and keeps the table from 0.2 cycle before the first
edge. At ss the first cycle of band 0 (s = −0.94 T/2) then gave a runt on sout, because the input pulse ends before
the window opens and the weak path alone can't finish the swing. Such cycles are dropped when they open the sweep,
and the bench fails if sout misses an edge after them.

**At ss a decision can follow the one before it.** In 5 of 20 seeds at ss, one decision near the flip read the
other way (e about 0.4 ps on the wrong side). The flip is now taken midway between the lowest e read late and the
highest e read early, and the decisions across it are counted.

**The line sweep stopped on a time step too small.** With a 4 ps largest step, the band-end run stopped at 971 ps
on node drive. The line sweeps now use 2 ps. A deck that stops on a time step too small is run again with half its
largest step, down to 1 ps, and the bench reports each retry. At ff the g(s) run of band 2 stops on node drive at
4 ps and passes at 2 ps. In the last sign-off run band 3 stopped there too, and both ran again at 1 ps.

**The CPU budget is not met.** The cuts below bring the bench to about 1100 CPU seconds at tt, against 600. See the
section on CPU time.

## CPU time

In the last sign-off run the bench took 1638, 1460 and 2471 CPU seconds at tt, ss and ff, and 757, 586 and 901 s
with every wire capacitance doubled. Run by hand it took 1178 s at tt, 1252 s at ss and 2299 s at ff. The cuts
below remove cycles that no figure reads and runs that repeat at a needlessly small step. No figure is dropped, no
check is eased, and the line runs keep their 2 ps step.

| part | before | after | why the cycles were not needed |
|---|---|---|---|
| g(s) sweep | 58 cycles from −1.05 to +0.25 of T/2 | 52 cycles from −0.95 to +0.12 of T/2 | g' is near 1 beyond both ends at every corner, and the interval check fails a sweep that ends inside the interval. |
| forced hops | run ends 4 T after the last hop | 2 T after it | The edges that leave before the last hop's settling time have arrived by then, and hopexc now fails if one has not. |
| phase steps | steps at 8 T and 20 T, edges counted from 4 T to 30 T (32.5 T run) | steps at 6 T and 14 T, counted from 4 T to 22 T (24.5 T run) | With g' under 0.5 the stage settles within a few edges of a step, so 8 T after each step is ample. |
| retry on a time step too small | once, at 1 ps | at half the step, down to 1 ps | The g(s) runs at ff that stop at 4 ps pass at 2 ps, at about half the cost of a 1 ps run. |

The 4 GHz band's g(s) sweep now takes 2 ps steps, because the detector offset read from it moved with the step. At
ff (band 3) the flip read 0.412 ps at 1 ps, 0.460 ps at 2 ps and −0.095 ps at 4 ps, a whole decision step off.
With the shorter sweep the 4 ps run no longer stopped on a time step too small, so the bench took the 4 ps figure,
which moved the null code at 3.2 GHz and null_margin_pct from 4.55 to 5.24 %. At tt (band 1) the flip read −0.066,
−0.048 and 0.004 ps at 1, 2 and 4 ps. The 2 ps run costs about twice the 4 ps run, which gives back part of the
cut. The other bands' sweeps stay at 4 ps. Note that at 4 ps the bounds of band 1 at tt lie up to 0.4 ps from the
1 ps run (D_lo 99.5 ps against 99.1 ps at 4 GHz), which moves a code's margin by up to 0.4 %.

### Figures and CPU before and after

Every figure is from the schematic (transistor) runs of the window bench. Before is the last sign-off run
(`signoff`, its command.log at each corner), and after is `CORNER=tt bash benches/window.sh`, then ff, then tt with
`WIRE_SCALE=2`, run by hand one at a time while other benches shared the machine. The tt run is of the bench as it
now stands. The ff and doubled-wire runs held the band ends for 2 cycles, which the bench no longer does (the table
of cuts not made). Against the 3-cycle run of the sign-off, 2-cycle band ends moved D by at most 0.06 ps at tt (an
earlier run), 0.03 ps at ff and 0.16 ps with doubled wires, and band_overlap_ps and step_max_ps did not move. With the 3-cycle band ends back, the band-end run is the
sign-off's own again and adds about 50 s a corner to the CPU below.

| figure | tt before | tt after | ff before | ff after | tt, wire_scale 2, before | after |
|---|---|---|---|---|---|---|
| margin_pct | 8.94 | 8.94 | 7.85 | 7.85 | 8.95 | 8.91 |
| null_margin_pct | 6.12 | 6.12 | 4.55 | 4.55 | 6.32 | 6.33 |
| band_overlap_ps | 9.369 | 9.369 | 6.992 | 6.992 | 16.892 | 16.892 |
| step_max_ps | 1.806 | 1.806 | 1.171 | 1.171 | 2.624 | 2.624 |
| offset_ps (flip_gap_ps) | 0.010 (0.666) | −0.047 (0.614) | 0.412 (0.686) | 0.460 (0.689) | 0.178 (0.742) | 0.192 (0.773) |
| offset_3sigma_ps (mean, sigma) | 3.994 (−0.419, 1.192) | 3.983 (−0.439, 1.182) | 3.371 (−0.001, 1.123) | 3.372 (−0.002, 1.123) | | |
| edges_lost_3g2, edges_lost_4g8 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | | |
| hop_excursion_ps | 4.173 | 4.173 | 1.780 | 1.780 | | |
| cpu_seconds after the band ends | 284 | 169 | 276 | 109 | 257 | 165 |
| after the line and g(s) runs | 865 | 652 | 1635 | 746 | 757 | 545 |
| after the mismatch seeds | 1045 | 791 | 1783 | 846 | | |
| cpu_seconds | 1638 | 1106 | 2471 | 1200 | 757 | 545 |

The offset moves with the 2 ps step of the 4 GHz sweep, and the seeds follow the slopes at the new flip. margin_pct
with doubled wires moves by 0.04 %, because its worst code is in band 1, whose bounds now come from the 2 ps run. A
1 ps run of that sweep gives 8.99 % and an offset of 0.169 ps, so there the 2 ps run (8.91 %, 0.192 ps) and the
4 ps run of the sign-off (8.95 %, 0.178 ps) both lie within 0.1 % of it, a tenth of the distance to the 10 % row.
At ss (band 0) margin_pct moved from 9.55 to 9.35 %, and a 1 ps run of the sweep gives 9.32 % with an offset of
−0.438 ps, so the 2 ps figure (9.35 %, −0.442 ps) is the closer one and the 4 ps figure of the sign-off (9.55 %,
−0.467 ps) was 0.23 % off. The ss run (3-cycle band ends) gave null_margin_pct 6.79, band_overlap_ps 12.292,
step_max_ps 2.637, no edge lost and hop_excursion_ps 4.655, as in the sign-off, and offset_3sigma_ps 5.026 against
5.010, in 899 CPU seconds (191 after the band ends, 560 after the line and g(s) runs, 686 after the seeds) against
1460. With the 4 GHz sweep still at 4 ps the bench took 929 s at tt and 1278 s at ff. The same deck took from 143 to
195 s in these runs, so a single run's CPU moves by up to a third with the load on the machine.

The bench is still over the 600 s at tt, 800 s at ff and 300 s with doubled wires that it is given. The forced
hops take about a third of it (about 100 s a hop, three at tt and four at ff), the whole 4 GHz band and the band
ends 300 to 350 s, and each g(s) sweep 90 s at 4 ps or 170 s at 2 ps. Each of these needs its cycles as they stand,
and a larger step moves its figure too far, as the table below shows.

### Cuts tried and not made

| cut | figure at tt | CPU of the run |
|---|---|---|
| hop run, largest step 1, 2, 3 and 4 ps | hop_excursion_ps 4.286, 4.173, 3.913, 3.495 | 196, 125, 98, 93 s |
| whole 4 GHz band, largest step 3 ps instead of 2 ps | D of every code 0.09 to 0.14 ps longer | 135 s against 143 to 195 s |
| mismatch seeds, largest step 2 ps instead of 1 ps | seed 18 flips a step (−0.334 to −0.649 ps), offset_3sigma_ps 3.994 to 4.005 | 72 s against 100 to 120 s for 20 seeds |
| hop holds of 2.5 T instead of 3 T | hop_excursion_ps 4.173 to 5.656 | one cycle fewer |
| hop runs without the copied g(s) input path | hop_excursion_ps 4.173 to 4.842 | 18 of about 350 devices fewer, the same time points |
| g(s) sweep in T/24 steps below −0.7 T/2 | g up to 0.7 ps off on the first cycle after the jump | 6 cycles fewer |
| band ends held 2 cycles instead of 3 | at ss no winc edge inside the hold of band 7 fine 31 after its last falling edge, so the run fails | 16 ns instead of 24 ns |
| band ends held 2.5 cycles | at ss D of the fine 31 codes up to 2 ps off (7 ps with doubled wires), band_overlap_ps 12.292 to 12.815 | 20 ns instead of 24 ns |

The 3 ps step would move margin_pct by about 0.1 %, a tenth of its distance to the 10 % row, so the line runs keep
2 ps. The band ends keep 3 cycles, because at ss the gate lines are still settling 200 ps after a
code change. There an edge of band 7 fine 31 that leaves 205 ps after the change reads 471.2 ps against 467.4 ps
for one that leaves 700 ps after it, so the 100 ps settling time of the line sweeps is short at ss, and the mean of
a 3-cycle hold still holds such an edge. The hop holds can't be shortened, because the first hop's edges depend on the phase at which the second
hold began (the cap nodes of the switched-off load cells keep the line voltage they were left at). The copied input
path loads node drive through the window gates of its surfing inverter, which sets the slope of in, and driving
those gates from a source instead gave 4.235 ps but 10 % more time points.

### Cuts after the sign-off run of the cuts above

The sign-off run of `.ci/run` with the cuts above (clean clone of commit f8e50de, eight cores) took 1250, 1114 and
1604 CPU s at tt, ss and ff, and 633, 531 and 786 s with every wire capacitance doubled, so the whole CI run stayed
230 s over its 200 minutes. Two more cuts were made.

| part | before | after | figures |
|---|---|---|---|
| forced hops | band hops next to every band used from 3.2 to 4.8 GHz (three runs at tt, two at ss, four at ff) | the two band hops on either side of the 4 GHz band (two at tt, one at ss, two at ff) | In that sign-off run the worst hop of every corner was one of these: band 0 to 1 at tt (4.173 ps) and ss (4.655 ps), band 2 to 3 at ff (1.780 ps). The hops left out read 2.273 ps (2 to 3 at tt), 1.785 ps (1 to 2 at ss), 1.751 and 1.680 ps (1 to 2 and 4 to 5 at ff). |
| mismatch seeds | 1 ps largest step | 2 ps | offset_3sigma_ps at tt 3.983 ps in that sign-off run, 3.952 ps in a run by hand at 2 ps (`CORNER=tt bash benches/window.sh`), the seeds taking 64 s of CPU against 161 s |

The hops of the bands used only at 3.2 or 4.8 GHz are no longer forced, and the bench prints which hops it forced. The
same run by hand at tt read hop_excursion_ps 4.173, margin_pct 8.94 and no edge lost, as before, in 806 CPU s.

### Cuts of this revision

A CI run must stay under 12000 CPU seconds, and the model bench now runs at three corners, so the window bench was
cut twice more. Before is the sign-off run of commit b03c869 (its command.log at each corner) and the same bench
run by hand from that commit, and after is the bench as it now stands, run by hand
(`CORNER=tt bash benches/window.sh`, `WIRE_SCALE=2 CORNER=tt bash benches/window.sh` and the same at ss). Every
figure is from the schematic. Other runs shared the machine, so a CPU figure moves by up to a third from run to run.

The forced band hops are left out, because the model bench now measures hop_excursion_ps. At tt the bench read
every other figure as in the sign-off run (margin_pct 8.94, null_margin_pct 6.12, band_overlap_ps 9.369,
step_max_ps 1.806, offset_ps −0.047, offset_3sigma_ps 3.952, no edge lost).

| window bench at tt | sign-off run | before, by hand | after, by hand |
|---|---|---|---|
| cpu_seconds after the line and g(s) runs | 676 | 557 | 550 |
| after the mismatch seeds | 761 | 634 | 614 |
| whole bench | 1112 | 794 | 659 |

In the sign-off run the steps and the hops took 351 s at tt, 216 s at ss (one hop) and 256 s at ff. By hand at tt
they took 160 s before the cut, and the steps alone 45 s after it. The run before the cut read hop_excursion_ps
4.173 (band 0 to 1) and 1.781 (band 1 to 2), as in the sign-off run.

With doubled wires two cuts were tried, alone and together: the margins taken from the band ends alone (the line
table then holds the band ends only, and D between them is linear in fine), and the 4 GHz band's g(s) sweep at
4 ps in place of 2 ps. A cut was to be kept only if margin_pct and null_margin_pct moved by under 0.3 % of D and
band_overlap_ps by under 0.3 ps. The columns marked "recomputed" are `crasurf-meas window` run again on the tables
of the other runs, because the line decks are the same in each (the band-end table of the run by hand at tt is
identical to the sign-off run's). Each period gives the null code and the best code of the band in use with their
margins in %.

| tt, wire_scale 2 | sign-off run | both cuts (run) | band ends alone (recomputed) | 4 ps alone (run) |
|---|---|---|---|---|
| 312.5 ps, band 1 | 26 (6.3), 29 (8.9) | 26 (6.6), 28 (9.0) | 26 (6.6), 28 (9.0) | 26 (6.3), 29 (9.0) |
| 277.778 ps, band 1 | 18 (8.8), 20 (10.5) | 18 (10.1), 18 (10.1) | 18 (10.1), 18 (10.1) | 18 (8.8), 20 (10.5) |
| 250 ps, band 1 | 10 (11.3), 10 (11.3) | 11 (11.4), 11 (11.4) | 11 (11.3), 11 (11.3) | 10 (11.4), 10 (11.4) |
| 227.273 ps, band 0 | 27 (9.1), 28 (9.6) | 27 (9.1), 28 (9.6) | 27 (9.1), 28 (9.6) | 27 (9.1), 28 (9.6) |
| 208.333 ps, band 0 | 22 (11.1), 22 (11.1) | 22 (11.1), 22 (11.1) | 22 (11.1), 22 (11.1) | 22 (11.1), 22 (11.1) |
| margin_pct | 8.91 | 9.03 | 9.04 | 8.95 |
| null_margin_pct | 6.33 | 6.61 | 6.63 | 6.32 |
| band_overlap_ps | 16.892 | 16.906 | 16.906 | 16.892 |
| offset_ps | 0.192 | 0.178 | 0.192 | 0.178 |
| cpu_seconds (by hand but for the sign-off run) | 641 | 352 | | 398 |

| ss, wire_scale 2 | sign-off run | both cuts (run) | band ends alone (recomputed) | 4 ps alone (run) |
|---|---|---|---|---|
| 312.5 ps, band 0 | 26 (9.3), 27 (9.7) | 26 (9.9), 26 (9.9) | 26 (9.9), 26 (9.9) | 26 (9.3), 27 (9.9) |
| 277.778 ps, band 0 | 22 (9.4), 21 (11.6) | 20 (11.0), 19 (11.4) | 20 (10.7), 19 (11.4) | 22 (9.6), 21 (11.9) |
| 250 ps, band 0 | 16 (12.2), 14 (12.8) | 15 (11.0), 14 (13.6) | 15 (10.7), 14 (13.3) | 16 (12.5), 14 (13.1) |
| 227.273 ps, band 0 | 11 (9.2), 9 (15.3) | 11 (10.7), 9 (14.8) | 11 (10.5), 9 (14.8) | 11 (9.5), 9 (15.3) |
| 208.333 ps, band 0 | 8 (9.1), 6 (16.8) | 8 (9.5), 5 (16.0) | 8 (9.2), 5 (16.0) | 8 (9.5), 6 (17.2) |
| margin_pct | 9.72 | 9.95 | 9.94 | 9.93 |
| null_margin_pct | 9.14 | 9.49 | 9.17 | 9.34 |
| band_overlap_ps | 21.380 | 21.380 | 21.380 | 21.380 |
| offset_ps | −0.394 | −0.404 | −0.394 | −0.404 |
| cpu_seconds (by hand but for the sign-off run) | 558 | 255 | | 411 |

The bounds of every period (s, D_rise and D_fall) moved by 0.4 ps at most in any column of these tables. Both cuts
together moved null_margin_pct by 0.35 % at ss, and the band ends alone moved it by 0.30 % at tt, so the band ends
alone are not kept. With doubled wires D is far from linear in fine inside a band. Over the 4 GHz band of the sign-off
run, the line run's own D lies up to 2.4 ps from the straight line through its ends at tt (fine 20), 3.7 ps at ss
(fine 16) and 1.8 ps at ff (fine 15), against 0.4 to 1.3 ps with the wires as drawn. That moves a null code's margin
by more than 1 % at single periods (277.778 ps at tt, 250 ps at ss), and only the choice of the worst period hides it.
At ff, recomputed from the sign-off run's tables, the band ends alone left margin_pct and null_margin_pct at 7.64 and
4.19 %, because the worst periods there lie in bands that are not swept.

The 4 ps sweep alone is kept. It moved margin_pct by 0.04 % at tt and 0.21 % at ss, toward the 10 % row in both, and
null_margin_pct by −0.01 % and 0.20 %. That is the size of the 4 ps bias found earlier at ss with the wires as drawn
(0.23 %, the section on CPU time), so a margin_pct with doubled wires within 0.3 % of the row must be read again with
a 2 ps sweep before it is taken as a pass. At ff with doubled wires (`WIRE_SCALE=2 CORNER=ff`, one ngspice run at a
time) the 4 ps sweep read margin_pct 7.64 and null_margin_pct 4.19 %, as in the sign-off run, band_overlap_ps 12.224
ps, also unchanged, and an offset of −0.020 ps against −0.067 ps. Only the null code of 277.778 ps moved (6.2 against
6.1 %), and the bounds of band 2 by 0.5 ps at most. By hand at tt the bench as it was took 436 CPU s (158 after the
band ends) and with the 4 ps sweep 398 s (139), and at ss 495 s (188) against 411 s (183). The ff run took 652 s
against 731 s in the sign-off run.
### Without the mismatch seeds

The seeds left this bench, and it gained the error steps, which cost no ngspice run. Run by hand on the rebalanced
line (one ngspice run at a time, other runs sharing the machine), the bench took 792, 796 and 1125 CPU seconds at tt,
ss and ff, against 684, 729 and 1068 s for the same bench on the line before it (the note Detector error step at the
f3 bit, section Figures). The rebalanced line's bands are shorter, so three bands are in use at tt and four at ff,
and each adds a g(s) sweep of 90 to 170 s. The bench stays over its 420 s a corner.
