# Detector mismatch offset

The sizing in this note was tried on the detector alone, in scratch decks, and is not in spice/bbpd.sp yet. It adds
26 fins of gate load on both sout and winc, which moves the stage's null by about five fine steps and slows sout at
the lowest band, and none of the stage, chain, trim or window benches has run with it. The detector in the netlist
keeps its 4-fin pair, whose |mean| + 3 sigma the window bench measures at every corner (the window bench note).

The detector's mismatch offset is a threshold mismatch of the input pair, and a smaller one of the latch, read against the slope of sout. A pair of n fins a side has a differential sigma of 28 mV / √n, so a 1 ps sigma on a 12 mV/ps sout edge needs about 12 mV. The aim is |mean| + 3 sigma of 1.5 ps, which leaves room for a 2.5 ps fine step at ss inside the 4 ps static error row, and it needs a sigma near 0.45 ps. Every fin that the pair or the tail adds loads winc, and through the dummy also sout, so both edges slow and part of each gain is lost. This note sizes the detector for that trade and gives the offset over mismatch seeds at every corner, as the design review asks in finding T4.

## Sizing

| device | in the netlist | tried | reason |
|---|---|---|---|
| Nind, Ninc (pair) | 4 | 24 | sets most of the mismatch offset |
| Nclk (tail) | 12 | 16 | keeps the integration early with the wider pair |
| Nla, Nlb (latch nmos) | 1 | 4 | second largest share at 1 fin, no gain past 4 |
| Npa, Npb (latch pmos) | 1 | 2 | wider slowed the decision and raised the offset |
| Nprea, Npreb (precharge) | 1 | 2 | recovery of the wider pair's drains before sample_en rises |
| Ndumn, Ndump (dummy on data) | 12, 2 | 16, 4 | copies of the tail and the precharge on winc |
| output buffers, hold latch | 1 | 1 | unchanged |

The gate load of the tried detector is 44 fins on sout (data) and 44 fins on winc, up from 18 on each.

## How it was measured

All figures are from the schematic, with scratch decks run by hand. The decks are copies of the window bench's detector-alone decks. The detector (mc=1, every device with delvtrand = agauss(0, 20 mV / √nfin)) is driven by two inverters whose loads reproduce the slopes of sout and winc at the flip. Each seed (seeds 1 to 20) sweeps e from −6 to +6 ps in 0.3 ps steps in one run at 4 GHz, and the flip is midway between the lowest e read late and the highest e read early, so each offset is quantised to about 0.3 ps. The nominal offset is the same run with mc=0.

The loads were first fitted from the window bench's calibration run and then trimmed on the nominal run until the slopes measured at the flip (±2 ps about the crossing) were within 2 % of the target. The trim is needed for a wide pair, whose gate load changes as the tail turns on. The drivers have 2 fins, except for the ss runs of the new sizing, which needed 4 fins to reach their slopes.

The slopes are the stage's own. They were read in one stage (the stage bench deck, code held, light load, 10 cycles at 4 GHz) at a code near the null (band 1 fine 19 at tt, band 0 fine 22 at ss, band 2 fine 24 at ff), once with the old detector and once with the new one. The first row repeats the window bench's run with its slopes of 12.3 and 20.6 mV/ps, which this run reproduces exactly.

## Results

| detector | corner | sout, winc slope (mV/ps) | nominal offset (ps) | mean (ps) | sigma (ps) | \|mean\| + 3 sigma (ps) | worst seed (ps) |
|---|---|---|---|---|---|---|---|
| before | tt (window bench slopes) | 12.3, 20.6 | −0.480 | −0.573 | 1.299 | 4.470 | −3.306 |
| before | tt | 14.0, 21.4 | −0.392 | −0.424 | 1.167 | 3.924 | −2.897 |
| before | ss | 12.1, 20.3 | −0.474 | −0.562 | 1.446 | 4.900 | −3.330 |
| before | ff | 15.6, 22.7 | −0.095 | −0.131 | 1.045 | 3.266 | −2.284 |
| tried | tt | 10.8, 15.4 | −0.334 | −0.383 | 0.664 | 2.376 | −1.570 |
| tried | ss | 8.6, 13.2 | −0.231 | −0.377 | 0.849 | 2.925 | −2.006 |
| tried | ff | 10.9, 16.5 | −0.368 | −0.257 | 0.689 | 2.323 | −1.586 |

The figure falls by 29 to 40 % at every corner, but the 1.5 ps aim is not reached at any corner. The nominal offset stays under 0.4 ps. Added to a 2.5 ps fine step at ss, the new 2.9 ps takes the static error estimate to 5.4 ps, above the 4 ps row.

## Why 1.5 ps was not reached

The sweep of sizings (tt, 20 seeds each) showed three limits.

