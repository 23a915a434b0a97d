# Surfing window that follows D

## Design

The surfing inverter's output load is now a share of the delay line's own band-switched load, placed on the line's input node (sout) like a seventh line node. Every coarse cell puts 4 of its units on sout, f4 puts 3 and f3 puts 1, each through its own transmission gate with one fin a unit (the note on the delay line range). The fixed 16-fin gate load that the first design hung on sout is gone. The surfing inverter therefore slows with the band like a line stage, and its window width W, its held-edge lag and its window centre grow with D, while the centring stage τ_c grows with D through its own share on winc. Since then no fine bit loads win or winc, and τ_c takes its level from a fixed 1.2 fF on winc and grows by one unit a band, because a share on winc that followed D stepped the detector error at the f3 carry (the note Detector error step at the f3 bit). The shares on sout are as above.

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

- window_margin is still missed, and the analysis and attempts here do not show it out of reach. Twenty sizings of surf_inv are recorded (both attempt tables). None reached the needed W at any point on the scratch decks, and the three run on the window bench (SV, SVN, SVNP) lowered margin_pct. At ff, though, a heavier sout meets the row (C40, an ideal 4 fF × cscale probe, margin_pct 10.64), and a load on sout that grows with the band faster than a line node's share, a delay line change, was not tried on the window bench. At ss the row fails on band 0, where 4.8 GHz has no time to spare and 4.0 GHz needs about 2 ps more W, and 2 fF more on sout (C20) passes the margin there only with sout between 0.02 and 0.58 V (What limits W). The lever left is a share on sout graded by the code (by band, and by f4 inside band 0), heavy at ff and 3.2 GHz and light at ss and 4.8 GHz. The best figure is the merged blocks' margin_pct, 8.94, 9.35 and 7.85% of D at tt, ss and ff in the sign-off run of 37aeefe, with ff and 3.2 GHz the worst point. The ss and ff figures were reproduced by hand on the window bench. The blocks in the netlist now read 8.98, 9.74 and 7.61 % (window bench, sign-off runs of commits 2aad429 and 59d5f5d, schematic). The balanced delay line of the note on the f3 carry puts a share of every bit on sout that grows with the band, and in its whole run (a clean clone of commit 2b4aaf1, with a 24-fin detector pair) margin_pct read 12.97 at tt and 13.05 at ff but 0.62 at ss, where sout stayed 17.9 % from the rail and the jitter row failed (3.961 ps), so that line is not in the netlist.
- W is 14% to 21% of D, against the 0.3 D target and 0.2 D plus a step, at every corner and clock.
- Before the hop buffer resize, sout turned at 0.06 V and 0.63 V at ss and 4.8 GHz. The merged blocks swing from 0.00 to 0.66 V there, within 5% of both rails.
- The weak path alone took 107.8 ps at ss with the 4.8 GHz band, past the 104 ps half period. This was measured before the hop buffer resize and was not repeated.
- g' at the null is 0.31 to 0.36 on the rising sout edge, above the 0.20 to 0.30 design window, and 0.26 to 0.32 on the falling edge.
- The figures take the detector offset as zero. The offset measured in the stage moves the null by up to about 1.6 ps at ss.
- The chain and trim benches were not rerun on these blocks.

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

## Attempts after the hop buffer resize

The hop buffer is now a four-inverter taper, so the edge that reaches surf_inv from a hop rises in about 8 ps at tt and 12 to 13 ps at ss at the inverter's input (20 to 80%, read from the runs below). Its 6 + 6-fin input inverter is part of hop_buffer, so the scratch deck no longer adds stand-in fins on sout. The window was measured again on the blocks of this branch (surf_inv and the delay line with the f4 and f3 trim), at the codes of the table above, with the method described above and one change to the sweep. The line supply now starts 160 mV high and ramps to 140 mV low over 195 half periods, at the same 1.54 mV per half period as before. With the old ramp (+120 to −80 mV) the falling-edge points at ss and 4.8 GHz ended at s = +0.3 ps, so the late end of the window there was the end of the sweep rather than the circuit. Those two first runs (narrow_tt_40 and narrow_ss_48) gave the same W as the longer ramp, 18.54 and 14.65 ps, and with the longer ramp both ends of the window lie inside the swept range in every run below.

Every figure in this section is from the schematic, scratch decks run by hand, one ngspice thread a run. Each run reached its end time, and each is named by its scratch tag (variant, corner, clock). A run took 130 to 420 seconds of wall time on a shared machine. W_min is 1.1 × (0.2 D plus the largest fine step), with the steps given above.

### Merged blocks

| corner | clock (GHz) | run | D at null (ps) | W (ps) | W / D | W_min (ps) | centre less τ_c (of D) | lag at null (ps, of T/2) | g' at null (rise, fall) | sout at null (V) | τ_c (ps) | line supply at null (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.2 | base_tt_32 | 134.1 | 21.51 | 16.0% | 31.4 | −3.2% | 43.5 (28%) | 0.30, 0.25 | −0.01 to 0.70 | 22.6 | −17.7 |
| tt | 4.0 | base_tt_40 | 106.7 | 18.54 | 17.4% | 25.4 | −2.8% | 41.5 (33%) | 0.30, 0.25 | −0.01 to 0.70 | 18.5 | −17.9 |
| tt | 4.8 | base_tt_48 | 89.5 | 15.39 | 17.2% | 21.6 | −1.4% | 37.6 (36%) | 0.31, 0.26 | −0.01 to 0.70 | 14.7 | −21.0 |
| ss | 3.2 | base_ss_32 | 133.1 | 22.79 | 17.1% | 32.1 | −3.9% | 51.1 (32%) | 0.30, 0.26 | −0.01 to 0.67 | 24.1 | −2.5 |
| ss | 4.0 | base_ss_40 | 107.8 | 18.37 | 17.0% | 26.5 | −2.0% | 48.6 (39%) | 0.30, 0.27 | 0.00 to 0.66 | 17.9 | −18.0 |
| ss | 4.8 | base_ss_48 | 89.5 | 14.65 | 16.4% | 22.5 | −0.6% | 44.1 (42%) | 0.31, 0.28 | 0.00 to 0.66 | 14.9 | −15.1 |
| ff | 3.2 | base_ff_32 | 133.8 | 18.87 | 14.1% | 30.8 | −2.2% | 40.8 (26%) | 0.31, 0.25 | −0.01 to 0.74 | 22.1 | −39.1 |
| ff | 4.0 | base_ff_40 | 106.4 | 15.76 | 14.8% | 24.7 | −1.7% | 37.2 (30%) | 0.31, 0.26 | −0.01 to 0.74 | 18.3 | −30.0 |
| ff | 4.8 | base_ff_48 | 89.3 | 12.97 | 14.5% | 21.0 | −0.7% | 33.6 (32%) | 0.32, 0.26 | −0.01 to 0.74 | 14.3 | −36.3 |

