# crasurf datasheet

crasurf is a forwarded-clock repeater for a many-tile accelerator die on ASAP7. It carries a 3.2 to 4.8 GHz clock
across four wire hops with four surfing stages, and every hop attenuates fast jitter on the clock it receives. Each
stage is a self-timed DLL. Its own output, delayed by a trimmed inverter line D, opens a window against which the
next input edge is measured. An early edge is held until the window opens, and a late edge passes at the fast delay,
so each output edge is a weighted average of its input edge and the stage's own prediction. The technique follows
"A Jitter Attenuating Timing Chain" (ASYNC 2007), slides Surfing Inverter and Surfing DLL.

The design is pre-layout. Every analog figure below comes from the transistor schematic with estimated wire loads, or
from the C++ chain model fed by the schematic's characterisation, and says which. The logic is routed through the
kit's stock OpenROAD flow.

## Block diagram

```
 source -- hop 0 --> [stage 1] -- hop 1 --> [stage 2] -- hop 2 --> [stage 3] -- hop 3 --> [stage 4] -- hop 4 --> receiver

 stage k
            +----------+ sout +------------+
 in ------->| surf_inv |--+-->| hop_buffer |--> hop k (5 x RC)
       +--->|          |  |   +------------+
   win |    +----------+  +-->+------------+ win, winc        coarse[2:0], fine[4:0]
       +--------------------- | delay_line |<----------------------------+
                          |   +------------+                             |
                          +-->+------+ clk_logic, sample_en      +-----------+
                          |   | div8 |-------------------------->| surf_ctrl |
                          |   +------+             |             |   (SV)    |
                          +-->+------+<------------+ winc        +-----------+
                              | bbpd |-- late -------------------->^
                              +------+
```

| block | what it is |
|---|---|
| surf_inv | static surfing inverter: an always-on weak inverter and strong stacks enabled by win |
| delay_line | six loaded inverters from sout to win and one more to winc, a 3-bit coarse band (seven thermometer cells of 24 fine steps) and a 5-bit fine load code |
| bbpd | StrongARM bang-bang detector clocked by winc, whose hold latch takes a decision on late while sample_en is high |
| div8 | TSPC divide-by-8 that makes clk_logic (400 to 600 MHz) and the retimed sample_en |
| hop_buffer | four-inverter taper that drives the hop wire |
| surf_ctrl | SystemVerilog band search, acquisition, drift trim, lock and range flags, and register block |

Every stage inverts, because surf_inv inverts while D and the buffer do not. Rise and fall skews therefore alternate
from hop to hop instead of adding up, and hop 4 has the polarity of the source.

## Operation

For output edge n at time t(n), the window opens at t(n) + D. The next input edge arrives at s = a(n+1) − t(n) − D
relative to the window, and the output follows g(s) later, so t(n+1) = t(n) + D + g(s). In lock g(s*) = T/2 − D. With
the slope g' of g at s*, input jitter reaches the output through

    H(f) = g' / (1 − (1 − g') exp(−j π f / f_clk))

which is one at low frequency and falls to g'/(2 − g') at half the clock rate. The stage is designed for g' of 0.20 to
0.30. The detector compares the surfing output with winc, which is win delayed by one more line stage (about D/6), so
the trim parks the stage near the centre of its window.

After reset, surf_ctrl runs this sequence on its own clk_logic:

1. A cold start sets band 0, fine 0 (all loads off). A warm start (CTRL.warm) takes the PRESET codes and goes
   straight to acquisition.
2. The band search steps upward in steps of 4 units, hopping bands at equal load. At each position it waits 2 logic
   cycles, takes the majority of 8 decisions and stops at the first position that reads early. Searching upward from
   the shortest D keeps the stage off the aliases one period away.
3. Acquisition steps fine by one every two decisions, and asserts locked after four alternations.
4. The drift trim then steps fine when an up/down accumulator of decisions reaches ±K (TRIM register, K of 256 after
   reset), which keeps its bandwidth for a one-step change of D below 1 MHz. A step up from fine 29 hops to the next
   band at fine 6, and a step down from fine 2 hops to the band below at fine 25, so a hop never returns on the next
   step.
