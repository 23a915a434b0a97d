# Model characterisation

The model bench (`benches/model.sh`, bench `model` of sign-off) measures one stage on transistors at the corner's
process, supply and temperature (gs_temp, from the `.temp` line of the header), measures a few anchor codes of the
line at the other two of −40, 25 and 125 °C, writes the folder that the chain model reads, and then runs
`build/bin/crasurf-model bench --tables DIR` on it and prints the model's lines as they come. Every block comes from
the netlist that the run is given, and each temperature runs from a copy of the header with its `.temp` line
replaced. The bench fails when the header has no `.temp` line, when the corner's temperature is not one of the
three, and when any run, measurement or file is missing. By hand you run it as `CORNER=tt bash benches/model.sh`,
and its folder is `build/run/model/CORNER`.

## What it runs

| part | deck | what it gives |
|---|---|---|
| short codes at gs_temp: band 0 fine 0, 1, 2, 4, 8, 16, 31, band 1 fine 0 and 31 | window_line.sp, 250 ps clock, each code held 2 cycles, 2 ps largest step | d_rise, d_fall, τ_c, and the source delays that time the g(s) sweep and the hops |
| long codes at gs_temp: band 2 to 7 fine 0, band 4 fine 31 | window_line.sp, 500 ps clock, each code held 3 cycles, 4 ps largest step | d_rise, d_fall, τ_c |
| band 7 fine 31 at gs_temp | window_line.sp, 1000 ps clock, held 3 cycles, 4 ps largest step | d_rise, d_fall, τ_c |
| anchor codes at the other two temperatures: band 0 fine 0 and 31, band 1 fine 31 | window_line.sp, as the short codes | the ratio of D and τ_c to gs_temp |
| the same anchor codes at gs_temp and 0.95 vdd | window_line.sp, as the short codes, with the header's vdd scaled | low_supply_pct, the mean change of D_rise + D_fall + 2 τ_c |
| code pick at 4 GHz | none (`crasurf-meas pick`, offset 0) | gs_band, gs_fine |
| g(s) at the picked code and gs_temp | window_gs.sp, 39 cycles, 4 ps largest step | g(s) per sout edge, the detector flip (offset_ps), the far-end delay of hop 1 |
| one band hop up and one down at the seam nearer the null | window_line.sp, 4 ps largest step | hop_up_excursion_ps, hop_down_excursion_ps |

The six line runs go WORKERS at a time (three by default), then the g(s) sweep and the two hop runs side by side.
The line runs use the window bench's clocks and holds, because at ss the upper bands can't carry 4 GHz and the gate
lines are still settling 200 ps after a code change (the note on the window bench). A run that stops on a time step
too small is run again with half the step, which the long codes need at ff and −40 °C (4 ps fails there and 2 ps
runs).

The supply run takes the corner's own header with vdd scaled by 0.95 (0.665, 0.632 and 0.698 V at tt, ss and ff)
and the same thresholds. D + τ_c of the anchor codes grew by 6.428, 6.327 and 5.890 % on average at tt, ss and ff
(model bench by hand at each corner on commit e91555f, schematic), between 5.78 and 6.47 % for each code. The model
applies that change to D alone, as a disturbance of the locked code, so the supply's effect on g(s), the detector
offset and the hop buffers is not in the model.

The code pick needs every band's fine 31, so the bench fills in the missing ones by interpolating D(b, 31) − D(b, 0)
between the bands where it was measured (0, 1, 4 and 7), which is how the model scales a band's fine bits.

