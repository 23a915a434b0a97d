# Measurement test cases

These tables are the known-answer inputs of `build/bin/meas-test`, which you run with `make meas-test`. Each one is in the ngspice wrdata format written with `wr_singlescale` and `wr_vecnames`, so the first line names the vectors and the first column is time. The phase, settling, detector, chain, delay line, surfing curve and block bench cases are built by the test program itself, in a temporary folder that it removes at the end.

| file | contents | expected result |
|---|---|---|
| ramp.dat | v(a) rises linearly from 0 to 0.7 V over 0 to 100 ps and falls back to 0 over 200 to 260 ps, sampled unevenly. v(b) stays at 0.2 V. | rising crossing of 0.35 V at 50 ps, falling at 230 ps, none on v(b) |
| grid_jitter_duty.dat | 129 cycles of a 4 GHz clock v(clk) at 0.7 V with 10 ps ramps. Rising edges start at 100 ps, falling edges sit at 51% of the period, and every edge is moved by 2 ps cos(2π 500 MHz (t − 64 T)). | rising residual 4.0 ps, falling 3.79 ps, `out_pp_ps = 4.000` |
| garbled.dat | ramp.dat with one number spoiled | refused |
| short_row.dat | ramp.dat with one value missing from a row | refused |
| no_header.dat | ramp.dat without its header line | refused |
| backwards.dat | ramp.dat with two rows swapped, so time runs backwards | refused |
| header_only.dat | a header and no rows | refused |

The jitter in grid_jitter_duty.dat is referred to the middle cycle. The sinusoid is then symmetric about the centre of the straight-line fit and does not tilt it, and the rising edges land on its peaks, which gives exactly 4.0 ps. The falling edges sample it between peaks. A single grid fitted to both polarities reads 6.4 ps on this table because it also counts the 1% duty error, and the tests check that too.

The pairing cases pair each hop crossing with the source crossing that caused it (`build/bin/meas-test`, group "pairing by cause"). The source is 40 cycles of a 4 GHz clock from 100 ps. Each answer differs between the two polarities, so a swapped edge or a pairing one crossing off changes it.

| case | settings | expected result |
|---|---|---|
| plain | hop not inverting, rising 410 ps and falling 430 ps after its cause | 40 pairs a polarity, phases 410 and 430 ps, each placed at its cause |
| start-up pulses | two hop pulses at 20 to 60 ps and 150 to 330 ps, the second after the first source crossing | the pulses left out, 410 and 430 ps from the first pair on |
| missing pulse | the hop's pulse of cycle 20 left out | 39 pairs a polarity, 410 and 430 ps after the gap |
| inverting | rising 180 ps after a falling source crossing, falling 160 ps after a rising one | link delay 170 ps, phases 180 and 160 ps |
| edge count | 80 source crossings, the hop 700 ps later, one pulse swallowed, or one pulse added | the source's count, two short, two over, and the source's count when the span starts after the swallowed pulse |
| refused | a link whose input stops before its output, a flat hop, an output ahead of its input | refused |

The chain cases run `crasurf-meas chain` on one inverting hop, whose rising crossing follows a falling source crossing by 178 ps and whose falling crossing follows a rising one by 172 ps, with steps of ±37.5 ps at cycles 10 and 60.

| case | settings | expected result |
|---|---|---|
| chain, plain | hop error 37.5 exp(−n/4) rising and exp(−n/2) falling after each step | hop1_delay_ps 175, 201 edges of 201, settle_cycles 12, prestep_drift_ps 0, prestep_settled 1 |
| chain, start-up pulses | two hop pulses at 60 to 90 ps and 260 to 290 ps | the same delay, edge count and settling |
| chain, drift | hop rising 0.1 ps and falling 0.04 ps a cycle short of its final phase before the step, then the two swapped | prestep_drift_ps 0.7 and prestep_offset_ps −0.35 either way, prestep_settled 0 |
| chain, slight drift | rising 0.02 ps a cycle | prestep_drift_ps 0.14, prestep_settled 1 |
| chain, swallowed pulse | the hop's pulse of cycle 80 left out | 199 edges of 201, settle_cycles 50, hop1_delay_ps 175 |
| chain, refused | a hop column that never crosses, a first step with fewer than 8 cycles before it | refused |

The delay line cases hold the codes that the delay line bench measures (fine 0 and 31 of every band, every fine code of band 0, and fine 15 and 16 of bands 3 and 7). The fall delay is 60 ps + 1.5 ps × (U b + f) with U = 16 or 24, and τ_c is D/6. The detector error is then e = T/2 − 7D/6, so the code nearest the null can be found by hand.