5. A trim run of more than 16 steps one way (RUN_LIMIT, band hops not counted), or a push past an end rail, clears
   locked and sets lock_lost (sticky). The run limit lies above the longest run that the trim makes while it follows
   the disturbances it must track: a change of D of one or two steps at up to 1 MHz, a 5 % supply ramp over 100 µs,
   the 10 °C/ms temperature ramp and a small change of the source frequency.
6. After a loss the search restarts one band below the code held at the loss. A relock whose first position already
   reads early, or that reaches a range end, falls back to the cold search from all loads off. A second failure of
   the cold search, or an acquisition that ends within two steps of an end-band rail, sets out_of_range, holds the
   nearer end code and retries the search every 4,096 logic cycles. out_of_range clears on lock.

You can hold a code by hand in manual mode (CTRL.manual with the PRESET codes), and restart the sequence with
CTRL.restart.

While locked, the chain follows a step of the source period of up to 10.0 % either way from 4.0 GHz, and up to
10.0 % up from 4.8 GHz (model on the schematic tables of the sign-off run of commit 380ea75, the worst corner, ff).
At ff a 12 % step up of the period from 4 GHz fails, and so does a 10 % step down of the period from 3.2 GHz,
because the null moves by more fine steps than RUN_LIMIT allows, and lock_lost is set. For a larger change, set the
source to the new frequency, then write CTRL = 0x09 (enable and restart) to every stage, and wait until STATUS reads
locked at every stage before you use the clock. Every stage then relocks from a cold search onto the fundamental
null, within 315 logic cycles in the same run, and the chain can drop a few edge pairs after the restart (up to 7 in
the model runs by hand on commit c2a772b). Without the restart, a large rise can leave a stage dithering with D past
T/2 and no loss flagged, because the logic has no clock but the stage's own output. The logic also runs on the
stage's own output, so an input stop stops it too. Every stage must be back in lock within 200 logic cycles of its
first clock after the input resumes (the logic bench's input-stop cases). Through a 1 µs stop at 4 GHz no stage left
lock in the model at any corner.

## Ports

Each stage is the subcircuit surf_stage with one surf_ctrl beside it.

| port | direction | what it is |
|---|---|---|
| in | input | clock from the previous hop's far end (or from the source through hop 0) |
| out | output | hop buffer output, which drives the next hop wire |
| c0, c1, c2 | input | coarse band code from surf_ctrl |
| f0 to f4 | input | fine load code from surf_ctrl |
| late | output | detector decision, 1 when the surfing output had not crossed at winc (D too short) |
| clk_logic | output | divided clock, 400 to 600 MHz, for surf_ctrl and the tile's logic |
| vdd, vss | supply | 0.7 V ±5 % |

| surf_ctrl port | direction | what it is |
|---|---|---|
| clk | input | clk_logic of the same stage |
| rst_n_async | input | reset, asserted asynchronously and released through a two-flop synchroniser |
| late | input | detector decision |
| coarse[2:0], fine[4:0] | output | codes to the delay line |
| locked, lock_lost, out_of_range | output | status flags, also in STATUS |
| reg_addr[2:0], reg_wdata[7:0], reg_write | input | register port, synchronous to clk |
| reg_rdata[7:0] | output | register read data |

## Registers

| address | register | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual, 2 warm, 3 restart (self-clearing) | enable 1, others 0 |
| 1 | PRESET | 7:5 coarse, 4:0 fine, used by a warm start and in manual mode | band 0, fine 16 |
| 2 | TRIM | K exponent, 7 to 10 (values outside are clamped) | 8 (K of 256) |
| 3 | STATUS | 0 locked, 1 lock_lost (write 1 to clear), 2 out_of_range, 6:4 state | 0 |
| 4 | CODES | 7:5 live coarse, 4:0 live fine | 0 |

The state field reads 0 idle, 1 search, 2 acquire, 3 track, 4 out of range and 5 manual.

## Operating conditions

| quantity | range |
|---|---|
| clock frequency | 3.2 to 4.8 GHz, 50 % duty cycle at the source |
| clock source | drives hop 0 through a hop_buffer on a clean supply, from 20 ps edges, as each stage drives its own hop |
| supply | 0.665 to 0.735 V |
| junction temperature | −40 to 125 °C, ramps up to 10 °C/ms |
| hop wire | five segments, 150 Ω and 30 fF in all, ±20 % |
| local nets | 0.15 fF each (wire_scale 1), doubled in the wire-load rows |
| passives | ideal resistors and capacitors, ±15 % |
| devices | ASAP7 low-threshold FinFETs, 20 mV threshold σ for one fin, scaled by the inverse root of the fin count |

The duty figures hold for this drive. A slower edge at stage 1's input widens the duty spread under mismatch, and a
20 ps ramp through 100 Ω straight into hop 0 can fail duty_cycle at ff.

The rows are judged at three corners, and at 4 GHz unless they say otherwise. Each block's shortest bench and the
jitter bench were also run once, by hand, at the crossings of these ranges: ss at −40 °C, ff at 0.665 V and 125 °C,
and ss and ff with the passives at the opposite extreme. Every block works there, and one stage meets
jitter_transfer with 2.67 to 2.96 ps (schematic, runs by hand on commit a7c61e5, the note on the corner crossings).

| corner | process | vdd | temperature | rscale, cscale | hopscale |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | 1.00 | 1.0 |
| ss | ss | 0.665 V | 125 °C | 1.15 | 1.2 |
| ff | ff | 0.735 V | −40 °C | 0.85 | 0.8 |

## Results

The table gives every row of the specification at tt, ss and ff, with the figure of the worse polarity or hop at
each corner. The chain rows come from the chain bench, which is the specification's two-run split: a settling run
with the delay line and divider behavioural and fitted at the corner (settle_cycles, model_error_pct) and ten
reference cycles of the whole transistor chain started in lock (hops_locked, static_error_ps, power_mw). The stage
rows come from one transistor stage at its own detector null, behind hop 0, driven as in the operating conditions,
and loaded by the next stage behind hop 1. The model rows come from the C++ model on tables that the model bench
measures on the schematic at the same corner, at −40, 25 and 125 °C.

<!-- results table: generated by doc/datasheet_table.py, do not edit by hand -->
Figures of the sign-off run of `.ci/run` on a clean clone of commit d1dae04 with an empty HOME (verdict SIGNOFF OPEN, window_margin the one failed row, on the pending list). A stretch row gates nothing. The margin is the least distance from the limit over the corners run, negative where the row is missed. The doubled-wire column gives the row's stretch twin with every wire capacitance doubled, at the corner where it runs.

| row | limit | unit | tt | ss | ff | margin | doubled wires | source | kind |
|---|---|---|---|---|---|---|---|---|---|
| lock_typical | at least 4 | hops | 4 |  |  | 0 |  | schematic, chain bench | binding |
| lock | at least 4 | hops | 4 | 4 | 4 | 0 |  | schematic, chain bench | binding |
| settling | at most 40 | cycles | 11 | 12 | 11 | 28 | tt 12 | schematic, chain bench | binding |
| window_margin | at least 10 | % of D | 7.67 | 5.67 | 7.93 | -4.33 | ff 7.98 | schematic, window bench | binding |
| band_overlap | at least 0 | ps | 9.453 | 12.71 | 5.912 | 5.91 | ff 8.112 | schematic, window bench | binding |
| static_error | -4 to 4 | ps | -0.409 | 1.021 | 0.726 | 2.98 | tt 1.182 | schematic, chain bench | binding |
| jitter_transfer | at most 3.2 | ps pk-pk | 2.624 | 2.731 | 2.824 | 0.376 | ss 2.818 | schematic, jitter bench | binding |
| supply_ripple | at most 10 | ps pk-pk |  | 8.518 |  | 1.48 | ss 9.253 | schematic, ripple bench | binding |
| duty_cycle | at most 3 | % | 2.405 | 2.396 | 2.915* | 0.085 |  | schematic, duty bench | binding |
| ramp_phase | at most 6 | ps | 2.849 | 3.815 | 2.721 | 2.19 |  | model, model bench | binding |
| ramp_lock | at most 0 | events | 0 | 0 | 0 | 0 |  | model, model bench | binding |
| power | at most 2 | mW | 1.11 |  |  | 0.89 | tt 1.484 | schematic, chain bench | binding |
| trim_closure | 1 to 16 | decisions | 16 | 16 | 16 | 0 |  | schematic and logic, trim bench | binding |
| detector_sign | at most 0 | decisions | 0 | 0 | 0 | 0 |  | schematic and logic, trim bench | binding |
| model_agreement | at most 20 | % of step | 16.42 | 6.07 | 15.11 | 3.58 |  | model against schematic, chain bench | binding |
| trim_bandwidth | at most 1 | MHz | 0.454 | 0.436 | 0.526 | 0.474 |  | model, model bench | binding |
| calibration | at most 0 | cases | 0 | 0 | 0 | 0 |  | model, model bench | binding |
| range_flag | at most 0 | cases | 0 | 0 | 0 | 0 |  | model, model bench | binding |
| logic_bench | at most 0 | checks | 0 |  |  | 0 |  | logic and model, logic bench | binding |
| logic_cases | at least 6 | cases | 58 |  |  | 52 |  | logic and model, logic bench | binding |
| reset_unknowns | at most 0 | outputs | 0 |  |  | 0 |  | logic and model, logic bench | binding |
| route_violations | at most 0 | violations | 0 |  |  | 0 |  | routed logic, flow bench | binding |
| setup_slack_slow | at least 0 | ps | 169.6 |  |  | 170 |  | routed logic, flow bench | binding |
| hold_slack_slow | at least 0 | ps | 51.52 |  |  | 51.5 |  | routed logic, flow bench | binding |
| setup_slack_fast | at least 0 | ps | 418.3 |  |  | 418 |  | routed logic, flow bench | binding |
| hold_slack_fast | at least 0 | ps | 23.64 |  |  | 23.6 |  | routed logic, flow bench | binding |
| flow_derate | at least 5 | % | 5 |  |  | 0 |  | routed logic, flow bench | binding |
| random_jitter | at most 1.5 | ps rms | 0.7096 | 0.7715 | 0.6387 | 0.729 |  | schematic estimate, noise bench | stretch |
| null_margin | at least 10 | % of D | 5.45 | 5.38 | 3.35 | -6.65 |  | schematic, window bench | stretch |
| relock | at most 200 | logic cycles | 144 | 126 | 366 | -166 |  | model, model bench | stretch |
| static_error_mismatch | at most 4 | ps | 4.103 | 5.463 | 4.346 | -1.46 |  | schematic, chain bench | stretch |

\* duty_cycle at ff: make duty-mc of commit 23d0f1d, 500 seeds at the bench's null, standard error ±0.070 %, in place of the figure of the sign-off run.
<!-- end of results table -->

window_margin is the one binding row missed, at every corner. It stands out of reach with this surfing inverter,
and the next section gives its cause and bound. The stretch rows null_margin, relock, static_error_mismatch and
window_margin_wire2x are missed too. Every figure of the table comes from the sign-off run of `.ci/run` on a clean
clone of commit 380ea75 with an empty HOME, which the sections below cite as the sign-off run.

## What bounds the open figures

### Window margin

A code must place D at least 10 % of D inside both surfing bounds at every clock from 3.2 to 4.8 GHz. The window
bench reads the bounds off g(s) of the real stage, swept at the slowest and the fastest clock of each band in use,
and the deep end of the surfing interval is the first of two limits: g' passing 0.5, or a held sout edge no longer
coming within 5 % of its rail before the next input edge. The best code reaches 7.67 % of D at tt, 5.67 % at ss and
7.93 % at ff (schematic, sign-off run). At ss held edges stop finishing first, and the worst clock is 4 GHz on band
0, read on both band 0 sweeps with the tighter bound kept at each end.

The held region of surf_inv ends where its weak path alone crosses vdd/2, so W follows the strong path's delay g(0),
which grows with the load on sout. A heavier sout therefore moves the slope's limit deeper, but it slows the
strong path's tail, so held edges stop finishing sooner. The best load of a band is where the two limits meet, and
there the margin stops near 9 % of D at both ends of the range: 9.0 % at ss and 4.8 GHz and 9.2 % at ff and 3.2 GHz
(window bench by hand on share lines graded by band, the note on the surfing window that follows D). The best graded
line raised the worst corner to 7.59 % but broke trim_closure at ff and model_agreement at ss (schematic, `.ci/run`
on a clean clone of commit 22355ff), so it is not in the netlist. About twenty sizings of surf_inv, a stronger weak path and thirteen graded and probe lines are recorded in
that note, and the row stays out of reach with this surfing inverter.

The trim parks the stage near the detector's null, not at the best code. null_margin, the null code's distance from
the nearer bound, reads 5.45, 5.38 and 3.35 % at tt, ss and ff (window bench, schematic, sign-off run). At ff the
null sits several codes above the best code, because the centring delay τ_c takes its level from a fixed cap on
winc that the tt and ss nulls set.

### Static error under detector mismatch

The static error of the chain with its calibrated codes held is −0.41, 1.02 and 0.73 ps at tt, ss and ff (reference
run of the chain bench, schematic with nominal devices, sign-off run). The detector's own mismatch offset over 20 fixed seeds, with a 20 mV
threshold σ for one fin scaled by the root of the fin count, has a σ of 1.23, 1.48 and 1.21 ps on the stage's own
edges (chain bench, schematic, sign-off run). The nominal error plus three σ is 4.10, 5.46 and 4.35 ps, over the stretch row's 4 ps. The detector keeps a
4-fin input pair, because wider pairs (12, 16 and 24 fins) cut σ but loaded sout enough to break the duty row at ff
or to move the tt code to one where model_agreement failed (the note on the detector mismatch offset).

### Hop 4 wander in lock

In lock each drift trim dithers its fine code by one step. A lasting change ΔD moves a stage's output phase by
ΔD (1 − g') / g', which is 2.3 to 4 times ΔD, and the dither of each stage adds to that of the stages before it. The
model gives hop 4's far-end phase a peak-to-peak wander of 16.4 ps at tt, 26.5 ps at ss and 11.2 ps at ff at a fixed
temperature, 200 µs in lock with every trim acting (model bench, sign-off run). The model dithers the four stages in
step, so the figure is a worst case. The far end also drifts with the buffer and wire delays, which no loop of this
design corrects. The wander is slow, one trim step every 0.5 µs or so, and you should count it in any budget that takes
the forwarded clock's phase against another clock.

![Hop 4 far-end phase in lock at tt, ss and ff (model run by hand on the model bench's schematic tables)](plots/wander.png)

### First band hop after a stay

Each line node's switched-off load caps follow that node through a small inverter of their own, so a cell that
switches on finds its cap at the node's level. When the trim hops to the next band after a long stay at one code,
the edge in flight then moves by 1.13 ps at tt, 1.37 ps at ss and 0.33 ps at ff, the larger of the hop up and the
hop down, under the mean fine step of 1.34, 1.94 and 0.93 ps (model bench, measured on the schematic line at the
seam next to the 4 GHz null, sign-off run). Before the followers a switched-off cap node rested at its leakage
level and the hop moved the edge by 10.40, 17.23 and 5.56 ps.

## Jitter transfer

One stage passes 4 ps pk-pk of sinusoidal input jitter at 500 MHz as 2.62 to 2.82 ps pk-pk at its far end
(jitter_transfer, jitter bench, schematic, sign-off run), a slope g' of 0.27 to 0.30. Against frequency the gain
follows H(f) with the stage's own slope. The measured points below take each gain from a sine fitted at the jitter
frequency to each polarity's edge times, on the line before the followers (g' of 0.294, 0.299 and 0.307 at tt, ss
and ff), and they lie within 0.013 of |H(f)| (jitter bench, schematic, runs by hand on commit f6b14b7). Four
stages in series give |H(f)|⁴ at hop 4, so 500 MHz jitter is attenuated to about a fifth.

| jitter frequency | tt | ss | ff |
|---|---|---|---|
| 250 MHz | 0.885 | 0.878 | 0.874 |
| 500 MHz | 0.667 | 0.675 | 0.688 |
| 1 GHz | 0.408 | 0.411 | 0.445 |

![Jitter transfer of one stage against frequency at tt, ss and ff (schematic, runs by hand)](plots/jitter_transfer.png)

## Random jitter

Devices are silent in a transient, so the chain's added random jitter is an estimate, not a measurement. The noise
bench takes every device's noise current from .noise at 66 bias points of one locked cycle of a stage, and the
output edge's sensitivity to charge on each timing node from 46 small charge kicks in one transient. It shapes each
source by the stage's own loop and the later stages' H(f), with g' from the kicks' decay, and sums four stages at
hop 4 from 1 MHz to 2 GHz. The estimate is 0.71 ps rms at tt, 0.77 ps at ss and 0.64 ps at ff (noise bench,
schematic estimate, sign-off run), under the stretch row's 1.5 ps. The delay line's switched loads carry most of it.
The method holds their cap nodes at the transient's voltage and so counts their switch noise in full, which
overstates that group (the note on the random jitter estimate).

| source, white part (ps rms at hop 4) | tt | ss | ff |
|---|---|---|---|
| delay line switched loads (upper estimate) | 0.599 | 0.585 | 0.574 |
| delay line inverters, gate drivers and followers | 0.287 | 0.414 | 0.213 |
| surf_inv | 0.238 | 0.267 | 0.172 |
| hop buffer | 0.052 | 0.083 | 0.038 |
| total, white and flicker | 0.710 | 0.772 | 0.639 |

Flicker noise adds under 0.05 ps in every group above 1 MHz. The detector and the divider reach the output only
through the trim's decisions, below its bandwidth.

![Phase noise at hop 4 by source at tt, an estimate from .noise and charge kicks](plots/noise.png)

## Logic implementation

surf_ctrl goes through the kit's stock OpenROAD flow on ASAP7 at a 1500 ps clock, 10 % under the period of the
600 MHz logic clock, with a 5 % early and late derate, and is timed at the slow and fast corners one at a time with
the flow's extracted parasitics. It takes 1,028 cells on 223.73 µm² of core at 51 % utilisation, routes with no
violation, and leaves 169.57 and 51.52 ps of setup and hold slack at slow and 418.28 and 23.64 ps at fast (flow
bench, routed layout, sign-off run). The register port and late are constrained as inputs synchronous to
clk_logic, and rst_n_async is a false path, because it is released through the synchroniser (the note on the logic
flow).

![Routed surf_ctrl on ASAP7](plots/layout.png)

## Tuning and lock

D spans about 54 to 317 ps at tt, 71 to 462 ps at ss and 41 to 224 ps at ff over the eight bands, and adjacent bands
overlap by 9.5, 12.7 and 5.9 ps (window bench, schematic, sign-off run). The largest fine step is 1.65, 2.32 and
1.35 ps.

![D against code at tt, ss and ff (window bench, schematic, release run of commit 6714ed4, on the line before the followers)](plots/tuning.png)

From preset codes, hop 4 settles within 2 ps of its final phase 11, 12 and 11 output cycles after a 0.3·T/2 phase
step of the source (settling run of the chain bench, schematic with the line and divider behavioural, sign-off
run). The settling run starts from all nodes at zero and steps at cycles 20 and 70, after hop 4 has settled from
the start, and its step response moves by under 0.5 ps between 1 and 0.5 ps time steps.

![Hop phases of the four-hop chain through the two source steps at tt (settling run, release run of commit 6714ed4, before the stand-ins were mended)](plots/lock.png)
