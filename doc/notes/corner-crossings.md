# Corner crossings

The sign-off corners pair slow transistors with slow passives, hot and at low supply (ss), and fast transistors with
fast passives, cold and at high supply (ff). The specification's ranges also allow the four crossings below, and
each block's shortest bench and the jitter bench were run once at each of them, by hand and outside CI. Every figure
in this note is from the transistor schematic, runs by hand on commit a7c61e5. The three main corners were run by the
same script on the same commit, so each table sets the crossings beside tt, ss and ff. wire_scale is 1 in every run.

| corner | process | vdd | temp | rscale, cscale | hopscale |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | −40 °C | 1.15 | 1.2 |
| ff_hot_low | ff | 0.665 V | 125 °C | 0.85 | 0.8 |
| ss_rc_low | ss | 0.665 V | 125 °C | 0.85 | 0.85 |
| ff_rc_high | ff | 0.735 V | −40 °C | 1.15 | 1.2 |

Every block works at every crossing, and the jitter bench finds its null and meets jitter_transfer at each of them.
The one failure met was in the line bench itself (section Failures).

## Running them

`make crossings` runs benches/crossings.sh, which runs the line, surf, pd, div, hop and jitter benches at the four
crossings, two benches at a time. Each bench runs one ngspice at a time (the line bench with JOBS=1, the jitter
bench with its jittered run alone, as sign-off runs it), so no more than two ngspice run at once. Each run writes
into its own folder, build/run/BENCH/CORNER, and its log, CPU seconds and key figures go to build/run/crossings
(summary.txt). The script fails when a run fails or its log lacks a key figure. Set CROSSINGS and BENCHES for other
sets, and CROSSINGS_DIR for another log folder. The comparison columns came from

```
CROSSINGS="tt ss ff" CROSSINGS_DIR=$PWD/build/run/crossings-main bash benches/crossings.sh
```

A crossing is a corner name for a run by hand (`CORNER=ss_cold make line`). benches/lib/env.sh writes its header
with the same lines as for tt, ss and ff, and the .spiceinit beside it loads the kit's BSIM-CMG OSDI. An unknown
corner name stops the bench. Under signoff the header comes from signoff and nothing changes.

surf.sh loads its window stage for a delay of D/6 (17.86 ps at 4 GHz). For the runs below that load was set by
hand for each corner, the crossings' loads from the bench's calibration run alone at 0.5, 1.5 and 2.5 fF,
interpolated (scratch runs, schematic). A load set by hand for one corner gives a wrong window at any other, so the
bench now searches the load itself: its calibration deck runs at 0.5 and 2.5 fF and then at secant steps until the
window stage is within 0.2 ps of D/6, and it fails after five runs. At ss that search took three runs and chose
0.984 fF (17.76 ps), against the 0.95 fF that was set by hand, and the bench read g' 0.350 and a window of 30.4 ps
(run by hand after commit 8ce616f, schematic). The crossing figures below come from the loads set by hand and were
not rerun.

## What each bench checks

| bench | block | the block works when |
|---|---|---|
| line | delay_line | D rises from each code measured to the next in the same band (band 0 fine 0 to 31, fine 15 and 16 of bands 3 and 7, both ends of every band), covers about 75 to 155 ps (d_min_ps under 75, d_max_ps over 155) and adjacent bands overlap (band_overlap_ps over 0). The largest fine step is read against the plan's budget of 2.5 ps. |
| surf | surf_inv | g(s) reaches the operating point g = D/6 with g' of 0.5 or less there (the bench fails otherwise), g' at that point lies in the plan's 0.20 to 0.30, and the weak path alone stays under 156 ps (T/2 at 3.2 GHz). |
| pd | bbpd | late changes exactly once as the data edge is swept from 10 ps early to 10 ps late against winc, from both sides (the bench fails otherwise), so the detector resolves both signs. |
| div | div8 | clk_logic and sample_en come every 8 sout cycles, sample_en is one cycle wide, both its edges clear the winc edge that fires the detector (gap_ps), it rises after winc falls (winc_low_margin_ps), and clock to sample_en stays under T/2 − 30 ps (74 ps at 4.8 GHz). |
| hop | hop_buffer | the hop's far end rises and falls from 20 to 80 % in 26 ps or less and comes within 3 % of both rails, at 4.8 GHz. |
| jitter | the whole stage | the null search finds a code within one unit of the detector null, the stage holds every edge there, and out_pp_ps meets jitter_transfer (3.2 ps pk-pk). |

