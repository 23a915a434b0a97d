# crasurf

crasurf is a forwarded-clock repeater for a many-tile accelerator die on ASAP7. Four surfing stages carry a 3.2 to
4.8 GHz clock across four wire hops, and every hop attenuates fast input jitter. Each stage is a self-timed DLL. Its
own output, delayed by a trimmed inverter line D, opens the window that the next input edge is measured against, so
an early edge is held and a late one is passed at the fast delay. The technique follows "A Jitter Attenuating Timing
Chain" (ASYNC 2007), slides Surfing Inverter and Surfing DLL.

The design is pre-layout, on the kit's low-threshold FinFET models at 0.7 V ±5% and −40 to 125 °C.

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

| block | file | what it is |
|---|---|---|
| surf_inv | spice/surf_inv.sp | static surfing inverter: an always-on weak inverter and strong stacks enabled by win, loaded by the line's band-switched share on sout |
| delay_line | spice/delay_line.sp | six loaded inverters from sout to win, one more to winc, 3-bit coarse band (seven thermometer cells) and 5-bit fine load code, with a share of every band-switched load on sout |
| bbpd | spice/bbpd.sp | StrongARM detector clocked by winc directly, whose hold latch takes a decision on late only while sample_en is high |
| div8 | spice/div8.sp | TSPC divide-by-8 that makes clk_logic and the retimed sample_en |
| hop_buffer | spice/hop_buffer.sp | four-inverter taper driving the hop, 6 fins a side on sout |
| hop_wire, surf_stage, surf_chain | spice/ | the hop RC and the levels above the leaf blocks |
| surf_ctrl | rtl/surf_ctrl.sv | band search, acquisition, drift trim, lock and range flags, register block |
| chain model | model/ | C++17 event-driven model of the four stages, each with its Verilated surf_ctrl, fed by the model bench's characterisation |

## Results

Every figure below comes from the transistor schematic (no analog layout is drawn on ASAP7) unless it says it comes
from the model or the routed logic, and names the bench that made it. The figures come from the sign-off run of
`.ci/run` on a clean clone of commit 380ea75 with an empty HOME (SIGNOFF OPEN, every failure on the pending list), the
first with the followers of the line's off load caps, the run rule of the loss of lock and the converged stand-ins of
the settling run. The release run of commit 6714ed4, on an earlier line, was SIGNOFF FAIL with window_margin the one
failed row, and window_margin still fails at every corner. The datasheet (doc/datasheet.md) gives every row from the
run of commit 380ea75. The column for doubled wires
gives the stretch rows run with every wire capacitance doubled (wire_scale = 2) in the same run, each at the one
corner where its margin is least. The
wire-load study explains each move. Rows that are not met stand on the pending list,
signoff/pending, with their figures.

### Chain and loop

The chain bench (`benches/chain.sh`) is the specification's two-run split. It finds the detector null on one stage,
fits a behavioural delay line and divider to one transistor stage at that corner and code, and runs the settling run
(surf_inv, bbpd, hop buffers and wires as transistors, line and divider behavioural) for settle_cycles. Ten reference
cycles of the whole transistor chain, started in lock at the same code, give hops_locked, static_error_ps and
power_mw. Each figure is printed with a line that names its run (the note on the two-run chain split). The trim
bench closes one transistor stage through surf_ctrl in Icarus.

