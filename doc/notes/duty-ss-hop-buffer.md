# Far-end duty and the hop buffer

The far end of a hop must be high for 50 ± 0.3 % of the cycle in the duty bench's nominal run (no mismatch) at
every corner, so that the mismatch spread has the rest of the 3 % duty_cycle row (the design review, finding U12).
The duty bench prints that figure as nominal_duty_pct. The hop buffer sets it, because its input stage sees the slow
sout edges and its driver sees the hop.

The hop buffer in the netlist keeps its sizing of 6/6, 12/12, 32/40 and 80/94 fins (NMOS/PMOS), whose nominal duty
reads 50.16, 49.52 and 50.85 % at tt, ss and ff (sign-off run of commit 757ad17), so the 0.3 % is not met. The
skewed taper below met it, but was not kept, because it broke model_agreement.

## Skewed taper, not kept

| stage | NMOS fins | PMOS fins | drives |
|---|---|---|---|
| input | 6 | 6 | second stage, fixed load on sout |
| second | 54 | 12 | third stage |
| third | 29 | 19 | driver |
| driver | 138 | 214 | hop |

This taper skews the second stage to a fast fall, and the third stage and the driver to a fast rise. Their skews
cancel at tt. The driver's skew grows faster from ff to ss than the second stage's, so the buffer's sum turns against the
input stage and sout, which skew the far end high at ff and low at ss.

## Results

Duty bench by hand at each corner on commit be726b3, WORKERS=2, schematic. The figures before come from the
sign-off run of commit 757ad17 (sizing 6/6, 12/12, 32/40 and 80/94).

| figure | tt | ss | ff |
|---|---|---|---|
| null code (band, fine) | 2, 9 | 1, 4 | 3, 25 |
| nominal_duty_pct | 50.03 | 50.00 | 50.05 |
| nominal_duty_pct before | 50.16 | 49.52 | 50.85 |
| duty_mean_pct, duty_sigma_pct | 49.949, 0.712 | 49.873, 0.793 | 49.999, 0.635 |
| error_3sigma_pct (duty_cycle, limit 3) | 2.187 | 2.506 | 1.906 |
| error_3sigma_pct before | 2.14 | 2.85 | 2.67 |
| CPU (s) | 180 | 176 | 222 |