The pd and div decks hold no resistor or capacitor that rscale, cscale or hopscale scale, so ss_rc_low repeats ss and
ff_rc_high repeats ff in those two benches, to the last digit.

## Results

### Delay line

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| d_min_ps, band 0 fine 0 | 52.82 | 43.01 | 59.98 | 33.79 | 44.57 | 59.98 | 33.79 |
| d_max_ps, band 7 fine 31 | 377.37 | 252.05 | 368.91 | 228.18 | 288.15 | 429.49 | 195.07 |
| step_min_ps, smallest step | 1.193 | 0.285 | 0.425 | 0.776 | 0.007 | 1.323 | 0.330 |
| step_max_ps, largest step | 2.438 | 1.308 | 2.023 | 1.475 | 1.468 | 2.757 | 0.996 |
| band_overlap_ps | 13.25 | 9.01 | 13.22 | 7.99 | 10.14 | 14.19 | 7.69 |
| codes measured on a 500 or 1000 ps clock | 13 | 8 | 17 | 10 | 11 | 24 | 6 |

The line is monotonic, covers 75 to 155 ps and overlaps its bands at every crossing. The smallest step at ff_hot_low
and tt is band 3 fine 15 to 16, where fine 15 was measured on a 500 ps clock and fine 16 on 250 ps, so that step is
not like for like. The largest step at ss_cold, 2.438 ps at band 0 fine 15 to 16, is the nearest to the 2.5 ps
budget, which ss itself exceeds (2.757 ps at band 3 fine 15 to 16). At ss_rc_low and ff_rc_high, D at band 0 fine 0
equals its value at ss and ff, because with every load off the scaled caps sit behind open switches, while τ_c
moves with the cap on winc.

### Surfing inverter

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| window stage load (fF) | 1.17 | 1.89 | 0.98 | 2.58 | 1.65 | 0.95 | 2.7 |
| win_stage_ps (D/6 = 17.86) | 17.73 | 17.89 | 17.71 | 17.87 | 18.02 | 17.39 | 18.58 |
| load_ff, line, detector and divider on sout | 5.940 | 6.095 | 5.309 | 6.866 | 5.980 | 6.027 | 6.146 |
| gslope_op_rise, gslope_op_fall | 0.294, 0.282 | 0.293, 0.277 | 0.307, 0.312 | 0.295, 0.270 | 0.289, 0.272 | 0.337, 0.348 | 0.297, 0.273 |
| s_op_ps | −81.39 | −52.16 | −86.50 | −38.96 | −59.08 | −97.75 | −30.13 |
| window_ps (% of D) | 33.44 (31.2) | 29.16 (27.2) | 29.83 (27.8) | 23.59 (22.0) | 30.35 (28.3) | 30.47 (28.4) | 21.66 (20.2) |
| weak_ps | 119.47 | 97.70 | 131.22 | 89.65 | 103.32 | 143.03 | 81.26 |

g(s) reaches its operating point with g' under 0.5 at every crossing. g' lies in 0.20 to 0.30 at three crossings, and
at ss_rc_low it reads 0.312, between tt and ss, where the same bench reads 0.348. The window of this bench is
taken with sout loaded by one capacitor of the charge that the line takes at band 3 fine 16, so it only ranks the
corners. The specification's window row is read on the real stage by the window bench, which was not run at the
crossings (section Not run).

### Detector

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| data and winc 10 to 90 % (ps) | 32.1, 32.4 | 28.6, 28.9 | 41.5, 41.9 | 21.7, 21.9 | 29.0, 29.2 | 41.5, 41.9 | 21.7, 21.9 |
| offset_rising_ps, offset_falling_ps | −0.010, −0.010 | −0.020, −0.020 | 0.000, 0.000 | 0.010, 0.015 | 0.010, 0.005 | 0.000, 0.000 | 0.010, 0.015 |
| hysteresis_ps | 0 | 0 | 0 | −0.005 | 0.005 | 0 | −0.005 |
| pd_power_uw, one decision in eight | 1.83 | 2.74 | 2.33 | 2.70 | 2.38 | 2.33 | 2.70 |