far_rise_ps and far_fall_ps come from the g(s) run (`crasurf-meas fardelay`, v(sout) to v(rxin), the far end of
hop 1 at the next stage's input). Every sout edge from two cycles into the sweep to its last half cycle counts, and
the mean of each polarity is kept.

### Hop runs

Each hop run holds the first code from the operating point, changes the code once, when the third falling edge on
the line's input is halfway along the line, and holds the second code to the end. Every off load cell's cap node
sits on its line node's follower from the operating point on, so the run starts in the state that a long stay at
the first code leaves. The hop up goes from
band b fine 29 to band b + 1 fine 6 and the hop down back, with b the picked band when the null sits at fine 16 or
above and the band below otherwise. `crasurf-meas linesweep` reads D of each direction over three spans: the edges
that reach win before the hop, the falling edge in flight and the rising edge that follows it, and the edges that
leave more than a period after the hop. `crasurf-model hopshift` then gives the shift of each direction, the
distance of the span across the hop outside the two codes' D (negative when D is shorter), and keeps the polarity
with the larger shift.

## Folder

| file | contents |
|---|---|
| stage.txt | corner, cell_units, temps, anchor_codes, offset_ps, hop_excursion_ps, hop_up_excursion_ps, hop_down_excursion_ps, gs_band, gs_fine, gs_temp, period_ps (250), far_rise_ps, far_fall_ps, low_supply_pct, as `key = value` |
| line_TEMP.dat | `band fine d_rise_ps d_fall_ps tauc_ps`, 17 measured codes at gs_temp and the three anchor codes at the other two temperatures |
| gs_TEMP.dat | g_cycles.dat of the g(s) sweep at gs_temp, `cycle s_rise g_rise s_fall g_fall` |

d_rise is the delay from a rising sout to a rising win. In gs_TEMP.dat the rise columns belong to a rising sout edge,
whose input edge falls and whose window is a falling win edge (the line's d_fall), and the fall columns to a falling
sout edge under a rising win edge (d_rise), as `crasurf-meas help` gives for gcycles. hop_excursion_ps is the larger
size of the two shifts. The model reads the folder as the note Chain model gives in its section on the
characterisation folder.

## Cuts and what they do

The bench took 618 to 720 CPU seconds a corner when it measured every code at three temperatures with 2 ps steps,
swept g(s) over 52 cycles with 2 ps steps and forced eight band hops. Each cut below was measured at tt against
that bench's tables (its runs at commit c6a308a, schematic), and the model's figures on both were compared
with `crasurf-model bench`. All figures in this section are from tt unless a corner is named.

### Temperature

D at another temperature is D at gs_temp times the ratio of the anchors measured there, per polarity. The ratio is
interpolated in D at gs_temp between the anchors and held beyond them, and τ_c takes its own ratio in the same way.
The anchors are the three short codes band 0 fine 0, band 0 fine 31 and band 1 fine 31, whose ratios at tt are 0.934,
0.932 and 0.932 at −40 °C and 1.069, 1.072 and 1.076 at 125 °C (rising sout). The model's D and τ_c with the anchors
alone were compared, code by code, with the model's D and τ_c on the whole tables of the earlier bench at every
corner (a small program on the model's Characterisation, both folders from the same transistor runs):

| corner | temperature | worst error of D, any code | worst error of D, bands 0 and 1 | worst error of τ_c |
|---|---|---|---|---|
| tt | −40 °C | +0.47 ps (band 6 fine 15) | 0.12 ps | −0.43 ps |
| tt | 125 °C | +1.26 ps (band 7 fine 23) | 0.25 ps | +0.87 ps |
| ss | −40 °C | −4.80 ps (band 7 fine 31) | 0.40 ps | −1.53 ps |
| ss | 25 °C | −3.61 ps (band 7 fine 31) | 0.38 ps | −0.93 ps |
| ff | 25 °C | −0.48 ps (band 7 fine 12) | 0.09 ps | +0.33 ps |
| ff | 125 °C | −0.77 ps (band 7 fine 8) | 0.27 ps | +0.58 ps |

The bands in use at 4 GHz are within 0.4 ps. The upper bands at ss are off by up to 1 % of D, because their
temperature ratio differs from that of the short codes, which moves the range ends that the range row uses at −40
and 25 °C only. On the tt folder with anchors alone the model printed ramp_phase_ps 5.514 against 5.586 with the whole
tables, and every other figure the same.

### Long codes

Bands 2 to 7 at a 4 ps largest step read D 0.07 to 0.24 ps longer than at 2 ps (most at band 2 fine 0) and τ_c within
0.08 ps, for half the run. With these codes the model's figures did not move. The short codes stay at 2 ps.

### g(s) sweep

The sweep was run at band 1 fine 21 with the earlier bench's source delays, and the null and g' were found with
gscale.awk (below) against the 2 ps, 52-cycle sweep, with τ_c + offset = 18.0 ps as the target. The model figures
are on the earlier bench's tables with only the g(s) table and offset_ps replaced. The middle step is the s step
between −0.7 and −0.05 of T/2 (the steps outside stay T/60).

| sweep | cycles | CPU | offset_ps (gap) | null moved (rise, fall) | g' moved (rise, fall) | ramp_phase_ps | trim_bandwidth_mhz | hop4_wander_ps |
|---|---|---|---|---|---|---|---|---|
| 2 ps, middle T/120 (before) | 52 | | +0.096 (0.61) | | | 5.586 | 0.940 | 17.5 |
| 4 ps, middle T/120 | 52 | 121 s | +0.172 (0.64) | 0.24, 0.29 ps | +2.6 %, +0.8 % | 5.730 | 0.926 | 16.7 |
| 2 ps, middle T/80 | 39 | 150 s | −0.060 (0.92) | 0.00, 0.01 ps | 0.0 %, −0.1 % | 5.623 | 1.585 | 16.3 |
| 4 ps, middle T/80 (kept) | 39 | 70 s | +0.008 (0.96) | 0.24, 0.27 ps | +1.8 %, +0.6 % | 5.578 | 1.071 | 13.9 |
| 4 ps, middle T/60 | 33 | 84 s | +0.481 (1.25) | 0.25, 0.26 ps | +0.8 %, +0.8 % | 6.085 | 0.896 | 16.8 |
| 4 ps, middle T/40 | 26 | 68 s | −0.455 (1.89) | 0.21, 0.21 ps | +0.7 %, +0.1 % | 5.015 | 1.000 | 16.3 |

The CPU times were taken with other benches sharing the machine and vary by up to a factor of 1.7 with its load.
The 4 ps sweep with a T/80 middle is the cheapest that keeps the offset within 0.2 ps and g' within 3 %. The coarser
middles widen the flip gap, and the offset, which is its centre, then moves by 0.4 to 0.55 ps.

Note that trim_bandwidth_mhz moved from 0.9 to 1.6 MHz and hop4_wander_ps from 13.9 to 17.5 ps between sweeps that
agree within 0.3 ps of g and 3 % of g'. Both figures hang on where the null falls between two codes (the section on
the rows below).

### Band hop

The earlier bench forced eight hops spaced by T + T/8 and read 3.91 ps at tt, where the window bench's 32 hops spaced
by T + T/32 read 1.78 ps on the same seam (band 1 to 2). The edges of both runs were read one by one from their
waveforms. In both, the large excursions lengthen D, and they fall on edges that meet a hop whose cells were last
switched the other way one hop earlier at another phase of the period. A load cell that is switched off keeps its cap
node at the line voltage of that moment, and when it is switched on again the charge it brings moves the edge then
in flight. The excursion grows with the phase slip between hops: 3.9 ps at T/8 a hop, 1.8 ps at T/32, and at no slip
(six hops spaced by exactly T, at the phase of the worst edge of the 8-hop run) 0.9 ps on the first hop after the
holds and nothing on the five after it. Neither run is the chain's case, because the logic hops at most once at a
seam and then stays (the note Stage controller, section Band hops and range ends), so a hop comes after a long stay.

On the line before the followers, a switched-off cap node rested after a long stay where the switches' leakage and the cell's 100 MΩ leak balance. One
load cell under a 4 GHz node rested at 0.029 V at tt, 0.414 V at ss and 0.002 V at ff (model_leak.sp, settled within
5 mV by 0.5 µs). A first hop from the operating point, at eight phases of the period 31.25 ps apart, shortened D of
the falling edge by 4.7 to 6.0 ps (up) and 2.3 to 4.9 ps (down) while it was 0.2 to 0.76 of the way along, and the
rising edge by up to 4.3 ps. The worst fell on the falling edge halfway along, for both directions, which is where
the bench places it. A 4 ps step read within 0.1 ps of 2 ps there. At ss the hop up, from the rest level, read
−12.66, −12.13, −14.13 and −12.51 ps with the falling edge 0.17, 0.33, 0.5 and 0.67 of the way along (the hop
moved by −40, −20, 0 and +20 ps). The bench's hop runs then read:

| corner | rest level | hop up, rising / falling | hop down, rising / falling | shift up, down |
|---|---|---|---|---|
| tt (band 1 to 2) | 0.029 V | +0.23 / −5.25 ps | 0.00 / −4.54 ps | −5.25, −4.54 ps |
| ss (band 0 to 1) | 0.414 V | +0.21 / −14.13 ps | −0.08 / −0.81 ps | −14.13, −0.81 ps |
| ff (band 2 to 3) | 0.002 V | 0.00 / −3.22 ps | −0.04 / −2.37 ps | −3.22, −2.37 ps |

So the first hop after a stay shortened D, by about four fine steps at tt, three and a half at ff and five at ss,
where the architecture budgets one step, and 10.40, 17.23 and 5.56 ps on the line of the sign-off run of commit
757ad17. The model takes a signed shift for each direction. In the ramp
scenario a band hop still moved no sampled decision by more than 2.55 ps at ss (model, the largest |e| of any stage
within 2 µs after each of the eight hops). The decision comes some seven edges after the hop, and in the model a
step in one window edge moves e by g' times the step and then dies away by a factor of about 1 − g' an edge, so the
sampled decisions barely see it. The hop's far end moves by about the shift times (1 − g') for that edge, which no
row of the model reads.

#### Followers

Every off cap node now sits on the follow net of its line node, and the hop runs start from the operating point, so
the rest level and its deck are gone (the note Delay line range and coarse cell size, section Design). Followers alone
did not mend the hop. Scratch hop runs at ss on the bench's own deck and codes (band 0 fine 29 to band 1 fine 6 and
back, by hand on copies of the netlist, schematic) found three causes in turn:

