# Stage controller

surf_ctrl (rtl/surf_ctrl.sv) sets the coarse band and fine code of one surfing stage from the detector's late decisions. It runs on the stage's own clk_logic and takes one decision per cycle, because div8 fires the detector once every eight output cycles. The reset is asserted asynchronously and released through a two-flop synchroniser, so you must wait two clk_logic edges after rst_n_async rises before a register write takes effect.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | clk_logic of the stage |
| rst_n_async | in | 1 | reset, active low |
| late | in | 1 | detector latch output, 1 when D is too short |
| coarse | out | 3 | band 0 to 7, binary |
| fine | out | 5 | fine code 0 to 31, binary |
| locked | out | 1 | acquisition has ended in lock and tracking runs |
| lock_lost | out | 1 | sticky, set when tracking loses lock |
| out_of_range | out | 1 | the null lies at or beyond an end of the range |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 8 | write data |
| reg_write | in | 1 | write strobe, sampled on clk |
| reg_rdata | out | 8 | read data, combinational from reg_addr |

| parameter | default | meaning |
|---|---|---|
| CELL_UNITS | 24 | fine units in one coarse cell |
| HOP_UP | 29 | fine code from which a step up hops to the next band |
| HOP_DOWN | 2 | fine code from which a step down hops to the band below |
| ACQUIRE_LIMIT | 48 | acquisition steps before the search counts as failed |
| RUN_LIMIT | 16 | longest one-way run of trim steps that tracking may make, band hops not counted |
| RETRY_CYCLES | 4096 | cycles between retries while out_of_range is set |

The defaults match the delay line in spice/delay_line.sp (24-unit cells). Elaboration stops with an error if HOP_UP, HOP_DOWN and CELL_UNITS leave no hysteresis, that is if a hop could land on a code from which the next step in the other direction hops back.

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual, 2 warm, 3 restart (self-clearing, reads 0) | enable set |
| 1 | PRESET | 7:5 coarse, 4:0 fine | band 0, fine 16 |
| 2 | TRIM | K exponent, writes below 7 or above 10 are clamped | 8 |
| 3 | STATUS | 0 locked, 1 lock_lost (write 1 to clear), 2 out_of_range, 6:4 state | 0 |
| 4 | CODES | 7:5 coarse, 4:0 fine, live | band 0, fine 0 |

The state field reads 0 (idle), 1 (search), 2 (acquisition), 3 (tracking), 4 (out of range) or 5 (manual). Because enable is set at reset, a stage starts its cold search on its own, which it must do since the tile's logic takes its clock from this chain.

## Operation

A cold start sets band 0 fine 0 (all loads off) and searches upward 4 load units at a time. At each position the controller lets two cycles pass, takes eight decisions and moves on while five or more of them read late. It stops at the first position that does not, or at band 7 fine 31. A move that would take fine past 29 goes to the next band at equal load, so band b fine f becomes band b+1 fine f + 4 − 24 (band 0 fine 28 becomes band 1 fine 8). D therefore never passes the null by more than 4 units, which keeps the loop away from the alias one period up and out of the region past T/2 where a stage drops edges and its decisions mean nothing. At ss and 4 GHz the null lies near band 0 fine 22, and the search stops at fine 24. The search visits up to 51 positions, about 10 cycles each, so a null at the top of band 7 takes about 510 cycles to reach.

Acquisition then moves fine by one step for every two decisions, acting on the second decision of each pair. The first decision after a step can come from an edge that was already in the line when the code changed, or from an error that has not settled yet, so it is ignored. Lock is asserted at the fourth reversal of the step direction. From four steps below the null this takes 16 decisions. A warm start (CTRL.warm with restart, or enable with warm set) loads PRESET and goes straight to acquisition.

While locked, every decision adds one to or takes one from an accumulator, and fine moves one step when the sum reaches K = 2^TRIM (128 to 1024), after which the sum restarts from zero. K resets to 256, which keeps the trim's one-step bandwidth under 1 MHz at every corner (the note Trim gain).

## Band hops and range ends