- The load cuts the slopes. With the pair at 16 fins, a tail of 12, 16, 24 and 32 fins gave |mean| + 3 sigma of 2.87, 2.71, 2.76 and 3.13 ps on the stage's own slopes, because sout fell from 11.7 to 9.1 mV/ps and winc from 17.9 to 12.4 mV/ps. On the fixed slopes of 12.3 and 20.6 mV/ps the same tails gave 2.01 ps for 32 fins, so the load gives back most of what the tail gains.
- The pair helps less than its fins suggest. On fixed slopes, a pair of 32 fins with a tail of 32 (latch nmos 6 fins) gave 2.00 ps against 2.01 ps for 16 fins, because the wider pair also delays the integration and moves the nominal offset.
- Part of the spread is common timing. A seed whose offset stays near −1.3 ps for every pair width falls only as the tail widens. A device that moves the comparator's timing, such as the tail, shifts the integration in time, and the unequal slopes of sout and winc turn that shift into offset.

Turning off the mismatch of one group at a time (16-fin pair, tail 12, fixed slopes) gave shares of 0.72 ps for the pair, 0.46 ps for the latch nmos and 0.31 ps for the latch pmos and precharge together, against a total of 0.87 ps. With a tail of 32 fins, the output buffers and the dummies each changed the sigma by less than the seed spread.

A lasting cure is to bring the slopes of sout and winc together at the detector, which removes the timing term, and to steepen sout, which shrinks every term. Both lie with the surfing inverter and the centring stage.

## Load on sout and winc

The extra 26 fins on each input slow both edges in the stage. At the held codes above, the tried detector delays the rising sout crossing by 17.1 ps at tt, 17.4 ps at ss and 17.0 ps at ff, and the rising winc crossing by 23.9, 24.6 and 23.2 ps (stage probes before and after). e at a held code moves by −6.8, −7.2 and −6.2 ps, so the trim's null moves down by about five fine steps. The slopes at the detector fall from 14.0 to 10.8 mV/ps on sout and from 21.4 to 15.4 mV/ps on winc at tt, and the rows above use these lower slopes. The window at the lowest band, τ_c and the null's place in the window were not measured again here and must be taken again by the window and stage benches.

## Resolution, hold latch and power

The resolution time is taken from the nominal seed runs, from the rising clock crossing to the falling comparator output's crossing of vdd/2, worst over the 41 decisions of the sweep. At ss and 4.8 GHz the sweep was run in 0.05 ps steps about the flip, so its slowest decisions sit within 0.03 ps of it.

| corner | clock | in the netlist | tried |
|---|---|---|---|
| tt | 4 GHz | 13.1 ps | 10.2 ps |
| ss | 4 GHz | | 14.6 ps |
| ss | 4.8 GHz | 27.1 ps | 15.5 ps |
| ff | 4 GHz | | 8.2 ps |

Every decision resolves far inside the 104 ps half period at ss and 4.8 GHz. The wider latch makes the tried sizing faster.

The hold latch was checked in a scratch deck with the drivers of the seed runs, 33 cycles at 4 GHz and sample_en high for one cycle in eight through a 2-fin inverter, as div8 drives it. e alternates between +3 and −3 ps on the cycles without a decision, and the enabled cycles read late, early, late and early in turn. The comparator decided on every winc edge, and late took the decision of each enabled cycle and held it through the seven cycles after it, with no error at tt, ss or ff. sample_en rose 17.0 ps (tt), 9.5 ps (ss) and 15.0 ps (ff) after winc fell, which is earlier than the 20 to 35 ps of winc margin in the note div8, the logic clock divider (section Figures), so the check is the harder case.

The precharge had to grow for this. With 1 fin, the output that had fallen took 32 ps at tt and about 44 ps at ss to come back through vdd/2 after winc fell. With 2 fins the same recovery takes 20.2 ps at tt, 33.2 ps at ss and 17.7 ps at ff, against 16.0 ps at tt before the resize. In a first run of the check, where sample_en rose within about 5 ps of winc's fall, late took the decision of the cycle before the enabled one at tt with either precharge, and not with the old sizing. div8 must therefore keep sample_en rising at least 9.5 ps after winc falls, the least margin that passed here (ss).

The power of the detector's own supply in the same deck is 4.84 µW at tt, 4.74 µW at ss and 5.91 µW at ff, against 2.46 µW at tt before the resize and a budget of about 25 µW. The charge that sout and winc spend on the 44 fins of each input is drawn by their drivers and is not in these figures.

## Equal edges

The pd bench (`bash benches/pd.sh`, run by hand with the tried sizing in place, schematic) drives both inputs from identical 2-fin drivers with 1.5 fF each. Its edges are now slower, because the drivers see 44 fins instead of 18.

| corner | data slew 10–90 | winc slew 10–90 | offset | hysteresis | pd_power_uw |
|---|---|---|---|---|---|
| tt | 49.4 ps | 48.6 ps | 0.04 ps | 0 ps | 4.39 |
| ss | 67.6 ps | 67.6 ps | 0.05 ps | 0.01 ps | 4.20 |
| ff | 39.4 ps | 37.7 ps | −0.02 ps | −0.095 ps | 5.06 |

The flip on equal edges stays within 0.1 ps of zero, and the hysteresis within the bench's 0.1 ps step.

## What was not run

The window bench, the trim bench and the chain were not run with the tried sizing, so the offset in the stage with its own sample_en edges, the window and τ_c, and static_error_ps are not measured here. The seed runs use the detector alone and not the whole stage.
