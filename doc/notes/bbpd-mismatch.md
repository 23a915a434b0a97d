# Detector mismatch offset

The detector's offset under mismatch is a threshold mismatch of the input pair, and a smaller one of the latch, read
against the slopes of sout and winc. spice/bbpd.sp keeps its input pair of 4 fins a side. A pair of 24 fins, with
the tail, the latch and the precharge resized to match and the data input still loaded like the clock path, met the
static error under mismatch at every corner, but its load on sout broke the duty cycle row at ss and ff, and so did
a pair of 12 fins at ff (section Duty cycle). Each fin that the detector adds loads sout and winc, which slows both
edges and gives back part of the gain, so the size is a trade against the window, the jitter transfer, the duty
cycle and the offset itself.

## Duty cycle

The duty bench had not been run on a wider pair when the 24-fin pair went into the netlist. Run by hand on the
previous line with the cheaper duty bench (`CORNER=ss WORKERS=1 bash benches/duty.sh`, schematic), the wider pairs
read:

| pair (load on sout and on winc) | duty error_3sigma_pct at ss | at ff | nominal duty at ff | jitter out_pp_ps at ss |
|---|---|---|---|---|
| 4 fins (18) | 2.73 | 2.81 | | 2.78 |
| 12 fins, tail 12, latch 4 and 2, precharge 2 (28) | 2.828 | 3.126 | 51.53 % | 2.948 |
| 24 fins, tail 16, latch 4 and 2, precharge 2 (44) | 3.050 | 3.811 | 52.06 % | 3.173 |

The 4-fin figures are those of the sign-off run of commit e502e28. The duty row is 3 %. The detector's gate load on
sout moves the stage's own far-end duty away from 50 % at ff, before any mismatch, and the 3 sigma spread adds to
that. The design review of the corners, the model and the logic already finds the nominal duty a third of the row
(51.1 % at tt with the 4-fin pair), so the wider pair waits for the stage's rise and fall to be balanced. A 16-fin
pair broke model_agreement at tt (below). These are the three recorded attempts. The best static error under
mismatch with a pair that keeps every binding row is the 4-fin pair's, which the chain bench prints as
static_error_3sigma_ps.

The figures below are of the wider pairs, run by hand on their own branch. They stay as the record of the attempt.

## Sizing of the 24-fin attempt

| device | 4-fin pair (in the netlist) | 24-fin attempt | reason |
|---|---|---|---|
| Nind, Ninc (pair) | 4 | 24 | sets most of the mismatch offset |
| Nclk (tail) | 12 | 16 | keeps the integration early with the wider pair |
| Nla, Nlb (latch nmos) | 1 | 4 | second largest share at 1 fin, no gain past 4 |
| Npa, Npb (latch pmos) | 1 | 2 | wider slowed the decision and raised the offset |
| Nprea, Npreb (precharge) | 1 | 2 | recovery of the wider pair's drains before sample_en rises |
| Ndumn, Ndump (dummy on data) | 12, 2 | 16, 4 | copies of the tail and the precharge on winc |
| output buffers, hold latch | 1 | 1 | unchanged |
| gate load on sout and on winc | 18 | 44 | |

A 16-fin pair with the same tail, latch and precharge (36 fins on each input) was also run. It gave a slightly lower
offset at ss and a better window and jitter transfer there, but at tt the chain bench held another code and
model_agreement failed (section Load on sout and winc and the table below).

## Static error under mismatch

The chain bench prints static_error_3sigma_ps, the worst hop's |static_error_ps| from the reference run plus 3 sigma
of the detector's offset over 20 fixed seeds (stretch row static_error_mismatch, 4 ps). The seeds' mean is left out,
because the nominal detector's offset is already part of every hop's static error.

Each seed runs the detector alone (mc=1, delvtrand = agauss(0, 20 mV / √nfin) on every device) behind two 2-fin
inverters loaded so that the edges reach the slopes of sout and winc at the flip of the bench's own g(s) sweep at the
held code. e is swept from −4.8 to +4.8 ps in 0.6 ps steps, one decision a cycle at 4 GHz, and the offset is the
midpoint of the flip. The seeds take the detector less its hold latch, as the settling run does. At ss (on the flip
of the window bench) leaving out the latch moved no seed by more than 0.002 ps, and the 0.6 ps sweep
raised sigma from 1.087 to 1.095 ps against 0.3 ps steps over ±6 ps. The coarser sweep moves the mean by about
−0.1 ps, which does not enter the figure. Together they cut the seeds from 139 to 35 CPU seconds.

