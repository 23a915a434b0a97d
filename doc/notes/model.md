# Chain model

The model (`build/bin/crasurf-model`, sources in `model/`) simulates the four surfing stages edge by edge, each
with its own surf_ctrl built from `rtl/surf_ctrl.sv` by Verilator. It runs the cold starts, temperature ramps,
relocks and settling runs that are too long for transistors, and it takes every number it uses from one corner's
characterisation folder. The build is in `model/model.mk`, and `make` builds the command along with crasurf-meas.

## Relations

An edge is a time and a polarity. Stage k takes the far-end edges a(n) of hop k − 1 and gives sout edges t(n).
Each relation is one function in `model/chain.cpp`.

| relation | model |
|---|---|
| window | w(n) = t(n) + D_p(code, T), with the code that holds when edge n enters the line |
| surfing | s = a(n+1) − w(n), t(n+1) = w(n) + g_p(s) |
| g at another code or temperature | g(s) = r g0(s / r), r = D_p(code, T) / D_p(gs code, gs_temp) |
| runt | a(n+2) before t(n+1) less the strong-path delay drops output n+1 and input n+2 |
| centring | winc(n) = w(n) + τ_c(code, T) |
| detector | e = t(n+1) − winc(n), late when e > offset_ps |
| far end | t(n) + far_p, and the source edge plus far_p for hop 0 |
| hop phase | φ(k, n) = n-th far-end crossing of hop k less the n-th source crossing |

The window that an input edge meets is the last window edge at or before it if that edge set sout's present level
(the window is open, s ≥ 0), or else the next window edge that will (s < 0). Window edges keep their order, as an
edge in the line can't overtake the one before it. Several edges can be in flight, so a D longer than T/2 aliases as
the transistors do. g is tabled on a uniform grid and runs on with slope 1 past both ends of the table, so an input
far ahead of its window passes on the weak path alone and a late one on the strong path. The strong-path delay is
g(s) − s at the late end of the table.

The divider gives one clk_logic edge on every eighth rising sout edge, and the controller is clocked there with the
last sampled decision. The detector samples the rising sout edge halfway through each logic cycle. New codes reach
the line code_delay_ps after the clock edge (70 ps unless stage.txt says otherwise, about the divider's delay at
tt) and apply to every edge entering the line after that. When the band changes, an edge still in the line gets D
blended from the old and new codes by the share of the line it has left, plus the hop shift of that direction
(hop_up_excursion_ps or hop_down_excursion_ps, signed, else +hop_excursion_ps up and −hop_excursion_ps down).
Temperature, D, τ_c and the g scale are updated once a logic cycle.

## Characterisation folder

`stage.txt` holds `key = value` lines.

