# Chain bench as a two-run split

The whole four-hop transistor chain with both phase steps takes 27 to 31 CPU minutes a corner, so the chain bench
that sign-off runs (`benches/chain.sh`) is the specification's two-run split. A settling run with the delay line and
divider behavioural gives settle_cycles, and ten reference cycles of the whole transistor chain give hops_locked,
static_error_ps and power_mw. Every figure is printed under a line that names its run. The whole chain stays a make
target (`make chain`, benches/chain_full.sh).

## Runs

Each run is at the bench's own corner and at the code that the code pick gives, the same code in every stage.

| run | what is transistors | what it gives |
|---|---|---|
| characterisation and code pick | line (band ends) and detector benches | band and fine |
| fit run, 14 cycles | one stage behind hop 0, hop 1 loaded by a surf_inv input | the stand-ins' parameters and the start state |
| settling run, 120 cycles, ±0.3·T/2 steps at cycles 20 and 70 | surf_inv, bbpd less its hold latch, hop buffers, hop wires | settle_cycles |
| reference run, 10 cycles, no step | every block (spice/surf_chain.sp) | hops_locked, static_error_ps, power_mw |
| mismatch seeds, 20 runs of 17 decisions | the detector alone, less its hold latch, on the held code's slopes | static_error_3sigma_ps with the reference run |

