# Surfing window that follows D

## Design

The surfing inverter's output load is now a share of the delay line's own band-switched load, placed on the line's input node (sout) like a seventh line node. Every coarse cell puts 4 of its units on sout, f4 puts 3 and f3 puts 1, each through its own transmission gate with one fin a unit (the note on the delay line range). The fixed 16-fin gate load that the first design hung on sout is gone. The surfing inverter therefore slows with the band like a line stage, and its window width W, its held-edge lag and its window centre grow with D, while the centring stage τ_c grows with D through its own share on winc.

The fixed loads left on sout are the detector's data input and its dummy (18 fins), the divider's input (1 + 1 fins), the hop buffer's first inverter (up to 6 + 6 fins), the first line inverter (3 + 3 fins), the drains of the share's switches and the wire. With the gate load gone, the strong stacks were widened to 3 + 3 fins (pull-down) and 4 + 3 fins (pull-up), and the weak path was cut from three devices in series to two, so that a held edge finishes its swing before the next input edge.

| block | first design | now |
|---|---|---|
| surf_inv strong pull-down, pull-up (fins) | 2 + 2, 3 + 2 | 3 + 3, 4 + 3 |
| surf_inv weak path | three in series | two in series |
| fixed gate load on sout | 16 + 16 fins | none |
| band-switched units on sout (coarse cell, f4, f3) | none | 4, 3, 1 |

## How it was measured