A step up from fine 29 in bands 0 to 6 moves to fine 6 of the next band, and a step down from fine 2 in bands 1 to 7 moves to fine 25 of the band below. Both swap one coarse cell against equal fine units, so D moves by one step. The landing codes lie far from the other hop code, so the next step in the other direction stays in the new band and a trim dithering at a seam makes one hop, not one at every step. Acquisition and tracking make the same hops. Band 0 never hops down and band 7 never hops up, so only band 0 fine 0 and band 7 fine 31 are range ends.

## Loss of lock

A loss of lock means that the trim has failed to follow the null, not that it is busy. Tracking counts the fine steps
of each run in one direction, and lock is lost when a step would make that run longer than RUN_LIMIT, or when a
step asks to go past a range end (band 0 fine 0 down or band 7 fine 31 up). Band hops are not counted, because at
ff a hop can move D by half a fine step or less (the note on the false loss of lock at an ff band seam). lock_lost
is then set and stays set until it is cleared through STATUS.

RUN_LIMIT is set from the disturbances that tracking must follow without a loss. The model bench runs each of them
and prints the longest one-way run it gives (tracking_longest_run and ramp_longest_run, the note Chain model). The
figures below come from the model of this logic, run with `crasurf-model bench` on the tables that
`CORNER=tt bash benches/model.sh` (then ss and ff) wrote by hand on commit e91555f from the schematic. No stage lost
lock or dropped an edge in any of these runs.

| disturbance (model) | tt | ss | ff |
|---|---|---|---|
| D sine of one fine step, 0.1 to 1 MHz, at 3.2, 4.0 and 4.8 GHz | 3 | 4 | 3 |
| D sine of two fine steps, 0.1 to 1 MHz, at 3.2, 4.0 and 4.8 GHz | 4 | 8 | 5 |
| supply 5 % down over 100 µs and back, at 3.2, 4.0 and 4.8 GHz | 2 | 2 | 2 |
| −40 to 125 °C at 10 °C/ms and back, 4 GHz | 2 | 2 | 2 |
| 4.8 to 4.3 GHz and 4.3 to 4.8 GHz | 9 | 7 | 14 |

The same scenario with the logic of commit d87dfd5, which flagged a loss on three steps one way, read
tracking_lock_losses 77, 133 and 71 at tt, ss and ff, from the sines at 0.1 to 0.3 MHz and both frequency steps
(model, same tables, that logic built outside the tree with this scenario).

The frequency step at ff sets the limit. Its null moves 14 fine steps, about 12 ps of D at about 0.9 ps a step,
while the same step moves 7 steps at ss, where a step there is about 1.8 ps. RUN_LIMIT = 16 leaves two steps of
margin over the 14 at ff, for a null that falls elsewhere between two codes or a table that differs by a step. A
two-step sine at ss and 4.8 GHz gives 8, half the limit.

A loss after a run of 16 steps takes at least 17 K decisions, 4,352 logic cycles at K = 256 (8.7 µs at 4 GHz). A
4.8 to 3.2 GHz jump moves the null by 27 to 61 units and is flagged by every stage at every corner in the model.

Note that no run limit tells every frequency rise from tracking. After 3.2 to 4.8 GHz at ss and ff the trim walks
5 or 6 steps down and then dithers at a code whose detector error is under 1 ps, while D + τ_c lies 40 to 47 ps past
T/2 (model). The note on the relock after 2.5 GHz traces it. The rule of three steps one way lost lock there and
searched from all loads off, but it also lost lock on a one-step sine at ss. A change of that size is made with a
restart (section Frequency changes).

## Relock

After a loss the search starts one band below the code held when the loss was flagged, at the same fine code, or at
band 0 fine 0 from band 0. The loss is not a failed search, so restarts is not counted. The search then climbs as a
cold search does, and acquisition and lock follow as usual. A relock from the last code saves the climb from all
loads off, which took 296 logic cycles at ff after 4.8 to 3.2 GHz. That relock now takes 156, 112 and 204 logic
cycles at tt, ss and ff, and at ff it climbs 18 positions from band 2 fine 18 to band 5 fine 18 (model, same tables
as above). Every stage ends within 0.15 D of the fundamental null at every corner (relock_null_failures 0).

Two guards keep the relock off an alias:
- If the first position of the relock reads early, the start may lie past the null, or past T/2 where the
  decisions do not point at the null. The search then starts again from all loads off, and this is not counted as a
  failure either.