The nominal detector flips within 0.02 ps of zero from both sides at every crossing.

### Divider

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| div_ratio, en_period_cycles | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 |
| en_width_cycles | 1.002 | 1.002 | 1.005 | 1.000 | 1.002 | 1.005 | 1.000 |
| clk_to_en_ps (under 74) | 30.5 | 24.8 | 34.1 | 20.0 | 25.8 | 34.1 | 20.0 |
| gap_ps | 72.1 | 78.1 | 69.8 | 82.3 | 77.0 | 69.8 | 82.3 |
| winc_low_margin_ps | 31.0 | 25.3 | 34.7 | 20.4 | 26.3 | 34.7 | 20.4 |
| div_power_uw | 9.92 | 12.61 | 10.80 | 14.54 | 12.23 | 10.80 | 14.54 |

The divider divides by 8 with a sample_en one cycle wide and clear of the firing edge at every crossing. The least
gap is ss and ss_rc_low, and ss_cold lies between ss and tt.

### Hop buffer

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| far end 20 to 80 %, slowest rise and fall (ps) | 10.65, 9.94 | 6.19, 5.71 | 9.18, 8.06 | 8.00, 7.76 | 7.89, 7.32 | 13.04, 11.45 | 4.85, 4.67 |
| far end low and high (V) | −0.010, 0.678 | −0.012, 0.682 | −0.011, 0.680 | −0.010, 0.747 | −0.012, 0.715 | −0.008, 0.676 | −0.017, 0.755 |
| far_rail_gap_pct | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| buffer delay rise, fall (ps) | 23.04, 22.50 | 19.99, 19.42 | 27.06, 26.08 | 15.40, 15.08 | 20.07, 19.54 | 27.78, 26.65 | 15.39, 15.08 |
| buffer_power_uw | 120.89 | 113.23 | 102.59 | 165.33 | 127.86 | 125.08 | 134.05 |

The far end's edge stays within 26 ps and reaches both rails at every crossing. ff_rc_high, the heavier hop behind
a fast buffer, is slower than ff by 3 ps and draws the most power. ss remains the slowest corner.

### Stage at its detector null

| figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| null code (band, fine) and probes | 1, 12 in 4 | 2, 19 in 3 | 1, 9 in 3 | 3, 11 in 3 | 2, 8 in 3 | 0, 27 in 3 | 3, 25 in 3 |
| e at the null (ps) | 0.669 | −0.424 | 0.094 | −0.111 | 0.016 | 0.264 | −0.087 |
| D at the null (ps) | 110.94 | 114.40 | 110.96 | 114.63 | 113.18 | 109.32 | 115.48 |
| out_pp_ps, jitter_transfer (3.2) | 2.666 | 2.963 | 2.691 | 2.825 | 2.812 | 2.813 | 2.842 |
| gain and the slope g' it implies | 0.644, 0.279 | 0.716, 0.328 | 0.650, 0.283 | 0.682, 0.304 | 0.679, 0.302 | 0.679, 0.302 | 0.686, 0.307 |
| sout 20 to 80 % rise, fall (ps) | 31.39, 26.83 | 53.89, 46.74 | 46.08, 37.16 | 44.24, 37.20 | 44.48, 36.11 | 40.98, 32.54 | 48.54, 41.85 |
| sout distance from the rails (%) | 0.00 | 2.32 | 1.75 | 0.54 | 0.76 | 1.31 | 0.76 |
| hop 1 far end, slowest rise and fall (ps) | 10.66, 10.00 | 6.36, 5.95 | 9.25, 8.18 | 8.05, 7.84 | 7.98, 7.45 | 13.04, 11.49 | 5.05, 4.87 |

The input jitter at the stage input (in_pp_ps) reads 4.140 ps in every run. The null search settles at every
crossing, every probe kept every edge, and jitter_transfer is met with at least 0.237 ps to spare, least at
ff_hot_low. The main corners give the null codes and out_pp_ps of the sign-off run of commit 757ad17 (2.81, 2.81
and 2.84 ps) to within 0.01 ps.