| row | limit | tt | ss | ff | doubled wires, tt |
|---|---|---|---|---|---|
| code at the detector null (band, fine) | | 1, 22 | 0, 20 | 3, 8 | 1, 8 |
| lock_typical and lock, hops locked (reference run) | 4 | 4 | 4 | 4 | 4 |
| settling, hop 4 cycles after either step (settling run) | 40 | 11 | 12 | 11 | 12 |
| static_error, mean detector error of the worst hop (reference run, ps) | ±4 | −0.41 | 1.02 | 0.73 | 1.18 |
| static_error_mismatch, \|static_error\| plus 3σ of the detector over 20 seeds (stretch, ps) | 4 | 4.10 | 5.46 | 4.35 | |
| detector offset over the 20 seeds, mean and σ (detector alone on the held code's slopes, ps) | | −2.21, 1.23 | −0.80, 1.48 | −1.93, 1.21 | |
| power of the four stages (reference run, mW) | 2.0 | 1.11 | 0.96 | 1.25 | 1.48 |
| model_agreement, model against the settling run through both steps (% of the step) | 20 | 16.42 | 6.07 | 15.11 | |
| far end of every hop, 20 to 80 % rise and fall (reference run, ps) | | 7.8, 7.3 | 13.0, 11.4 | 4.9, 4.7 | |
| sout, 20 to 80 % rise and fall, distance from the rails (reference run) | | 44.1, 36.6 ps, 0.1 % | 38.3, 30.4 ps, 0.4 % | 44.6, 37.7 ps, 0.0 % | |
| trim_closure, decisions to lock from four steps off (trim bench) | 1 to 16 | 16 | 16 | 16 | |
| detector_sign, wrong decisions (trim bench) | 0 | 0 | 0 | 0 | |

model_error_pct compares the model, characterised at the held code, with the settling run's hop phases. The settling
run's stand-in line now switches on thresholds that its 1 ps time step resolves, so its step response moves by at
most 0.50 ps between 1 and 0.5 ps steps, and the run steps at cycles 20 and 70, after hop 4 has settled from its
start (the note on the two-run chain split). Both the chain bench and `make chain` pair every hop edge with the source
edge that caused it. The worst row of model_error_pct is hop 1 in the first cycle after the late step. Against the
whole transistor chain of `make chain`, run by hand at each corner on commit 6593411 (the line before the followers
of its off load caps), the model read 5.10, 8.25 and 8.45 % at tt, ss and ff, and on the present line at ss
(commit 8cad180, by hand) 6.29 % (the notes on the corner runs and on the model's agreement).
The line's power grew by about 0.1 mW a stage with the followers, whose off caps now swing every cycle.

Every hop kept the source's edge count through both ±0.3·T/2 steps at every corner, so the edge lost at ss by the
first design (the note on the lost edge at the early step) is gone. The trim reaches lock in exactly 16 decisions,
because a warm start four steps below the first code that reads early takes eight decisions to reach it and eight
more for four alternations. The trim bench drives hop 0 through a hop buffer, as the stage benches do, finds that
code on its own stage (reading the detector at the null search's code when its error lies within 1 ps), starts
exactly four steps below it, and fails when the first early decision comes anywhere else (the note on the trim
bench's start). At tt the held run read the null code as early while the loop, reaching it from below, read it
late, so the bench ran once more from four steps below the loop's own first early code.

The 4-fin detector pair leaves static_error_mismatch open at every corner. Pairs of 12, 16 and 24 fins cut the offset's
σ, but their load on sout broke the duty row at ff, or moved the tt code to one where model_agreement failed (the
note on the detector mismatch offset).

### One stage

The jitter, ripple and duty benches run one transistor stage at the detector null that each finds on the stage
itself, behind hop 0 and with the next stage's input behind hop 1 (the stage bench notes). The window bench
characterises the real stage (the window bench note).

| row or figure | limit | tt | ss | ff | doubled wires, tt, ss, ff |
|---|---|---|---|---|---|
| jitter_transfer, far-end jitter for 4 ps pk-pk at 500 MHz (ps pk-pk) | 3.2 | 2.62 | 2.73 | 2.82 | ss 2.82 |
| slope g' implied by the jitter gain | 0.20 to 0.30 | 0.27 | 0.29 | 0.30 | ss 0.30 |
| self-made jitter of the noiseless run (ps pk-pk, not a random jitter; the clean run of `make jitter`, which sign-off now leaves out, sign-off run of commit 2aad429) | | 0.02 | 0.02 | 0.06 | |
| supply_ripple, jitter added by 20 mV pk-pk at 500 MHz (ps pk-pk) | 10 | | 8.52 | | ss 9.25 |
| duty_cycle, distance of mean ± 3σ from 50 % over 20 seeds (%; at ff 2.915 ± 0.070 over 500 seeds, `make duty-mc` of commit 23d0f1d, pending duty_cycle_ff_margin) | 3 | 2.41 | 2.40 | 2.76 | |
| nominal far-end duty before mismatch, nominal_duty_pct (%) | 50 ± 0.3 (review) | 50.35 | 49.59 | 50.86 | |
| window_margin, best code's distance from the nearer bound (% of D) | 10 | 7.67 (out of reach) | 5.67 (out of reach) | 7.93 (out of reach) | ff 7.98 |
| null_margin, the null code's distance (stretch, % of D) | 10 | 5.45 | 5.38 | 3.35 | |
| band_overlap (ps) | 0 | 9.45 | 12.71 | 5.91 | ff 8.11 |
| largest fine step of D (ps) | 2.5 (budget) | 1.65 | 2.32 | 1.35 | ff 1.68 |
| largest step of the detector error e over the 4 GHz band's carries, and the mean (ps) | 1.5 × mean (plan) | 1.76, 1.41 | 2.32, 1.98 | 1.27, 0.95 | |
| detector offset in the stage (ps) | | −0.57 | −0.40 | −0.58 | |
| edges lost through the ±0.3·T/2 steps at 3.2 and 4.8 GHz | 0 | 0, 0 | 0, 0 | 0, 0 | |

The gain against jitter frequency, from a sine fit at the jitter frequency to each polarity's edge times at the stage
input and far end (`crasurf-meas sinefit`), reads 0.885, 0.667 and 0.408 at 250 MHz, 500 MHz and 1 GHz at tt, 0.878,
0.675 and 0.411 at ss and 0.874, 0.688 and 0.445 at ff, within 0.013 of |H(f)| from the g' of the 500 MHz gain
(0.294, 0.299 and 0.307). These are jitter bench runs by hand on commit f6b14b7, schematic (the note on jitter transfer
against frequency).

The noise bench (`benches/noise.sh`) estimates the chain's added random jitter at hop 4 from 1 MHz to 2 GHz, from
.noise at 66 bias points of one locked cycle of a stage and 46 charge kicks in one transient, shaped by each stage's
loop and the later stages' H(f). The estimate reads 0.710, 0.772 and 0.639 ps rms at tt, ss and ff (sign-off run of
commit 380ea75), under the 1.5 ps of the stretch row random_jitter. It is a schematic estimate from .noise and
simulated sensitivities, not a measured jitter. Most of it comes from the line's switched loads, which the method overstates
(noise_line_loads_bound on the pending list, the note on the random jitter estimate).

With doubled wires the fine code is no longer monotonic, because each load cell's wire adds the same capacitance
whatever its size: D falls by up to 0.09 ps at a fine carry at ff, the corner that sign-off runs with doubled wires,
where it fell by 1.9 ps before f4 was split into ten cells (fine_code_monotonic_wire2x on the pending list).

The window follows D, but it is short of 0.2 D plus a step at every corner, so window_margin is missed at every
corner. The window bench ends the surfing interval at the first of two limits, g' passing 0.5 or held sout edges no
longer coming within 5 % of the rail before the next input edge, and sweeps each band at its slowest and fastest
clock. At ss the finish sets every deep end, and the margin reads 5.67 %. A heavier share on sout moves
the slope's limit deeper and the finish's limit in, and where they meet the margin stops near 9 % at both ends of
the range (9.0 % at ss and 4.8 GHz, 9.2 % at ff and 3.2 GHz, window bench by hand on graded lines, schematic), so
the row stands out of reach with this surfing inverter. The best share graded by band raised the worst corner to
7.59 % but broke trim_closure at ff and model_agreement at ss (`.ci/run` on a clean clone of commit 22355ff,
schematic), so the line keeps four units of every coarse cell on sout. The note on the surfing
window that follows D records every attempt and what limits W. Every fine bit now loads the
middle nodes n2 to n5 alone, with f3 and f4 keeping their share on sout, and τ_c takes its level from a fixed cap on
winc. The largest step of e is therefore 1.17 to 1.34 times the mean step at every corner, where it was 2.2 to 2.4
times at the f3 carry on an earlier line (the note on the f3 carry, which records the eleven lines tried).

Each line node's switched-off load caps follow that node through one small inverter of their own, fed from the node
before, so a cell that switches on finds its cap at the node's level. A coarse cell copies f4 and f3 node by node,
f4 is split into ten cells, and f4's gate path copies a coarse line's. The first band hop after a stay then moves D
of the edge in flight by under one fine step at every corner, where it moved it by 10.40, 17.23 and 5.56 ps
before (the note on the model characterisation, section Band hop).

### Corner crossings

Each block's shortest bench and the jitter bench were run by hand on commit a7c61e5 (schematic) at slow and cold
(ss_cold: ss, 0.665 V, −40 °C), fast and hot at low supply (ff_hot_low: ff, 0.665 V, 125 °C), and with the passives
at the opposite extreme of the transistors (ss_rc_low: ss with rscale, cscale and hopscale at 0.85; ff_rc_high: ff
with 1.15 and 1.2). Every block works at every crossing. jitter_transfer reads 2.67 to 2.96 ps, highest at
ff_hot_low, where the slope g' it implies is 0.33, above the plan's 0.20 to 0.30 (crossing_slope_ff_hot_low on the
pending list). The line covers 75 to 155 ps at each crossing, with bands overlapping by 8.0 to 13.3 ps and a largest
step of 2.44 ps at ss_cold, and the hop's far end rises in 10.7 ps at most. The line bench's operating point failed
at ss_cold with 10 GΩ shunts and is solved with 1 GΩ (the note on the corner crossings). The window, ripple, duty,
chain, trim and model benches were not run at the crossings.

### Model

The model bench (`benches/model.sh`) measures one stage on transistors at the corner's process and supply: every
code it needs at the corner's own temperature, a few anchor codes at the other two of −40, 25 and 125 °C, g(s) at
the 4 GHz null code with the detector's flip and the far-end delay, and one band hop each way after a stay at one
code. The C++ model (model/) runs the four stages on those tables, each with its own Verilated surf_ctrl, and gives
the rows below (the notes on the chain model and on the model characterisation).

| row or figure (model) | limit | tt | ss | ff |
|---|---|---|---|---|
| ramp_phase, largest \|e\| at any detector through −40 to 125 °C and back at 10 °C/ms (ps) | 6 | 2.85 | 3.82 | 2.72 |
| ramp_lock, losses of lock through both ramps | 0 | 0 | 0 | 0 |
| trim_bandwidth, drift trim's −3 dB for one fine step of D (MHz) | 1 | 0.45 | 0.44 | 0.53 |
| calibration, cold starts at 3.2, 4.0 and 4.8 GHz not locked within 0.15 D of the null | 0 | 0 | 0 | 0 |
| range_flag, wrong out-of-range flags | 0 | 0 | 0 | 0 |
| relock, logic cycles from a loss to lock (stretch) | 200 | 144 | 126 | 366 |
| losses of lock while tracking D sines, the supply ramp and 4.8 to 4.3 GHz, and the longest trim run | 0, 16 (RUN_LIMIT) | 0, 9 | 0, 8 | 0, 14 |
| stages that flag no loss after 4.8 to 3.2 GHz, or end off the fundamental null after it or a 1 µs input stop | 0 | 0, 0 | 0, 0 | 0, 0 |
| largest step of the source period followed in lock, down and up (%; at ff a 12 % step up from 4 GHz and a 10 % step down from 3.2 GHz fail on the transistor stage, the datasheet's Operation section) | | 13.5, 18.0 | 20.0, 28.5 | 10.0, 12.0 |
| logic cycles to lock after CTRL restart, after a rise and a fall of the frequency | | 147, 193 | 89, 129 | 237, 315 |
| hop4_wander, hop 4's far end pk-pk in lock at a fixed temperature (ps) | | 16.4 | 26.5 | 11.2 |
| first band hop after a stay, shift of the edge in flight up and down (schematic, ps) | one step (budget) | 1.13, −0.06 | −1.00, 1.37 | 0.00, −0.33 |

ramp_phase is met at every corner, because the fine carries now step e evenly. On the line before it read 6.61 ps at
ss, where the trim dithered across the f3 carry (the notes on the f3 carry and on the trim gain).

A loss of lock is now the trim failing to follow: a run of more than 16 fine steps one way, or a push past an end
rail. The limit lies above the longest run of every disturbance the trim must follow (D sines of one and two steps
from 0.1 to 1 MHz, a 5 % supply ramp over 100 µs taken through D's supply sensitivity, which the model bench measures
at 0.95 vdd, the temperature ramp, and 4.8 to 4.3 GHz), and every stage flags 4.8 to 3.2 GHz. After a loss the search
restarts one band below the code held at the loss, which cut relock to 144 and 126 cycles at tt and ss. The 366 at
ff comes from the case "2.5 GHz for 20 µs, then 4 GHz", which starts below the range (relock_stretch on the pending
list). After a large rise of the frequency a stage can dither with D past T/2 and no loss flagged, which the logic
can't tell from a null, so a change beyond the tracked step takes a restart through CTRL (relock_frequency_rise on
the pending list, the notes on the stage controller and on the relock after 2.5 GHz). The
trim's K resets to 256, because with K of 128 the bandwidth read 1.4 MHz at tt. hop4_wander is the far end's wander
with every trim acting, summed over four stages that the model dithers in step, so it is a worst case. The far end
also drifts with the buffer and wire delays, which no loop corrects. The first band hop after a stay moves the edge
in flight by under one fine step at every corner, now that the off load caps follow their line nodes, and the model
takes the measured shift.

### Logic

The logic bench (`benches/logic.sh`) runs the Icarus reset test (0 unknown outputs), the surf_ctrl bench against a
behavioural detector (32 cases, 0 failed) and the bench that closes each Verilated surf_ctrl's loops around the
model on committed tables of tt, ss and ff (58 cases, 0 failed checks, 1 listed miss). The listed miss, band_seam_ff,
keeps lock under a null drifting about 400 times as fast as the ramp but never hops, because its null lies only 3
units past the hop code (logic_seam_fast_drift on the pending list).

The flow bench (`flow/run.sh`) takes surf_ctrl through the stock OpenROAD flow of FLOW_HOME on ASAP7 on one core, at a
1500 ps clock (10 % under the 600 MHz logic clock's period) with a 5 % early and late derate, and times the routed
block at the slow and fast corners, one corner at a time, with the flow's extracted parasitics. These figures come
from the routed layout of the logic with the run rule and the relock from the last code, in the sign-off run of
commit 380ea75 (the note on the logic flow).

| row (routed logic) | limit | figure |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow, hold_slack_slow (ps) | 0 or more | 169.57, 51.52 |
| setup_slack_fast, hold_slack_fast (ps) | 0 or more | 418.28, 23.64 |
| flow_derate (%) | 5 or more | 5.00 |
| cells, core area, utilisation | | 1,028, 223.73 µm², 51.0 % |
| wall and CPU time of the flow (one core, sharing the machine with the other benches) | | 343 s, 325 s |

![Routed surf_ctrl on ASAP7, drawn by doc/plots/layout.py from the flow's GDS](doc/plots/layout.png)

### Planted faults

Each planted fault is a patch in tests/faults/ that sign-off applies to a copy of the project. The first four were
caught in the sign-off run of commit 757ad17 and again, with the same figures, in the release run of commit 6714ed4. The surf_inv weak path sized like the strong stacks read out_pp_ps 3.630,
3.610 and 3.539 ps at tt, ss and ff. The coarse cell on the wrong gate line read calibration_failures 1 at tt
(model). Every hop segment given the whole hop's capacitance read 3.319 ps at ss in that run, a narrow catch, and
with the followers of the line's off load caps it reads 3.069 ps there, so the fault now aims at the settling row:
by hand on a patched copy at tt, hops 2 to 4 dropped edges through the steps and hop 4 settled in 50 cycles against
40 (the note on the wire-estimate fault). The K clamp one too high failed 3
checks of the logic bench. An earlier circuit fault on the model, two fine bits swapped, moved ramp_phase to 22 ps at
tt on the line before, and it is kept as a case run by hand. The fifth, in the layout flow of the logic, exchanges the
SDC's early and late derates. Run by hand on a patched copy of commit 1f70227 it routed with no violation and read
derate_pct −5.00, so flow_derate fails (the note on the logic flow), and the `.ci/run` of commit 8ce616f on a clean
clone caught it the same way (flow_derate −5 %).

| fault | slip | row that catches it |
|---|---|---|
| weak_path_oversized | surf_inv's weak path sized like the strong stacks | jitter_transfer |
| coarse_cell_wrong_line | the first coarse cell of the line on the second cell's gate line | calibration (model) |
| trim_clamp_off_by_one | the K exponent's clamp in surf_ctrl one too high | logic_bench |
| hop_cap_per_segment | every hop segment given the whole hop's capacitance, in the wire estimate | settling |
| derate_early_late_swapped | the SDC's early and late derates exchanged (early 1.05, late 0.95) | flow_derate |

## Using it

You need the machine's tools: ngspice 45 with the ASAP7 models under PDK_ROOT, Icarus Verilog, Verilator, Yosys, the
OpenROAD flow scripts under FLOW_HOME, Python 3, g++ and make, and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/crasurf.toml` whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on the pending list.

Two commands do all the set-up on a fresh machine:

```
make chain     # builds the measurement tool and runs the whole transistor chain at tt (CORNER=ss or ff for the others)
make test      # builds and runs the unit tests of the measurements, the model and the logic
```

`.ci/run` runs `make test` with one job a core, then the whole sign-off, and prints each bench run's CPU seconds, their
total and the CPU of the whole run, which must stay under 12,000 s on the host that runs it. `.ci/run` of commit
d799750 on a clean clone printed 13,380 s for the benches and 13,514 s for the whole run in 50 minutes of wall time on
this 8-core host, over the budget (ci_cpu_budget on the pending list). The same netlist and benches printed 30,735 s
on commit 09aec81, so this host's figure for the same work spreads by more than a factor of two from run to run. The
note on CPU time keeps the figures of every run.

| target | what it runs |
|---|---|
| make chain | benches/chain_full.sh: block characterisation, code pick, the whole four-hop transistor chain with two phase steps (about 30 CPU minutes) |
| make chain-split | benches/chain.sh, the chain bench of sign-off: characterisation, code pick, fit run, settling run, ten transistor reference cycles and 20 detector mismatch seeds |
| make chain-stepcheck | benches/chain_stepcheck.sh: after make chain-split, the transistor chain through the first step against the settling run |
| make chain-settle-steps | benches/chain_settle_steps.sh: after make chain-split, the settling deck again at 2, 1 and 0.5 ps steps, and the largest move of the hop phases between them |
| make standin-steps | benches/standin_steps.sh: the behavioural delay line alone at five places on the time grid, at 2, 1 and 0.5 ps steps |
| make trim | benches/trim.sh: one transistor stage closed through surf_ctrl in Icarus (d_cosim) |
| make coldstart | the same stage and logic cold-started from all loads off (CORNER=ss PERIOD_PS=208 for ss at 4.8 GHz) |
| make window | benches/window.sh: D over the band in use and the band ends, g(s) of the real stage at the slowest and fastest clock of each band, surfing bounds (deep end where g' passes 0.5 or held edges stop finishing) and margins at five frequencies, sout's swing at the best code, the detector offset in the stage, the step of e at every fine carry, one stage through both source steps at 3.2 and 4.8 GHz |
| make model | benches/model.sh: the stage characterised at −40, 25 and 125 °C in three workers, then the chain model's scenarios |
| make logic | benches/logic.sh: the Icarus reset test, the surf_ctrl bench and the logic bench around the model |
| make chain-agreement | benches/chain_agreement.sh: the model against a recorded `make chain` run (CHAIN_DIR) |
| make chain-behavioural | benches/behavioural.sh: the chain with behavioural stand-ins; SWAP="surf_inv bbpd" puts transistor blocks in |
| make line, surf, pd, div, hop | block benches: D against code, g(s), detector offset, divider timing, hop far-end edge |
| make jitter | benches/jitter.sh: one transistor stage at its detector null between hop 0 and the next stage, with and without 4 ps pk-pk input jitter at 500 MHz (sign-off runs the jittered stage alone); JITTER_MHZ=250 or 1000 sets another jitter frequency, and the sine-fit gain is printed beside the rows |
| make ripple | benches/ripple.sh: the same stage with and without 20 mV pk-pk at 500 MHz on its own supply, at two ripple phases |
| make duty | benches/duty.sh: the same stage under 20 fixed mismatch seeds in four workers, far-end duty cycle |
| make duty-mc | the duty bench with 500 seeds at ff (DUTY_MC_CORNER for another corner), about 20,000 CPU seconds, beyond CI's budget; its printout stays in build/run/duty-mc (the note on the duty cycle at ff under mismatch) |
| make noise | benches/noise.sh: one transistor stage at its detector null, .noise at 66 bias points of the locked cycle and 46 charge kicks in one transient, combined into the random-jitter estimate at hop 4 |
| make flow | flow/run.sh: the stock OpenROAD flow of surf_ctrl on ASAP7 to a routed block on one core, then its timing at slow and fast with the 5 % derate (about 3.5 CPU minutes) |
| make crossings | benches/crossings.sh: the line, surf, pd, div, hop and jitter benches at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high, two at a time (about 2,000 CPU seconds, the note on the corner crossings) |
| make plots | the tuning and lock plots from the last sign-off run's bench folders |
| make signoff | the whole sign-off run |

Runs by hand write into build/run/BENCH/CORNER. Under signoff the benches use the header and netlist that signoff
gives them.

## Plots

The plots are drawn by doc/plots/plot.py, doc/plots/noise.py and doc/plots/layout.py, which need matplotlib from PyPI
(and the klayout module of PYTHON_EXE for the layout). The tuning and lock plots come from the bench folders of the
release run of commit 6714ed4 (schematic). The tuning plot reads the window bench's line table at each corner (every
band end, and the whole band in use at 4 GHz), and the lock plot the chain bench's settling run at tt, with the line
and divider behavioural and the other blocks transistors.

![D against code at tt, ss and ff](doc/plots/tuning.png)

![Hop phases of the four-hop chain through the two source steps at tt](doc/plots/lock.png)

The first cycles of the lock plot are the start from all nodes at zero, before the first source step. Hops 2 to 4
settle a few ps from their final phase after the first step, an offset of the settling run that stands on the
pending list (settling_run_offset).

The jitter transfer plot draws |H(f)| from each corner's g' with the sine-fit gains at 250 MHz, 500 MHz and 1 GHz
(jitter bench, schematic, runs by hand on commit f6b14b7). The wander plot draws hop 4's far-end phase in lock at
4 GHz from the model on the model bench's tables, run by hand at each corner. The noise plot gives the random-jitter
estimate at hop 4 by source at tt (noise bench, run by hand on commit 1f05cbe, a schematic estimate).

![Jitter transfer of one stage against frequency at tt, ss and ff](doc/plots/jitter_transfer.png)

![Hop 4 far-end phase in lock at tt, ss and ff (model)](doc/plots/wander.png)

![Phase noise at hop 4 by source at tt, an estimate from .noise and charge kicks](doc/plots/noise.png)

## Documents

- doc/datasheet.md: the user guide and datasheet, with every row at tt, ss and ff, its margin and its source.
- doc/design_review.rst: the design review of the plan, with the test or run that covers each finding.
- doc/wire-load.md: every margin with every wire capacitance doubled, and why each moves.
- doc/notes/: one note for each design failure met, with its cause and fix, and the block notes.
