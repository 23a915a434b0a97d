# Trim gain

The drift trim steps fine by one when its accumulator of decisions reaches ±K, with K = 2^TRIM. TRIM resets to 8,
so K is 256 unless you write another exponent (7 to 10). At 4 GHz the logic clock runs at 500 MHz, and a trim step
then takes at least 512 ns.

## Choice of K

K sets trim_bandwidth_mhz. A null that falls between two codes makes the code a one-step square wave, and the trim,
which moves at most one step every K decisions, follows it up to a frequency that falls as K grows (the note Model
characterisation, section Rows missed). With K = 128 the row read 1.415 MHz at tt and 1.280 MHz at ff against a
limit of 1 MHz.

The model bench's scenarios were run with the controller built at each reset exponent, on the folders that
`CORNER=tt bash benches/model.sh` (then ss and ff) wrote from the schematic. The command was
`crasurf-model bench --tables DIR` at every corner, and every figure below is from the model.

| row (limit) | K = 128 (7) | K = 256 (8) | K = 512 (9) | K = 1024 (10) |
|---|---|---|---|---|
| ramp_phase_ps (6), tt / ss / ff | 5.473 / 7.499 / 4.351 | 5.447 / 6.610 / 4.788 | 5.447 / 7.501 / 4.010 | 4.794 / 6.513 / 4.013 |
| trim_bandwidth_mhz (1), tt / ss / ff | 1.415 / 0.900 / 1.280 | 0.592 / 0.439 / 0.503 | 0.247 / 0.262 / 0.308 | 0.103 / 0.104 / 0.105 |
| trim scenario frequencies that lost lock at ss, left out of the row | 0.2, 0.3, 0.4, 0.6 MHz | 0.1, 0.2, 0.3 MHz | none | none |
| relock_cycles (stretch 200), tt / ss / ff | 180 / 110 / 296 | 180 / 110 / 296 | 180 / 110 / 296 | 180 / 110 / 412 |
| ramp_lock_losses, calibration_failures, range_flag_errors (0) | 0 | 0 | 0 | 0 |
| hop4_wander_ps (printed), tt / ss / ff | 13.6 / 33.2 / 12.9 | 13.6 / 33.2 / 12.9 | 13.6 / 33.2 / 12.9 | 13.6 / 33.2 / 12.9 |

No K meets ramp_phase_ps at ss. Every K from 256 up meets every other binding row at all three corners, and 256 is
kept because it is the fastest of them. It gives the trim the most room against drift (next section), and it keeps
the relock of the 2.5 to 4 GHz case at ff at 226 cycles, where K = 1024 takes 412. At K = 1024 the code's response in
the bandwidth scenario is also erratic (at ff, gain 0.77 at 0.1 MHz and 0 at 0.2 MHz), so that figure is a poor
guide there.

At ss the stage in the bandwidth scenario lost lock at some frequencies with K = 128 and 256, and the row leaves
such frequencies out, as it always has. No stage lost lock there at tt or ff, and none at any corner with K = 512
or 1024. The cause was the loss rule of the time, which flagged three trim steps one way, while the trim follows a
one-step sine at 0.2 MHz with runs of up to 4 steps at ss. Under the run rule of the note Stage controller (a loss
after more than 16 steps one way) no frequency loses lock at any corner, and trim_bandwidth_mhz reads 0.430, 0.406
and 0.527 MHz at tt, ss and ff (model, on the tables of the model bench run by hand on commit e91555f, schematic).

## Tracking a temperature ramp

A 10 °C/ms ramp moves the null by about one fine step a millisecond (the architecture, section Logic). At K = 256
the trim can move one step every 512 ns at 4 GHz, and every 640 ns at 3.2 GHz, about 1,500 times faster than the
ramp needs. Between two steps of the ramp the dither goes up and back some 1,000 times, so tracking makes runs of
two steps at most (ramp_longest_run 2 at every corner, model, same tables), far from the 16 that would flag a loss.
In the model the ramp scenario lost no lock at any corner with K = 256 (ramp_lock_losses 0 in the table above).

Note that the architecture's figures for the least K, a bandwidth below 0.75 MHz and a step of at least 256 ns, still
hold at K = 256, where they become 0.37 MHz and 427 ns at 600 MHz.

## Logic bench

The bench around the model (`bash benches/logic.sh`) takes K from one constant in model/logic_bench.cpp, set to
the reset value, for TRIM's reset reading and for the timings that scale with K: the loss within (RUN_LIMIT + 2) K
+ 40 cycles of a jump to 3.2 GHz, the loss within (RUN_LIMIT + 3) K + 40 cycles after a push across a seam, and the
relock budget after an input stop or a phase jump. The Icarus controller bench checks that TRIM reads 8 after reset
and that the trim then steps every 256 cycles (trim_k_reset).

