# Jitter transfer against frequency

One surfing stage passes input jitter to its output with H(f) = g' / (1 − (1 − g') exp(−jπ f / f_clk)) (crasurf
architecture, The surfing relation), so a single slope g' sets its gain at every jitter frequency. The jitter bench
measures the gain at 500 MHz for the jitter_transfer row. This note gives the gain of one transistor stage at
250 MHz, 500 MHz and 1 GHz at tt, ss and ff, measured by a sine fit, against |H(f)| from the g' that the 500 MHz
gain implies, and the wander of hop 4 in lock that the model gives at a fixed temperature.

![Jitter transfer of one stage at tt, ss and ff](../plots/jitter_transfer.png)

## Sine fit

The row's figure, out_pp_ps, is the pk-pk of each polarity's residual from a straight line through 16 edges, the
worse polarity kept. That reading depends on where the 16 edges fall on the sine. On ideal edge lists of a 4 GHz
clock carrying a 4.00 ps pk-pk sine, one polarity reads 3.73 to 4.46 ps at 500 MHz and as little as 2.82 ps at
250 MHz and 1 GHz as the start phase moves, and the worse of the two polarities reads 4.03 to 4.46 ps at 500 MHz. In
the runs below the line residual read the stage input at 4.21 to 4.22, 4.14 and 4.49 ps at 250 MHz, 500 MHz and
1 GHz, where the sine fit read 4.00 ps within 0.004 ps at every corner.

`crasurf-meas sinefit` therefore fits, for each polarity on its own, t(n) = t0 + n T + A sin(2π f t(n) + φ) by least
squares at the known jitter frequency f. The line and the sine are fitted together, because over a single jitter
period a line fitted first would take part of the sine. The sine's argument is taken on the fitted line and the fit
is repeated once. Each polarity's 2A (pk-pk, ps) and φ (degrees, against the table's time) are printed with the
larger 2A. The fit refuses fewer than 8 edges, a lost or gained edge, edges that span less than one jitter period
and a frequency at half the edge rate or above. Its tests (`make meas-test`, cases in tests/cases/sinefit) read a
4.00 ps sine at 250 MHz, 500 MHz and 1 GHz at 24 start phases within 0.02 ps, a 2 ps sine as 2 ps, opposite sines
on the two polarities with their own phases, unequal polarities in both orders, and refuse a missing table or
signal, too few edges and a garbled line.

The jitter row keeps out_pp_ps from the line residual, and the sign-off run is unchanged.

## Bench

The jitter bench takes its frequency from JITTER_MHZ (default 500). Its 16 measured cycles of 250 ps hold one
period at 250 MHz, two at 500 MHz and four at 1 GHz, so no frequency of this note needs more cycles, and the bench
refuses a JITTER_MHZ for which 16 cycles hold no whole number of periods. Beside its rows it prints `# sine_in_*` for
the stage input (v(in), the far end of hop 0) and `# sine_out_*` for the far end of hop 1 (v(next)), the gain of each
polarity (far end over stage input) with the g' that `crasurf-meas transfer` gives for it, and the worse gain. The
sine fits read the table of the jittered run, so they add no ngspice run.

## Runs

Every run is the schematic, run by hand on commit f6b14b7 with the jittered stage alone (JITTER_CLEAN=0, as
sign-off runs it), one ngspice thread a run and two runs at a time:

```
CORNER=tt JITTER_MHZ=250 RUN_DIR=build/run/jitter_f/tt_250 bash benches/jitter.sh
```

Each run found its own null code, the same as the sign-off run of commit 757ad17 (band 2 fine 8 at tt, band 0
fine 27 at ss, band 3 fine 25 at ff), kept all 16 edges of each polarity in both windows and reached its end time.
At 500 MHz out_pp_ps read 2.812, 2.813 and 2.842 ps at tt, ss and ff, as in that sign-off run.

