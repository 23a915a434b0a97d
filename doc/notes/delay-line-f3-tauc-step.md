# Detector error step at the f3 bit

## What failed

At ss the drift trim held each stage by dithering between band 0 fine 23 and 24, across the carry onto f3. There the
detector error e (rising sout less rising winc) stepped by 5.36 ps against a mean of 2.28 ps over the band's 31
carries, and the model's ramp_phase_ps read 6.61 ps at ss against the 6 ps limit (the note Model characterisation,
section Rows missed). The null probes of the stage benches had shown the same step at tt with doubled wires and at
ff. The line bench's step figures read D alone, so they did not show it.

## Cause

f3 put a quarter of its units on win, the centring stage's input, and f4 and the coarse cells a smaller share,
while f0 to f2 loaded only the middle nodes. A load on win slows the win edge, and the centring stage's delay grows
with that slew, so τ_c stepped with f3 (2.8 ps at ss) and hardly moved with the small bits. The shares on in and winc
were spread the same uneven way. Every bit from f3 up also carried trims set at ss for its share on sout, which left
its weight against the small bits different at each corner.

## Fix: fine bits on the middle nodes

Every fine bit now loads n2 to n5 alone, with f3 and f4 keeping one and three units on in (sout) so that the
surfing window still widens with the code. No fine bit loads win or winc. A carry then moves D and a little of
sout's own delay, and τ_c stays within 0.6 ps over a band. τ_c gets its level from a fixed 1.2 fF (times cscale) on
winc in place of the fine bits' former share, and each coarse cell keeps one unit on winc so that τ_c grows by about
1.7 ps a band at ss. The coarse cell lost its four units on win. The table of the bits is in the note Delay line
range and coarse cell size, section Design.

The placement was reached in the runs below, all schematic, by hand with the window bench (`CORNER=<corner> WORKERS=1
or 2 bash benches/window.sh`), the jitter bench, the duty bench and the model bench, one run folder each, with other
runs sharing the machine. Margins are margin_pct and null_margin_pct, steps error_step_max_ps over
error_step_mean_ps, each at ss, tt and ff where run. The hop buffer of the G rows is the one described
below. The line of commit 46c61f6 read margins of 9.74 and 6.96 % at ss, a largest error step of 2.35 times the mean
at ss, jitter out_pp_ps 2.782 ps at ss and ramp_phase_ps 6.61 ps at ss.

| line | margins ss, tt, ff (%) | largest step over mean, ss, tt, ff | other figures | why it was not kept |
|---|---|---|---|---|
| A: f3 and f4 on n2 to n5 alone, no share on in, win or winc | 7.01/4.80, 6.77/5.55, 6.71/4.27 | 1.36, 1.13, 1.15 | | the window no longer widens with the code |
| B: A with one and three units of f3 and f4 on in, trims 0.95 and 0.92 | 9.38/5.15, 8.71/8.28, 7.62/5.24 | 1.23, 1.14, 1.14 | jitter 3.258 ps at ss, g' 0.389 | τ_c too short, so the 4 GHz null sat 3 codes above the window centre at ss |
| B with 0.55 fF on winc | | | jitter 3.120 ps at ss | the same, less so |
| B with 0.55 fF on winc, f3 without its unit on in | | | jitter 2.744 ps at ss | not run further |
| E2: B with 0.9 fF on winc | 9.25/4.38, 8.61/5.54, 7.45/3.87 | 1.26, 1.13, 1.09 | jitter 2.762 ps at ss; duty error_3sigma_pct 3.526 at ff (mean 51.37 %); model ramp at ss lost lock 4939 times with e up to 57.7 ps | a coarse cell still moved τ_c by 9.1 ps, none of it matched by the fine bits, so every band hop of 24 steps moved e by about four steps |
| G0: E2 with the coarse cell's win and winc units moved to n2 to n5 | 8.86/5.94, 7.48/2.90, not run | 1.23, not run | band overlap 6.10 ps at ss | τ_c fixed for every band put the tt nulls 3 to 6 codes above the centre |
| G1: G0 with one coarse unit on winc | 8.21/8.02, 8.49/4.60, 6.12/3.02 | 1.22, 1.14, 1.26 | jitter 2.955 ps at ss; duty 2.463 % at ff | |
| G2: G1 with 1.2 fF on winc | 8.22/8.22, 7.98/6.03, 6.95/3.51 | 1.22, 1.16, 1.20 | jitter 2.891 ps at ss; model ramp_phase_ps 51.58 at ss, 8 losses | the coarse cell weighed about 28 fine steps of D, because units on a middle node add more D than on win, so a hop of 24 moved e by about four steps |
| G3: G2 with the coarse cell's win units dropped | 8.99/8.99, 8.54/6.82, 8.41/3.81 | 1.21, 1.23, 1.18 | jitter 2.751 ps at ss; model ramp_phase_ps 3.868 at ss, no loss, relock 182 cycles; band overlap 15.79 ps at ss | |
| G5: G2 with each coarse cell a copy of f3 and f4 (4 units on in, 6 on each of n2 to n5) | 9.50/6.04, 8.73/2.30, not run | 1.24, 1.26 | model ramp_phase_ps 4.300 at ss, relock 5096 cycles | no share on winc at all, so the tt nulls sat 4 to 7 codes above the centre |
| G3 with the coarse cell's units on n2 to n5 trimmed to 1.025 and a 94-fin driver PMOS (kept; sign-off run of commit 757ad17) | 9.19/9.19, 8.56/7.16, 7.84/3.29 | 1.21, 1.21, 1.17 | jitter 2.813 ps at ss; model ramp_phase_ps 3.368, 3.841 and 2.862; relock 4748, 438 and 360 cycles; duty 2.14, 2.85 and 2.67 % | |