| case | settings | expected result |
|---|---|---|
| pick, plain ramp | U = 16, T = 250 ps, offset 0.3 ps | band 0 reads late (e = 27 ps), band 1 early, code band 1 fine 15 at e = 0.75 ps |
| pick, offset +3 ps | as above | band 1 fine 14 at e = 2.5 ps |
| pick, offset −3 ps | as above | band 1 reads late at fine 16, code band 2 fine 1 at e = −2.75 ps |
| pick, band hop | U = 24, T = 210.6 ps, offset 0.3 ps | band 1 still reads early at fine 0, code band 0 fine 20 at e = 0.3 ps |
| pick, out of range | U = 16, T = 607.3 ps | refused, the null lies past band 7 |
| line, plain ramp | d_rise 0.4 ps above d_fall | d_min_ps 60.40, d_max_ps 274.50, steps 1.5 ps, band_overlap_ps 22.5, power at band 2 fine 0 |
| line, one step of 2.5 ps and one overlap lowered by 3 ps | in either polarity | step_max_ps 2.5, step_min_ps 0.5, band_overlap_ps 19.5 |

The surfing curve cases sample g(s) every 1 ps with every knee on a sample, so the 2 ps grid from −60 to 40 ps is exact. The rising curve has slope 1 below −40 ps (g = 10 ps there), 0.1 up to −14 ps, 0.3 up to −6 ps and 1 above. The falling curve has slope 1 below −36 ps (g = 9 ps there), 0.2 up to −10 ps, 0.3 up to −2 ps and 1 above. With g_op = 11.5 ps the figures are gslope_op 0.2, s_op_ps −24.25, s_lo_ps −35.5 (set by the falling curve), s_hi_ps −8 + 8/7 (set by the rising curve), g_lo_ps 10.45 and window_ps 4.29. Swapping the two polarity columns must leave every shared figure unchanged.

The block bench cases check the measurements that the line, surfing, detector and divider benches call. Each known answer differs between the two polarities or the two directions, so a swapped edge, a sign or a factor of 2 changes the result.

| case | settings | expected result |
|---|---|---|
| pdsweep | three `cycle` lines, data less winc +0.3 ps and −0.9 ps after the first | `0.300 0` and `-0.900 1`, the first cycle dropped |
| flip, going up | offsets −1.0, −0.9, −0.8 early, then −0.6 and −0.5 late | flip_ps −0.7 |
| flip, going down | offsets 1.5 and 1.4 late, then 1.1 and 1.0 early | flip_ps 1.25 |
| flip, two changes or none | | refused |
| seeds | 1, −3 and 2 ps | mean 0, sigma √7 = 2.646, worst −3 |
| seeds, worst | −3 then 2.5, 2.5 then −3, and 3 then −3 | −3, −3 and 3 (the first on a tie) |
| seeds, one seed | | refused |
| linewave | 10 ps a stage for a rising input and 12 ps for a falling one, winc 15 ps after win, i(vline) −0.2 mA before 450 ps and −0.1 mA after, T = 250 ps | d_rise_ps 60, d_fall_ps 72, tauc_ps 15, power_uw 70 |
| linewave, drift | last rising edge 0.3 ps later, then 0.1 ps later | settled = 0, then d_rise_ps 60.1 |
| linewave, no winc edge | | settled = 0 |
| linewave, run ends at 900 ps | | refused |
| gcycles | three cycles with win rising at 300 + 400 j ps | rows `-20 10 5 45`, `-19 13 3 43` and `-18 16 1 41`, the same from a named and a plain wrdata table |
| stage | 30 cycles at 4 GHz, sout 30 ps after a rising input and 25 ± 0.5 ps after a falling one, win rising 8 ps before the falling sout and falling 12 ps before the rising sout | lag 25 and 30 ps, lag pk-pk 1 and 0 ps, s −13 and −22 ps, g 12 and 8 ps, D 108 and 122 ps (rise, fall) |
| stage, from 5400 ps | 16 edges left | refused |
| div | T = 250 ps, clk_logic and sample_en every 8 cycles, sample_en 20 ps after sout falls and 200 ps wide, winc rising 70 ps after it | div_ratio 8, en_width_cycles 0.8, clk_to_en_ps 20, gap_before_ps 70, gap_after_ps 130, gap_ps 70, winc_low_margin_ps 55, logic_to_fire_cycles 5.74, div_power_uw 7, pd_power_uw 1.4 |
| div, winc 80 ps later | | gap_before_ps 150, gap_ps 50 |
| div, sample_en never falls | | refused |

The swing cases are built by `build/bin/swing-test` as trapezoids with one edge every 104 ps, and garbled.dat is reused for a spoiled number. A 20 to 80% time on a ramp of full length R between levels L and H is 0.6 vdd R / (H − L).