| corner | jitter (MHz) | out_pp_ps (line residual, ps) | gain, rising and falling | g', rising and falling | \|H(f)\| at the 500 MHz g' |
|---|---|---|---|---|---|
| tt | 250 | 3.547 | 0.885, 0.871 | 0.310, 0.292 | 0.872 |
| tt | 500 | 2.812 | 0.667, 0.663 | 0.294, 0.291 | 0.668 |
| tt | 1000 | 1.823 | 0.408, 0.408 | 0.289, 0.288 | 0.416 |
| ss | 250 | 3.545 | 0.878, 0.874 | 0.301, 0.295 | 0.877 |
| ss | 500 | 2.813 | 0.673, 0.675 | 0.297, 0.299 | 0.675 |
| ss | 1000 | 1.792 | 0.411, 0.400 | 0.291, 0.283 | 0.423 |
| ff | 250 | 3.493 | 0.871, 0.874 | 0.292, 0.296 | 0.883 |
| ff | 500 | 2.842 | 0.688, 0.679 | 0.307, 0.302 | 0.687 |
| ff | 1000 | 1.779 | 0.445, 0.399 | 0.315, 0.282 | 0.434 |

The lines of the plot take g' from the worse polarity's gain at 500 MHz: 0.294 at tt, 0.299 at ss and 0.307 at ff.
With that one g', |H(f)| lies within 0.013 of the worse measured gain at every corner and frequency, so the stage
follows the surfing relation from 250 MHz to 1 GHz. The worse polarity's g' spans 0.289 to 0.315 over the corners
and frequencies, and the two polarities differ most at ff and 1 GHz (0.445 against 0.399). The row's bound, 3.2 ps of
4 ps, is a gain of 0.8 at 500 MHz, and the worse gain there is 0.667 to 0.688.

The g' that the bench prints from out_pp_ps (`# out_pp gslope`) holds only at 500 MHz, where the row is judged. At
250 MHz and 1 GHz it read 0.253 to 0.263 and 0.281 to 0.287, because there the line residual misreads the
sine.

## Wander of hop 4

The model's wander scenario (`crasurf-model bench --wander-trace FILE`) writes hop 4's far-end phase over its
200 µs in lock at 4 GHz, one row each 10 ns with the lowest and highest phase of each polarity in that bin and the
code of every stage at its end, and prints the same figures as without the trace. The tables are the model bench's
characterisation of the schematic, run by hand at each corner (`CORNER=tt WORKERS=2 bash benches/model.sh`) from
commit 34f0a49. crasurf-meas and crasurf-model were rebuilt during those runs by the commits that add the sine fit
and the trace, which leave the commands the bench calls as they were. `python3 doc/plots/plot.py wander` runs the
model of commit 291bbf8 on those tables and checks that each trace spans hop4_wander_ps. Every model figure of the
runs, and of the same model run again on the tables, equals the sign-off run of commit 757ad17.

![Hop 4 far-end phase in lock at tt, ss and ff](../plots/wander.png)

| corner | temperature (°C) | hop4_wander_ps, rising and falling (model, ps) | codes the stages dither between |
|---|---|---|---|
| tt | 25 | 16.558, 16.675 | band 2 fine 8 and 9, the four stages in step |
| ss | 125 | 27.974, 27.769 | band 0 fine 27 and 28, stage 4 mostly against stages 1 to 3 |
| ff | −40 | 11.466, 11.534 | band 3 fine 26 and 27, the four stages in step |

Each stage's trim steps its fine code one step each way about every 0.5 µs, which is the time the accumulator of
256 decisions takes to fill at one decision a logic cycle (0.51 µs). At tt and ff the four model stages are identical and
dither in step, so hop 4 moves as a square wave of about 1 µs period whose height is the whole figure. At ss stage 4
mostly dithers against stages 1 to 3, and the extremes of the 28.0 ps come in the bins where stages 1 and 2 stand on
one code and stages 3 and 4 on the other (about 3 % of the span). Real stages differ in their codes and offsets, so
they would not dither in step, and the figure is a worst case of the model.
