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

## Loss of lock and out of range

Lock is lost when tracking makes three fine steps in one direction without a reversal, or asks to step past a range end. Band hops between those steps are not counted, because at ff a hop can move D by half a fine step or less. lock_lost is then set and stays set until it is cleared through STATUS. The search restarts from all loads off.

Because every restart searches from all loads off, relock takes about 10 cycles for every 4 units of the null's load plus about 16 cycles of acquisition. In the bench a cold start locks 182 cycles after reset at a null of 64 units (cold_start_2_16) and 492 cycles after it at 188 units (cold_start_7_20), behavioural detector in Icarus. A null above about 70 units (near band 2 fine 22) therefore takes more than the 200 logic cycles of the specification's relock row. In the logic bench around the model, a relock took 120 cycles at a null of 45 units (tt, 4 GHz) and 180 cycles at 63 units (tt, 3.2 GHz), and a cold start at ff and 3.2 GHz, whose null lies at 106 units, took 295 cycles from reset (model, `bash benches/logic.sh`). It is not fixed.

out_of_range is set in three cases:
- acquisition asks to step past a range end,
- acquisition reaches its fourth reversal within two steps of a range end (band 0 fine 2 or below, band 7 fine 29 or above),
- a search fails for the second time without a lock in between, where failing means a lost lock or ACQUIRE_LIMIT steps without lock.

The codes are then held at the nearer range end (band 0 fine 0 for bands 0 to 3, band 7 fine 31 for bands 4 to 7) and the search is retried from band 0 every RETRY_CYCLES cycles. The flag clears when a retry locks.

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
| forced_loss | a 12-unit jump of the null sets lock_lost, the search relocks and the flag clears on write |
| search_steps_3_10, search_steps_7_30 | the search starts at band 0 fine 0, every move is 1 to 4 units, every band hop is at equal load past fine 29, and the search stops at the first position at or past the null (locked at band 3 fine 10, out_of_range at band 7 fine 30) |
| seam_up_acquire, seam_down_acquire | acquisition from band 2 fine 28 hops from fine 29 to band 3 fine 6 and steps next to fine 5, and from band 3 fine 3 hops from fine 2 to band 2 fine 25 and steps next to fine 26, one hop each |
| seam_up_trim, seam_down_trim | the trim, locked next to a seam, hops once when the null moves one unit across it and makes no further hop in 4,000 cycles |
| cold_start_ss_4ghz | a cold start against a null at band 0 fine 22 whose decisions are random from 7 units past the null (D past T/2 at ss and 4 GHz) locks at the null and never visits a code past fine 24 |
| registers_manual | TRIM clamping, STATUS and CODES readback, and manual mode applying PRESET |

In the bench the behavioural detector reads late while the code, in load units (band times CELL_UNITS plus fine), is below the null. The seven cases from search_steps_3_10 to cold_start_ss_4ghz fail against the previous logic (search from band 0 fine 16 in 24-unit steps, hops up from fine 27 and down from fine 4), and all 27 cases pass against this one (behavioural detector, Icarus, `make rtl-test`). Yosys maps the controller to 717 cells with no latch (generic cells, `make rtl-test`).

The variant that searched from fine 0 in 8-unit steps is gone, because the search now has one start and one step size.

## Code pick

`crasurf-meas pick` predicts the code that this logic leaves from the line table and the detector offset. It follows the same search and the same acquisition steps and hops on the predicted error, and keeps the nearer code of the last pair of acquisition. It fails wherever the logic would set out_of_range.

## Trim bench

benches/trim.sh closes one transistor stage through surf_ctrl in Icarus, using the d_cosim wrapper tests/rtl/surf_ctrl_cosim.sv. Hop 0 drives the stage from a hop buffer, as in the stage benches, and hop 1 ends at the input of the next stage, a surfing inverter whose window comes from its own output. (The first version of the bench drove hop 0 from a 16-fin inverter and gave the next stage a window from six loaded inverters; the note on the trim bench's start has the change.) The wrapper writes PRESET and then CTRL (enable, warm, restart) through the register port, four fine steps below the null. The null code is read from null_code.txt in the run folder (band and fine on one line), from NULL_BAND and NULL_FINE, or else from the code pick on the bench's own characterisation. It must name the first code that reads early. From four steps below that code acquisition locks in 16 decisions, and every code that the null is named too low adds two. CELL_UNITS defaults to 24, as does the wrapper's own parameter, to match the delay line.

The run stops when locked rises or after DECISIONS (default 20) acquisition decisions. The script prints decisions_to_lock, counted by the wrapper, and wrong_decisions, the detector decisions whose late disagrees with the sign of e = t(sout rise) − t(winc rise) where |e| exceeds 1 ps, measured by `crasurf-meas detector` from the waveforms. A run without lock prints no figure and exits with an error.

Two runs at tt (transistors, trim bench) locked in 18 decisions each, both with the null named one code too low. In both, the first decision after each step down still read early, as at the old code, because e had moved only part of the way (from −5.91 to −4.86 ps and then −4.48 ps in the second run). The pair rule ignored those decisions. A run took 592 to 765 s of CPU time with the machine shared.
