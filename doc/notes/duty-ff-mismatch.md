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

## Where it stands

The netlist keeps the 12-fin NMOS dummy and the 94-fin driver PMOS. duty_cycle at ff reads 2.915 ± 0.070 % from 500
seeds at the bench's own null, and the pending list carries the row's margin at ff with these attempts. Both moves of
the dummy that lowered the far end shifted a null code and broke model_agreement at one corner, so a mend that keeps
the codes must act after sout: a buffer whose stages move ff and ss apart without loading sout more, or a model that
follows the sout edge's shape (the note on the far-end duty and the hop buffer, section Why it was not kept).