- If the relock's acquisition asks to step past a range end, or would lock within two steps of one, the relock has
  failed. It counts as the first failure and a cold search from all loads off follows, so only a cold search can set
  out_of_range.

A relock whose acquisition runs out of ACQUIRE_LIMIT steps is also a first failure, followed by the cold search.

An input stop also stops clk_logic, because it comes from the stage's own output, so the logic can't see the stop.
It is tested as recovery. Every stage must be in lock within 200 logic cycles of its first clock after the input
resumes, and stay in lock (logic bench, input_stop_C). In the model no stage left lock through a 1 µs stop at 4 GHz
at any corner, so the count read 0 (stop_recovery_cycles), and every stage ended within 0.15 D of the null.

## Frequency changes

While locked, the chain follows a small step of the source period with no loss of lock and no lost edge. The
datasheet's Operation section gives the step and where it fails. A larger step trips the run rule, so RUN_LIMIT sets
the range, and ff, whose fine step is the shortest in ps, sets the figure. In the model a fall of any size from 4.8
or 4.0 GHz then relocks onto the null by itself, and so does any rise from 4.0 GHz. A rise from 3.2 GHz of more than
about 20 % of the period does not, and at ss a rise to 4.8 GHz leaves stage 1 dithering past T/2 with no loss
flagged (the note on the relock after 2.5 GHz, section Under the run rule).

Every change past the tracked step is therefore made with a restart. Once the source runs at the new frequency,
you write CTRL = 0x09 (enable and restart) to every stage, and each stage searches from all loads off on its next
logic clock. Wait until STATUS reads locked at every stage before you use the chain's clock again. The datasheet's
Operation section gives the time that the relock takes after the write.

## Out of range

out_of_range is set in three cases:
- a cold search's acquisition asks to step past a range end,
- a cold search's acquisition reaches its fourth reversal within two steps of a range end (band 0 fine 2 or below,
  band 7 fine 29 or above),
- a search fails for the second time without a lock in between, where failing means ACQUIRE_LIMIT steps without
  lock or a relock that reaches a range end.

The codes are then held at the nearer range end (band 0 fine 0 for bands 0 to 3, band 7 fine 31 for bands 4 to 7) and
the search is retried from band 0 every RETRY_CYCLES cycles. The flag clears when a retry locks.

## Tests

`make -f rtl/rtl.mk rtl-test` (part of `make test`) runs the reset test, the behavioural-detector bench, Verilator lint and a Yosys synthesis that fails on any latch. The bench runs for 24-unit cells, as the line has them, and again for 16-unit cells to check that every hop follows CELL_UNITS at equal load. The reset test prints `unknown_outputs = N`, and the bench prints one line per case and ends with `N passed, N failed`. The logic bench of the sign-off run (benches/logic.sh) runs the 24-unit bench.

| case | what it checks |
|---|---|
| cold_start_B_F | a cold start locks within one step of a null at band B fine F (five nulls across the range) |
| warm_start_below, warm_start_above | a warm start four steps off locks within one step, in 16 decisions from below and 18 from above |
| acquire_band_hop | acquisition from band 3 fine 8 hops down to a null at band 2 fine 14 |
| range_high, range_low | a null beyond band 7 fine 31 or below band 0 fine 0 sets out_of_range with the codes at that end |
| range_near_rail | a null at band 0 fine 1 sets out_of_range |
| range_retry | the retry locks once the null is back at band 3 fine 10, and the flag clears |
| no_convergence | a detector that alternates every 40 decisions runs out of acquisition steps twice and sets out_of_range |
| drift_band_hop | a null moving up one unit every 2,000 cycles keeps lock through a band hop |
| drift_up_from_band_0, drift_down_from_band_7 | drift out of an end band hops like any other band and keeps lock |
| trim_k_reset | TRIM reads 8 after reset, and the trim steps every 256 cycles |
| trim_k_512 | with TRIM at 9 the trim steps every 512 cycles |
| track_run_limit | a move of the null by RUN_LIMIT units is tracked with no loss and no search |
| forced_loss | a move of RUN_LIMIT + 8 units from a lock at band 2 fine 15 sets lock_lost after RUN_LIMIT fine steps and one hop, RUN_LIMIT + 1 units up, the relock starts one band below that code, locks with no further search and no restart counted, and the flag clears on write |
| relock_band_0 | a loss in band 0 relocks from band 0 fine 0 |
| relock_start_early | a relock whose first position reads early goes to band 0 fine 0 on its next move and locks, with no restart counted |
| relock_then_cold | a relock that runs out of acquisition steps is followed by one cold search, whose failure sets out_of_range |
| relock_top_rail | a relock that climbs to band 7 fine 31 is followed by a cold search, which sets out_of_range at band 7 fine 31 |
| search_steps_3_10, search_steps_7_30 | the search starts at band 0 fine 0, every move is 1 to 4 units, every band hop is at equal load past fine 29, and the search stops at the first position at or past the null (locked at band 3 fine 10, out_of_range at band 7 fine 30) |
| seam_up_acquire, seam_down_acquire | acquisition from band 2 fine 28 hops from fine 29 to band 3 fine 6 and steps next to fine 5, and from band 3 fine 3 hops from fine 2 to band 2 fine 25 and steps next to fine 26, one hop each |
| seam_up_trim, seam_down_trim | the trim, locked next to a seam, hops once when the null moves one unit across it and makes no further hop in 4,000 cycles |
| cold_start_ss_4ghz | a cold start against a null at band 0 fine 22 whose decisions are random from 7 units past the null (D past T/2 at ss and 4 GHz) locks at the null and never visits a code past fine 24 |
| registers_manual | TRIM clamping, STATUS and CODES readback, and manual mode applying PRESET |