The fit stage copies spice/surf_stage.sp, instance names included, with a 0 V ammeter in front of the line's input
and one in front of the divider's. In all three runs the last hop is loaded by a surf_inv input, the next stage's,
where the whole chain has a hop buffer as its receiver. `crasurf-meas standin` reads the last four cycles (the divider's outputs from cycle 4 on) and gives, for
each sout polarity, D (sout to win), τ_c (win to winc), the 20 to 80% times of win and winc, and the charge that the
line takes over a swing. For the divider it gives clk_logic from the rising sout edge, sample_en from the falling
one, the 20 to 80% time of sample_en and its charge. The bench writes these as the global parameters of
spice/behavioural/delay_line.sp and div8.sp, and puts the measured charge over vdd on each stand-in's input as a
capacitor. Because the charge is measured at the held code, the line's band-switched load on sout is included at
every corner. No value is set by hand for a corner.

The fit and reference runs take 1.25 ps steps, 200 a cycle, and the settling run 1 ps steps (the section on the
settling run's time step below). The settling run
also leaves out the detector's hold latch, the twelve devices and six wire loads on late, lateb, sp1, sp3, sn1 and sn3,
because nothing in that run reads late and the latch hangs on the comparator only through the buffer gates at ia and
ib. The bench fails if a latch device reaches any other net. At tt the latch took 68 of the run's 214 CPU seconds,
and leaving it out moved no hop phase by more than 0.02 ps.

In the settling run each step's segment starts a quarter period before the first stepped rising crossing at src,
which is taken from the run itself. A fixed time would put the last late source edge before the early step into the
new segment, because src lags the source by its hop driver.

The settle measurement pairs each hop crossing with the source crossing that caused it, as `make chain` does. It
times the source to hop 1 and then every stage over the 16 cycles that end a period before the end of the run, from
each crossing back to the latest crossing before it of the direction that causes it (every stage inverts), and sums
them into each hop's delay. The cause of a hop crossing is then the source crossing of that direction which lies
within half a period of the hop's delay before it. A start-up pulse has no such crossing and is left out, and a lost
pulse leaves the pairing of the later crossings as it was. Each polarity's phase is the crossing less its cause,
placed in the segment of its cause. The phase file gives an odd hop's final phase against the source crossing of the
hop crossing's own direction in its cause's cycle, as the model comparison reads it. The edge count of a hop counts the
crossings caused by the source crossings from the first step on.

The measurement paired the n-th crossing of each direction with the n-th source crossing before. Hop 4 makes two
crossings of each direction at the start from zero before it answers the source, so it was read against the source
crossing two periods after its cause. The first two cycles of each segment then held hop crossings that answered the
previous segment, read against stepped source crossings, which added two cycles to settle_cycles and put the hop's
last phase before the step into the model comparison. The printed hop delays were whole half periods off, and the
edge count covered a span up to two periods early. The same tables of one run of the chain bench at each corner on
commit 7a83f44 (by hand, schematic, with other runs sharing the machine) read as follows with each pairing.

| corner | settle_cycles (step 1, step 2), by index | by cause | model_error_pct (step 1, step 2), by index | by cause | hop 4 delay by index, by cause (ps) | CPU |
|---|---|---|---|---|---|---|
| tt | 11 (11, 10) | 9 (9, 8) | 18.24 (8.16, 18.24) | 15.85 (6.63, 15.85) | −158.8, 341.2 | 298 s |
| ss | 15 (15, 12) | 13 (13, 10) | 15.86 (15.86, 12.59) | 12.59 (12.00, 12.59) | −128.0, 372.0 | 328 s |
| ff | 12 (12, 11) | 10 (10, 9) | 17.80 (17.80, 13.60) | 13.60 (8.07, 13.60) | −185.4, 314.6 | 411 s |

The figures by index are those of the last sign-off run at every corner. Hop 4 kept every edge both ways (201 of 201
by index, 198 of 198 by cause, the span ending earlier). The settling run's first step still comes 10 cycles after
its start from zero, while hop 4 still moves by 13 to 54 ps pk-pk over cycles 2 to 9 in these runs, so its first step
includes the start-up. The whole chain of `make chain` now waits 40 cycles (the note on the corner runs).

Counted from the source's step rather than from hop 4's first answer to it, hop 4 settles about 1.3 to 1.5 periods
later, its own delay. The figures of the runs below were taken with the pairing by index.

The reference run starts in lock without a lead-in. Stage k sees the fit stage's input delayed by k − 1 stage delays
less half a period each (every stage inverts), so every node of stage k, its hop and its next input is copied from the
fit run at that much earlier in its last cycle (`crasurf-meas state`), and the source side at the start time itself.
ngspice then solves the operating point with those 782 nodes held by .ic and starts the transient from it. The bench
fails if the fit stage's delay still moves by more than 0.5 ps over its last four cycles. A hop counts as locked in the
reference run when it makes 20 crossings in the ten counted cycles and every latched decision with |e| above 1 ps
has the sign of e. sample_en is high once in eight cycles, so each hop latches one decision in the ten cycles.

## Figures

All from runs of `bash benches/chain.sh` by hand, old blocks (hop buffer and line before the redesign), 4 GHz. The
last column is the run with WIRE_SCALE=2, the wire-load stretch rows.

| figure | run | tt | ss | ff | tt, wire loads doubled |
|---|---|---|---|---|---|
| code | code pick | band 1 fine 19 | band 0 fine 22 | band 3 fine 3 | band 1 fine 9 |
| hops_locked | reference run, transistors | 4 | 4 | 4 | 4 |
| settle_cycles | settling run, behavioural line and divider | 12 | 50, edges lost | 12 | 50, edges lost |
| static_error_ps | reference run, transistors | −1.525 | −3.313 | −1.333 | −3.568 |
| power_mw | reference run, transistors | 0.5407 | 0.4619 | 0.6537 | 0.7656 |
| largest e pk-pk over the ten cycles (ps) | reference run, transistors | 0.041 | 0.163 | 0.217 | 0.060 |

The same figures from the whole transistor chain of the sign-off run before the split were 4 locked, 12 cycles,
−1.53 ps and 0.54 mW at tt, −3.32 ps at ss with edges lost, 4 locked, 13 cycles and −1.33 ps at ff, and edges lost,
−3.57 ps and 0.77 mW at tt with doubled wire loads. At ss, and at tt with doubled wire loads, the settling run loses
one pulse at every hop after the −0.3·T/2 step (196 crossings of 198), as the whole transistor chain did. That is the
fault in the note on the lost edge at the early step at ss, which the block redesign addresses, and settle_cycles
then counts the whole segment. The reference run has no step and keeps every edge in both cases.

Fitted values (fit run, transistors):

| value | tt rise, fall | ss rise, fall | ff rise, fall |
|---|---|---|---|
| D (ps) | 107.87, 107.26 | 109.94, 108.48 | 107.17, 107.17 |
| τ_c (ps) | 18.12, 18.31 | 17.02, 17.42 | 18.51, 18.22 |
| win 20 to 80% (ps) | 18.22, 16.22 | 17.00, 14.37 | 19.19, 17.55 |
| winc 20 to 80% (ps) | 17.93, 22.03 | 16.80, 22.59 | 18.27, 21.36 |
| line input (fF) | 0.341 | 0.247 | 0.402 |
| clk_logic, sample_en after sout (ps) | 72.0 and 72.6, 31.5 and 31.7 | 95.3 and 97.0, 40.7 and 41.5 | 56.1 and 56.0, 24.9 and 24.8 |
| divider input (fF) | 0.114 | 0.082 | 0.135 |
| stage delay, input to far end of its hop (ps) | 101.2, 99.1 | 142.7, 130.8 | 69.0, 70.5 |

## Stand-ins against the transistors

`make chain-stepcheck` runs the whole transistor chain from the same start in lock through a −0.3·T/2 step after two
cycles and 30 cycles on (benches/chain_stepcheck.sh). It compares φ(k, n) less its final mean, every hop and
polarity, with the settling run's second step, which is the same step taken from a chain settled for 50 cycles.
`crasurf-meas stepdiff` prints the largest difference as a share of the step. Both runs pair each hop crossing with
the source crossing of its direction nearest to it less k(Δ − T/2), Δ being the fit run's stage delay, because the
reference start has edges in flight and the zero start has not, and the n-th crossing of one run is then not the n-th
of the other.

At tt (run by hand after the chain bench at tt, 337 CPU seconds) the largest difference is 4.49 ps, 12.0 % of the
37.5 ps step, at hop 1's falling far end in the first cycle after the step (19.24 ps in the settling run, 14.76 ps on
transistors). Every other hop, polarity and cycle differs by 2.5 ps (6.6 %) or less. Hop 4 settles in 10 cycles
after this step in both runs. The settling run's first step then came 10 cycles after its zero start, while
hop 4 still moved, so it was not compared. ss was not checked, because its settling run loses edges at this step.

| hop 4, rising far end, cycles after the step | 0 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|
| settling run (ps) | 35.32 | 35.72 | 26.07 | 12.93 | 5.22 | 1.80 |
| transistors (ps) | 37.73 | 36.59 | 23.72 | 11.37 | 4.77 | 1.81 |

At ff (run by hand after the chain bench at ff, 437 CPU seconds) the largest difference is 5.23 ps, 13.9 % of the
step, at hop 4's falling far end in the first cycle after the step. Hop 4 settles in 12 cycles in both runs.

The figures above come from the stand-in line before the mend in the section on the settling run's time step. The step
check run again at tt after it (by hand on the chain bench run of commit 13530c7, 204 CPU seconds) reads a largest
difference of 5.61 ps, 15.0 % of the step, at hop 1's rising far end in the first cycle after the step (8.45 ps in the
settling run, 14.06 ps on transistors). Hops 2, 3 and 4 now differ by 1.96, 0.62 and 0.48 ps at most, and hop 4
settles in 12 cycles after this step in both runs. At ff (after the chain bench run of commit 80ba34b, 191 CPU
seconds) the largest difference is 7.07 ps, 18.9 % of the step, at the same place (5.66 ps in the settling run, 12.73
ps on transistors), hops 2, 3 and 4 differ by 3.62, 1.54 and 0.47 ps at most, and hop 4 settles in 11 cycles in both
runs. The stand-in line gives the edge after the early step's short pulse its steady D within 0.01 ps, and whether the
transistor line's D moves there was not measured. That first cycle at hop 1 is also the worst row of the model against
the settling run at every corner (the note on the model's agreement). ss was not checked again. With the line before,
the settling run ended the second segment at another phase than the first (hops 2, 3 and 4 1.5, 3.4 and 5.3 ps later
at ff, hop 4 6.5 ps later at tt), while on transistors the step check's hop 4 ended within 0.2 ps of where it started.
That offset was most of the difference at the first cycles after the step, and it was the stand-in line's time step at
work, because its D depended on where each edge fell on the time grid, which the late step moves by 37.5 ps. With the
mended line both segments end at the same phase within 0.01 ps at every hop. The stand-in line still senses its input
at vdd/2 with a fixed D, while the transistor line's D follows the slope of sout, which changes while a stage pulls an
edge in, and the settling run's detector error was about −0.4 ps at every hop at ff against −1.1 to −1.3 ps on
transistors.

## Mismatch seeds

The seeds run after the model's comparison, because their drivers are loaded to the slopes of sout and winc at the
flip of its g(s) sweep at the held code. `crasurf-meas mismatch` adds 3 sigma of the 20 offsets to the worst hop's
|static_error_ps| and prints static_error_3sigma_ps with the seeds' mean and sigma. With every wire capacitance
doubled no row reads them, so they are left out there. The figures and the checks of the shortened sweep are in the
note on the detector mismatch offset.

## Ideal elements

The behavioural line and divider of the settling run are the only ideal elements between the IP's analog blocks in a
signed-off figure, as the specification's two-run split allows. The fit run's 0 V ammeters measure current and
neither delay nor amplify. The reference run and the step check are transistors from the source's hop driver to the
receiver's input.

## CPU time

The hold latch left out of the settling run and the 1.25 ps steps of the fit and reference runs cut the bench by
15 to 20 %. The table gives each figure before and after, and the bench's own `# cpu_seconds`, from runs of
`CORNER=... bash benches/chain.sh` by hand (schematic, current blocks) with other runs sharing the machine. The
figures and CPU before at ss and with doubled wire loads are those of the last sign-off run, which had every bench
sharing eight cores. At ff the two versions ran side by side, and an earlier pair took 388 and 369 s. Each run
picked the same code before and after.

| corner | hops_locked | settle_cycles | static_error_ps | power_mw | CPU before | CPU after |
|---|---|---|---|---|---|---|
| tt | 4, 4 | 11, 11 | 0.356, 0.346 | 0.7200, 0.7202 | 375 s | 304 s |
| ss | 4, 4 | 11, 11 | 1.437, 1.421 | 0.6242, 0.6243 | 619 s in sign-off | 311 s |
| ff | 4, 4 | 11, 11 | 0.344, 0.323 | 0.8820, 0.8829 | 425 s | 363 s |
| tt, wire loads doubled | 4, 4 | 11, 11 | −0.408, −0.423 | 0.9863, 0.9864 | 469 s in sign-off | 381 s |

At tt after the cut, the null search took 37 s, the fit run 22 s, and the settling and reference runs with their
measurements 245 s. The reference run alone at 1.25 ps steps read static_error_ps 0.352 and power_mw 0.7202 from the
same start, so the fit run's step moved the error by the other 0.006 ps. Every move is under 0.03 ps against the 4 ps
limit and under 0.2 % in power.

## Time step of the settling run

The stand-in line used to move with the time step, because each of its slewing stages started on the time grid.
Every stage's target was a tanh of the stage before, 0.002 wide, which switches in about 0.1 ps, well inside one
step. The stage's current then switched on at the first time point after the crossing, and ngspice did not shorten
the step there (the line alone took 1262 time points for 1200 ps at 1 ps, the grid and the input's corners). A B
source's voltage carries no charge, so only the stage capacitors' truncation test could have caught the late start,
and the same line with 1 pF stage nodes and currents scaled to match read the same D. Each threshold added up to a step of delay, by an amount that depended on where the edge fell on the grid. The
line alone shows it (`benches/standin_steps.sh` with the tt stand-ins, a smooth input at five places on the grid):
its D was off by up to 1.04 ps at 1 ps and 0.42 ps at 0.5 ps, against the same line at 0.02 ps. In the settling
run at tt and 1 ps the four lines' D differed by up to 1.4 ps from stage to stage and from one segment to the other.
The late step moves every source edge by 37.5 ps, so each segment put the edges elsewhere on the grid, which is why
hop 4 ended the second segment 6.5 ps away from the first at 1 ps and 3.1 ps at 0.5 ps. Gear integration read the
same in the earlier runs, which fits an error in where the current switches on rather than in the integration of
the ramp.

Each stage now pulls toward its target in proportion to the target, t·y/(|y| + 0.05) up with y = 1 − s and
(1 − t)·s/(|s| + 0.05) down, where it pulled at x/(|x| + 0.05) with x = t − s. With t at 0 or 1 the two are the same
equation, so a stage still crosses mid-swing 0.5347/rate after its target and takes 0.6693/rate from 20 to 80 %,
and the fitted values mean what they meant. Because t enters linearly, the crossing follows the middle of t's switch
however fast t switches. Every threshold is therefore a tanh about 1 ps wide in time (0.02·vdd at the input, and
inside the line a width scaled by the rate of the stage before), which a 1 ps step integrates to within 0.04 ps.

While t switches, the pull that holds the old rail would slow each stage by about 0.12 ps. After the first stage
each pull is therefore weighted by the eighth power of a product with the target one stage up, which switched a
stage earlier. The weight is 1 except while t switches toward that target's level, so the holding pull lets go then.
A plain gate by the target one stage up was tried first. It stopped a stage that was still slewing toward its rail
when the next edge reached the stage before it, which cut D by 2.7 ps for the edge after the 87.5 ps pulse of the
early step. The weight leaves that edge's D within 0.01 ps of the steady value. The first stage keeps the plain
pulls, which is most of the 0.11 ps by which the converged D now lies above the fitted D.

| line alone at the tt fit (band 2, fine 8) | fitted | line before, at 0.02 ps | off at 2, 1, 0.5 ps | line now, at 0.02 ps | off at 2, 1, 0.5 ps |
|---|---|---|---|---|---|
| D rising, falling (ps) | 112.48, 113.12 | 111.81, 112.43 | 3.52, 1.04, 0.42 | 112.60, 113.22 | 0.30, 0.04, 0.01 |
| τ_c rising, falling (ps) | 11.85, 11.66 | 11.80, 11.63 | 0.55, 0.32, 0.17 | 11.90, 11.67 | 0.13, 0.01, 0.00 |
| win and winc 20 to 80 % (ps) | 6.98, 6.37, 12.42, 16.26 | the same within 0.01 | 0.06, 0.01, 0.00 | the same within 0.01 | 0.12, 0.02, 0.01 |

The figures come from `benches/standin_steps.sh` by hand on commit e348c76 (line now) and with the line of commit
d87dfd5 (line before), with the stand-ins that the chain bench fitted at tt. The worst of each figure over the five
grid places is given.

The divider stand-in was not changed. Its outputs still follow the step, but in the settling run nothing reads
clk_logic or sample_en (the hold latch is left out), so the divider acts there as its input capacitance alone.

`benches/chain_settle_steps.sh` (`make chain-settle-steps` after the chain bench) runs a chain bench's settling
deck again at 2, 1 and 0.5 ps, measures each run as the chain bench does, and prints settle_move_ps, the largest
difference of the hop phases against the source between two time steps over every hop, both steps, both polarities
and every cycle (`crasurf-meas stepdiff --absolute`). The table gives its runs by hand on commit e348c76, each on a
chain bench run with SETTLE_ONLY=1 of the same commit, whose settling run stepped at cycles 30 and 80 (schematic
except the behavioural line and divider). The last row is the line before the mend, run by hand at 1 and 0.5 ps with
the tt stand-ins of the same code and the steps at cycles 10 and 60.

| corner | settle_cycles at 2, 1, 0.5 ps | hop 4 delay at 2, 1, 0.5 ps (ps) | largest move, 1 against 0.5 ps, hops 1 to 4 (ps) | largest move, 2 against 1 ps (ps) |
|---|---|---|---|---|
| tt | 13, 13, 13 | −155.49, −156.57, −156.92 | 0.21, 0.25, 0.42, 0.48 | 1.95 |
| ss | 15, 13, 13 | −123.09, −123.07, −123.30 | 0.12, 0.21, 0.27, 0.34 | 1.50 |
| ff | 13, 13, 13 | −173.52, −174.83, −175.25 | 0.15, 0.27, 0.37, 0.50 | 1.94 |
| tt, line before | 11 and 12 at 1 and 0.5 ps | −158.84 and −165.28 at 1 and 0.5 ps | 2.56, 3.64, 5.29, 6.52 | |

The hop 4 delays and settle_cycles in this table were read with the former pairing by index, whole half periods off
the delay from the causing crossing. The moves between time steps compare the same pairing and do not depend on it.

The step response now moves by 0.50 ps or less between 1 and 0.5 ps at every corner, and both segments of a run end
at the same phase within 0.01 ps. What is left grows by about 0.1 ps a hop, most likely in the transistor blocks of
the run, since the line alone moves by 0.04 ps at most. At 2 ps hop 4 moves by up to 1.95 ps, so the bench keeps
1 ps. settle_cycles reads 13 where the line before read 11 at 1 ps. That line's D fell 0.7 to 1.1 ps short of the
fitted D in the run, which puts every stage at another point of g(s), and that is the likely reason.

Run by hand with SETTLE_ONLY=1, the chain bench picks the code, fits the stand-ins and runs the settling run and the
model's comparison alone, and it leaves out the reference run, the swings and the mismatch seeds, so it prints no
hops_locked, static_error_ps, power_mw or static_error_3sigma_ps. It refuses the setting under signoff.

The first step now comes at cycle 20. With the mended line, hop 4 still lay 6.4 ps (tt) to 8.3 ps (ff) from its
final phase at cycle 10, where the first step used to come, and that start-up part of the response was most of the
model's error at the first step (the note on the model's agreement). Hop 4 comes within 0.1 ps of its final phase by
cycle 19 at tt, ss and ff, so the run takes 120 cycles with its steps at cycles 20 and 70, and the model's comparison
and the step check take the step cycles from the settling deck.