| line | hop up, hop down at ss (ps) | what it showed |
|---|---|---|
| cap nodes at the rest level (commit d87dfd5) | −17.23, +0.90 | |
| followers, a buffer of 1 and 2 fins from each node | −11.19, +12.51 | |
| ideal followers, a voltage source per node | −8.77, +7.78 | the coarse cell put 4 units on in and n1, which the edge in flight had passed, and 4.1 on each middle node against f4 and f3's 5.6, so the nodes still ahead lost 1.5 units each at a hop up |
| coarse cell copied from f4 and f3 node by node, ideal followers | −4.74, +2.83 | f4 left the line 10 ps before the coarse cell joined it |
| as above, f4 driver of 1 fin, followers fed from the node before at 2, 3 and 4 fins, follow switches half a fin a unit | −2.34 and −3.55, 0.00 and −1.17, +1.04 and −0.45 | at 4 fins tt read +1.57 and −1.22, where a step is 1.33 ps, because f4 now trailed the coarse line by 2.6 ps at tt while it led by 5.4 ps at ss |
| 4-fin followers, 1-fin follow switches, f4's gate path copied from a coarse line's | −0.50, +0.98 | ff read −0.56 and −1.16, where a step is 0.91 ps |
| as above with n3 and n5 at 3 fins (commit fb722f4) | −0.78, +1.25 | ff read −0.26 and −0.90, 0.99 of a step |
| n2 and n4 at 4 fins, n5 at 3 and n3 at 2 (commit 4821450) | −0.49, +1.55 | tt +1.05 and −0.05, ff +0.01 and −0.40, but D fell by up to 0.46 ps at the f4 carry at ff |
| kept: as above with f4 split into ten cells | the table below | |

A coarse cell is now a copy of f4 and f3 with one unit more on winc, so a hop swaps equal loads on every node that the
edge has still to cross. The followers are fed from the node before, so each follow net crosses with its node and
not a buffer delay later. How closely the off caps track still moves with the band, because the off load of a
follower falls as the band rises (ss holds band 0, ff band 2 or 3): stronger followers pushed ss positive and weaker
ones ff negative. Four fins on n2 and n4, three on n5 and two on n3 put every corner inside a step. Every cell's
1-fin follow switch adds the same small load whatever the cell's size, so f0 to f3, with ten cells, outweighed f4,
with five, at ff. f4 and the coarse cells now have ten and sixteen cells, and the carry onto f4 rises again. The f4 gate path is in the note
Delay line gate-line drivers at a band hop.