Against the line of commit 46c61f6 (9.74, 8.98 and 7.61 %), margin_pct of G3 is lower at ss and tt and higher at
ff, so the row's worst corner moved from 7.61 to 8.41 %, and it stays open. The error steps are within 1.5 times the
mean at every corner.

### Hop buffer

The duty bench's nominal stage (no mismatch) read its far end high for 51.39 % of the cycle at ff on E2, where
mismatch then adds three sigma of about 0.6 %. The hop buffer's PMOS were wider than its NMOS in the second stage
and the driver, so the far end rose earlier than it fell. The nominal far-end duty against the hop buffer's sizing,
on E2 (duty bench with no seeds, scratch copy, schematic):

| second stage PMOS, driver PMOS (fins) | tt | ss | ff |
|---|---|---|---|
| 16, 104 (before) | 51.20 | 50.83 | 51.39 |
| 16, 92 | 51.00 | 50.50 | 51.26 |
| 16, 80 | 50.72 | 50.10 | 51.11 |
| 12, 80 | 50.02 | 49.13 | 50.55 |
| 12, 80 and third stage PMOS 48 | 49.65 | 48.67 | 50.26 |

The spread from ss to ff stays about 1.4 % whatever the sizing, so the buffer can only centre it. The second stage's
PMOS is now 12 fins like its NMOS. The driver's PMOS was 88 fins on G3, which read 50.05, 49.33 and 50.80 % at tt,
ss and ff, and is 94 fins since the first whole run below, which read 50.16, 49.52 and 50.85 % (sign-off run of
commit 757ad17).

### First whole run of G3

`.ci/run` on a clean clone of commit 94a5f74 (G3, the hop buffer with an 88-fin driver PMOS, six-cycle null probes) was stopped in its
fault runs after the benches had failed three rows that were not on the pending list. Every other row read as
below, schematic unless marked model.

| row or figure | tt | ss | ff | cause and fix |
|---|---|---|---|---|
| trim_closure | 16 | start 5 steps below the first early code | the same | The coarse cell weighed about 23 fine steps in D and τ_c together, so band 0 fine 27 plus one step crossed to band 1 fine 4, which still read late. The coarse cells' units on n2 to n5 are now trimmed to 1.025 in place of 0.9615, one unit more. |
| duty_cycle, error_3sigma_pct | 2.020 | 3.032 (mean 49.29 %, σ 0.774 %) | 2.619 (mean 50.76 %, σ 0.619 %) | The hop buffer left ss 0.7 % low. Its driver PMOS is now 94 fins, which by the table above moves ss up by about 0.2 % and ff by about 0.07 %. |
| chain at ff | the settling run stopped on a time step too small at 17 ns, 1 ps steps | | | The settling run now runs again at 0.5 ps steps when that happens, and says so. |
| error_step_max_ps over the mean | 1.23 | 1.21 | 1.18 | |
| ramp_phase_ps (model) | 3.536 | 3.868 | 2.993 | |