W is 14.1% to 17.4% of D, short of W_min at all nine points. Only at ss and 4.8 GHz did the sharper input edge widen it. There the late end now reaches s = 0 (it was at −9.5 ps), W grew from 12.89 to 14.65 ps, the lag fell from 0.59 to 0.42 T/2, and sout swings from 0.00 to 0.66 V, within 5% of both rails. At the other eight points W fell by 0.6 to 1.4 ps. The sharper edge shortens the strong path's delay, so g at the late end fell by about 3 ps (27.75 to 24.79 ps at tt and 4 GHz), while the deep end moved in by about 5.5 ps of s, because the weak path now conducts fully as soon as the edge arrives. The lag at the null is at most 0.42 T/2, sout is within 5% of both rails at every point, and the null sits within 3.9% of D of the window centre.

### Attempts

Each change was made on its own, on a copy of the blocks, and run first at ss and 4.8 GHz, the point with the least time to spare. A change that lost W there was not run further unless its other points were already queued. S8 changes nothing on sout at band 0 but the drains of its switches, so it was run at tt and 4 GHz and at ff and 3.2 GHz instead. C10, C20 and SVC10 add an ideal capacitor and are probes, not designs.

SV, SVN and SVNP were run on the window bench itself (`benches/window.sh`, schematic, by hand) on a scratch copy of the blocks in which only surf_inv was changed, and the merged blocks (B) were run the same way. The bench sweeps the input edge against a window made by a reference edge train at a fixed code, where the decks above sweep D inside the stage's own loop, so its W differs from theirs at the same point (20.9 against 18.87 ps at ff and 3.2 GHz, 19.4 against 14.65 ps at ss and 4.8 GHz). In these rows W is the overlap of the bounds on D_rise and D_fall, which is what margin_pct sees, and D is the null code's. The lag, g' and sout are read on the bench's g(s) sweep at its null (g = τ_c plus the detector offset), and the lag is the larger of the two polarities. At ss the bench sweeps band 0 at 4 GHz and applies that curve at 4.8 GHz too, so the ss_48 rows come from one more sweep of band 0 at 4.8 GHz with the bench's own function at the 4.8 GHz null code (fine 15). Read on the 4 GHz curve, the merged blocks give a margin of 11.8% at 4.8 GHz, and swept at 4.8 GHz they give 9.95%. The ss runs of SVN and SVNP are the whole bench, and every other bench run stops after the margins. C10 to C80 were run on the window bench at ff, and C20 at ss, to see how much of the half period a slower surfing inverter could use. There the capacitor is added to surf_inv's own output capacitor, so every surfing inverter of the bench carries it.