The hop runs of the model bench, run by hand after the bench's short and long line runs at gs_temp and its code pick
(band 7 fine 31 still on the 500 ps clock, the anchor temperatures, the g(s) sweep and the model left out), on
commit 2f33e92, schematic:

| corner, seam | hop up, rising / falling (ps) | hop down, rising / falling (ps) | hop_up_excursion_ps, hop_down_excursion_ps | mean fine step of the band (ps) |
|---|---|---|---|---|
| tt, band 1 to 2 | 0.000 / +1.131 | −0.063 / 0.000 | +1.131, −0.063 | 1.34 |
| ss, band 0 to 1 | 0.000 / −0.999 | −0.385 / +1.368 | −0.999, +1.368 | 1.94 |
| ff, band 2 to 3 | 0.000 / 0.000 | −0.006 / −0.334 | 0.000, −0.334 | 0.93 |

Every first hop after a stay now moves D of the edge in flight by under one fine step, so hop_excursion_ps reads 1.131,
1.368 and 0.334 ps at tt, ss and ff, 0.84, 0.71 and 0.36 of a step. The step is the band's mean step of D from the same
runs. The runs cover one phase, the falling edge halfway along, which was the worst of eight on the line before, and the
seam next to the 4 GHz null, on which the follower sizes were chosen. Other phases and seams were not run on the present
line.

### Model

The model's own time is almost all the ramp scenario (28 to 42 s of 30 to 44 s). A profile (perf, tt) put 74 % in
the chain's edge loop, 15 % in the Verilated controllers and 3 % in the temperature lookups. Storing each g(s)
segment's value and slope side by side for one load per lookup gave the same figures and no gain (29.9 against
27.5 s). The model was not made faster.

## Figures

All figures are from the schematic (transistor runs) or from the model on that characterisation, as marked, from
`CORNER=tt bash benches/model.sh`, then ss, then ff, run by hand one corner at a time with other benches sharing
the machine.

| figure (source) | tt | ss | ff |
|---|---|---|---|
| gs_band, gs_fine, 4 GHz null at offset 0 (schematic) | 1, 21 | 0, 23 | 3, 5 |
| offset_ps, flip gap (schematic) | +0.008 (0.96) | +0.054 (0.92) | +0.646 (0.92) |
| hop seam, rest level (schematic) | band 1 to 2, 0.029 V | band 0 to 1, 0.414 V | band 2 to 3, 0.002 V |
| hop_up_excursion_ps, hop_down_excursion_ps (schematic) | −5.250, −4.542 | −14.130, −0.809 | −3.221, −2.366 |
| far_rise_ps, far_fall_ps (schematic) | 28.529, 32.021 | 37.018, 39.547 | 22.451, 26.673 |
| D of band 0 fine 0 at −40, 25, 125 °C, rising sout (schematic) | 44.08, 47.18, 50.43 ps | 55.65, 59.75, 63.56 ps | 35.76, 38.15, 40.94 ps |
| D of band 1 fine 31 at −40, 25, 125 °C, rising sout (schematic) | 112.78, 121.00, 130.05 ps | 151.63, 162.79, 173.65 ps | 86.13, 92.20, 99.34 ps |
| D of band 7 fine 31 at gs_temp, rising sout (schematic) | 318.78 ps | 469.12 ps | 220.29 ps |
| ramp_phase_ps, limit 6 (model) | 5.473 | **7.499** | 4.351 |
| ramp_lock_losses, limit 0 (model) | 0 | 0 | 0 |
| trim_bandwidth_mhz, limit 1 (model) | **1.415** | 0.900 | **1.280** |
| calibration_failures, limit 0 (model) | 0 | 0 | 0 |
| range_flag_errors, limit 0 (model) | 0 | 0 | 0 |
| relock_cycles, stretch 200 (model) | 180 | 110 | **296** |
| hop4_wander_ps, printed (model) | 13.6 | 33.2 | 12.9 |

The model rows above were read with K = 128. K now resets to 256, and the model on the same folders reads
ramp_phase_ps 5.447, 6.610 and 4.788 and trim_bandwidth_mhz 0.592, 0.439 and 0.503 at tt, ss and ff, with every
other row as above (`crasurf-model bench --tables DIR`, the note Trim gain).

### CPU time

| part | tt | ss | ff |
|---|---|---|---|
| `# cpu_seconds after the line runs` | 79 (93) | 120 | 128 (156) |
| `# cpu_seconds after the g(s) and hop runs` | 143 (179) | 198 | 189 (234) |
| `# cpu_seconds of the model` | 31 (33) | 32 | 30 (30) |
| `# cpu_seconds` | 174 (212) | 230 | 219 (263) |

The tt and ff benches were each run twice with the same characterisation and figures, and the figures in
parentheses are the first runs', with the machine more heavily loaded.