ff_hot_low is the worst crossing for the stage. Its slope g' of 0.328 lies above the plan's 0.20 to 0.30, as ff
does by less (0.307), and sout there turns 2.32 % short of a rail with the slowest edges of any corner. Fast devices
at 0.665 V and 125 °C are slower than at ff (the line's D at band 0 fine 0 is 43.01 against 33.79 ps), and the null
sits 30 units lower (band 2 fine 19 against band 3 fine 25). The cause of the higher slope was not traced further,
because the row holds with 0.237 ps to spare.

## Failures

### Line bench operating point at ss_cold

The first run of the set (commit 521cbe6) stopped in the line bench at ss_cold. The deck of band 0 fine 16 on the
250 ps clock found no operating point. ngspice reported a singular matrix at the internal node of the detector's
dummy devices (xdetector.ndump), dynamic and true gmin stepping and source stepping failed, and every node read
NaN. The 31 codes run before it solved.

The cause is the DC solution and not the blocks. At ss and −40 °C the leakage of the off 1-fin devices is the
smallest of any corner, and the operating point of that deck comes out singular even with 10 GΩ on every node, as
at ff and −40 °C before (the note on the operating point at ff and −40 °C).

The line bench now puts 1 GΩ on every node. A start from zero (`uic`, as the stage benches start) was tried first
(commit c3755e3) and also ran every code, but it holds the off cap nodes of the load cells near 0 V for the whole
run, because their level is set through leakage and the 100 MΩ leak, 20 to 320 ns with their caps, against runs
of 1 to 4 ns. The decks below were run each way (scratch runs of the bench's own decks, schematic, D rise and fall
in ps).

| deck | operating point, 10 GΩ | start from zero | operating point, 1 GΩ |
|---|---|---|---|
| ss_cold, band 0 fine 15 | 76.683, 75.995 | 76.683, 75.995 | 76.677, 75.990 |
| ss_cold, band 0 fine 16 | no operating point | 78.630, 78.433 | 78.624, 78.428 |
| ss_cold, band 7 fine 15 | 349.427, 351.301 | 349.427, 351.301 | |
| ff_hot_low, band 0 fine 0 | 43.015, 42.739 | 42.937, 42.822 | 43.009, 42.743 |

The start from zero moved D by 0.08 ps at ff_hot_low with every load off, and the 1 GΩ shunts by 0.006 ps at most,
so the shunts were kept. They draw at most 0.7 nA a node, which adds about 0.1 µW to the line's power figure.
The window bench's decks hold the same neighbours from an operating point with 10 GΩ, and they were not run at the
crossings.

### Rows and budgets

No block stopped working and no row of the specification was missed at a crossing. Two figures lie outside the
plan's design ranges, as they do at a main corner:

| figure | crossing | value | range | main corners |
|---|---|---|---|---|
| g' implied by the jitter gain (jitter bench) | ff_hot_low | 0.328 | 0.20 to 0.30 | 0.302, 0.302, 0.307 at tt, ss, ff |
| gslope_op of the surf bench | ss_rc_low | 0.312 | 0.20 to 0.30 | 0.348 at ss |

## CPU time

CPU seconds of each run, the bench and its ngspice runs together, two runs at a time on an 8-core host.

| bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| line | 424 | 323 | 536 | 298 | 331 | 718 | 290 |
| surf | 24 | 23 | 24 | 25 | 24 | 29 | 24 |
| pd | 22 | 22 | 22 | 23 | 23 | 27 | 22 |
| div | 20 | 19 | 20 | 20 | 20 | 24 | 19 |
| hop | 2 | 2 | 3 | 3 | 2 | 3 | 2 |
| jitter | 34 | 30 | 29 | 33 | 31 | 35 | 32 |
| whole corner | 526 | 419 | 634 | 402 | 431 | 836 | 389 |

The four crossings took 1,981 CPU seconds and 17 minutes with two runs at a time, and the three main corners 1,656
CPU seconds. Another job shared the host during both sets, and the line bench at ss took 440 CPU seconds on commit
c3755e3 (start from zero) against 718 s here, so the line figures are an upper bound, and the share of the shunts
in that rise is not known.

## Not run

The window, ripple, duty, chain, trim and model benches were not run at the crossings, so window_margin,
supply_ripple, duty_cycle and the chain's rows stand at tt, ss and ff alone. No crossing was run with doubled
wires or with mismatch seeds, and the jitter bench's clean run (self_pp_ps) was left out. The surf bench still
drives win from two inverters in place of the line, and takes its sout load from one code.