| attempt | change from the merged blocks | run | W (ps) | W / D | lag at null (ps, of T/2) | g' at null (rise, fall) | sout at null (V) | what else moved |
|---|---|---|---|---|---|---|---|---|
| A1 | strong pull-down 2 + 2 fins (was 3 + 3), to balance the falling window against the rising one | a1_ss_48 | 12.05 | 13.8% | 45.3 (44%) | 0.32, 0.33 | 0.01 to 0.66 | the falling edge's g(0) rose 4.8 ps but its deep end moved in from −52.5 to −47 ps |
| A2 | strong pull-down 2 + 2, pull-up 3 + 2 fins (was 3 + 3, 4 + 3) | a2_ss_48 | 12.12 | 13.5% | 48.3 (46%) | 0.42, 0.39 | 0.01 to 0.63 | interval −43.5 to −6.5 ps, sout high 0.63 V is outside 5% |
| A4 | A2 with the weak path slowed as much, NMOS three 1-fin in series, PMOS 1 + 1 fins | a4_ss_48 | 12.05 | 13.4% | 57.7 (55%) | 0.41, 0.38 | 0.03 to 0.59 | held edge no longer completes at ss, late end at −11 ps |
|  |  | a4_tt_40 | 16.63 | 15.6% | 61.8 (50%) | 0.35, 0.32 | 0.01 to 0.67 |  |
| C10 | 1.0 fF × cscale more on sout, a probe for a larger share at band 0 | c10_ss_48 | 10.07 | 11.1% | 61.9 (59%) | 0.40, 0.41 | 0.03 to 0.58 | rising edge turns at 0.58 V, the next falling edge starts from it and follows its input from −11.5 ps |
| C20 | 2.0 fF × cscale more on sout | c20_ss_48 | none | none | 70.2 (66%) | 0.49, 0.55 | 0.08 to 0.51 | g' above 0.5 at the null, no interval |
| W6 | last line inverter 6 + 6 fins (was 3 + 3), a sharper win edge | w6_ss_48 | 15.40 | 16.8% | 44.9 (43%) | 0.30, 0.28 | 0.00 to 0.65 | deep end 2.5 to 3.5 ps deeper, D at a code shorter (null 31 to 43 mV lower on the line supply), τ_c 2 to 3 ps shorter |
|  |  | w6_tt_40 | 19.10 | 17.5% | 42.2 (34%) | 0.30, 0.26 | −0.01 to 0.70 |  |
|  |  | w6_ff_32 | 17.58 | 12.9% | 41.7 (27%) | 0.30, 0.27 | −0.01 to 0.74 |  |
| A1W | A1 and W6 together | a1w_ss_48 | 12.28 | 13.8% | 46.0 (45%) | 0.31, 0.33 | 0.01 to 0.66 | the falling edge's deep end still at −49 ps |
| WB | W6 with the window NMOS at 2 fins (pull-down 3 + 2) | wb_ss_48 | 14.14 | 15.7% | 45.5 (44%) | 0.30, 0.30 | 0.00 to 0.66 | rise and fall g' equal at the null |
| S8 | 8 units of every coarse cell on sout (was 4), a larger share at the high bands | s8_tt_40 | 16.19 | 15.1% | 61.7 (49%) | 0.33, 0.32 | 0.01 to 0.67 | lag up to 0.49 and 0.51 T/2, late end in to −3 and −5.5 ps, sout high at tt 4 mV inside the 5% limit |
|  |  | s8_ff_32 | 21.61 | 16.1% | 79.4 (51%) | 0.35, 0.34 | 0.02 to 0.70 |  |
| SV | window devices (windown, windowp) slvt (were lvt), so they conduct earlier on the win edge | sv_ss_48 | 16.27 | 18.2% | 37.3 (36%) | 0.29, 0.26 | −0.01 to 0.66 | g_lo down 2.9 to 3.6 ps and g(0) down 1.2 to 3.4 ps, centre less τ_c −2.9% to −5.4% of D (was −0.6% to −2.8%) |
|  |  | sv_tt_40 | at least 19.89 | 18.6% | 33.1 (26%) | 0.28, 0.23 | −0.01 to 0.70 | the interval reached the end of the sweep at tt |
|  |  | sv_ff_32 | 19.08 | 14.2% | 30.9 (20%) | 0.33, 0.29 | −0.01 to 0.74 | |
| SVC10 | SV with 1.0 fF × cscale more on sout, to spend the lag that SV saves on W | svc10_ss_48 | 12.14 | 13.4% | 57.5 (54%) | 0.34, 0.35 | 0.02 to 0.60 | sout turns at 0.61 V, late end in to −7.5 ps |
| B | none, the merged blocks on the window bench | bench_ss_48 | 19.4 | 21.2% | 47.3 (45%) | 0.31, 0.31 | 0.00 to 0.66 | margin 9.95% at 4.8 GHz, held rising edges below s = −55 ps turn at 0.63 V or lower |
|  |  | bench_ss_40 | 22.1 | 20.6% | 51.4 (41%) | 0.30, 0.29 | 0.00 to 0.66 | margin_pct 9.35, worst at 4.0 GHz |
|  |  | bench_ff_32 | 20.9 | 15.8% | 44.5 (28%) | 0.30, 0.28 | −0.01 to 0.74 | margin_pct 7.85, worst at 3.2 GHz |
| SV | as above, on the window bench | sv_ss_48 | 19.0 | 20.9% | 40.2 (39%) | 0.28, 0.27 | −0.01 to 0.67 | margin 9.13% at 4.8 GHz, g_lo down 2.1 and 2.2 ps, g(0) down 1.8 ps |
|  |  | sv_ss_40 | 22.0 | 20.6% | 43.3 (35%) | 0.27, 0.26 | −0.01 to 0.67 | margin_pct 8.98, worst at 3.2 GHz |
|  |  | sv_ff_32 | 21.2 | 16.0% | 34.0 (22%) | 0.32, 0.27 | −0.01 to 0.74 | margin_pct 7.74, worst at 4.4 GHz |
| SVN | SV with the weak pull-down 1 + 2 fins (was 1 + 1), to raise g' toward 0.35 | svn_ss_48 | 13.5 | 14.9% | 38.8 (37%) | 0.28, 0.32 | −0.01 to 0.67 | margin 7.93% at 4.8 GHz, weak pull-down alone crosses 51.2 ps after its input (was 59.2 ps) |
|  |  | svn_ss_40 | 15.1 | 14.2% | 43.1 (34%) | 0.28, 0.31 | −0.01 to 0.67 | margin_pct 6.39, worst at 3.2 GHz, g(0) down 2.1 and 3.2 ps |
|  |  | svn_ff_32 | 19.0 | 14.3% | 29.8 (19%) | 0.32, 0.43 | −0.01 to 0.74 | margin_pct 6.59, worst at 3.2 GHz, null 3 to 6 ps of s from the late end |
| SVNP | SVN with the weak pull-up 2 + 2 fins (was 1 + 2) | svnp_ss_40 | 15.7 | 14.8% | 36.1 (29%) | 0.37, 0.31 | −0.01 to 0.67 | margin_pct 5.85, worst at 3.2 GHz, g' 0.37 to 0.43 over the held rising region |
| C10 | as above, on the window bench | c10_ff_32 | 23.1 | 17.5% | 54.3 (35%) | 0.31, 0.29 | 0.00 to 0.74 | margin_pct 8.47 at ff, still worst at 3.2 GHz |
| C20 | as above, on the window bench | c20_ff_32 | 23.8 | 18.0% | 58.1 (37%) | 0.30, 0.28 | 0.00 to 0.73 | margin_pct 9.01 at ff, still worst at 3.2 GHz |
|  |  | c20_ss_48 | 17.1 | 21.5% | 57.4 (55%) | 0.40, 0.39 | 0.02 to 0.58 | W / D, lag, g' and sout at the best code (fine 7), because the null lies outside the bounds (null_margin_pct −2.43), margin 10.92% at 4.8 GHz and margin_pct 10.32 at ss, sout outside 5% of both rails, jitter out_pp_ps 3.92 at ss (implied g' 0.66) |
| C40 | 4.0 fF × cscale more on sout, on the window bench | c40_ff_32 | 28.2 | 21.2% | 73.7 (47%) | 0.33, 0.32 | 0.00 to 0.72 | margin_pct 10.64 at ff, null_margin_pct 6.40, held rising edges below s = −81 ps turn at 0.70 V or lower |
| C80 | 8.0 fF × cscale more on sout, on the window bench | c80_ff_32 | 30.8 | 23.0% | 91.2 (58%) | 0.41, 0.43 | 0.04 to 0.66 | 3.2 GHz on band 3, margin_pct 9.12 at ff, null_margin_pct −6.05, sout outside 5% of both rails at the null |

No attempt reached W_min at any point, so no block is changed. The slvt window devices (SV) are the only change that widened W at every point where it was run: 16.27 ps (18.2% of D) at ss and 4.8 GHz, at least 19.89 ps (18.6%) at tt and 4 GHz and 19.08 ps (14.2%) at ff and 3.2 GHz, against 22.5, 25.4 and 30.8 ps needed. They also shorten the lag at all three points and lower g' at ss and tt, but they move the null 2 to 3% of D further below the window centre, so τ_c would have to grow with them, and they were not run at the other six points. The wider last line inverter (W6) reached 15.40 and 19.10 ps at ss and tt but lost 1.3 ps at ff.

