# Stage bench measurement cases

These are the known-answer inputs of `build/bin/stagebench-test`, which `make meas-test` runs. The probe, edge
difference and duty tables are built by the test program itself in a temporary folder.

| file | contents | expected result |
|---|---|---|
| duty_low.txt | duty cycles 48 and 49 % | mean 48.5, sigma 0.707, error_3sigma_pct 3.621 from mean − 3σ |
| duty_high.txt | duty cycles 52 and 51 % | error_3sigma_pct 3.621 from mean + 3σ |
| duty_one.txt | one seed | refused |
| duty_garbled.txt | a row that is not a number | refused |
| garbled.dat | a wrdata table with one number spoiled | refused |

| case built by the test | settings | expected result |
|---|---|---|
| probe | sout rising every 250 ps and high for 130 ps, win 107 ps after a rising and 110 ps after a falling sout, winc 18 ps after win | probe_e_ps −8, probe_d_rise_ps 107, probe_d_fall_ps 110, probe_tauc_ps 18 |
| probe, settling | e(n) = −8 + 6 rⁿ ps over 6 cycles, r = 0.5 and r = −0.5 | probe_e_ps −8, probe_settled 1, probe_ratio r |
| probe, growing | the same with r = 1.5 | probe_settled 0, plain mean of the last 3 cycles |
| probe, noise | steps of 0.008, −0.005 and 0.005 ps in the last cycles | probe_settled 1, probe_ratio 0, plain mean |
| probe, two cycles | --cycles 2 | probe_settled 0 |
| probe, lost edge | one sout cycle of the last four missing | probe_kept = 0 alone |
| probe, run short of its stop time | | refused |
| transfer | out 2.707 ps, in 4 ps, 500 MHz on 4 GHz | gain 0.677, gslope 0.300 |
| transfer, out and in swapped | gain 1.48 | refused |
| edgediff | 31 cycles, the middle rising edge 3 ps and the middle falling edge −2 ps off, plus a common 5 ps offset and a drift of 0.01 ps a cycle, and the same with the polarities swapped | added_pp_ps 3 in both orders |
| edgediff, one cycle lost, or every edge 70 ps off | | refused |
| duty | 10 cycles high for 52 % | duty_pct 52 |
| duty, a runt or a lost cycle | | refused |