In the bench the behavioural detector reads late while the code, in load units (band times CELL_UNITS plus fine), is below the null. The seven cases from search_steps_3_10 to cold_start_ss_4ghz failed against an earlier logic (search from band 0 fine 16 in 24-unit steps, hops up from fine 27 and down from fine 4). track_run_limit, forced_loss, relock_start_early and relock_then_cold fail against the rule of three steps one way with a search from all loads off, and relock_top_rail fails against a relock that may set out_of_range itself. All 32 cases pass against this logic, for 24-unit and for 16-unit cells (behavioural detector, Icarus, `make -f rtl/rtl.mk rtl-test`). Yosys maps the controller to 787 cells with no latch (generic cells, `make -f rtl/rtl.mk rtl-test`), from 717 under the rule of three steps. The routed flow met every flow row on this logic (the note Logic flow on ASAP7).

The variant that searched from fine 0 in 8-unit steps is gone, because the search now has one start and one step size.

## Code pick

`crasurf-meas pick` predicts the code that this logic leaves from the line table and the detector offset. It follows the same search and the same acquisition steps and hops on the predicted error, and keeps the nearer code of the last pair of acquisition. It fails wherever the logic would set out_of_range.

## Trim bench

benches/trim.sh closes one transistor stage through surf_ctrl in Icarus, using the d_cosim wrapper tests/rtl/surf_ctrl_cosim.sv. Hop 0 drives the stage from a hop buffer, as in the stage benches, and hop 1 ends at the input of the next stage, a surfing inverter whose window comes from its own output. (The first version of the bench drove hop 0 from a 16-fin inverter and gave the next stage a window from six loaded inverters; the note on the trim bench's start has the change.) The wrapper writes PRESET and then CTRL (enable, warm, restart) through the register port, four fine steps below the null. The null code is read from null_code.txt in the run folder (band and fine on one line), from NULL_BAND and NULL_FINE, or else from the code pick on the bench's own characterisation. It must name the first code that reads early. From four steps below that code acquisition locks in 16 decisions, and every code that the null is named too low adds two. CELL_UNITS defaults to 24, as does the wrapper's own parameter, to match the delay line.

The run stops when locked rises or after DECISIONS (default 20) acquisition decisions. The script prints decisions_to_lock, counted by the wrapper, and wrong_decisions, the detector decisions whose late disagrees with the sign of e = t(sout rise) − t(winc rise) where |e| exceeds 1 ps, measured by `crasurf-meas detector` from the waveforms. A run without lock prints no figure and exits with an error.

Two runs at tt (transistors, trim bench) locked in 18 decisions each, both with the null named one code too low. In both, the first decision after each step down still read early, as at the old code, because e had moved only part of the way (from −5.91 to −4.86 ps and then −4.48 ps in the second run). The pair rule ignored those decisions. A run took 592 to 765 s of CPU time with the machine shared.