The stronger weak path raised g' as intended but did not widen the window. With the weak pull-down at 1 + 2 fins (SVN), g' of falling sout over the middle of the held region rose from 0.26 to 0.33 to between 0.33 and 0.39 at ff and 3.2 GHz, while the weak pull-down alone now crosses 68.4 ps after its input instead of 84.6 ps, so the held span shrank about as much. W fell at every point run, and margin_pct fell from 9.35 to 6.39% at ss and from 7.85 to 6.59% at ff. With the weak pull-up widened as well (SVNP), g' of rising sout reached 0.37 at the null and margin_pct fell to 5.85% at ss. The jitter row still holds with both. The jitter bench gave out_pp_ps 2.86 at ss and 2.59 at ff with SVN (implied g' 0.31 and 0.27) and 2.98 at ss with SVNP (g' 0.33), against 2.78 and 2.66 on the merged blocks in the sign-off run. No edge was lost through the steps at ss with either (edges_lost 0 at 3.2 and 4.8 GHz). Because margin_pct fell, surf_inv is left as it is.

### What limits W

W is close to g(0) less g_lo. g(0) is the delay of the strong and weak paths together from a rail when the input and window edges arrive together. The late end sits at s = 0 to +3 ps in every run of the merged blocks, because a later input edge is followed with g' = 1. g_lo is where the strong current, still turning on with the win edge, has only grown to the weak current, so that g' reaches 0.5. In the merged blocks that happens at g = 5.7 to 9.8 ps, highest at ff. Between the two ends g' is close to I_weak / (I_weak + I_strong), 0.25 to 0.31 at the null.

The deep end is set by how soon the window devices conduct as win ramps. slvt window devices (SV) conduct earlier on the same edge, and at ss and 4.8 GHz g_lo fell from 7.1 to 4.2 ps while g(0) fell only from 21.7 to 20.5 ps, so W grew by 1.6 ps and the lag fell to 0.36 T/2. A sharper win edge (W6) acts the same way but less, because win already rises in 14 to 17 ps (20 to 80%) at ss and tt, and it also shortens D at a code and τ_c.

A weaker strong path raises g(0), but its current also takes longer to reach the weak current, so g_lo rises about as much. With the pull-down cut to 2 + 2 fins (A1) the falling edge's g(0) rose by 4.8 ps, while its g at the deep end rose from 7.1 to 11.2 ps and the deep end moved in from −52.5 to −47 ps. A sharper win edge did not change that (A1W).

More load on sout, or a surf_inv that is slower in all its paths, raises g(0) with g' and g_lo unchanged, so it would widen W, but the held region, about W / g', grows with it, and so does the time an edge needs to finish. At ss and 4.8 GHz the deepest held edge already crosses 60 ps after its input edge (s_lo −52.5 ps, g 7.1 ps) in a half period of 104 ps, and then needs about 36 ps more to come within 5% of the rail (base_ss_48, falling edges), 97 ps in all. With 1 fF more on sout (C10) the rising edge turned at 0.58 V, the falling edge started from there and followed its input from s = −11.5 ps, and W fell to 10.07 ps. The proportionally slower inverter (A4) did the same, and so did the same capacitor with the slvt window devices (SVC10), although they had shortened the lag to 0.36 T/2. Eight units of every coarse cell on sout (S8) gained 2.7 ps of W at ff and 3.2 GHz, where the lag had most room, but with the lag up to 0.51 T/2 and the late end moved in to −5.5 ps. At tt and 4 GHz the same change lost 2.4 ps of W, with the lag up from 0.33 to 0.49 T/2.

The strength of the weak path does not enter W. g' in the held region follows I_weak / (I_weak + I_strong), but the held span ends where the weak path alone crosses vdd/2, a time that falls as I_weak rises, so their product stays close to g(s_hi) less g_lo. On each polarity's own interval W is 17.7 to 26.5 ps in the window bench runs of B, SVN and SVNP, between 1 and 4 ps under g(0) at every point, whichever weak path was fitted. The common interval then takes the shallower deep end of the two polarities, and the bounds on D_rise and D_fall sit up to 5.4 ps apart at either end, so the W that the margin sees is another 0.4 to 5.4 ps less. A stronger weak path on one polarity (SVN, SVNP) moves that polarity's deep end in and unbalances the pair, which is why W fell.

At g' near 0.3, the 22.5 ps W_min at ss and 4.8 GHz needs a held region of about 75 ps. The deepest held edge would then cross about 82 ps after its input edge and come within 5% of the rail more than 115 ps after it, past the half period. A larger g' does not help, because a stronger weak path shortens the held region about as much (SVN, SVNP). Earlier window devices recover part of the deep end, 1.6 ps of W at ss and 4.8 GHz on the scratch decks, a fifth of the 7.8 ps missing there. On the window bench they lower g_lo by 2 to 3 ps at ss and g(0) by about as much, so W stays where it was (SV rows).

On the window bench the same point reads 19.4 ps against the 20.6 ps of 0.2 D plus the 2.64 ps step (margin 9.95%), and its deepest held edges already turn at the rail limit. ss is worst at 4.0 GHz (9.35%), which needs about 2 ps more W, on the same band 0 as 4.8 GHz and with only two more share units on sout (f4 on instead of f3). A heavier sout at band 0 would widen 4.0 GHz and close 4.8 GHz, so at ss a wider window needs a surfing inverter that gains W without a longer deepest held edge, which no sizing recorded here does.

At ff and 3.2 GHz (bench_ff_32, band 4 fine 9) the interval runs from s = −67.9 to +2.6 ps, a held span of 70.5 ps. The late end is where the input edge arrives after win and sout follows it at the strong path's delay (24.2 ps rising, 25.1 ps falling, against τ_c of 23.2 ps), so g there is 29.7 and 30.7 ps. The deep end is set by rising sout, whose weak pull-up alone crosses 76.2 ps after its input (the weak pull-down 84.6 ps), and g_lo is 5.0 ps rising and 8.8 ps falling. Over the held region g' runs from 0.37 near the deep end to 0.28 near the late end on rising sout and from 0.33 to 0.26 on falling sout. At the null the lag is 39.1 and 44.5 ps (25% and 28% of T/2), g' is 0.30 and 0.28, and sout swings from −0.01 to 0.74 V, and held edges over the whole interval come within 1% of the rail before the next edge. On its own interval each polarity would give 24.8 and 26.5 ps (0.19 and 0.20 D). The common interval leaves falling sout 21.9 ps, and the bounds on D_rise (125.6 to 147.4 ps) and D_fall (126.5 to 151.2 ps) overlap over 20.9 ps, 15.8% of D, where 0.2 D plus the 1.17 ps step is 27.6 ps.

The half period is not what ends the held region there. The deepest held edge crosses 72 ps after its input and comes within 5% of the rail 53 ps later, 31 ps before the next input edge. The held region ends where the weak path alone crosses, and W is set by g(0), 28.5 and 29.6 ps (0.22 D, 1.23 and 1.28 τ_c), because sout is loaded like a line node and the strong stacks drive it about as fast as a line inverter drives its own. So the surfing inverter is fast against D at ff and 3.2 GHz, and the spare time in the half period goes unused.

More load on sout spends it. With an ideal capacitor of 1, 2, 4 and 8 fF × cscale added on sout (C10, C20, C40 and C80 on the window bench at ff), g(0) of rising sout grew to 31.0, 32.3, 36.9 and 45.6 ps and W at 3.2 GHz to 23.1, 23.8, 28.2 and 30.8 ps, with g' over the middle of the held region 0.25 to 0.36. margin_pct at ff rose to 8.47, 9.01 and 10.64% and fell back to 9.12% with 8 fF. With 4 fF the deep end meets the finishing time, because held rising edges below s = −81 ps turn at 0.70 V or lower, 5% from the rail. With 8 fF the null moves outside the bounds, since τ_c does not grow with the load, and sout no longer comes within 5% of either rail at the null. The half period therefore bounds W at ff and 3.2 GHz near 28 to 30 ps, a little under the estimate of 31 to 33 ps, and the merged blocks stay at 20.9 ps because nothing makes surf_inv slower there. At ss the 2 fF probe passes the margin on the bench (margin_pct 10.32, and 10.92% at 4.8 GHz swept there) but sout no longer swings. At the best code at 4.8 GHz it turns at 0.02 and 0.58 V, and held edges come within 5% of both rails only for s above −7 ps (c20_ss_48). The interval's test of g' ≤ 0.5 does not see that, so at ss and 4.8 GHz the swing, set by the finishing time, stops a heavier sout before the margin does. The jitter row fails with it too. The jitter bench with C20 at ss read out_pp_ps 3.92 (implied g' 0.66), with sout between 0.06 and 0.55 V at the 4 GHz null. Only a load that grows with the code faster than a line node's share can be heavy at ff and light at ss and 4.8 GHz, which is a change to the delay line. S8 was the one such change tried, and it gained 2.7 ps at ff and 3.2 GHz but cost 2.4 ps at tt and 4 GHz, where band 1 carries the extra units too.

