# Logic bench around the model

The logic bench closes the loops of the Verilated surf_ctrl around the chain model and checks what the controller does with them: its codes, its flags and its registers. Every stage in the model runs its own copy of rtl/surf_ctrl.sv, clocked on every eighth rising output edge, and reads late from the model's detector (late when e exceeds the stage's detector offset). The bench is model/logic_bench.cpp, built as build/bin/logic-bench by `make` (model/logic.mk).

You run it as part of the sign-off logic bench, which has no corner:

```
bash benches/logic.sh
```

The script runs the Icarus reset test (unknown_outputs) and the Icarus controller bench (ctrl_failures, ctrl_cases) first. It then calls make for build/bin/logic-bench, so that a patched copy of rtl/surf_ctrl.sv is Verilated afresh, and runs the bench on the folders in tests/cases/model/logic. Each case prints one line, `logic: CASE pass` or `logic: CASE FAIL missed [...]`, followed by what it saw. A case that fails for a known cause is a listed miss, as long as every check it misses is one of those expected for it, and otherwise it fails as any other case. It prints `logic: CASE MISS missed [...]` with its cause, appears on the line `logic: listed misses`, and counts in `misses = N` instead of in the failures. The script ends with `failures = N`, the failed checks over every case that is not a listed miss, `misses = N` and `cases = N`. A build that fails, or a bench that stops before its summary, ends the script with an error and no figure.

## Characterisation folders

The bench has no corner, so it cannot characterise the stage itself. It reads three folders, tt, ss and ff, written by tests/cases/model/logic/generate.py from figures typed in from the window bench of a sign-off run on the schematic (commit b03c869). The run and the figures are listed below.

| corner | temperature | line | g(s) | detector offset |
|---|---|---|---|---|
| tt | 25 C | band ends, fine bits of band 1 | band 2 fine 16 at 312.5 ps | 0.493 ps |
| ss | 125 C | band ends, fine bits of band 0 | band 1 fine 11 at 312.5 ps | −0.263 ps |
| ff | −40 C | band ends, fine bits of band 3 | tt curve, scaled with D | 0 (not measured) |

That run gave no g(s) at ff, so the ff folder uses the tt curve at the ff code of equal D. The fine bits of band 0 are the measured band's bit weights scaled to band 0's own span. The band-hop excursion is set to one mean fine step of band 0, the architecture's budget, and the far-end delays are nominal, because no check of the logic depends on them. The bench stops with an error when a folder lacks any band end, because the model would otherwise interpolate the missing one.

## Cases

A null below is the first load on the search path whose mean D reaches the model's null D (D + τ_c + offset = T/2), and loads are counted in units (band × 24 + fine).

| case | what it checks |
|---|---|
| cold_start_C_F | four stages at corner C and F GHz (3.2, 4.0, 4.8): every stage locks within the search and acquisition budget, stays locked for 2,000 cycles, ends within 0.15 D and within 2 units of the null, raises no flag, starts its search at 0:0, moves 1 to 4 units at equal load and never passes the null by more than 4 units |
| search_steps_ss_4.0ghz | one search at ss and 4 GHz, every move 1 to 4 units, stop within 4 units past the null, D never past T/2 |
| warm_start_below_tt, warm_start_above_ss | PRESET four steps below or above the null, then CTRL warm and restart: acquisition starts at PRESET with no search and locks within a step of the null in 30 decisions |
| range_low_ff, range_high_ss | a period 10% beyond the line's range: out_of_range within 3,000 cycles, the codes held at 7:31 or 0:0, the flag held with lock clear, and each retry 4,096 cycles after the stage entered the out-of-range state |
| range_near_rail_ss | a null at 0:2: out_of_range, never locked, held at 0:0 |
| recovery_low_ff, recovery_high_ss | out of range, then 3.2 or 4.8 GHz: lock within one retry and a search, the flag clear, the code within 2 units of the null |
| range_input_ss_5.6ghz, range_input_ff_2.8ghz | the range inputs of finding R10 in the design review of the plan, at detector offsets of −0.05 D, 0 and +0.05 D: lock within 0.15 D of the null where the line reaches it, else the flag |
| rail_drift_low_ss, rail_drift_high_ff | lock 6 units from an end rail, then move the null 10 units past it in half steps: lock_lost, then out_of_range at the end code, and no more searches than the retries allow |
| loss_relock_tt | D pushed RUN_LIMIT + 8 steps long in lock: lock_lost within (RUN_LIMIT + 3) K cycles, locked clear, one search that starts one band below the code held at the loss, moves of 1 to 4 units, relock with out_of_range clear |
| track_sine_C | one stage at 4.8 GHz and every corner, D sines of two fine steps at 0.1 and 1 MHz: no loss, no flag, no edge pair dropped, D within 0.15 D of the null at the end |
| track_supply_C | four stages at 4 GHz, supply 5 % down over 100 µs and back through the tables' low_supply_pct: the same checks on every stage, and a folder without low_supply_pct fails |
| track_4.8_to_4.3ghz_C | four stages locked at 4.8 GHz, then 4.3 GHz for 60 µs: the same checks against the 4.3 GHz null |
| loss_on_jump_C | 4.8 to 3.2 GHz in lock at every corner: lock_lost within (RUN_LIMIT + 2) K + 40 cycles (K = 256, the reset value), one search from below the code held at the loss, relock at 3.2 GHz within 0.15 D of the null |
| input_stop_C, phase_jump_C | four stages in lock at 4 GHz and every corner, then a 1 µs stop of the source or a T/2 phase step: every stage locked again within 0.15 D of the null, out_of_range never set, and after the stop every stage in lock within 200 logic cycles of its first clock after the input resumes and to the end |
| lock_lost_sticky_tt | lock_lost stays set 1,000 cycles past the relock, survives a STATUS write with bit 1 clear, clears on a 1 in bit 1, and stays clear in lock |
| manual_mode_tt | PRESET drives the line in manual mode with locked clear, a new PRESET applies at once, and leaving manual mode starts a cold search that locks |
| enable_off_on_tt | enable cleared holds the code with the state idle, enable set starts a cold search that locks |
| registers_tt | reset values, STATUS and CODES against the outputs, PRESET at every bit, CTRL readback with restart reading 0, writes to CODES and addresses 5 to 7 ignored, TRIM reading 8 at reset, TRIM writes 0, 6 to 11 and 255 reading 7, 7 to 10 and 10 |
| k_clamp_tt | TRIM 3, 7, 8, 10, 11 and 255 in lock with every decision late: RUN_LIMIT fine steps (band hops apart) exactly K = 2^TRIM (clamped to 7 to 10) cycles apart and the loss K cycles after the last |
| band_seam_C | at every corner and 4 GHz, the null moved half a step every 600 cycles from the locked code up across the seam above it and back (1:20 to 2:9 and 1:22 at tt): one hop up from fine 29 to fine 6, one hop down from fine 2 to fine 25, no hop straight back, every trim step one unit, lock kept. A listed miss at ff (below) |
| band_seam_slow_C | the same at a quarter of the drift, half a step every 2,400 cycles, with the null taken 9 units past each hop code (1:21 to 2:15 and 1:16 at tt) |
| loss_across_seam_tt | locked at 1:28 and pushed RUN_LIMIT + 8 steps short: the loss comes within (RUN_LIMIT + 3) K + 40 cycles, after RUN_LIMIT fine steps and the hop to 2:6 |
| offset_plus_ss_4.8ghz, offset_minus_ss_4.8ghz | detector offset of ±0.05 D at ss and 4.8 GHz: lock within 0.15 D of the shifted null, no flag in 3,000 cycles, mean e within 1.5 steps of the offset |