The second whole run, of commit 68c8488 with these three fixes, failed only on the pending row ramp_phase, which
passed at every corner and was taken off the list. The run of commit 757ad17 then exited 0 with SIGNOFF OPEN, every
figure equal to the run of 68c8488.

## Balanced line, tried and returned

The line was rebalanced as below, and every figure of the window and model benches improved when each ran alone on
it. In the whole sign-off run, with the detector's 24-fin input pair, it broke the jitter, duty and chain rows (the
section Whole run below), so the line of commit 4dd5bee is back in the netlist and ramp_phase stays open at ss. The
window bench keeps the error-step figures, which it prints for whichever line is in the netlist.

From f2 up, every fine bit and every coarse cell puts one unit for every four of its weight on in, n2, n3, n4, n5
and winc, with the same trim on each node, and no bit loads win. A code change then moves D, τ_c and sout's own
delay in the same proportion whichever bit carries. f0 and f1 can't carry that share, because a quarter of f2 would
be a quarter of a unit on each node, under the smallest cell (one fin and its own wire). They sit on n2 and n3
alone, trimmed to the error step of a quarter of f2 at ss. The table of the bits is in the note Delay line range and
coarse cell size, section Design.

The other changes follow from that placement:

| change | reason |
|---|---|
| each unit its own cap and its own 0.15 fF of wire, as in an array of unit caps | With one wire a cell, the netlist's own values make a 1-unit cell weigh 6 % more a unit than a 4-unit cell at ff (cscale 0.85) and 47 % more with doubled wires. |
| unit 0.17 fF, trim 0.9 on n2 to n5 | With a share on winc in every bit, τ_c steps with every carry, so the unit was cut to keep the largest error step at ss well under 2.4 ps. The trim leaves almost no cap beside the wire. |
| delay on n2 to n5, two nodes charged by a PMOS and two by an NMOS on each edge | D_rise and D_fall move alike, and no node carries the whole load. |
| line inverters 2 to 5 and the centring stage at 4 fins, line 1 and line 6 at 3 | The loaded stages and the centring stage are alike, so τ_c follows one stage of D. Line 1 keeps sout's fixed load. |

The placement was reached in five line runs at ss by hand (schematic, band ends and the whole 4 GHz band, scratch
script). Their error steps are the mean of the rising and falling steps of D plus the step of τ_c, without the g'
weighting and the sout part that the window bench adds.

| attempt | mean and largest error step at ss (ps) | what was wrong |
|---|---|---|
| delay on n2, n3 and n4 (three nodes), 3-fin line, one wire a cell | 1.56, 2.23 (f4 carry) | D_rise and D_fall 38.7 ps apart at band 7 fine 31 |
| delay on n2 and n3 alone, trim 1.8, a wire a unit | 1.42, 1.95 | D_fall falls with the code in bands 5 to 7, band overlap 0.50 ps |
| delay on n1 to n4 at trim 0.9, with 0.4 fF fixed on each | 1.93, 2.51 | D with all loads off 79.9 ps, only 7 steps below the 4.8 GHz null |
| line inverters 2 to 5 at 4 fins, delay on n2 to n5, no fixed cap | 1.48, 1.67 | D falls by up to 0.19 ps at the f2 carries, τ_c/D 0.23 at the 4 GHz null |
| centring stage at 4 fins, f0 and f1 trimmed again (kept) | 1.41, 1.48 | |

The steps of e are taken by the window bench over every carry of the band that 4 GHz uses (the note Window bench,
section Error step at each fine carry). The limits used here are a largest step of at most 1.5 times the mean and
of at most 4 ps less the detector's flip offset in the stage at that corner.

## Figures

