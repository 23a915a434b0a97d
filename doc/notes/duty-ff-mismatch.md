# Duty cycle at ff under mismatch

## What failed

duty_cycle (50 ± 3 % at 3 sigma under mismatch, stage bench) sits on its limit at ff. A run of 500 mismatch seeds on
the stage held at band 3 fine 9 (where surf_ctrl locks this stage at ff before the drift trim), outside this
repository, read a mean of 50.88 %, a sigma of 0.714 % and mean + 3 sigma 3.025 % from 50 %. The duty bench of
sign-off runs 20 seeds, whose 3 sigma figure carries about ±0.35 % of sampling error at that sigma, more than the
0.24 % margin that its sign-off run printed at ff.

`make duty-mc` runs the duty bench with 500 seeds at ff (SEEDS=500; DUTY_MC_CORNER picks another corner) and keeps
its printout in build/run/duty-mc/. The bench prints error_3sigma_se_pct, the standard error of its 3 sigma figure
for normal samples. On commit 23d0f1d (schematic, at the bench's own null, band 3 fine 8) it read:

| figure (duty bench, 500 seeds, ff, schematic, `make duty-mc` on commit 23d0f1d) | |
|---|---|
| nominal_duty_pct | 50.856 |
| duty_mean_pct, duty_sigma_pct | 50.912, 0.668 |
| error_3sigma_pct (limit 3) | 2.915 |
| error_3sigma_se_pct | 0.070 |
| CPU | 19,988 s (87 minutes on four workers, sharing the host) |

The bench's own figure lies 0.085 % under the limit, 1.2 standard errors, at a code one fine step from the one
that read 3.025 %. The row has no margin that sampling or the code can't take.

## Cause

The far end sits 0.86 % above 50 % at ff before any mismatch, and 0.41 % below at ss, so at ff under a third of the
budget is left for three sigma. Nominal runs at the bench's null codes (tt band 1 fine 22, ss band 0 fine 20, ff
band 3 fine 8) with one netlist change at a time, in scratch copies of the bench's nominal run outside the repository
that keep the source's hop buffer unchanged (schematic, commit 23d0f1d), show two parts:

- sout is high for 50.25, 50.18 and 50.36 % of the cycle at tt, ss and ff. The detector's dummy on its data input is
  a 12-fin NMOS cap. An NMOS cap holds its charge above its threshold, so sout's fall has more charge to move before
  its mid crossing than its rise. As a PMOS cap of the same fins, it moved the far end by −0.52 % at ss and −0.54 %
  at ff, and a half-and-half dummy by −0.26, −0.26 and −0.28 % at tt, ss and ff.
- The hop buffer and hop 1 add +0.50 % at ff and −0.59 % at ss. The buffer's input stage on sout's 30 to 45 ps
  edges leads it (the note on the far-end duty and the hop buffer, section Where the skew comes from). Every stage of the buffer moves the far end more at ss than at ff: 20 fins more on the driver's PMOS
  move it by +0.21 % at ff and +0.56 % at ss, 8 more on the third stage's NMOS by +0.37 and +0.54 %, and 8 more on
  its PMOS by −0.30 and −0.56 %. No buffer sizing alone lowers ff without lowering ss further.

The spread comes from the stage's own small devices on slow edges. With mismatch on one block at a time (the bench's
seeds 1 to 30 at ff, whose block figures summed to the whole stage's within 0.03 % rms), sigma read 0.466 % from the
delay line, 0.352 % from the hop buffer, 0.247 % from the surfing inverter and under 0.01 % from the detector and the
divider. A 10 mV threshold shift on one device at a time gives the shares: each of the twelve line inverter devices
0.09 to 0.20 % (0.47 % together), the buffer's 6-fin input pair 0.29 %, the 1-fin weak path 0.19 %, and every other
device under 0.08 %. Halving the sigma would take every line inverter and the buffer's input stage at about twice
their fins, which moves D at every code, so the attempts below centre the far end instead.

## Attempt 1: PMOS dummy on sout and a driver PMOS of 112 fins (not kept)

The tail's copy in the dummy became a 12-fin PMOS cap, and the hop driver's PMOS went from 94 to 112 fins. The dummy
lowers the far end alike at ss and ff, and the driver raises it 2.7 times as much at ss as at ff. Nominal runs at the
codes above (scratch copies as above):