The ngspice runs took, in seconds of analysis: the short codes 34 to 37, the long codes 39 to 45 (83 at ff, where
4 ps failed after 6 s and the run went again at 2 ps), each anchor run 11 to 21, the rest level 4 to 5, each hop
run 10 to 13, and the g(s) sweep about 55 to 60. The bench stays above the 150 s aimed at by 24 to 113 s. The cuts
left would be band 4 fine 31 (5 s, at the cost of the band scale's error at tt rising from 0.6 to 2.0 ps) and the
model's ramp, which could not be made faster here. The long codes at ff with a 3 ps step ran in 112 s, no cheaper
than the 4 ps attempt and the 2 ps run after it.

## Rows missed

### ramp_phase_ps at ss

At ss the four stages sit at band 0 fine 23 and 24 from about 50 to 125 °C, and the trim dithers between the two.
Stage 4 reads e = +5.25 ps at fine 23 and +0.01 ps at fine 24, every decision alike, and +7.50 ps on the one
decision that falls after the three stages before it step up and before it steps itself, 4 ns later (model, the
ramp scenario on the ss folder with the decisions printed around 22.61 ms). The step of 5.2 ps in e is the step of
D + τ_c at the f3 carry (fine 23 to 24), where τ_c steps by 2.8 ps with D (window bench at ss, transistors: D +2.48 ps rising,
+2.64 ps falling, τ_c +2.79 ps), against about 2.2 ps at the other codes. This is the circuit's f3 share on win,
which the note Detector error step at the f3 bit describes and leaves open. A bang-bang trim dithers across
whatever step lies at the null, so neither the logic nor the model can take it out without moving the circuit.
The band hops in the ramp are not the cause, because the largest |e| within 2 µs after each hop was 2.55 ps.

K now resets to 256, and the row reads 6.610 ps at ss (model). Each K from 128 to 1024 and two further attempts,
TRIM written per stage and the dividers started at other phases, are in the note Trim gain. None brings the row
under 6 ps at ss by design. The lowest default reading is 6.513 ps at K = 1024, and one set of divider phases read
5.817 ps where another read 6.704 ps.

### trim_bandwidth_mhz at tt and ff (met with K = 256)

With one fine step of D amplitude, a null that falls between two codes makes the code a one-step square wave, whose
fundamental is 2/π = 0.637 of the step at low frequency. With K = 128 the trim moves one step per 128 decisions, one
every 256 ns, so it follows that square wave up to about 1.3 MHz and the response falls 3 dB there: 1.415 MHz at tt and
1.280 MHz at ff (model). At ss the code's response at low frequency is 1.05 steps, and the figure reads 0.900
MHz, with lock lost at 0.2 to 0.6 MHz, which the figure leaves out. So the row is set by K, the logic's trim gain,
and by where the null falls between codes.

TRIM now resets to 8 (K = 256) in rtl/surf_ctrl.sv, and the model reads 0.592 MHz at tt, 0.439 MHz at ss and
0.503 MHz at ff, with ramp_phase_ps 5.447, 6.610 and 4.788 (up from 4.351 at ff) and every other row as before
(model, same folders). The logic bench's timings and TRIM's
reset reading follow K. Its band seam cases at tt and ff, whose null drifts half a step every 600 logic cycles, lose
lock at K = 256 (three steps one way without a reversal) and stay in as listed misses, with the same seams taken at
a quarter of that drift as new cases that pass. The note Trim gain gives the figures. Under the run rule of the
note Stage controller (a loss after more than 16 steps one way) band_seam_tt passes, and band_seam_ff stays a listed
miss only because its null stops short of the hop.

### relock_cycles at ff (stretch)

A relock searches up from all loads off, about 10 cycles for every 4 units of the null. At ff the relock after the
step from 4.8 to 3.2 GHz, whose null lies at band 4 fine 9 (105 units), takes 296 logic cycles, the return from
2.5 to 4 GHz 226 and the loss after stage 2's D was raised six steps 200 (model). This is the logic's search, which
the note Stage controller gave as open above about 70 units. A relock now starts one band below the code held at
the loss (the note Stage controller, section Relock). After 4.8 to 3.2 GHz it took 156, 112 and 204 logic cycles at
tt, ss and ff (model, on the tables of the model bench run by hand on commit e91555f, schematic), so ff still misses
the stretch row by 4 cycles, and the cases that rise in frequency set the row at tt and ff (the note on the relock
after 2.5 GHz).

## Model approximations checked at tt

The model builds the codes that were not measured and g(s) away from the sweep's code and temperature. Both were
checked once by hand at tt against transistor runs, on the folders of the earlier bench, which measured the 17 codes
at every temperature.

### D by superposition

The model keeps every measured code and builds the others as D(b, f) = D(b, 0) + k_b times the sum of band 0's
fine-bit weights set in f, with k_b taken from band b's fine 31 where it was measured and interpolated between
bands elsewhere (the note Chain model, section Characterisation folder). The built codes were compared with the window bench's table of the sign-off run
at tt (`build/signoff/crasurf/spec/window/tt/line_codes.dat`, the whole 4 GHz band 1 at a 250 ps clock and every
band end at 500 ps, 46 codes), per polarity:

```
awk -f check_d.awk build/run/model/tt/tables/line_25.dat line_codes.dat
grep -vE '^(1|4) 31 ' build/run/model/tt/tables/line_25.dat > minimum.dat
awk -f check_d.awk minimum.dat line_codes.dat
```

| codes measured by the bench | codes built | worst error of a built code | worst difference of a code measured in both |
|---|---|---|---|
| the bench's 17 (fine 31 of bands 0, 1, 4 and 7) | 34 | +0.580 ps (band 1 fine 16, falling) | 0.096 ps (band 6 fine 0) |
| the minimum 15 (fine 31 of bands 0 and 7 only) | 36 | −2.039 ps (band 1 fine 31, falling) | 0.096 ps |

A fine step is about 1.3 ps at tt, so with the minimum codes the model's D sits up to 1.5 steps short of the
transistors in band 1, the band in use at 4 GHz, and the step across a band hop seam is off by about a step. With
fine 31 of bands 1 and 4 added, the error falls to under half a step, for 2 ns more of line run a temperature. Every
band's fine 31 would give the same 0.606 ps at tt (the window bench's band ends taken as measured).