Every figure is from the schematic (transistors) unless marked model. Before is the line of commit 4dd5bee and
after the rebalanced line, each run by hand with the window bench of this revision (`CORNER=ss WORKERS=1 bash
benches/window.sh`, one ngspice run at a time, other runs sharing the machine) and the model bench
(`CORNER=ss WORKERS=1 bash benches/model.sh`). The before runs at tt and ss were made before the bench timed each g(s)
sweep with its own code's lag (the note Window bench, section How it measures), which moves where the cycles fall on
g(s) but not the curve. An after run at ss made the same way read error_step_max_ps 1.561, error_step_mean_ps 1.371,
offset_ps 0.211, margin_pct 11.07 and null_margin_pct 7.45, in 672 CPU seconds. The offset is read midway across a
flip gap of 0.6 to 0.8 ps, so it moves with the sweep's timing (0.316 and 0.769 ps at tt on the rebalanced line).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| error_step_max_ps (worst carry) | 3.632 (23 to 24) | 1.140 (0 to 1) | 5.359 (23 to 24) | 1.649 (20 to 21) | 2.572 (23 to 24) | 0.825 (0 to 1) |
| error_step_mean_ps | 1.608 | 0.980 | 2.283 | 1.456 | 1.150 | 0.735 |
| largest step over the mean | 2.26 | 1.16 | 2.35 | 1.13 | 2.24 | 1.12 |
| offset_ps in the stage at 4 GHz | −0.047 | 0.769 | −0.442 | 0.243 | 0.076 | 0.769 |
| step limit, 4 ps less the offset's size | 3.95 | 3.23 | 3.56 | 3.76 | 3.92 | 3.23 |
| band in use at 4 GHz, null fine | 1, 21 | 3, 4 | 0, 23 | 1, 19 | 3, 5 | 4, 22 |
| band_overlap_ps | 9.369 | 5.878 | 12.292 | 8.525 | 6.992 | 4.587 |
| margin_pct | 8.94 | 11.67 | 9.35 | 11.95 | 7.61 | 11.47 |
| null_margin_pct | 6.12 | 10.16 | 6.79 | 10.18 | 4.27 | 9.68 |
| step_min_ps of D (4 GHz band and band ends) | 0.701 | 0.242 | 1.523 | 0.252 | 0.156 | 0.255 |
| edges_lost_3g2, edges_lost_4g8 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| cpu_seconds of the window bench | 684 | 792 | 729 | 796 | 1068 | 1125 |
| ramp_phase_ps (model, limit 6) | 5.447 | 1.939 | 6.610 | 2.099 | 4.788 | 2.968 |
| trim_bandwidth_mhz (model, limit 1) | 0.592 | 1000000 (no response) | 0.439 | 0.445 | 0.503 | 0.939 |
| relock_cycles (model, stretch 200) | 180 | 4828 | 110 | 320 | 296 | 432 |
| calibration_failures, range_flag_errors, ramp_lock_losses (model) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| hop4_wander_ps (model) | 13.641 | 6.998 | 33.2 | 13.393 | 12.9 | 6.165 |
| cpu_seconds of the model bench | 264 | 282 | | 305 | | 354 |

The model figures before at tt come from the model bench run by hand on commit 4dd5bee, which read the same
ramp_phase_ps, trim_bandwidth_mhz and relock_cycles as the note Model characterisation records. Those at ss and ff
are that note's.

D with all loads off is 55.1 ps at ss after the rebalance, 28 fine steps below the 4.8 GHz null (band 1 fine 5). The
line's top is 280.3 ps at ss, 207.3 ps at tt and 153.3 ps at ff, and every corner picks a null at all five
frequencies from 3.2 to 4.8 GHz. D rises with the code over every code measured (step_min_ps above). With every
wire capacitance doubled at ff (`WIRE_SCALE=2 CORNER=ff`, the row's own corner) the rebalanced line read margin_pct
11.33, null_margin_pct 10.38 and band_overlap_ps 7.156, in 610 CPU seconds, against 7.64, 4.19 and 12.224 for the
earlier line (the note Window bench, section Cuts of this revision).

## Whole run

`.ci/run` was run once on a clean clone of commit 2b4aaf1 (the balanced line with the 24-fin detector pair, the
trim bench from the hop buffer and the cheaper stage benches), with runs by hand sharing the machine. It failed.

| row or figure (schematic unless marked model) | tt | ss | ff | limit |
|---|---|---|---|---|
| jitter out_pp_ps | 3.447 | 3.961 | 3.568 | 3.2 |
| slope g' implied by the jitter gain | 0.44 | 0.70 | 0.48 | 0.20 to 0.30 (design) |
| sout_rail_gap_pct, jitter bench | 11.67 | 17.92 | 8.53 | 5 (design) |
| duty error_3sigma_pct | 3.262 | 3.693 | 3.876 | 3 |
| margin_pct | 12.97 | 0.62 | 13.05 | 10 |
| error_step_max_ps, error_step_mean_ps | 1.794, 1.063 | 2.727, 1.571 | 1.395, 0.742 | |
| offset_ps in the stage | 0.334 | 1.344 | 0.223 | |
| ramp_phase_ps (model) | 2.503 | 2.874 | 2.670 | 6 |
| trim_bandwidth_mhz (model) | 0.899 | 0.237 | 0.441 | 1 |
| relock_cycles (model) | 4794 | 194 | 420 | 200 (stretch) |

The chain bench stopped at every corner before its settling run, because the behavioural stand-in of the centring
stage had less than no time left for its own delay (stand-in stage 4 read −0.32 to −1.30 ps): winc's 20 to 80 %
time was 25 to 34 ps against 7 ps on win at tt, with a share of every load on winc and 44 detector fins on it. The
ripple bench stopped on a sout edge that did not reach 80 % of vdd.

The cause of the jitter and duty misses is the share on in. f2 can't carry less than one unit on in, so each band
puts 6 units of 0.17 fF on sout where the previous line put 4 of 0.20 fF, and with a band about 60 % as long the null
moves to band 3 at tt and band 4 at ff, so sout carries about twice the previous load there. sout then no longer
reaches within 5 % of the rails and g' rises to 0.44 to 0.70. With half the share on in (3, 2 and 1 units for a
coarse cell, f4 and f3, none for f2), the jitter bench read out_pp_ps 3.109 at ss with g' 0.36 and sout 4.12 % from
the rail (by hand, schematic), but the share on winc and the stand-in were left as they were, and no other bench was
run on it.

