# Delay line range and coarse cell size

## Design

The delay line is six 3-fin inverters from `in` (sout) to `win` and one more from `win` to `winc`. Every load cell is a transmission gate (one fin a unit) in series with an ideal capacitor, and a capacitor plus the wire on its own node makes a whole number of 0.20 fF units. While a cell is off, a 1-fin transmission gate ties its capacitor to the follow net of its line node. The netlist is written by hand, with one subcircuit each for a load cell, a follower, a gate-line driver and a coarse cell.

| bit | in (sout) | n1 | n2 | n3 | n4 | n5 | win | winc | units on the line |
|---|---|---|---|---|---|---|---|---|---|
| f0 | | | | | 1 | | | | 1 |
| f1 | | | | | 1 | 1 | | | 2 |
| f2 | | | 2 | 2 | | | | | 4 |
| f3 | 1 | | 2 | 2 | 2 | 2 | | | 8 |
| f4 | 3 | | 4 | 4 | 4 | 4 | | | 16 |
| coarse cell (each of 7) | 4 | | 6 | 6 | 6 | 6 | | 1 | 24 |
| fixed | | | | | | | | 1.2 fF | |

The units on the line count n1 to win. A coarse cell copies f4 and f3 node by node, trims included. f3 and f4 are trimmed to 0.95 and 0.92 of a unit for the D that their units
on in add through the slower sout edge. The shares on in load the surfing inverter, so that its window follows D
(the note Surfing window that follows D). No fine bit loads win or winc, so a fine carry moves D alone and the
detector error steps evenly (the note Detector error step at the f3 bit). τ_c takes its level from the fixed cap on
winc and grows by the coarse cells' one unit each, about 1.7 ps a band at ss. A coarse cell weighs about 23 fine
steps of D, so a hop of 24 fine steps in surf_ctrl keeps D and τ_c together within about a step, and adjacent bands
overlap by about 8 steps at ss.

Each loaded node has a follower, one inverter fed from the node before, so its follow net crosses with the node.

| follow net | fed from | fins | off units at band 0 fine 0 |
|---|---|---|---|
| in_follow | in, through a 1-fin inverter | 4 | 32 |
| n2_follow, n4_follow | n1, n3 | 4 | 50, 50 |
| n3_follow, n5_follow | n2, n4 | 3 | 50, 49 |
| winc_follow | win | 1 | 7 |

The followers' gate load adds to D at every code, and the off caps now swing every cycle. The note Model
characterisation, section Band hop, gives the reasons for the sizes and what they cost.

## Decision

The coarse cells are 24 units. The measured step at ss is 2.15 times the step at ff, where the Budgets section of the crasurf architecture assumed about 4. The unit has to keep the ss step under 2.5 ps with the fine code's own non-linearity included. That puts the mean ff step at 0.89 ps. With 16-unit cells the line would hold 143 units, which reach about 162 ps at ff (interpolated between band 5 fine 0 and fine 31). That is only 7 ps above the 155 ps the line must cover. With 24-unit cells (199 units) the line reaches 210 ps at ff.

## Results

On the line with followers (commit 2f33e92, schematic), the model bench's line runs at tt, the window bench's band
ends and band 0 at ss and the line bench over 50 codes at ff, each by hand, read:

| figure | tt | ss | ff |
|---|---|---|---|
| D, band 0 fine 0, rising and falling (ps) | 53.6, 53.5 | 71.8, 71.0 | 41.1, 41.3 |
| D, band 7 fine 31, rising and falling (ps) | 313.6, 310.2 | 462.4, 452.3 | 224.1, 224.3 (line bench 223.9) |
| mean fine step, band 0 (ps) | 1.31 | 1.92 | 0.92 |
| least band overlap (ps) | 9.32 | 12.71 | 6.00 |
| largest and smallest step of D over band 0 (ps) | | 2.317, 1.318 | 1.072, 0.170 |
| line power at the 4 GHz null, band 3 fine 0 at ff (µW) | | | 168.8 |