The same comparison at ss (the ss run above with the window bench's band ends of that sign-off run) gave 5.05 ps (band 3
fine 31) with the minimum codes, 2.08 ps (band 6 fine 31) with bands 1 and 4 added, and 1.67 ps (band 0 fine 17, inside the 4 GHz
band) with every band's fine 31, so at ss the fine bits of band 0 themselves add up to 1.7 ps less than they do
together. The codes measured in both differ by up to 0.71 ps there (band 1 fine 0 by 0.63 ps, at a 250 ps clock in
this bench and 500 ps in the window bench, and band 7 fine 31 by 0.71 ps). The check_d.awk
program:

```
# D of every code of the window bench's table (second file), built from the model folder's line table (first file)
# by the model's rule, per polarity: worst error of the codes built and of the codes measured in both
FNR == 1 { file++ }
/^#/ { next }
file == 1 { r[$1, $2] = $3; f[$1, $2] = $4; have[$1, $2] = 1; next }
file == 2 {
  if (!done) {
    for (k = 0; k < 5; k++) { wr[k] = r[0, 2 ^ k] - r[0, 0]; wf[k] = f[0, 2 ^ k] - f[0, 0]; sr += wr[k]; sf += wf[k] }
    for (b = 0; b < 8; b++) if (have[b, 31]) { kr[b] = (r[b, 31] - r[b, 0]) / sr; kf[b] = (f[b, 31] - f[b, 0]) / sf; anchor[b] = 1 }
    for (b = 0; b < 8; b++) if (!anchor[b]) {
      for (lo = b; !anchor[lo]; lo--) {}
      for (hi = b; !anchor[hi]; hi++) {}
      kr[b] = kr[lo] + (kr[hi] - kr[lo]) * (b - lo) / (hi - lo); kf[b] = kf[lo] + (kf[hi] - kf[lo]) * (b - lo) / (hi - lo)
    }
    done = 1
  }
  b = $1; fine = $2
  if (have[b, fine]) { er = r[b, fine] - $3; ef = f[b, fine] - $4; kind = "measured" }
  else {
    ar = af = 0
    for (k = 0; k < 5; k++) if (int(fine / 2 ^ k) % 2) { ar += wr[k]; af += wf[k] }
    er = r[b, 0] + kr[b] * ar - $3; ef = f[b, 0] + kf[b] * af - $4; kind = "built"
  }
  for (j = 0; j < 2; j++) {
    e = j ? ef : er; a = e < 0 ? -e : e
    if (a > worst[kind]) { worst[kind] = a; at[kind] = "band " b " fine " fine (j ? " falling" : " rising"); sign[kind] = e }
  }
  n[kind]++
}
END { for (kind in worst) printf "%s codes: %d, worst error %+.3f ps at %s\n", kind, n[kind], sign[kind], at[kind] }
```

### g(s) scaled by D

Away from the sweep's code and temperature the model takes g(s) = r g0(s/r), with r the ratio of D at the code and
temperature to D at the sweep's code at gs_temp, per polarity (the line's d_fall for the rise columns, d_rise for the
fall columns). The reference g0 was a sweep of the bench at tt, 25 °C, band 1 fine 22 (the code that a first run
picked, before fine 31 of bands 1 and 4 joined the codes). It was compared with four measured sweeps: two of the
window bench's sign-off run at tt (band 1 fine 21 at 4 GHz with 2 ps steps, and band 2 fine 16 at 3.2 GHz with 4 ps
steps) and two run by hand at −40 and 125 °C at band 1 fine 22, with 2 ps steps:

```
RUN_DIR=$PWD/build/run/model/tt_temps CORNER=tt bash -c '
  source benches/lib/env.sh; source benches/lib/characterise.sh
  tables=$root/build/run/model/tt
  for temp in -40 125; do
    SIGNOFF_HEADER=$tables/header_$temp.spice surf_sweep gs_$temp 1 22 250 \
      $tables/line_ends_$temp.dat $tables/line_short_$temp/lags.txt 2p
  done'
```

line_ends_TEMP.dat holds the band ends of that temperature, each band's fine 31 filled in from band 0's fine range,
which only aims the sweep. r and the null come from the bench's tables at tt (line_TEMP.dat, codes built as above). The null is where g equals τ_c
at the code and temperature plus the offset read in the same sweep, and g' there is the slope of a line fitted to
the six cycles around it. The first three cycles of every sweep are left out, because they read g several ps off.

```
awk -v r_rise=R -v r_fall=R -v target_rise=G -v target_fall=G -f gscale.awk gs_25.dat g_cycles.dat
```

| measured sweep | r (rise, fall) | worst \|Δg\| over the sweep (rise, fall) | worst \|Δg\| within 20 ps of the null | null moved in s | g' measured, Δg' (rise; fall) |
|---|---|---|---|---|---|
| band 1 fine 21, 25 °C, 4 GHz | 0.988, 0.989 | 1.13, 1.47 ps | 0.30, 0.28 ps | 0.9, 0.9 ps | 0.302, −0.001; 0.280, +0.001 |
| band 2 fine 16, 25 °C, 3.2 GHz | 1.230, 1.229 | 1.43, 1.68 ps | 0.30, 0.54 ps | 0.6, 1.6 ps | 0.301, −0.009; 0.276, −0.005 |
| band 1 fine 22, −40 °C, 4 GHz | 0.933, 0.933 | 1.32, 7.32 ps | 0.41, 0.52 ps | 1.1, 0.8 ps | 0.304, −0.001; 0.275, +0.009 |
| band 1 fine 22, 125 °C, 4 GHz | 1.069, 1.074 | 1.61, 8.65 ps | 0.79, 0.56 ps | 1.9, 0.8 ps | 0.301, −0.001; 0.285, −0.007 |