## Attempts at the ss ramp row

ramp_phase_ps at ss is 6.61 on the line of commit 4dd5bee (model bench, schematic characterisation), against 6. Three
circuit attempts are recorded, with the best figure from the third:

| attempt | largest e step at ss | ramp_phase_ps at ss (model) | why it was not kept |
|---|---|---|---|
| the five placements above, line runs at ss | 2.23 down to 1.48 ps | not run | steps of D and tau_c only, the first four each broke a line property |
| the balanced line, window and model benches alone | 1.649 ps (1.13 times the mean) | 2.099 | broke jitter, duty and the chain's stand-in in the whole run |
| half the share on in, jitter bench alone | not run | not run | jitter 3.109 ps at ss, the rest not run |

The next attempt keeps the balanced placement with a share on in that leaves sout's load at the null where it was
(about 1.4 fF at tt), and a share on winc that the stand-in can follow, or a stand-in that takes winc's own slew.

## What was still open on the balanced line

**trim_bandwidth_mhz at tt.** The model's row drives D with a sinusoid of one fine step of D at the locked code.
With the share on winc in f2, f3, f4 and the coarse cells, τ_c takes two thirds to four fifths of the error step at
every fourth carry, where D steps by the rest. At tt the stage locks across band 3 fine 7 to 8, one of these
carries. There the model's step of D is 0.654 ps while its step of e is about twice as large, so a one-step
sinusoid never moves e across the null and the code does not answer (code gain 0.001 at 0.02 MHz). The row then
reads no bandwidth. A stimulus of one step of e, or a lock away from such a carry, would answer. The model also
builds band 3 from band 0's bits scaled to the band ends, which puts 0.654 ps on that carry where the window
bench's line run reads 0.25 to 0.32 ps, and 1.38 ps of e where the bench reads 0.87 ps.

**trim_bandwidth_mhz at ff.** It reads 0.939 MHz against the 1 MHz limit, where it read 0.503 MHz before. The
note Model characterisation gives moves of up to 70 % in this figure between g(s) sweeps that agree within 0.3 ps, so
the row is close to failing at ff.

**relock_cycles.** After 20 µs at 2.5 GHz the stages took 4828 logic cycles to lock again at tt, 320 at ss and 432
at ff (model), against 180, 110 and 296 before. The shorter fine step puts the 4 GHz null at more units (79 at tt
and 46 at ss against 45 and 23 before, the calibration cases), which lengthens the logic's search from all loads off (the note Stage
controller), but neither figure was traced further.

**The share on in.** f2 cannot carry less than one unit on in, so each band puts 6 units of 0.17 fF on sout where
the earlier line put 4 of 0.20 fF, over a band about 60 % as long. The lag of in from its source inverter grows from
18.4 ps at band 0 fine 0 to 65.0 ps at band 7 fine 31 at tt. margin_pct and null_margin_pct rose at every corner, but
the surfing window at the top of the range was not looked at on its own.

**CPU of the window bench.** A band is shorter, so more bands are in use between 3.2 and 4.8 GHz (three at tt
and four at ff, against two and three before) and the bench sweeps g(s) once more for each.
