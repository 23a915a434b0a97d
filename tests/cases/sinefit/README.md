# Sine fit test cases

These tables are the known-answer inputs of `build/bin/sinefit-test`, which `make meas-test` runs. They are written
by make_cases.py, which you run again after changing it. Every column of sine.dat is a clock of 22 cycles at 0.7 V
with 20 ps ramps, sampled at the corners of every ramp, so each vdd/2 crossing interpolates exactly. Rising edges
start at 100 ps with a period of 250.3 ps and falling edges sit at 51 % of the period, so the fit must take out its
own period, offset and duty error for each polarity. Every crossing at time t is then moved by a sine at 500 MHz,
pp / 2 sin(2π 500 MHz t + phase), with pp and phase set for each polarity.

| column | rising edges | falling edges | expected result |
|---|---|---|---|
| v(full) | 4 ps pk-pk, 0° | 4 ps pk-pk, 0° | 4.00 ps on both polarities in six windows of 16 cycles that start one cycle apart |
| v(half) | 2 ps pk-pk | 2 ps pk-pk | 2.00 ps, so a factor of 2 is caught |
| v(opposite) | 3 ps pk-pk, 30° | 3 ps pk-pk, −150° | phases 30° and −150°, so swapped edges are caught |
| v(rise_worse) | 4 ps pk-pk, 60° | 3 ps pk-pk, 60° | 4.00 and 3.00 ps, sine_pp_ps 4.00 |
| v(fall_worse) | 3 ps pk-pk, 60° | 4 ps pk-pk, 60° | 3.00 and 4.00 ps, sine_pp_ps 4.00 |

| file | contents | expected result |
|---|---|---|
| garbled.dat | the first 39 rows of sine.dat with one number spoiled | refused |
| short.dat | the first 24 rows of sine.dat, under 8 edges of each polarity | refused |

The test program also builds edge lists of a 4 GHz clock with a 4 ps pk-pk sine at 250 MHz, 500 MHz and 1 GHz, 16
edges a list, started at 24 points of one jitter period, and each must read 4.00 ps within 0.02 ps. A sine through
zero at t = 0 must read 0°, and one a quarter period ahead 90°. A line of 250.4 ps is taken out before the sine.
Seven edges, eight edges that span half a period of 250 MHz, a sine at half the edge rate and a list with one edge
lost are refused, and so are a missing table or column, a short window, a missing or garbled frequency and an
unknown option.