| driver PMOS fins, with the PMOS dummy | tt | ss | ff |
|---|---|---|---|
| 94 with the NMOS dummy (the netlist) | 50.35 | 49.59 | 50.86 |
| 104 | 50.00 | 49.38 | 50.42 |
| 112 | 50.13 | 49.59 | 50.50 |
| 120 | 50.24 | 49.78 | 50.57 |

With 112 fins, runs by hand on commit 23d0f1d with the two changes (schematic):

| figure | before | attempt 1 |
|---|---|---|
| `make duty-mc` at ff: null code, nominal_duty_pct | band 3 fine 8, 50.856 | band 3 fine 10, 50.560 |
| `make duty-mc` at ff: mean, sigma, error_3sigma_pct ± se | 50.912, 0.668, 2.915 ± 0.070 | 50.623, 0.671, 2.636 ± 0.070 |
| window bench at ss: margin_pct, null_margin_pct, band_overlap_ps | 5.67, 5.38, 12.71 | 6.83, 4.89, 12.61 |
| window bench at ff: margin_pct, null_margin_pct, band_overlap_ps | 7.93, 3.35, 5.91 | 7.93, 5.49, 5.96 |
| chain bench at tt with SETTLE_ONLY=1: model_error_pct | 16.42 (band 1 fine 22) | 32.80 (band 1 fine 23) |

The figures before come from the same benches on commit 23d0f1d, except the window figures, which are those of the
sign-off run of commit 380ea75 (the same netlist). duty_cycle gained 0.28 % at ff, and the window rows held or
gained, but model_agreement failed at tt. The worst row was hop 2's rising edge in the first cycle after the late
step, 12.3 ps apart. The same run with the PMOS dummy alone read 31.36 % (band 1 fine 23), and with the wider driver
alone 16.86 % (band 1 fine 22), so the dummy breaks it.

## Attempt 2: half the dummy as a PMOS cap and a driver PMOS of 104 fins (not kept)

Six of the tail copy's 12 fins became a PMOS cap and the driver's PMOS went to 104 fins. Nominal runs at the codes
above (scratch copies as above) read 50.26, 49.63 and 50.68 % at tt, ss and ff. The chain bench with SETTLE_ONLY=1 by
hand on commit 23d0f1d with the two changes (schematic) read model_error_pct 16.81 % at tt (band 1 fine 22), 25.02 %
at ss (band 0 fine 21, where the netlist's ss code reads 6.07 % in the sign-off run of commit 380ea75) and 17.02 % at
ff (band 3 fine 9), so model_agreement failed at ss.

## Attempt 3: a quarter of the dummy as a PMOS cap and a driver PMOS of 100 fins (not finished)

Three of the 12 fins as a PMOS cap and 100 fins on the driver's PMOS read model_error_pct 16.62 % at tt (chain bench
with SETTLE_ONLY=1, band 1 fine 22, by hand as above). It was not run at ss or ff, and neither its nominal duty nor
its mismatch spread was run. From the sensitivities above it would lower the ff far end by about 0.07 %, within the
sampling error of the 500-seed figure.

## Attempt 4: slvt fins in the hop buffer's input PMOS and driver PMOS (not kept)

The buffer after sout was given stages that move the far end at ss and ff apart. In nominal runs at the duty bench's
null codes (scratch copies as above, on commit df46bdb), every device of the buffer taken whole to slvt or rvt moves
the far end at ss more than at ff, by a ratio that grows along the taper: 1.2 to 1.4 at the input stage, 1.8 to 2.1 at
the second and third stages and 2.5 to 2.8 at the driver. The input PMOS as slvt moved it by −1.74 % at ff and −2.05 %
at ss, and the driver PMOS as slvt by +0.25 and +0.63 %. A share of the input PMOS's 6 fins as slvt lowers the far end
at every corner, and a wider slvt driver PMOS raises ss most:

| slvt fins of the input PMOS's 6, driver PMOS fins (slvt) | tt | ss | ff |
|---|---|---|---|
| none, 94 fins lvt (the netlist) | 50.35 | 49.59 | 50.86 |
| 3, 110 | 50.03 | 49.58 | 50.35 |
| 3, 126 | 50.26 | 49.95 | 50.52 |
| 4, 94 | 49.46 | 48.81 | 49.90 |
| 4, 110 | 49.73 | 49.24 | 50.08 |
| 4, 126 | 49.96 | 49.61 | 50.23 |
| 4, 132 | 50.04 | 49.74 | 50.29 |
| 4, 134 | 50.07 | 49.78 | 50.31 |
| 5, 110 | 49.45 | 48.92 | 49.82 |

With 4 of 6 fins and 132 driver fins the far end lies within 0.3 % of 50 % at every corner. Runs by hand on commit
df46bdb with that change (schematic), against the sign-off run of commit d1dae04 (the netlist):

| figure | netlist | attempt 4 |
|---|---|---|
| window bench at tt: margin_pct, null_margin_pct, band_overlap_ps | 7.67, 5.45, 9.453 | 7.78, 5.50, 9.465 |
| window bench at ss | 5.67, 5.38, 12.707 | 5.74, 5.72, 12.724 |
| window bench at ff | 7.93, 3.35, 5.912 | 7.91, 3.90, 5.909 |
| chain bench with SETTLE_ONLY=1 at tt: model_error_pct (code) | 16.42 (band 1 fine 22) | 20.33 (band 1 fine 22) |
| the same at ss | 6.07 (band 0 fine 20) | 26.61 (band 0 fine 21) |
| the same at ff | 15.11 (band 3 fine 8) | 16.77 (band 3 fine 8) |

The window rows held within 0.02 % of D, but model_agreement failed at tt and ss, so the duty bench was not run on it.
The window runs took 2,350, 2,034 and 3,238 CPU s at tt, ss and ff, and the chain runs 640 to 1,060 s each. At ss the
null search took the next fine code. Its e read +0.894 ps at fine 20 and −1.164 ps at fine 21 on the netlist, so the
null lies 0.14 ps of e from the middle between the two codes, and attempt 4 read −0.601 ps at fine 21, which the
search kept. A copy of the chain bench with the code set by hand (scratch, outside the repository) read 22.24 % on the
netlist at band 0 fine 21 and 8.01 % with attempt 4 at band 0 fine 20. At ss the row thus follows the code, not the
buffer.

In the failed runs of attempts 2 and 4, and in the run on the netlist at band 0 fine 21, the worst row is hop 1's
first rising edge after the early step. The source edge then comes 37.5 ps early, 29 to 36 ps after sout's previous
edge crossed the middle. In the settling runs at ss sout had reached 0.57 V (attempt 4, fine 21) and 0.60 V (the
netlist, fine 20) of 0.665 V when the weak path turned it, against 0.66 V in the cycles before the step. An edge that
starts below the rail crosses the middle earlier, and the longer D at fine 21 leaves sout less time. Hop 1 moved by
31.2 ps of the 37.5 in that cycle with attempt 4 and 21.3 ps with the netlist. The model moved it by 21.2 and 19.0 ps.
Its g(s) comes from a sweep in which sout lies within 0.04 V of its rail at every input edge (the sweep of attempt 4
at ss), so it holds no such edge. The settling run's line and divider are stand-ins, which at this cycle already
differ from the whole transistor chain by 5.6 to 7.1 ps at tt and ff (the pending item settling_standin_hop1), and how
the difference splits between the model and the stand-ins was not measured. model_agreement as the chain bench
measures it therefore holds only while the code in use leaves sout time to reach the rail, which a change at sout or
at the far end of a hop moves.

## Where it stands

The netlist keeps the 12-fin NMOS dummy and the lvt hop buffer with its 94-fin driver PMOS. duty_cycle at ff reads
2.915 ± 0.070 % from 500 seeds at the bench's own null, and the pending list carries the row's margin at ff with these
attempts. Attempt 4 centred the far end at every corner and kept the window rows, but it failed model_agreement, as
did both moves of the dummy. A mend needs the model's surfing stage, and the settling run that checks it, to follow an
edge that starts before sout reached the rail, at both codes beside the null. The pending list carries that as
model_agreement_neighbour_code.