### Not run

Each attempt was run only at the points named in its rows. SVN and SVNP were not run at tt, SVNP was not run at ff, and neither went through the ripple, duty, chain or trim benches, because margin_pct fell at both corners run. The jitter bench ran with SVN at ss and ff and with SVNP at ss. SV was run on the window bench at ss and ff only, C20 at ss and ff, and C10, C40 and C80 at ff only. Of the probes, only C20 went through the jitter bench, at ss alone. Every window bench run but the ss runs of SVN and SVNP stopped after the margins, without the mismatch seeds and the step runs. The chain, settling and trim benches were not rerun, and the scratch decks still take the detector offset as zero.

## Window read with finishing held edges and a sweep per clock

The window bench now ends the surfing interval's deep end where held sout edges stop reaching their rails, sweeps a
band a second time at the fastest clock that uses it, and prints sout's swing at the best code and the null margin
of an adjacent band that reaches the same D (the note on the window bench, sections Surfing interval and bounds,
Sweeps per clock and Null code on both sides of a band overlap). This closes the two blind spots found above. At ss
the 4.8 GHz margin read 11.8 % off the 4 GHz curve against 9.95 % from its own sweep, and with 2 fF more on sout the
margin passed while sout no longer swung.

Every figure in this section is from the schematic, window bench run by hand on commit d050f1c at ss, then tt, then
ff (`CORNER=ss WORKERS=2 RUN_DIR=build/run/window/ss bash benches/window.sh` and the same at tt and ff), with the
netlist in spice/ unchanged. Before is the last sign-off run of the same blocks (its window folders, from a clone at
commit d1aff78). band_overlap_ps, step_max_ps, the detector offset, the error steps and the edges lost read as in
that run at every corner. The wire_scale 2 run at ff and the other benches were not run.

### Figures per clock

Each cell gives the null code and the best code of the band in use with their margins in % of D. The sweeps are
named by the clock they were made at, and the end that set s_lo is given for each. sout is the distance of rising
and falling sout from its rail at the best code, in % of vdd, the worse of the sweeps read, and a negative figure
means that sout went past the rail.

| corner | clock (GHz) | band | before, null and best | after, null and best | bounds from | s_lo set by | sout at the best code |
|---|---|---|---|---|---|---|---|
| ss | 3.2 | 1 | 19 (9.2), 19 (9.2) | 19 (7.4), 18 (8.2) | 3.2 GHz sweep | finish | 0.9, −0.5 |
| ss | 3.6 | 1 | 10 (10.6), 10 (10.6) | 10 (8.0), 10 (8.0) | 3.6 GHz sweep | finish | 0.8, −0.6 |
| ss | 4.0 | 0 | 27 (10.0), 27 (10.0) | 27 (6.8), 26 (8.2) | 4.0 GHz sweep | finish | 0.7, −0.6 |
| ss | 4.4 | 0 | 21 (11.2), 21 (11.2) | 21 (2.5), 19 (5.6) | 4.0 and 4.8 GHz sweeps | finish on both | 1.3, −0.4 |
| ss | 4.8 | 0 | 16 (11.9), 16 (11.9) | 16 (3.2), 15 (6.0) | 4.8 GHz sweep | finish | 1.9, −0.3 |
| tt | 3.2 | 3 | 9 (7.3), 7 (8.6) | 9 (7.3), 7 (8.6) | 3.2 GHz sweep | slope | 0.2, −0.5 |
| tt | 3.6 | 2 | 19 (7.2), 17 (9.1) | 19 (7.2), 17 (9.1) | 3.6 GHz sweep | slope | 0.3, −0.5 |
| tt | 4.0 | 2 | 8 (8.0), 6 (10.0) | 8 (8.3), 7 (9.5) | 4.0 GHz sweep | slope | 0.7, −0.4 |
| tt | 4.4 | 1 | 23 (7.6), 22 (9.0) | 23 (7.6), 22 (9.0) | 4.4 GHz sweep | slope | 0.5, −0.5 |
| tt | 4.8 | 1 | 16 (8.0), 14 (9.8) | 16 (8.1), 15 (8.9) | 4.8 GHz sweep | slope | 0.1, −0.8 |
| ff | 3.2 | 5 | 16 (3.8), 10 (7.8) | 16 (3.8), 10 (7.8) | 3.2 GHz sweep | slope | −0.3, −0.6 |
| ff | 3.6 | 4 | 20 (3.5), 13 (8.4) | 20 (3.5), 13 (8.4) | 3.6 GHz sweep | slope | −0.1, −0.5 |
| ff | 4.0 | 3 | 27 (3.3), 20 (8.3) | 27 (3.3), 20 (8.3) | 4.0 GHz sweep | slope | −0.1, −0.6 |
| ff | 4.4 | 3 | 14 (4.2), 8 (9.4) | 14 (4.2), 10 (8.2) | 4.4 GHz sweep | slope | −0.1, −0.7 |
| ff | 4.8 | 2 | 27 (3.3), 21 (8.4) | 27 (3.3), 21 (8.4) | 4.8 GHz sweep | slope | 0.0, −0.6 |