The line still covers 75 to 155 ps at every corner. At ss band 0 fine 0 reads 71.0 ps, 4.0 ps below 75 ps,
where the line before read 60.2 ps. The fine code is monotonic at ff, the corner with the smallest step, and the
band overlap at ff fell from 7.63 ps (sign-off run of commit 757ad17) to 6.00 ps, about 6.5 steps. A coarse cell weighs
as much D as f4 and f3 together, so adjacent bands overlap by about 7 fine steps at every corner. f4 is ten cells (two and one
units on in, two and two on each middle node), because each cell's follow switch adds the same small load whatever its size, and with five
cells the carry onto f4 fell by up to 0.46 ps at ff.

The off caps now swing every cycle. The line's own supply at each line's 4 GHz null code, read by the line bench by
hand at one code on commits d87dfd5 and 4821450 (schematic; the bench fell back to a 500 ps clock for every one of
these codes, so the power is doubled to 4 GHz as an estimate), rose by about 97, 102 and 83 µW a stage at tt, ss and
ff (from 49, 33 and 76 µW to 146, 135 and 159 µW). Four stages then add about 0.33 to 0.41 mW to the chain's 0.62 to
0.88 mW (chain bench, sign-off run of commit 757ad17), under the 2.0 mW of the power row. The chain bench was not run.

The figures below are from the line before the fine bits moved to the middle nodes (commit 46c61f6 and earlier), schematic, bench line.sh by hand at the corner named, with its share on in and the trims of the note on bit weights. The bench drives in from a surfing inverter and loads win and winc with the window gates and the detector. At ss the bench ran all 50 codes, at tt and ff the band ends and the middle steps of bands 3 and 7 (LINE_CODES=ends), so the largest step there covers only those codes. D is the larger polarity at all loads off and the smaller polarity at all loads on. Power is the line's own supply at 4 GHz, at the code nearest 0.86 of the half period.

| figure | tt | ss | ff |
|---|---|---|---|
| D, all loads off (ps) | 46.5 | 62.7 | 35.1 |
| D, all loads on (ps) | 318.5 | 476.9 | 219.8 |
| mean fine step, band 0 (ps) | 1.30 | 1.89 | 0.91 |
| largest step (ps) | 1.07 (ends only) | 2.52 | 0.36 (ends only) |
| smallest step (ps) | 0.28 | 1.44 | 0.18 |
| step from fine 15 to 16, band 3 (ps) | 0.67 | 1.92 | 0.27 |
| least band overlap (ps) | 9.07 | 12.69 | 7.00 |
| tau_c / D | 0.165 to 0.186 | 0.156 to 0.193 | 0.166 to 0.185 |
| largest D_rise − D_fall (ps) | 1.27 | 1.78 | 1.32 |
| power at the 4 GHz null (uW) | 39.7 | 30.2 | 77.4 |
| codes measured below 4 GHz | 14 | 26 | 13 |

The line covers 75 to 155 ps at every corner. At ss, D with all loads off is 62.7 ps, about 14 steps below the 4.8 GHz null of about 89 ps, and the bands overlap by 7 to 8 steps. The largest step at ss is 2.52 ps, 0.02 ps over the 2.5 ps budget, on the falling edge onto fine 24. The table of every measured code is written to line_codes.dat in the run folder, with columns band, fine, d_rise_ps, d_fall_ps, tauc_ps, power_uw and clock_ps.

## Limits of the line

The bench measures a code at 2 GHz or 1 GHz when its 4 GHz run loses or smears an edge. With the share on in, that now happens for 13 to 26 codes, some with D as short as 104 ps, while other codes with D up to 185 ps pass at 4 GHz. The first design needed it only near 0.93 of the period. The cause was not traced. A 4 GHz run at ff, band 2 fine 31 (D of 111 ps), shows win following every edge of in, so the bench's own edge pairing near the end of its 3.8-period table is the likely cause rather than the line. Near the true limit a node no longer reaches the rail before it turns, so D also depends on the clock, and the step from fine 21 to 22 at ss (1.44 ps) falls where the bench changes clock.

The weight of f4 against the lower bits moves with the corner, now more than before, because the trim for the share on sout is set at ss. The step from fine 15 to 16 is 1.0 of the mean step at ss, 0.5 at tt and 0.3 at ff in band 3. The code stays monotonic at the codes measured at all three corners. The slow-cold and fast-hot crossings and the doubled wire loads have not been run on this block, and you should check monotonicity there first.