| case | settings | expected result |
|---|---|---|
| swing, plain | vdd 0.7 V, levels 0.021 and 0.665 V, rises of 40 ps, falls of 25 ps | far_rise_ps 26.09, far_fall_ps 16.30, the same maxima, far_rail_gap_pct 5.00 (high side) |
| swing, swapped | levels 0.035 and 0.686 V, rises of 25 ps, falls of 40 ps | far_rise_ps 16.80, far_fall_ps 26.89, far_rail_gap_pct 5.00 (low side) |
| swing, doubled | ramps of 80 and 50 ps | twice the plain times |
| swing, unequal edges | full swing, rises of 50 and 30 ps, falls of 45 and 20 ps, alternating, in both orders | rise 24 and max 30 ps, fall 19.5 and max 27 ps |
| swing, unequal levels | lows of 0.03 and 0.01 V, highs of 0.66 and 0.69 V, in both orders | far_low_v 0.03, far_high_v 0.66, far_rail_gap_pct 5.71 |
| swing, window | the first rise and fall take 80 ps, from 0.2 ns | maxima 18 and 12 ps, 48 ps over the whole table |
| swing, refused | missing column, flat signal, garbled number, runt to 0.5 V, window with one edge or no whole high | refused |

The two-run split cases are built by `build/bin/split-test`, which `make meas-test` also runs, in the same way.

| case | settings | expected result |
|---|---|---|
| standin | win 100 ps after a rising sout with a 10 ps ramp and 104 ps after a falling one with a 20 ps ramp, winc 15 and 18 ps later, 0.3 fC into the line on a rising swing and 0.2 fC out on a falling one, clk_logic 70 and 75 ps after sout rises, sample_en 30 and 35 ps after sout falls, the stage's far end 100 and 98 ps after its input | d 100 and 104 ps, tauc 15 and 18 ps, win 6 and 12 ps, line charge 0.3 and −0.2 fC, cin 0.357 fF, divider 70, 75, 30 and 35 ps, stage delay 99 ps, drift 0 |
| standin, current reversed, a missing column, no edge after T0 | | refused |
| state | nodes xs1.a, v(xs1.xline.n1), out1 and out10, a device node and a branch current, row at 4.25 ps | xs1.a and xs1.xline.n1 renamed under xchain.xs2 and interpolated, out1 to xchain.out2 alone, three nodes |
| state, a FROM that names nothing, a time past the table, an item without = | | refused |
| reference | two hops over 10 counted cycles, e of +2 and −3 ps, one decision each that follows e, supply −1 mA | two locked, static_error_ps −3 in either hop order, power_mw 0.7 |
| reference, e of +3.5 and −2 ps | | static_error_ps 3.5 |
| reference, decisions against e | | none locked |
| reference, one pulse lost at hop 2 | | hop 2 counts 18 edges and is not locked, hop 1 is |
| reference, counted cycles past the table, a missing column, a garbled table | | refused |
| settle | hop 4 phase error 37.5 exp(−n/τ) ps after each step, τ = 4 for both edges, then 5 for either | settle_cycles 12, then 15 |
| settle, phase file | hop 4 rising T/2 + 80 ps after a rising source crossing, falling 80 ps after it | hop1_delay_ps 80, four `# final_ps` lines, 205 ps rising and −45 ps falling |
| settle, start-up pulse | a hop pulse from 20 to 50 ps | settle_cycles 12, the source's edge count, hop1_delay_ps 80, the same written response (stepdiff 0) |
| stepdiff | τ = 4 against τ = 5 | 8.1 % of the step, in either order, 0 against itself |
| stepdiff, other hops, a garbled row, a step time that misses the step | | refused |
| stepdiff --absolute | the hop 81 ps after the source against 80 ps, τ = 4 both, then τ = 5 for the later one's rising edge | stepdiff_ps 1.00 (worst_difference_ps −1.00, and +1.00 the other way round), then 1 + 37.5 max(e^(−n/5) − e^(−n/4)) = 4.04 in either order; 0 without --absolute |
| stepdiff --absolute, a response's final mean missing, repeated or garbled, in either file | | refused |

The static error under mismatch (`crasurf-meas mismatch`, also run by `build/bin/split-test`) reads these text files.

| file | contents | expected result |
|---|---|---|
| mismatch_seeds.txt | 20 seed offsets, 0.8 and −1.2 ps in turn | offset_mean_ps −0.2, offset_sigma_ps √(20/19) = 1.026 |
| mismatch_reference.txt | reference output, hop static errors −2.5, 1.0, 0.4 and −0.6 ps | worst hop 1, static_error_3sigma_ps 2.5 + 3 × 1.026 = 5.578 |
| mismatch_reference_reversed.txt | the same errors in reverse hop order | worst hop 4, 5.578 |
| mismatch_reference_positive.txt | hop 2 at +2.8 ps against −2.5 ps at hop 1 | 2.8 + 3 × 1.026 = 5.878 |
| mismatch_seeds_19.txt | the first 19 seeds | refused |
| mismatch_seeds_garbled.txt | one seed spoiled | refused |
| mismatch_reference_garbled.txt | hop 3's error spoiled | refused |
| mismatch_reference_gap.txt | hop 3's line left out | refused |