All figures below are from the schematic, runs of `CORNER=... WORKERS=2 bash benches/chain.sh` by hand on this
branch. The 24-fin columns are the netlist of commit 12c73b4 (the same devices as d2df307, where they were run) with
the chain bench of commit 89cf2de, and the other columns the same bench with only the detector's pair changed.

| figure | tt | ss | ff | ss, 4-fin pair | tt, 16-fin pair | ss, 16-fin pair |
|---|---|---|---|---|---|---|
| code (band, fine) | 1, 17 | 0, 20 | 2, 24 | 0, 23 | 1, 18 | 0, 21 |
| hops_locked | 4 | 4 | 4 | 4 | 4 | 4 |
| settle_cycles | 12 | 11 | 12 | 11 | 11 | 11 |
| static_error_ps | −0.644 | 0.727 | −1.422 | 1.421 | 0.272 | 0.551 |
| power_mw | 0.7435 | 0.6457 | 0.9102 | 0.6243 | 0.7359 | 0.6402 |
| model_error_pct | 9.97 | 9.21 | 12.53 | 14.13 | 22.64 | 7.56 |
| detector flip in the stage, held code (ps) | −0.258 | 0.318 | −0.298 | −0.058 | 0.354 | 0.361 |
| sout and winc slopes at the flip (mV/ps) | 9.88, 14.51 | 7.67, 12.48 | 11.09, 16.26 | 11.78, 19.90 | 10.69, 15.90 | 8.86, 14.27 |
| offset_mean_ps over the seeds | −0.737 | −0.789 | −0.511 | −0.510 | −0.507 | −0.713 |
| offset_sigma_ps over the seeds | 0.769 | 1.025 | 0.632 | 1.491 | 0.801 | 0.984 |
| static_error_3sigma_ps | 2.952 | 3.802 | 3.319 | 5.893 | 2.675 | 3.502 |
| CPU seconds of the bench, of which seeds | 660, 34 | 614, 34 | 746, 32 | 588, 29 | 692, 34 | 639, 31 |

With the 24-fin pair every chain row held at every corner, and static_error_mismatch was met at every corner in these
runs, against 5.89 ps at ss with the 4-fin pair. The 4 ps divide as below.

| share of the 4 ps | tt | ss | ff |
|---|---|---|---|
| held code's static error (step residual and flip together) | 0.64 ps | 0.73 ps | 1.42 ps |
| 3 sigma of the mismatch offset | 2.31 ps | 3.08 ps | 1.90 ps |
| left | 1.05 ps | 0.20 ps | 0.68 ps |

With every wire capacitance doubled (`CORNER=tt WIRE_SCALE=2`, 24-fin pair) the bench held band 1 fine 7 and read
hops_locked 4, settle_cycles 12, static_error_ps 2.912 and power_mw 0.9966, against −0.42 ps and 0.99 mW with the
4-fin pair, in 545 CPU seconds with no seeds. The null search there met a 5.36 ps step of e from fine 7 to 8 (+2.65 to
−2.71 ps), the f3 carry, so the static error follows the step rather than the detector.

With the 16-fin pair model_error_pct read 22.64 % at tt against the 20 % row. Its worst difference is 8.5 ps at hop 4
in the first cycle after the early step, where the settling run's hop 4 moved 29.5 ps for the 37.5 ps step. The same
figure read 19.21 % at tt with the 4-fin pair and 9.97 % with 24 fins, each at another code. The difference is most
likely the settling run's own offset after a step (the note on the two-run chain split), whose cause is still open,
and it was not examined further. The 16-fin pair was not run at ff.

The runs shared the machine with other runs at a load of five to fifteen, which about doubles every part of the
bench (the settling and reference runs alone took 323 to 393 s here, against 245 s at tt on a quiet machine in the
note on the two-run chain split). The seeds are 4 to 6 % of each run. At that share a bench of about 320 s on a quiet
machine grows to about 340 s, inside the 360 s of the plan (the plan, section Budgets), but no run on a quiet machine
was made to confirm it.

## A finer step at ss

The rows above meet 4 ps because each held code lies close to e = 0. The code that the trim holds can lie up to one
step of e from the detector's flip, so the static error at 3 sigma for any held code is one step of e plus the flip
plus 3 sigma. The table gives the largest step of e that keeps this within 4 ps, with the steps that the chain
bench's null search met.