Near the null the scaled curve lies within 0.8 ps of the measured one and its slope within 0.009 (3 %), so the
model's operating point and jitter transfer follow the transistors there. The worst errors over the whole sweep lie
at s below −90 ps, where the input comes so early that sout follows it through the weak path. That delay belongs to
the surfing inverter alone and does not scale with D, and at −40 and 125 °C the falling sout edge there is off by
7.3 and 8.6 ps. The model meets that region only when an input edge arrives about 0.7 T/2 ahead of its window, as
after a large source phase step. The gscale.awk program:

```
# usage: awk -v r_rise=RATIO -v r_fall=RATIO -v target_rise=PS -v target_fall=PS -f gscale.awk REFERENCE_g_cycles MEASURED_g_cycles
# Compares g(s) scaled from REFERENCE (g = r g0(s / r)) with MEASURED, per sout polarity.
function interp(n, xs, ys, x,    k) {
  if (x < xs[1] || x > xs[n]) return "none"
  for (k = 1; k < n; k++) if (x <= xs[k + 1]) return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
  return ys[n]
}
function sortpairs(n, xs, ys,    i, j, t) {
  for (i = 2; i <= n; i++) for (j = i; j > 1 && xs[j - 1] > xs[j]; j--) {
    t = xs[j]; xs[j] = xs[j - 1]; xs[j - 1] = t; t = ys[j]; ys[j] = ys[j - 1]; ys[j - 1] = t
  }
}
# s where g first crosses the target, and the slope of a line fitted to the six points around it
function null_of(n, xs, ys, target,    k, w, i, lo, hi, sx, sy, sxx, sxy, m) {
  for (k = 1; k < n; k++) if ((ys[k] - target) * (ys[k + 1] - target) <= 0 && ys[k + 1] != ys[k]) break
  if (k >= n) { nulls = "none"; slope = "none"; return }
  w = (target - ys[k]) / (ys[k + 1] - ys[k]); nulls = xs[k] + w * (xs[k + 1] - xs[k])
  lo = k - 2; hi = k + 3; if (lo < 1) lo = 1; if (hi > n) hi = n
  sx = sy = sxx = sxy = 0; m = 0
  for (i = lo; i <= hi; i++) { sx += xs[i]; sy += ys[i]; sxx += xs[i] ^ 2; sxy += xs[i] * ys[i]; m++ }
  slope = (m * sxy - sx * sy) / (m * sxx - sx ^ 2)
}
FNR == 1 { file++ }
/^#/ { next }
$1 <= 3 { next }
file == 1 { n0r++; s0r[n0r] = $2; g0r[n0r] = $3; n0f++; s0f[n0f] = $4; g0f[n0f] = $5; next }
file == 2 { n1r++; s1r[n1r] = $2; g1r[n1r] = $3; n1f++; s1f[n1f] = $4; g1f[n1f] = $5 }
END {
  sortpairs(n0r, s0r, g0r); sortpairs(n0f, s0f, g0f); sortpairs(n1r, s1r, g1r); sortpairs(n1f, s1f, g1f)
  for (pol = 1; pol <= 2; pol++) {
    worst = 0; near = 0; m = 0
    for (k = 1; k <= (pol == 1 ? n1r : n1f); k++) {
      s = (pol == 1) ? s1r[k] : s1f[k]; g = (pol == 1) ? g1r[k] : g1f[k]
      p = (pol == 1) ? interp(n0r, s0r, g0r, s / r_rise) : interp(n0f, s0f, g0f, s / r_fall)
      if (p == "none") continue
      r = (pol == 1) ? r_rise : r_fall; sg[++m] = s; pg[m] = r * p
      e = r * p - g; if (e < 0) e = -e; if (e > worst) { worst = e; worst_s = s }
    }
    target = (pol == 1) ? target_rise : target_fall
    if (pol == 1) { null_of(n1r, s1r, g1r, target) } else { null_of(n1f, s1f, g1f, target) }
    ms = nulls; mslope = slope
    for (k = 1; k <= (pol == 1 ? n1r : n1f); k++) {
      s = (pol == 1) ? s1r[k] : s1f[k]; g = (pol == 1) ? g1r[k] : g1f[k]
      if (s < ms - 20 || s > ms + 20) continue
      p = (pol == 1) ? interp(n0r, s0r, g0r, s / r_rise) : interp(n0f, s0f, g0f, s / r_fall)
      if (p == "none") continue
      r = (pol == 1) ? r_rise : r_fall; e = r * p - g; if (e < 0) e = -e; if (e > near) near = e
    }
    null_of(m, sg, pg, target)
    printf "%s sout: %d points, worst |dg| %.3f ps at s %.1f, %.3f ps within 20 ps of the null; null s %.2f (measured) %.2f (scaled), g' %.4f (measured) %.4f (scaled), dg' %.4f\n",
      pol == 1 ? "rising" : "falling", m, worst, worst_s, near, ms, nulls, mslope, slope, slope - mslope
  }
}
```

## Planted faults