At ss the null lies on the band seam, 27 units (band 0 fine 27) or 28 (band 1 fine 4), and the search can land on
either when the source's edges move. Band 1 puts a coarse cell's share on sout, which lowers its duty by about
0.25 %. A nominal run held at band 0 fine 27 with the same source read 50.18 % at the far end (scratch copy of the
duty bench's nominal run with this sizing, ss, schematic), so both sides of the seam meet the target.

duty_cycle gains 0.34 % at ss and 0.76 % at ff, where the nominal duty was off centre. At tt it reads 0.05 % more
than in the sign-off run, with σ at 0.712 %.

## Where the skew comes from

A stage's skew is its delay on the path to a falling far end less its delay on the path to a rising one, both at
vdd/2, and its share of the duty is the skew over the period. The table comes from a scratch deck that replays the
nominal sout of the duty bench runs above (250 ps period) into each buffer, hop 1 and the next stage's input
(schematic, run by hand, not part of the repository), so both buffers see the same sout.

| source of skew | old tt | old ss | old ff | new tt | new ss | new ff |
|---|---|---|---|---|---|---|
| sout duty (%) | 50.06 | 49.76 | 50.34 | 50.06 | 49.76 | 50.34 |
| input stage (ps) | 1.62 | 0.55 | 2.23 | −0.68 | −0.88 | −0.52 |
| second stage (ps) | −0.60 | −0.62 | −0.54 | −5.90 | −8.40 | −4.79 |
| third stage (ps) | −0.34 | −0.77 | −0.21 | 4.30 | 5.59 | 3.48 |
| driver (ps) | −0.11 | −0.22 | −0.07 | 2.36 | 4.46 | 1.23 |
| hop wire (ps) | −0.08 | −0.12 | −0.05 | −0.03 | −0.09 | 0.00 |
| buffer and hop (% of duty) | 0.19 | −0.47 | 0.54 | 0.02 | 0.27 | −0.24 |
| far end (%) | 50.26 | 49.30 | 50.89 | 50.08 | 50.04 | 50.10 |

The old taper was nearly balanced after its input stage, so the input stage on the 40 to 48 ps sout edges set the
spread. Its rise path was 2.2 ps shorter than its fall path at ff and 0.55 ps longer at ss, and sout itself adds
0.6 % from ss to ff. Resizing one stage of that taper only centred the spread (the note on the f3 carry, section
Hop buffer), because every stage moved the far end 1.3 to 2.7 times as much at ss as at ff, so no single stage could
move ss against ff.

The new taper uses the difference in that ratio. The driver's skew is 3.6 times larger at ss than at ff, because the
hop's RC grows with hopscale and the PMOS weakens at 125 °C, while the second and third stages' are 1.6 to 1.8
times larger. The input stage now drives 66 fins in place of 24, so its own drive sets more of its delay, and its
skew moves by 0.4 ps from ss to ff where it moved by 1.7 ps.

## How the sizing was found

Each trial ran the scratch deck at tt, ss and ff (about 6 CPU s a corner). Finite differences of 15 % in every fin
count gave the far-end duty's sensitivities, and damped least-squares steps toward 50 %, with rounded trials around
them, gave a first sizing. The duty bench's nominal run on the stage then moved the ss null into band 1, and a
second set of steps from the new sout tables gave 48/10, 26/20 and 80/200. That sizing met the target (50.01,
49.97 and 50.08 %, duty bench on commit 534eb30) but its far end fell in 23.2 ps at ss with doubled wires, against
a rise of 16.7 ps, and the slow falling edge at the next stage's input raised jitter_transfer with doubled wires at
ss from 2.983 to 3.077 ps. Run with the old buffer as its source at the same code, the same stage read 3.005 ps, so
most of the rise came from the input edge. A third set of steps that also pulled the far-end fall at ss toward
11.5 ps gave the sizing above.

| second, third, driver (NMOS/PMOS fins) | tt | ss | ff | run |
|---|---|---|---|---|
| 12/12, 32/40, 80/94 (before) | 50.16 | 49.52 | 50.85 | sign-off run of commit 757ad17 |
| 36/10, 24/24, 80/212 | 49.82 | 49.68 | 50.11 | nominal run, scratch copy of the duty bench |
| 48/10, 26/20, 80/200 | 50.01 | 49.97 | 50.08 | duty bench, commit 534eb30 |
| 54/12, 29/19, 138/214 | 50.03 | 50.00 | 50.05 | duty bench, commit be726b3 |

Around the present sizing (scratch deck), two fins of the third stage's PMOS move the duty by 0.89 % at ss and
0.49 % at ff, one fin of the second stage's PMOS by 0.27 % at ss, and 12 fins of the driver's PMOS by 0.31 % at ss.
A driver NMOS of 57 fins reached the target too, but its far end fell in 28.0 ps at ss with doubled wires (scratch
deck), past the 26 ps budget.

## Neighbouring rows

Benches by hand on commit be726b3, schematic. The figures before come from runs by hand of the same benches on
commit d87dfd5 on this host.

| figure | before | after |
|---|---|---|
| jitter_transfer at ss, out_pp_ps (limit 3.2) | 2.813 (band 0 fine 27) | 2.962 (band 1 fine 4) |
| jitter_transfer with doubled wires at ss (ps) | 2.983 (band 0 fine 19) | 3.024 (band 0 fine 20) |
| supply_ripple at ss, added_pp_ps (limit 10) | 8.611 (band 0 fine 27) | 8.877 (band 1 fine 4) |
| supply_ripple with doubled wires at ss (ps) | 9.16 (sign-off run of commit e4a7ab5) | 9.081 (band 0 fine 20) |
| far rise, fall at ss with doubled wires (hop bench, ps, budget 26) | 24.45, 21.33 | 16.38, 18.73 |
| far rise, fall at ss (hop bench, ps) | 13.04, 11.45 | 9.66, 12.10 |
| buffer delay rise, fall at tt (hop bench, ps) | 20.1, 19.5 | 27.0, 28.3 |
| buffer supply at tt and 4 GHz (hop bench, µW) | 106.6 | 144.7 |

At ss the null of the jitter and ripple benches moved across the band seam. The sine fit at 500 MHz reads a lower
gain than before (0.657 against 0.675), so the rise of out_pp_ps lies in the edges' deviation from the sine, whose
cause was not traced. The buffer draws about 38 µW more at tt and 4 GHz, so the four stages of the chain draw about
0.15 mW more than the 0.71 mW of the last sign-off run, against the 2.0 mW power row. That is an estimate from the
hop bench, because the chain bench was not run on the new buffer.

## Not run

The chain, window, trim and model benches were not rerun. The buffer's input stage is unchanged, so the load on
sout is too, but the buffer's delay grows by about 8 ps at tt, and every bench that drives a stage through a hop
buffer sees different input edges.

The duty bench was not run at the crossings of the note on the corner crossings. Its nominal run alone (scratch copy
of the duty bench's first steps, commit be726b3 against commit d87dfd5, schematic) reads 50.30 % at ss_cold and
49.69 % at ff_hot_low, against 50.13 and 50.16 % with the old buffer. The skews that cancel from ss to ff move with
temperature as well as with the process, so the balance holds at tt, ss and ff but not where the two are crossed.

## Why it was not kept

With the skewed taper, the chain bench's model_agreement failed. Run by hand with SETTLE_ONLY=1 (the settling run
and the model's comparison alone, schematic with the behavioural line and divider) on commit d5ec5eb, whose line
has the followers of the off load caps, it read 21.01 % at tt, 28.60 % at ss and 16.16 % at ff against 20. The same
bench with the old buffer put back read 6.07 % at ss, and with the old line and the old buffer 16.37 %. The sizing
48/10, 26/20 and 80/200 read 29.01 % at ss. The worst row is always hop 1 in the first cycle after the second
(late) step, where the model and the settling run differ by 9.5 to 10.9 ps. The skewed tapers load the input stage
with 58 to 66 fins in place of 24, so the buffer's delay follows the shape of each sout edge, and the model takes
one far-end delay per polarity. The old buffer is back in the netlist, and the duty bench keeps printing
nominal_duty_pct. A balanced taper must keep the input stage's fan-out near the old one's, or the model must learn
the buffer's delay against the sout edge.