| corner | flip at the held code | 3 sigma | largest step of e for 4 ps | step of e met at the null |
|---|---|---|---|---|
| tt | −0.26 ps | 2.31 ps | 1.43 ps | not probed (two probes) |
| ss | +0.32 ps | 3.08 ps | 0.60 ps | 2.25 ps (fine 20 to 22, +0.71 to −3.78 ps) |
| ff | −0.30 ps | 1.90 ps | 1.80 ps | 2.89 ps (fine 23 to 24, the f3 carry) |

If the line were balanced so that no step of e exceeded 2.4 ps, which gives 2.4 + 0.32 + 3.08 = 5.8 ps. Held
to 4 ps for every code, the step of e at ss must be about a quarter of that (0.6 ps). If the trim always held a code
within half a step of the flip, 1.2 ps would do, half of today's step. So static_error_mismatch needs a finer step at
ss, and at ff across the f3 carry, for the worst held code. A wider pair does not help, because its load gives back
its gain and costs jitter (section Load on sout and winc).

## Load on sout and winc

The window and jitter benches were run at ss with each pair (schematic, by hand on this branch, benches unchanged).
The 4-fin figures are those of the sign-off run of commit e502e28, which the runs of f30c3d1 and 37aeefe repeated.

| figure at ss | 4-fin pair | 24-fin pair | 16-fin pair | limit |
|---|---|---|---|---|
| margin_pct (window bench) | 9.35 | 8.44 | 9.58 | 10 (open) |
| null_margin_pct (window bench) | 6.79 | 5.90 | 6.82 | 10 (stretch) |
| detector flip in the stage, 4 GHz band (window bench, ps) | −0.44 | 0.25 | −0.10 | |
| sout and winc slopes at that flip (window bench, mV/ps) | | 7.05, 11.40 | 8.04, 12.79 | |
| \|mean\| + 3 sigma over 20 seeds on those slopes (window bench, ps) | 5.04 | 3.89 | 3.78 | |
| step_max_ps (window bench) | 2.64 | 3.70 | 3.15 | |
| out_pp_ps (jitter bench) | 2.78 | 3.173 | 2.675 | 3.2 |
| g' implied by the jitter gain | 0.30 | 0.370 | 0.280 | 0.20 to 0.30 (budget) |
| sout distance from the rails (jitter bench) | | 4.83 % | 3.35 % | 5 % (budget) |
| out_pp_ps, every wire capacitance doubled (jitter bench) | 3.13 | 3.443 | not run | 3.2 (stretch) |