| key | meaning |
|---|---|
| corner | tt, ss or ff (sets the scenarios' temperature, 25, 125 or −40 C) |
| cell_units | coarse cell size in fine units (24) |
| temps | characterised temperatures, rising |
| offset_ps | detector flip, e at which late changes |
| hop_excursion_ps | worst band-hop excursion, its size |
| hop_up_excursion_ps, hop_down_excursion_ps | optional, signed shift of D of an edge in flight at a hop up or down (negative shortens) |
| anchor_codes | optional, codes measured alone at the temperatures other than gs_temp, as B:F |
| gs_band, gs_fine, gs_temp, period_ps | code, temperature and period of the g(s) table |
| far_rise_ps, far_fall_ps | sout edge to the far end of its hop, per sout polarity |
| code_delay_ps | optional, clock edge to new code at the line |

`line_TEMP.dat` for every temperature holds `band fine d_rise_ps d_fall_ps tauc_ps` rows. It must measure band b
fine 0 for every band, band 0 fine 1, 2, 4, 8, 16 and 31, and band 7 fine 31. Other codes are built by
superposition: D(b, f) = D(b, 0) + k_b times the sum of the band 0 fine-bit weights set in f, with k_b from band b
fine 31 where it is measured and interpolated between bands elsewhere. A measured code keeps its measurement, and
the table is never sorted, so a line whose fine bits are out of order shows in the model. τ_c is built the same
way. D and τ_c are linear in temperature between the characterised temperatures and held beyond them.

When stage.txt gives anchor_codes, only the table at gs_temp must hold the codes above, and every other
temperature's table holds the anchor codes and nothing else. There D of every code is D at gs_temp times the ratio
of the anchors, per polarity, interpolated in D at gs_temp between the anchors and held beyond them. τ_c takes its
own ratio, interpolated in the mean of the two polarities' D. A missing anchor or a row that is not an anchor stops
the model.

When stage.txt gives held_code = B:F, with one temperature and no anchor codes, the line table holds that code
alone and every code takes its D and τ_c. Only the steps command accepts such a folder, for that code, and the bench
command refuses it. The chain bench writes one for its comparison with the settling run, because the steps scenario
holds the code.

`gs_TEMP.dat` at gs_temp holds `cycle s_rise g_rise s_fall g_fall` rows, the window bench's g_cycles.dat format,
where rise names the sout edge: a rising sout answers a falling input, and its window came from a falling sout
edge through D_fall. Only the table at gs_temp
is read. A missing, garbled or incomplete file stops the model with the file and line named.

## Commands

`crasurf-model bench --tables DIR` runs every scenario below at the corner's temperature and prints its figures
(`--only ramp,trim,calibration,tracking,relock,wander` runs some of them). Each figure's `#` line says it is from the model.

| figure | scenario |
|---|---|
| ramp_phase_ps | cold start at −40 C, then −40 to 125 C at 10 C/ms and back, 4 GHz: largest \|e\| of a sampled decision of any stage after its first lock |
| ramp_lock_losses | lock_lost rising or locked falling through the same run |
| ramp_longest_run | longest one-way run of trim steps of any stage through the same run, band hops not counted |
| trim_bandwidth_mhz | stage 1 in lock, D of one fine step amplitude at 0.02 to 5 MHz: where the code's fundamental falls 3 dB below its 0.02 MHz value |
| calibration_failures | cold starts at 3.2, 4.0 and 4.8 GHz: a case fails unless every stage locks with D within 0.15 D of the null |
| range_flag_errors | out_of_range clear through those cold starts, and set at 10 % below and above the frequencies whose null the line covers |
| tracking_lock_losses | losses of lock through the disturbances that the trim must follow: D sines of one and two fine steps at 0.1 to 1 MHz on stage 1 alone, supply 5 % down over 100 µs and back on four stages, and 4.8 to 4.3 GHz and 4.3 to 4.8 GHz on four stages, each at 3.2, 4.0 and 4.8 GHz where it names no frequency. A case that ends off the null, starts out of lock or can't run counts as a loss |
| tracking_longest_run | longest one-way run of trim steps over the same cases, band hops not counted |
| tracking_edges_lost | input edge pairs dropped as runts over the same cases, from each disturbance on |
| relock_cycles | logic cycles from a loss of lock to lock again, worst of: T/2 phase jump, D of stage 2 down 20 fine steps, 4.8 to 3.2 GHz, 3.2 to 4.8 GHz, 1 µs input stop, 2.5 GHz for 20 µs then 4 GHz |
| jump_losses_missed | stages that flag no loss of lock after 4.8 to 3.2 GHz |
| relock_null_failures | stages not locked with D within 0.15 D of the fundamental null at the end of 4.8 to 3.2 GHz and of the input stop |
| relock_false_locks | the same count at the end of 3.2 to 4.8 GHz and of 2.5 GHz then 4 GHz |
| stop_recovery_cycles | logic cycles from a stage's first logic clock after the 1 µs input stop to the lock it keeps to the end, 0 when it never leaves lock, largest over the stages |
| hop4_wander_ps | pk-pk far-end phase of hop 4 over 200 µs in lock at 4 GHz, the worse polarity |

The trim points that lose lock are left out of the bandwidth and listed. The supply ramp adds to D of every stage the
change of D + τ_c that the characterisation measured at 0.95 vdd (low_supply_pct), scaled by the ramp, and a folder
without it counts as a loss in tracking_lock_losses. Every relock case that loses lock also prints its own figure,
relock_cycles_CASE, with CASE one of phase_jump, delay_step, frequency_step, frequency_step_up, input_stop and
low_start in the order above. A case with no loss of lock prints a `#` line that says
so instead of a figure, and it counts as 0 in relock_cycles. A case that never relocks within 100 µs counts as
1000000. The figures count each stage's own logic cycles from its first loss after the event to its first lock after
that loss. A `#` line names every stage that lost lock again after relocking, with its last lock, and every stage
that set out_of_range after the event.

`--relock-trace FILE` writes the relock cases to FILE, and the model bench writes it to relock_trace.txt in its run
folder. A row is written after every logic clock that changed a stage's state, code or flags.

| column | meaning |
|---|---|
| case | case number, 1 to 6 in the order above, each headed by a `#` line with its name and event time |
| stage | 1 to 4 |
| time_us, cycle | time of the clk_logic edge and the stage's own logic cycle count |
| state | STATUS.state by name (idle, search, acquire, track, range, manual) |
| code | line code from this clock on, as B:F |
| locked, lock_lost, out_of_range | the controller's flags after the clock |
| late, e_ps | the decision that the clock took, and its e |
| runts | input edge pairs the stage has dropped as runts since the case began |

`crasurf-model hopshift --spans FILE` reads three rows of `crasurf-meas linesweep` output, D of each direction
before a band hop, across it and after it, and prints each direction's shift outside the span of the other two and
hop_shift_ps, the shift of larger size. The model bench's hop runs use it.

`crasurf-model steps --tables DIR --codes B:F[,B:F,B:F,B:F] --period-ps T --step-cycles 10,60 --step-frac 0.3
--cycles 110` holds the codes with the logic off, steps the source by +0.3·T/2 and −0.3·T/2 at the given cycles, and
prints `cycle hop polarity phi_ps` for every far-end crossing of hops 0 to 4. Cycle 0 follows 100 warm-up cycles
(`--warmup-cycles`), so the chain starts the table settled.

## Limits of the model

The far-end delays are fixed at their gs_temp values, and g at other temperatures and codes comes from scaling one
table with D. The detector is a comparison of e with one offset, without metastability or mismatch. The runt rule
replaces the inverter's swing with one threshold, and the band-hop shift is one measured value a direction applied to
every edge in flight at every hop. A D disturbance added through the chain interface moves D alone and leaves the g scale as it was.