The window was taken on the real stage in its own loop, with scratch decks that are not part of the project. One stage (surf_inv, delay_line, bbpd, div8 and hop_buffer as transistors, with 2 + 2 extra gate fins on sout for the hop buffer's growth to 6 fins) runs behind hop 0 and drives hop 1 into a receiving surf_inv. The source runs at a fixed period. The delay line sits on its own supply, which is held 120 mV high for 24 half periods and then ramped to 80 mV low over 130 half periods, so D sweeps slowly through the whole window at a fixed period and code. Every sout edge then gives one point of g(s) in the loop's own steady state, with the real win and winc edges and sout loaded by its real blocks. g' is taken on a 0.5 ps grid and smoothed over 4 ps. The null is where the rising sout edge crosses at winc (g = τ_c, detector offset taken as zero), the surfing interval is where g' ≤ 0.5 for both polarities around it, and W, the lag and the swing follow the architecture's definitions. The swing is the extreme that sout reached on the edges within 6 ps of the null's s.

The line supply is a stand-in for a code sweep. The null figures are read at the line supply given in the table, which is within 22 mV of nominal. Each run took 130 to 250 CPU seconds.

A first try swept the input period at a fixed line supply instead. It gave nearly the same window for the chosen sizing at tt (19.35 ps at band 1 fine 21 against 19.41 ps at band 1 fine 19), but the null and the swing then sit at a period other than the one named, so the figures below come from the sweep of D at a fixed period, as the architecture defines the bounds.

## Results

Schematic, scratch decks by hand, with the final surf_inv and the final delay line before the f4 and f3 trim of the note on bit weights. The trim changes D at a code by a few percent and leaves the share on sout as it is, so it moves the null code but not the window. W_min is 1.1 × (0.2 D plus the largest fine step), with the largest step 2.52 ps at ss as measured, and 1.73 ps at tt and 1.21 ps at ff, 1.33 times the mean band 0 step as at ss, because the tt and ff line runs covered only the band ends. Power is the stage supply (surf_inv, delay_line, bbpd, div8, hop buffer, hop 1 and the next stage's input) averaged over four cycles at the null.

| corner | clock (GHz) | code run (band, fine) | line supply at null (mV) | D at null (ps) | W (ps) | W / D | W_min (ps) | centre less τ_c (of D) | lag at null (ps, of T/2) | g' at null (rise, fall) | sout at null (V) | power (µW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.2 | 2, 14 | +3.7 | 134.4 | 22.95 | 17.1% | 31.5 | −0.9% | 56.6 (36%) | 0.31, 0.26 | 0.00 to 0.70 | 122 |
| tt | 4.0 | 1, 19 | +0.4 | 107.2 | 19.62 | 18.3% | 25.5 | +0.3% | 53.9 (43%) | 0.31, 0.26 | 0.00 to 0.70 | 138 |
| tt | 4.8 | 1, 6 | −9.0 | 89.9 | 15.99 | 17.8% | 21.7 | +2.4% | 49.7 (48%) | 0.32, 0.28 | 0.01 to 0.69 | 152 |
| ss | 3.2 | 1, 11 | +21.9 | 133.0 | 24.15 | 18.1% | 32.0 | +0.5% | 71.0 (46%) | 0.32, 0.26 | 0.01 to 0.66 | 105 |
| ss | 4.0 | 0, 22 | +0.1 | 108.0 | 19.10 | 17.7% | 26.5 | +3.5% | 67.1 (54%) | 0.33, 0.29 | 0.03 to 0.64 | 117 |
| ss | 4.8 | 0, 13 | +3.0 | 89.5 | 12.89 | 14.4% | 22.5 | +5.6% | 61.1 (59%) | 0.36, 0.32 | 0.06 to 0.63 | 128 |
| ff | 3.2 | 4, 3 | −14.6 | 134.2 | 19.51 | 14.5% | 30.9 | −1.0% | 49.0 (31%) | 0.32, 0.26 | 0.00 to 0.74 | 148 |
| ff | 4.0 | 2, 24 | −8.6 | 106.9 | 16.81 | 15.7% | 24.8 | −0.2% | 45.0 (36%) | 0.32, 0.26 | 0.00 to 0.74 | 166 |
| ff | 4.8 | 2, 6 | −21.0 | 89.7 | 13.56 | 15.1% | 21.1 | +1.3% | 41.2 (40%) | 0.33, 0.27 | 0.00 to 0.74 | 179 |

The window now follows D. Across corners and clocks W stays between 14.4% and 18.3% of D, where the first design's window spread with the inverter's own speed, and the null sits within 0.06 D of the window centre at every point. The held-edge lag at the null is at most 0.59 T/2, so the −0.3·T/2 step of the settling row should no longer meet a held edge mid-swing, and sout reaches within 5% of both rails everywhere but ss at 4.8 GHz. One stage draws 138 µW at tt and 4 GHz, inside the 250 µW budget.

The first design was run on the same decks at 4 GHz (fixed 16-fin load, first-design stacks and line). At ss its window was 12.24 ps (11.3% of D) with g' of 0.46 to 0.47 at the null, the held edge lagged 82.7 ps (0.66 T/2), and sout turned at 0.12 V and 0.57 V. At ff its window was at least 12.99 ps (12.0% of D), where the sweep ended before the deep end of the window. The new sizing gives 19.10 ps and 16.81 ps there, with the lag at 0.54 T/2 at ss.

The weak path alone was measured with sout loaded as in the stage at the band that 4.8 GHz uses, the window held shut through every input edge and the input at 1 GHz through hop 0 (scratch deck, schematic). It takes 100.3 ps (sout rising) and 107.8 ps (sout falling) at ss with band 0 fine 13, 82.5 and 88.8 ps at tt with band 1 fine 6, and 69.6 and 77.9 ps at ff with band 2 fine 6. The first design took 133.6 ps at ss on the surf bench in the sign-off run's chain characterisation, so the weak path is faster, but at ss it is still 3.8 ps past the 104 ps half period of 4.8 GHz instead of well inside it.

One stage was also run once at slow-cold (SS models, 0.665 V, −40 °C, with the ss passives: rscale and cscale 1.15, hopscale 1.2, header written by hand) at 4 GHz, band 1 fine 7, on the same deck. It followed its input edge for edge, with W 19.39 ps (17.9% of D), the null 1.7% of D from the window centre, a lag of 60.7 ps (0.49 T/2), g' of 0.31 and 0.25, and sout from 0.00 to 0.66 V at the null (line supply 15.6 mV high there).

The committed free-running stage bench (`bash benches/surf.sh stage`, schematic, by hand) was run on the final blocks, trim included, at 4 GHz. At ss with band 0 fine 22 the stage made 40 edges for 40 input edges, with a lag of 57.9 ps (sout rising) and 53.8 ps (falling), g of 18.2 and 22.4 ps and D of 104.4 and 105.0 ps. At tt with band 1 fine 19 the lag was 43.0 and 42.5 ps and D 103.6 ps. The first design lagged 65.8 ps at tt (band 1 fine 21) on the same bench and about 97 ps at ss in the chain.

## What is still missed

- W is 14% to 18% of D, against the 0.3 D target and the W_min of 0.2 D plus a step with 10% margin, at every corner and clock. The margin row of the window bench is expected to fail.
- At ss and 4.8 GHz sout turns at 0.06 V and 0.63 V, outside 5% of the rails, and the null sits 5.6% of D above the window centre.
- The weak path alone takes 107.8 ps at ss with the 4.8 GHz band, past the 104 ps half period.
- g' at the null is 0.31 to 0.36 on the rising sout edge, above the 0.20 to 0.30 design window, and 0.26 to 0.32 on the falling edge.
- The figures take the detector offset as zero. The offset measured in the stage moves the null by up to about 1.6 ps at ss.
- The chain, trim and window benches were not rerun on these blocks.

The window narrows at both ends before it reaches a useful width. At the late end g' rises to 1 within a few ps of s = 0, as the input edge from the hop overlaps the window edge. At the deep end the weak path alone nearly crosses vdd/2 before the window opens, so g' climbs past 0.5 near g = 8 to 13 ps. In between g' is 0.22 to 0.35, so the window is about g' times a held region of 50 to 85 ps. These sizings were tried on the same decks at 4 GHz:

| surf_inv and share | W at tt (of D) | what else moved |
|---|---|---|
| first-design stacks, three-in-series weak path, 4 units a cell on sout | 19% (period sweep) | null at the early bound, sout 0.05 to 0.63 V at tt |
| strong stacks 1.5 times wider, three-in-series weak path | 16% (period sweep) | g' at the null 0.25 to 0.30 |
| strong 1.5 times, two-in-series weak path (chosen) | 18.3% | ss 17.7%, ff 15.7% |
| chosen, 8 units a cell on sout and a 2-fin centring stage | 17.4% | ss 15.6% with sout 0.08 to 0.59 V, ff 17.5% |
| chosen, no switched load on win | 15.5% | τ_c fell to 13.9 ps |
| first-design stacks, two-in-series weak path, no load on win | 18.3% | g' at the null 0.37 to 0.40 |
| strong 1.5 times, three-in-series weak path, no load on win | 15.6% | lag 0.59 T/2 |
| chosen with a 1 + 2-fin weak pull-down, trimmed line | 15.5% | ss at 4.8 GHz 15.7% with sout 0.04 to 0.63 V |

A wider window at the same lag needs a held region that stays flat closer to the weak path's own crossing, which these static stacks do not give. The lag budget then leaves no room for a slower strong path, so a larger share or a slower inverter trades the ss swing for a few percent of W.