The 24-fin pair costs 0.9 points of an already open window margin, takes the jitter transfer at ss to within 0.03 ps
of its row and fails the doubled-wire jitter row at ss, which the 4-fin pair met, because the slower sout no longer
reaches within 5 % of the upper rail there (6.57 %, g' 0.438). The 16-fin pair kept the window margin and the jitter transfer
at or better than the 4-fin pair's at ss. The jitter transfer most likely follows where the null code falls in the
window as much as the load, because it does not fall smoothly with the pair's width. The doubled-wire jitter row with 16 fins was not run.

The window bench's step_max_ps is the largest step of a two-cycle sweep of every fine code of band 0. With the
24-fin pair it is the rising step from fine 16 to 17 (3.70 ps, the falling one 1.71 ps), so part of the move from
2.64 ps is the sweep's own scatter. It was not examined further.

With the 24-fin pair the jitter bench also read out_pp_ps 2.522 at tt and 2.890 at ff (g' 0.258 and 0.315),
against 2.65 and 2.66 with the 4-fin pair, so the jitter row holds at every corner.

Every hop of the reference runs latched its decision in the sample_en window with no wrong decision. The div bench at
ss and 4.8 GHz (`CORNER=ss bash benches/div.sh`, 24-fin pair) read a gap of 64.6 ps and a winc margin of 37.3 ps,
against 70.4 and 35.4 ps in the note div8, the logic clock divider (section Figures). sample_en thus still rises
37.3 ps after winc falls, far more than the 9.5 ps that the hold latch needs (section Resolution, hold latch and
power). The detector drew 4.80 µW in that run.

## Sizing study

The sizing was first tried on the detector alone, in scratch decks, with 20 seeds (seeds 1 to 20) sweeping e from −6
to +6 ps in 0.3 ps steps. The slopes were read in one stage at a code near the null, once with each detector.

| detector | corner | sout, winc slope (mV/ps) | nominal offset (ps) | mean (ps) | sigma (ps) | \|mean\| + 3 sigma (ps) |
|---|---|---|---|---|---|---|
| 4-fin pair | tt | 14.0, 21.4 | −0.392 | −0.424 | 1.167 | 3.924 |
| 4-fin pair | ss | 12.1, 20.3 | −0.474 | −0.562 | 1.446 | 4.900 |
| 4-fin pair | ff | 15.6, 22.7 | −0.095 | −0.131 | 1.045 | 3.266 |
| 24-fin pair | tt | 10.8, 15.4 | −0.334 | −0.383 | 0.664 | 2.376 |
| 24-fin pair | ss | 8.6, 13.2 | −0.231 | −0.377 | 0.849 | 2.925 |
| 24-fin pair | ff | 10.9, 16.5 | −0.368 | −0.257 | 0.689 | 2.323 |

In the stage at the chain bench's held code the slopes at ss are lower (7.7 and 12.5 mV/ps), and sigma there is
1.03 ps against 0.85 ps in the scratch decks.

The sweep of sizings (tt, 20 seeds each) showed three limits.

- The load cuts the slopes. With the pair at 16 fins, a tail of 12, 16, 24 and 32 fins gave |mean| + 3 sigma of
  2.87, 2.71, 2.76 and 3.13 ps on the stage's own slopes, because sout fell from 11.7 to 9.1 mV/ps and winc from 17.9
  to 12.4 mV/ps.
- The pair helps less than its fins suggest. On fixed slopes, a pair of 32 fins with a tail of 32 (latch nmos 6 fins)
  gave 2.00 ps against 2.01 ps for 16 fins, because the wider pair also delays the integration and moves the nominal
  offset.
- Part of the spread is common timing. A device that moves the comparator's timing, such as the tail, shifts the
  integration in time, and the unequal slopes of sout and winc turn that shift into offset.

Turning off the mismatch of one group at a time (16-fin pair, tail 12, fixed slopes) gave shares of 0.72 ps for the
pair, 0.46 ps for the latch nmos and 0.31 ps for the latch pmos and precharge together, against a total of 0.87 ps. A
lasting cure is to bring the slopes of sout and winc together at the detector, which removes the timing term, and to
steepen sout, which shrinks every term. Both lie with the surfing inverter and the centring stage.

## Resolution, hold latch and power

These figures are from the scratch decks of the sizing study, with the sizing of the netlist. The resolution time runs from the rising clock crossing to the falling
comparator output's crossing of vdd/2, worst over the sweep.

| corner | clock | 4-fin pair | 24-fin pair |
|---|---|---|---|
| tt | 4 GHz | 13.1 ps | 10.2 ps |
| ss | 4 GHz | | 14.6 ps |
| ss | 4.8 GHz | 27.1 ps | 15.5 ps |
| ff | 4 GHz | | 8.2 ps |

The hold latch was checked over 33 cycles at 4 GHz with sample_en high for one cycle in eight through a 2-fin
inverter, as div8 drives it, and e alternating between +3 and −3 ps on the cycles without a decision. late took the
decision of each enabled cycle and held it through the seven cycles after it, with no error at tt, ss or ff, with
sample_en rising 17.0 ps (tt), 9.5 ps (ss) and 15.0 ps (ff) after winc fell. The 2-fin precharge brings the fallen
output back through vdd/2 in 20.2 ps at tt, 33.2 ps at ss and 17.7 ps at ff. With 1 fin it took 32 ps at tt and
about 44 ps at ss, and where sample_en rose within about 5 ps of winc's fall, late took the decision of the cycle
before the enabled one. div8 must therefore keep sample_en rising at least 9.5 ps after winc falls.

The detector's own supply drew 4.84 µW at tt, 4.74 µW at ss and 5.91 µW at ff, against 2.46 µW at tt with the 4-fin
pair and a budget of about 25 µW. The charge that sout and winc spend on the gate load of each input is drawn by
their drivers and is not in these figures.

## Equal edges

The pd bench (`bash benches/pd.sh`, schematic, run with this sizing) drives both inputs from
identical 2-fin drivers with 1.5 fF each.

| corner | data slew 10–90 | winc slew 10–90 | offset | hysteresis | pd_power_uw |
|---|---|---|---|---|---|
| tt | 49.4 ps | 48.6 ps | 0.04 ps | 0 ps | 4.39 |
| ss | 67.6 ps | 67.6 ps | 0.05 ps | 0.01 ps | 4.20 |
| ff | 39.4 ps | 37.7 ps | −0.02 ps | −0.095 ps | 5.06 |

The flip on equal edges stays within 0.1 ps of zero, and the hysteresis within the bench's 0.1 ps step.
