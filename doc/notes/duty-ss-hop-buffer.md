# Far-end duty and the hop buffer

The far end of a hop must be high for 50 ± 0.3 % of the cycle in the duty bench's nominal run (no mismatch) at
every corner, so that the mismatch spread has the rest of the 3 % duty_cycle row (the design review, finding U12).
The duty bench prints that figure as nominal_duty_pct. The hop buffer sets it, because its input stage sees the slow
sout edges and its driver sees the hop.

| stage | NMOS fins | PMOS fins | drives |
|---|---|---|---|
| input | 6 | 6 | second stage, fixed load on sout |
| second | 48 | 10 | third stage |
| third | 26 | 20 | driver |
| driver | 80 | 200 | hop |

The second stage is skewed to a fast fall and the driver to a fast rise. The skews cancel at tt, and because the
driver's grows faster from ff to ss than the second stage's, their sum swings against the input stage and sout,
which skew the far end high at ff and low at ss.

## Results

Duty bench by hand at each corner on commit 534eb30, WORKERS=2, schematic. The figures before come from the
sign-off run of commit 757ad17 (sizing 6/6, 12/12, 32/40 and 80/94).

| figure | tt | ss | ff |
|---|---|---|---|
| null code (band, fine) | 2, 9 | 1, 4 | 3, 25 |
| nominal_duty_pct | 50.01 | 49.97 | 50.08 |
| nominal_duty_pct before | 50.16 | 49.52 | 50.85 |
| nominal sout duty (%) | 49.97 | 49.66 | 50.30 |
| duty_mean_pct, duty_sigma_pct | 49.931, 0.711 | 49.854, 0.793 | 50.033, 0.635 |
| error_3sigma_pct (duty_cycle, limit 3) | 2.203 | 2.525 | 1.937 |
| error_3sigma_pct before | 2.14 | 2.85 | 2.67 |
| CPU (s) | 166 | 167 | 177 |

At ss the null lies on the band seam, 27 units (band 0 fine 27) or 28 (band 1 fine 4), and the bench's search can
land on either when the source's edges move. Band 1 puts a coarse cell's share on sout, which lowers its duty by
0.25 %. A nominal run held at band 0 fine 27 with the same source read 50.17 % at the far end and 49.91 % at sout
(scratch copy of the duty bench's nominal run, ss, commit 96204ef, schematic), so both sides of the seam meet the
target.

duty_cycle is met with more room at ss and ff. At tt it grows by 0.06 %, because σ of the second stage's 10-fin
PMOS acts on the slower node that the input stage now drives.

## Where the skew comes from

A stage's skew is its delay on the path to a falling far end less its delay on the path to a rising one, both at
vdd/2. Its share of the duty is the skew over the period. The table gives each stage's skew, from a scratch deck
that replays the nominal sout of the duty bench (commit 96204ef, 250 ps period) into the buffer, hop 1 and the next
stage's input (schematic, run by hand, not part of the repository). The sout duty of the same runs is given in %.

| source of skew | old tt | old ss | old ff | new tt | new ss | new ff |
|---|---|---|---|---|---|---|
| sout duty (%) | 50.02 | 49.70 | 50.32 | 50.02 | 49.70 | 50.32 |
| input stage (ps) | 1.63 | 0.55 | 2.24 | −0.74 | −1.11 | −0.51 |
| second stage (ps) | −0.61 | −0.63 | −0.54 | −5.83 | −8.25 | −4.72 |
| third stage (ps) | −0.34 | −0.77 | −0.21 | 2.90 | 3.47 | 2.49 |
| driver (ps) | −0.11 | −0.22 | −0.07 | 3.75 | 6.68 | 2.24 |
| hop wire (ps) | −0.08 | −0.12 | −0.05 | 0.04 | 0.02 | 0.03 |
| buffer and hop (% of duty) | 0.20 | −0.47 | 0.55 | 0.04 | 0.32 | −0.19 |
| far end (%) | 50.21 | 49.23 | 50.87 | 50.06 | 50.02 | 50.14 |

The old taper was nearly balanced after its input stage, so the input stage's skew on the 40 to 48 ps sout edges
set the spread. It moves by 1.7 ps from ss to ff, because the switching point of the 6/6 inverter falls below
vdd/2 as the NMOS gains on the PMOS at ff. sout adds 0.6 % of its own from ss to ff. Resizing one stage of that
taper only centred the spread (the note on the f3 carry, section Hop buffer), because every stage's skew moved the
far end 1.3 to 2.7 times as much at ss as at ff, so no single stage could move ss against ff.

The new taper uses that ratio. The driver's skew is 3.0 times larger at ss than at ff, because the hop's RC grows
with hopscale and the PMOS weakens at 125 °C, while the second stage's is 1.7 times larger. With the second stage
carrying more skew than the driver at ff and less at ss, the buffer shifts the far end down at ff and up at ss. The
48-fin second stage also slows the node that the input stage drives, which takes part of the input stage's switching
point out of the skew.

## How the sizing was found

Each trial ran the scratch deck at tt, ss and ff (about 6 CPU s a corner). Finite differences of 15 % in every fin
count gave the far-end duty's sensitivities, and damped least-squares steps toward 50 % led to the sizing above in
five steps, with the driver's NMOS held at 80 fins for its fall at ss with doubled wires. A 12-fin step of the
driver's PMOS moves the duty by about 0.16 % at tt and ss and 0.1 % at ff, and one fin of the second stage's PMOS
by about 0.3 % at ss. The duty bench's nominal run was then taken on the stage itself.

| second, third, driver (NMOS/PMOS fins) | tt | ss | ff | run |
|---|---|---|---|---|
| 12/12, 32/40, 80/94 (before) | 50.16 | 49.52 | 50.85 | sign-off run of commit 757ad17 |
| 36/10, 24/24, 80/212 | 49.82 | 49.68 | 50.11 | nominal run, scratch copy of the duty bench |
| 48/10, 26/20, 80/200 | 50.01 | 49.97 | 50.08 | duty bench, commit 534eb30 |

The first trial moved the ss null to band 1, whose sout is 0.4 % lower, and the last step took that into account.
A smaller driver NMOS (57 fins) reached the same duty with no extra power, but its far end fell in 28 ps at ss with
doubled wires, past the 26 ps budget.

## Far-end edges and power

Hop bench by hand (`make hop`), commit 534eb30 against commit d87dfd5, schematic, 4.8 GHz unless marked.

| figure | before | after |
|---|---|---|
| far rise, fall at ss with doubled wires (ps, budget 26) | 24.45, 21.33 | 16.72, 23.18 |
| far rise, fall at ss (ps) | 13.04, 11.45 | 9.75, 13.75 |
| buffer delay rise, fall at ss (ps) | 27.8, 26.7 | 33.9, 37.1 |
| buffer supply at tt and 4 GHz (µW) | 106.6 | 126.8 |

The buffer draws about 20 µW more at tt and 4 GHz, so the four stages of the chain draw about 0.08 mW more
against the 2.0 mW power row. The chain bench was not run on the new buffer.

## Not run

The chain, window, trim and model benches were not rerun. The buffer's input stage is unchanged, so the load on
sout is too, but the buffer's delay grows by about 6 ps at tt and the benches that drive a stage through a hop
buffer see different input edges. The crossings of the note on the corner crossings were not run for the duty.