Two nulls lie in a band overlap. At ss and 4.0 GHz the held code is band 0 fine 27, and band 1 fine 3 reaches the
same D with a margin of 9.2 %, read on band 1's sweeps at 3.2 and 3.6 GHz. At ff and 4.0 GHz band 4 fine 4 reaches
the null of band 3 fine 27 with 4.4 % (band 4's sweep at 3.6 GHz), and at 4.8 GHz band 3 fine 4 reaches that of
band 2 fine 27 with 4.2 % (band 3's sweeps at 4.0 and 4.4 GHz). No null at tt lies in another band's range.

### Figures per corner

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| margin_pct | 8.56 | 8.56 | 9.19 | 5.63 | 7.84 | 7.84 |
| null_margin_pct | 7.16 | 7.16 | 9.19 | 2.51 | 3.29 | 3.29 |
| null_margin_overlap_pct | | not given | | 9.19 | | 4.20 |
| sout_rail_gap_pct | | 0.73 | | 1.88 | | 0.03 |
| g(s) sweeps | 3 | 5 | 2 | 4 | 4 | 5 |
| cpu_seconds after the line and g(s) runs | 269 | 346 | 210 | 286 | 441 | 480 |
| cpu_seconds | 306 | 381 | 247 | 319 | 479 | 515 |

The sign-off run took one ngspice run at a time and these runs two, on a machine that other runs shared.

The finishing condition alone was also read on the sign-off run's own waves, with one sweep a band (`crasurf-meas
railgap` on each gs.wave, then `crasurf-meas window`, no new simulation). It moves only ss, where margin_pct falls
from 9.19 to 8.16 and null_margin_pct from 9.19 to 6.80, and tt and ff read as before. At ss the finish end alone
lowers the best margins by 1.0 to 1.8 % of D at 3.2 to 4.0 GHz. The sweeps at 3.6 and 4.8 GHz then take another
1.1 % at 3.6 GHz and 3.7 and 3.9 % at 4.4 and 4.8 GHz.

### What the reading shows

At ss the finishing condition sets the deep end on every sweep. On the 4.0 GHz sweep held rising sout edges stop
coming within 5 % of vdd below s = −66.4 ps, while g' stays under 0.5 down to about −76 ps. On the 4.8 GHz sweep of
the same band they stop at −42.6 ps, because the next input edge comes 21 ps sooner. Against the 4.0 GHz curve
read at 4.4 GHz, D_hi of band 0 falls by 4.7 ps (D_rise) and 5.1 ps (D_fall) and D_lo rises by 1.5 and 1.7 ps. The
bounds at 4.4 and 4.8 GHz at ss are then only 12.4 ps (D_rise) and 13.1 ps (D_fall) apart, and margin_pct reads 5.63
at 4.4 GHz, with the null codes at 2.5 and 3.2 %.

At tt and ff g' passes 0.5 before the held edges stop finishing, so the slope sets s_lo everywhere and margin_pct is
unchanged. The sweeps at the fastest clock move the codes of the clocks that used to read a slower clock's curve by
one or two fine steps (tt at 4.0 and 4.8 GHz, ff at 4.4 GHz). Their best margins fall by 0.5 to 1.2 % of D, but the
worst clock of each corner stays where it was.

At the best code sout comes within 1.9 % of vdd of both rails at every clock and corner, so no best code is held
where sout fails to swing. The falling edge goes up to 0.8 % past ground, and the rising edge up to 0.3 % past vdd
at ff.

### Not run

The bench with every wire capacitance doubled follows the same rule but was not run. The second sweeps take 4 ps
steps, and at 4 ps the bounds of one band at tt lay up to 0.4 ps from a 1 ps run (the note on the window bench,
section CPU time), which can move a code's margin by up to 0.4 %. The tt figures at 4.0 GHz now come from such a
sweep, where they came from the 2 ps sweep at 3.6 GHz before. The chain, model and trim benches were not rerun.

## Share on sout graded by band

A share on sout set band by band was tried on the window bench as the window bench now reads it, and the best line
(N4 below) was run through CI. It raised the worst corner of window_margin from 5.63 to 7.59 % of D, but it broke
trim_closure at ff and model_agreement at ss, so the netlist keeps the line before, with four units of every coarse
cell and three of f4 on sout. N4 set each coarse cell's share with units on winc that keep τ_c near the window
centre, cut f4's share from three units to one, and retrimmed every changed cell on its middle nodes.

| cell | units on sout (in) | units on winc | middle trim (n2 to n5) | used at |
|---|---|---|---|---|
| t1 (band 1 and up) | 4 | 1 | 1.025 | ss 3.2 and 3.6 GHz, tt 4.4 and 4.8 GHz |
| t2 | 5 | 2 | 0.946 | tt 3.6 and 4.0 GHz, ff 4.8 GHz |
| t3 | 5 | 2 | 0.946 | tt 3.2 GHz, ff 4.0 and 4.4 GHz |
| t4 | 6 | 2 | 0.919 | ff 3.6 GHz |
| t5 | 8 | 2 | 0.866 | ff 3.2 GHz |
| t6, t7 | 4 | 1 | 1.025 | no clock of the range |
| f4 | 1 (was 3) | none | 0.975 (was 0.92) | fine 16 to 31 of every band |

Each unit added on sout took about 0.43 of a middle unit out of the cell and each on winc about 0.83, which kept a
coarse cell at 22.5 to 23.5 fine steps of e at every corner, as on the line before. The switches of the share kept
four fins whatever its units, because the drains of the off switches load sout at every band.

### Why the grading runs this way

Read with the finishing condition, the window of a band is bounded at its deep end by whichever comes first, g'
passing 0.5 or held edges no longer finishing. A heavier sout moves the slope's end deeper, because the weak path
alone takes longer to cross, but it slows the strong path's tail, so held edges stop finishing sooner. The best
load of a band is where the two ends meet at its most demanding clock. On the line before, ss was bounded by the
finish at every clock and tt and ff by the slope at every clock. So ss wanted a lighter sout and tt and ff a heavier
one, while band 1 carries both ss (3.2 and 3.6 GHz) and tt (4.4 and 4.8 GHz).

At ss band 0 the held edge at 4.8 GHz is the worst case, and there f4's share was the load that mattered. The
4.8 GHz null lies at fine 15 or 16, and with f4 on (three units) held rising edges stopped finishing at s =
−42.6 ps, against −59.6 ps at fine 15 with f3 alone. With f4 at one unit the 4.8 GHz sweep ends at −60.1 ps
(finish), next to its slope end at −62.6 ps. The same cut costs W where a band is bounded by the slope (tt at
4.4 GHz reads 7.6 % against 9.0 % before), because f4's share had widened the window above fine 15 in every band.

### Attempts

Every figure below is margin_pct in % of D from the schematic, window bench by hand, one corner a run with two
ngspice runs at a time, on scratch copies of the netlist that are not part of the project. The rows from H1 on, G3
at tt and the new figures of G3 at ss and ff were read as the window bench now reads them (finish end walked down from
the interval's late end, a sweep at the fastest clock of every band). F1, P4 and H1 ran on the bench of commit
d050f1c with that walk, the others on the bench of commit f20d6ff. G1 and G2 ran on the bench of commit d1aff78
before the new reading, and G3 ran there too and was read again from its own waves (`crasurf-meas railgap` and
`window`). The worst clock follows each figure with the end that set it.

| line | change against the line before | ss | tt | ff |
|---|---|---|---|---|
| before | 4 units of every cell on sout, 1 on winc, f4 three units | 5.63 (4.4 GHz, finish) | 8.56 (3.2, slope) | 7.84 (3.2, slope) |
| G1 | cells on sout 9 9 6 5 6 4 4 (t1 to t7), on winc 3 3 2 2 2 2 2, middle trims 0.787 0.787 0.919 0.946 0.919 0.973 0.973 | 10.06 old reading | 10.20 old reading | 11.28 old reading |
| G2 | G1 with winc 5 5 4 4 4 3 3, trims 0.653 0.653 0.785 0.812 0.785 0.90 0.90 | 9.97 old reading | 10.55 old reading | 11.18 old reading |
| G3 | on sout 10 9 6 5 6 4 4, winc 4 5 3 3 3 2 2, trims 0.653 0.628 0.812 0.839 0.812 0.927 0.927 | 10.21 old, 1.38 new (3.6, finish) | 10.66 old, 3.46 new (4.0, finish) | 11.42 old, 3.58 new (4.4, finish) |
| F1 | the line before with the share of every cell behind a 1-fin switch (was 4) | 6.89 (4.4, finish) | | |
| P4 | the line before with windowp 4 fins (was 3), a faster rising tail | 5.16 (4.4, finish) | | |
| H1 | F1 with on sout 5 6 6 6 8 4 4 | 6.88 (4.4, finish) | 6.18 (3.2, slope) | 6.67 (4.4, slope) |
| M1 | on sout 6 7 5 5 5 4 4, winc 3 3 2 2 2 1 1 | 6.83 (3.6, finish) | 7.29 (3.6, finish) | 8.23 (4.8, finish) |
| N2 | on sout 4 4 4 6 8 4 4, bands 4 and 5 alone | | | 8.18 (4.4, slope) |
| N1 | N2 with f4's share one unit | 7.96 (3.6, finish) | 7.77 (4.4, slope) | 7.59 (4.8, slope) |
| Q1 | N1's f4, on sout 5 6 6 6 7 4 4, winc 2 3 2 3 2 1 1 | 7.54 (3.6, finish) | 7.97 (3.2, finish) | 8.55 (4.8, slope) |
| N4 | N1 with on sout 4 5 5 6 8 4 4, winc 1 2 2 2 2 1 1 | 7.96 (3.6, finish) | 7.59 (4.4, slope) | 7.96 (4.8, slope) |
| N5 | N4 with f4's share two units, trim 0.948 | 6.62 (4.4, finish) | 8.64 (4.0, finish) | |
| N6 | N4 with t1 at five units on sout | 7.07 (3.6, finish) | 8.09 (4.4, slope) | |

The graded lines of the first reading (G1 to G3) met the row at every corner on g(s) taken at one clock a band with
g' alone at the deep end, and failed it by up to 8.6 % of D once the finishing condition and the sweeps at the
fastest clocks were read. At ss with G3, held rising edges on the 4.0 GHz sweep stayed more than 5 % from vdd below
s = −56 ps, and at ff and 3.2 GHz the rising tail left sout 1 % from vdd even at s = 0. Cutting the fins of the share
(F1, H1) lightened sout at every band, which helped ss band 0 and cost tt and ff, which are bounded by the slope. A
faster rising tail from a wider window PMOS (P4) lowered g(0) as much as it sped the tail.

N4 has the best worst corner of the lines read the new way, 7.59 % against 5.63 % before. Its
null_margin_pct read 6.72, 7.40 and 4.90 % at ss, tt and ff (2.51, 7.16 and 3.29 before), and error_step_max_ps was
2.584, 1.676 and 1.164 ps against means of 1.988, 1.383 and 0.954 ps (1.30, 1.21 and 1.22 times). The band hops stepped e
by −0.46 to +0.73 fine steps, from the band ends of the same runs with e taken as the mean of D_rise and D_fall plus
τ_c, against −0.69 to +0.83 on the line before.

### Bound at both ends of the range

Where a band's slope end and finish end meet, more load moves the finish end in and less load the slope end, so
that point bounds the margin of that band and clock with this surfing inverter.

At ss and 4.8 GHz (band 0) the N4 sweep ends at −60.1 ps (finish) with its slope end at −62.6 ps, and the best code
reads 9.0 % of D. A heavier share there moved the finish end in (f4 at three units −42.6 ps and 6.0 %, at two units
−50.2 ps and 7.0 %), and a lighter sout through 1-fin switches still ended on the finish at −52.4 ps (7.2 %) with
f4's three units on at the 4.8 GHz null. A stronger rising tail (P4) read 6.2 %.

At ff and 3.2 GHz (band 5) the N4 sweep ends on the slope at −90.6 ps, while held rising edges stop finishing at
about −91 ps, and the best code reads 9.2 %. With eight units added to band 5 (M1, N2, N4) it read 8.9 to 9.2 %, on
the slope. With ten (Q1) the finish set the end at −87.5 ps and the margin fell to 8.8 %, and with sixteen (G3)
to 5.6 %. Without them (the line before) the slope ended at −83.0 ps and the margin read 7.8 %.

Both ends therefore stand near 9 % of D against the 10 % of the row, a little under the estimate of 9.9 % at ff by
arithmetic in the design review (Review of the CI and line repairs, X2), and the row stays out of reach with this surfing inverter. The clocks between the ends read lower,
8.0 % at ss and 3.6 GHz and 7.6 % at tt and 4.4 GHz, because band 1 serves both, and 4.4 GHz at ss reads both band 0
sweeps and keeps the tighter bound at each end.

### Other rows on N4

N4 was then run by hand through the benches whose rows the change touches, each at the corners named, on the netlist
of commit 954731f (schematic, one corner a run, two ngspice runs at a time). The window bench at ss on the committed
netlist read as the scratch run of N4 (margin_pct 7.96, null_margin_pct 6.72). Before is the sign-off run of commit
d1aff78.

| row | figure | corner | before | N4 | limit |
|---|---|---|---|---|---|
| jitter_transfer | out_pp_ps | ss | 2.81 | 2.618 | at most 3.2 |
| duty_cycle | error_3sigma_pct | tt, ss, ff | 2.14, 2.85, 2.67 | 2.116, 2.512, 2.595 | at most 3 |
| supply_ripple | added_pp_ps | ss | 8.611 | 8.404 | at most 10 |
| ramp_phase | ramp_phase_ps | ss | 3.841 | 3.384 | at most 6 |
| ramp_lock | ramp_lock_losses | ss | 0 | 0 | 0 |
| trim_bandwidth | trim_bandwidth_mhz | ss | 0.406 | 0.465 | at most 1 |
| relock (stretch) | relock_cycles | ss | 438 | 268 | at most 200 |

Every row in this table held at the corners run. The whole `.ci/run` on a clean clone of commit 22355ff (empty HOME,
N4 in the netlist) then failed two rows that the benches above do not run. trim_closure read 22 decisions at ff
against at most 16 (16 at tt and ss), because the ff null fell at band 3 fine 25 with e of −0.22 ps, so the trim
dithered between fine 24 and 26 through three reversals before it locked. model_agreement read 25.15 % of the step at
ss against at most 20 (10.69 and 14.86 % at tt and ff), worst at hop 4 in the cycle of the early step, 9.4 ps from the
settling run, where the line before read 15.86 % at ss. The planted fault hop_cap_per_segment was no longer caught,
because jitter_transfer at ss had fallen to 2.618 ps without it. In the same run margin_pct read 7.96, 7.59 and
7.96 % at ss, tt and ff, null_margin_pct 6.72, 7.40 and 4.90 %, window_margin_wire2x 7.80 % at ff and the whole run
took 6,012 CPU seconds. Because two rows that held on the line before failed, N4 was not kept. Neither failure was
traced further.

### Not run

The graded attempts other than N4 ran on the window bench alone, and N4 alone went through CI. The wire_scale 2 run at ff was not run on any
attempt by hand.

## Line with followers on the off caps

The line now carries a follower on every loaded node, coarse cells copied from f4 and f3 node by node and f4's gate
path copied from a coarse line's (the note Model characterisation, section Band hop). The followers' gate load
and the follow switches lengthen D of band 0 fine 0 at ss from 60.2 to 71.6 ps (the model bench's line runs, by hand
on commits d87dfd5 and 2f33e92), and sout carries one more fin of gate, so the
window and the rows that broke on the graded lines were run again by hand on commit 2f33e92 (schematic, one corner a
run, two ngspice runs at a time). Before is the sign-off run of commit e4a7ab5 for the window rows and of commit
757ad17 for the others.

| row | figure | corner | before | with followers | limit |
|---|---|---|---|---|---|
| window_margin | margin_pct | ss | 5.63 | 5.67 | at least 10 |
| null_margin (stretch) | null_margin_pct | ss | 2.51 | 5.38 | at least 10 |
| band_overlap | band_overlap_ps | ss | 13.91 | 12.707 | at least 0 |
| | step_max_ps | ss | 2.63 | 2.317 | 2.5 (budget) |
| | error_step_max_ps, mean | ss | 2.34, 1.93 | 2.318, 1.975 | 1.5 × mean (plan) |
| | edges lost at 3.2 and 4.8 GHz | ss | 0, 0 | 0, 0 | 0 |
| trim_closure | decisions_to_lock | ff | 16 | 16 | 1 to 16 |
| detector_sign | wrong_decisions | ff | 0 | 0 | 0 |
| ramp_phase | ramp_phase_ps (model) | ss | 3.84 | 3.815 | at most 6 |
| ramp_lock | ramp_lock_losses (model) | ss | 0 | 0 | 0 |
| trim_bandwidth | trim_bandwidth_mhz (model) | ss | 0.41 | 0.436 | at most 1 |
| calibration, range_flag | failures, errors (model) | ss | 0, 0 | 0, 0 | 0, 0 |
| relock (stretch) | relock_cycles (model) | ss | 438 | 126 | at most 200 |
| | hop_excursion_ps (model bench, schematic) | ss | 17.23 | 1.368 | one step (1.94 ps) |

The margin at ss stays out of reach, at 5.7 % for 4.0 GHz (band 0 fine 20), and the null margin doubles. The model rows come from
the whole model bench at ss, whose tables are schematic. model_agreement at ss is a row of the chain bench, which was
not run, so the row that failed at ss on the graded line N4 is still to be checked in CI.

### Not run

The window bench at tt and ff, the model bench at tt and ff, the jitter, ripple, duty, chain and noise benches, the doubled wires and the planted
faults were not run on the line with followers. jitter_transfer at ss catches the planted fault hop_cap_per_segment
by 0.119 ps alone, so that catch must be checked in the next CI run.