The offset cases copy the ss or ff folder into the run folder with offset_ps changed, because the model takes the detector's offset from the characterisation only.

The line now covers 5.6 GHz at ss (null near band 0 fine 8) and 2.8 GHz at ff (null near band 5 fine 7), so these inputs of finding R10 are inside the range and must lock. The cases that must set out_of_range take their periods 10% beyond the line's own range at that corner instead.

## Results

Against rtl/surf_ctrl.sv as it stands, 57 of the 58 cases pass, with 0 failed checks and 1 listed miss, band_seam_ff
(model, `bash benches/logic.sh` on commit 77d199c). Its null drifts half a step every 600 logic cycles but moves only
3 units past the hop code, and at ff, where τ_c grows with D, the trim keeps lock without asking for the hop. Under
the earlier rule of three steps one way band_seam_tt and band_seam_ff lost lock before the seam, and the note Trim
gain gives that history. band_seam_slow passes at all three corners. The whole logic bench, both Icarus benches
included, took 3 CPU seconds with its binary already built, and 38 CPU seconds in a fresh copy that built the
Verilated controller and the model.

Some figures the cases print, all from the model on the tables of tests/cases/model/logic:

| case | figure |
|---|---|
| cold starts | stage 1 locked 65 (ss, 4.8 GHz) to 297 (ff, 3.2 GHz) logic cycles after reset |
| warm starts | lock 16 cycles after the restart |
| loss_relock_tt | loss 4,297 cycles after the push, relock 70 cycles after the loss |
| loss_on_jump_tt, _ss, _ff | loss 4,149, 4,411 and 4,155 cycles after the jump, relock 136, 106 and 176 cycles after the loss |
| input_stop_tt, _ss, _ff | no stage left lock, so 0 cycles to lock after the input resumes |
| recovery | lock 2,406 (ff) and 1,673 (ss) cycles after the frequency returns, within one retry |

## Fault

tests/faults/trim_clamp_off_by_one.patch moves the upper bound of the TRIM clamp from 10 to 11. A write of 11 then wraps to exponent 7, so the trim steps every 128 decisions instead of 1,024. Applied to a fresh copy of commit 77d199c, the logic bench reports 3 failed checks and 1 listed miss in 58 cases (registers_tt reads TRIM 11 as 7, k_clamp_tt sees 128 cycles between steps and before the loss), while the Icarus controller bench reports 0 failures in 32 cases, because it writes TRIM only as 3, 9 and 12.

## Input tests

`make logic-bench-test`, part of `make test`, runs the bench on a missing folder, an unparsed offset, a stage file with no corner, a line table with a band end removed and a folder with no g(s), and passes only when the bench stops with an error and prints no summary each time.