The cases band_seam_tt and band_seam_ff move the null half a step every 600 logic cycles (1.2 µs at 4 GHz), some
400 times as fast as the ramp. Under the rule of three steps one way both lost lock before the seam at K = 256 and
stood as listed misses. Under the run rule band_seam_tt passes. band_seam_ff keeps lock but never hops, because its
null, only 3 units past the hop code, stops short of the hop at ff (next paragraph), so it stays a listed miss with
that cause. The bench prints it as `logic: CASE MISS`, with its missed check and the cause, lists it on the line
`logic: listed misses`, counts it in `misses = N` and leaves it out of `failures`. It counts as a miss only while
the one check it misses is the hop each way, so a lost lock or any other fault in it still fails.

The cases band_seam_slow_tt, band_seam_slow_ss and band_seam_slow_ff take the same seams at a quarter of that drift,
half a step every 2,400 cycles, and pass. They move the null 9 units past each hop code, where the fast cases move it
3. At ff τ_c grows with D, so a slow null only 3 units past the hop code stops between band 3 fine 28 and 29 and never
asks for the hop. The three cases take about 0.5 CPU seconds in all.

| run | unknown_outputs | ctrl_failures, ctrl_cases | failures, misses, cases | CPU |
|---|---|---|---|---|
| `bash benches/logic.sh`, binary built, commit 77d199c | 0 | 0, 32 | 0, 1, 58 | 3 s |
| the same in a fresh copy of commit 77d199c with tests/faults/trim_clamp_off_by_one.patch applied | 0 | 0, 32 | 3, 1, 58 | 38 s |

The fault is still caught through registers_tt and k_clamp_tt.

## ramp_phase_ps at ss

At ss and from about 50 to 125 °C the four stages dither between band 0 fine 23 and 24, across the step of D + τ_c at
the f3 carry. A stage reads e = +5.25 ps at fine 23 and about 0 at fine 24. The four dithers run in lockstep, one
step every 256 logic cycles, but stages 1 and 2 step up eight logic cycles before stages 3 and 4. The first decision
of stages 3 and 4 after that reads +6.56 and +6.60 ps, the next +5.3 ps, and this comes back in every dither cycle
(model, the ramp scenario on the ss folder with every decision printed from 22.615 to 22.631 ms). The 5.25 ps comes
from the circuit. The logic can only change which stage steps first, and the model which decisions it reads. Two
further ways were tried, and neither is kept.

| attempt | ramp_phase_ps at ss (model) |
|---|---|
| K = 256 for every stage, dividers in phase (kept) | 6.610 |
| TRIM written per stage to break the lockstep: 8, 9, 8, 9 / 9, 8, 9, 8 / 8, 10, 8, 10 / 10, 9, 8, 7 | 6.682 / 7.501 / 6.656 / 7.469 |
| each stage's divider started at another of its eight phases: 0, 2, 4, 6 / 0, 4, 0, 4 / 1, 3, 5, 7 / 0, 7, 6, 5 / 0, 1, 2, 3 | 6.317 / 6.013 / 6.317 / 5.817 / 6.704 |

The TRIM writes were made through the register port at the start of the ramp, by a small program that runs the
ramp scenario on the model's chain, with the product unchanged. The divider phases were set in a copy of the model
where each stage counted its rising sout edges from another offset. Neither program is kept in the tree. The
model's dividers all start at the same phase, while a chip's start wherever reset leaves them, so the row moves by
about ±0.5 ps with a phase that no one sets. The worst of the sets tried is 6.704 ps. The lowest default reading is
6.513 ps at K = 1024, and the row still misses at ss.

## Planted faults

The logic bench still catches tests/faults/trim_clamp_off_by_one.patch (the table in the section Logic bench). For
tests/faults/fine_bits_swapped.patch the model was run at K = 256 on the tt folder that the bench wrote on a patched
copy (the note Model characterisation, section Planted fault). It read ramp_phase_ps 22.039 ps, against 22.062 ps
at K = 128, so that fault is still caught at tt. trim_bandwidth_mhz read 0.446 MHz there and relock_cycles 1000000
(model, `crasurf-model bench --tables DIR`, 31 CPU seconds).

## relock_cycles at ff

At K = 256 the worst relock at ff is still 296 logic cycles, after the step from 4.8 to 3.2 GHz, whose null lies at
105 units (model). The search dominates it, and K does not enter until lock.