Sign-off's circuit fault on the model is `tests/faults/coarse_cell_wrong_line.patch`, which wires the first coarse
cell to the second cell's gate line, so band 1 equals band 0 and a 16-unit gap opens between band 1 fine 31 and
band 2 fine 0. Run at tt on a patched copy (`CORNER=tt bash benches/model.sh`, schematic characterisation, model
figures), calibration_failures read 1 (the 4.8 GHz cold start locked at band 2 fine 4, D 116.4 ps against a null of
89.7 ps), ramp_lock_losses 68073 and trim_bandwidth_mhz 1000000, against 0, 0 and 0.592 MHz without it. The
calibration row catches it, because that row passes at every corner without the patch. Other slips were screened on
edited copies of the clean tables with the model alone (the first coarse cell on the t3 line, c0 and c1 exchanged at
the band decoder, f4 left open), and only the chosen one was run on transistors.

`tests/faults/fine_bits_swapped.patch` is kept as a case run by hand. It is not a sign-off fault, because the row
that it moves, ramp_phase, misses at ss without it, so sign-off could not count its catch. It exchanges the inputs of the f3 and f4 gate-line inverters in the delay
line, a wiring slip that leaves every band end and every coarse cell as it was. Fine bit 3 then switches the 16-unit
loads and bit 4 the 8-unit ones, and the bench measures exactly that: at tt and 25 °C, band 0 fine 8 reads 67.45 ps
and fine 16 57.51 ps, the two swapped against the unpatched line. The model builds every code from these weights,
so D of the model's line rises by 9 units from fine 7 to 8 and from 23 to 24 and falls by 15 units from fine 15 to 16.

The bench was run at tt on a copy of the project with the patch applied (`patch -p1`, then `CORNER=tt bash
benches/model.sh`), and compared with the run without it above. Both are from the model on the schematic
characterisation.

| figure | without the patch | with the patch |
|---|---|---|
| ramp_phase_ps (limit 6) | 5.473 | 22.062 |
| ramp_lock_losses | 0 | 0 |
| trim_bandwidth_mhz (limit 1) | 1.415 | 1000000 (the response never fell 3 dB from 0.02 to 5 MHz) |
| calibration_failures | 0 | 0 |
| range_flag_errors | 0 | 0 |
| relock_cycles (stretch 200) | 180 | 1000000 (a stage never relocked) |
| hop4_wander_ps | 13.6 | 151.5 |
| cpu_seconds | 212 | 294 |

Both runs of this table were taken with the machine heavily loaded (the tt run without the patch took 174 s on
a lighter load).

The 4 GHz null (107.6 ps) falls between band 1 fine 23 and 24, which the model builds at 99.0 and 111.7 ps, so the
trim dithers across a 12.7 ps gap, and ramp_phase_ps misses its limit by 16.1 ps. trim_bandwidth_mhz missed at tt
with or without the patch while K was 128, and with K = 256 the patched folder reads 0.446 MHz, a pass. The code
pick reads the band ends only, which the patch leaves alone, so both runs swept g(s) at band 1 fine 21.

## Open

- The bench takes 174 to 263 CPU seconds a corner against the 150 s aimed at (the section on CPU time).
- ramp_phase_ps missed at ss (6.610 ps with K = 256) through the circuit's τ_c step at the f3 carry. With the fine
  bits on the middle nodes it reads 3.368, 3.841 and 2.862 ps at tt, ss and ff (sign-off run of commit 757ad17, the
  note on the f3 carry). relock_cycles misses its stretch limit at every corner there (4748, 438 and 360).
- The first band hop after a stay is measured at one phase of the period and at the seam next to the 4 GHz null
  alone (the section on the band hop). The whole model bench has not been rerun on the line with followers.
- D by superposition still errs by up to 2.1 ps at ss (band 6 fine 31) and 1.7 ps inside band 0, the band in use at
  4 GHz there, because band 0's fine bits add up to less alone than together. D from the anchors errs by up to 4.8 ps
  at band 7 at ss.
- g(s) scaled by D is off by up to 8.6 ps where the input is far early and sout follows it on the weak path.
- trim_bandwidth_mhz and hop4_wander_ps move by up to 70 % and 25 % between g(s) sweeps that agree within 0.3 ps.

## Fine bits of the band in use

The model takes every band's fine bits from band 0's, scaled to each band's measured span, and the trim-bandwidth
case drives D with a sine of one step, the step from the held code to the next. Both held on the line in the
netlist, whose bits weigh the same in every band. On the balanced line of the note on the f3 carry they did not. At
tt that line held band 3 fine 7, where the carry moves D by 0.25 to 0.32 ps (window bench) and τ_c by most of the
step of e. The model put 0.654 ps of D on that carry, and the injected sine stayed under half a step of e. The code
never answered, and trim_bandwidth_mhz read no bandwidth.

Two changes mended it on that line, in model bench runs by hand: measuring the bits of the band that the 4 GHz null
uses, on a 500 ps clock, and a sine of the band's mean step of D, (D(b, 31) − D(b, 0))/31. On a 250 ps clock
band 4's bits at ff read 21.5 and 24.0 ps against a span of 19.6 ps, so the bits must run on the slower clock. With
both changes the row read 0.438, 0.437 and 0.473 MHz at tt, ss and ff, and ramp_phase 2.44, 2.77 and 2.27 ps. With the
mean step alone it read 1.014 MHz at tt. Neither change is in this revision, because the balanced line is not, and
the item stands on the pending list as model_band_bits. On that line the planted coarse-cell fault was caught only
by the ramp and trim rows at ss, not by calibration, so the fault needs another look when the line changes.
