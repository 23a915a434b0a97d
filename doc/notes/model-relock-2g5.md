# Relock after 2.5 GHz

The last relock case of the model bench holds the source at 2.5 GHz for 20 µs and then switches it to 4 GHz. At
2.5 GHz every stage locks on a long code inside the line's range (band 4 fine 20 at tt, D about 187 ps), so
out_of_range stays clear, as it should. At 4 GHz that code puts D + τ_c about 77 ps past T/2. A stage leaves it
only when the drift trim has made three steps one way, which is a loss of lock, and the search then climbs from all
loads off to the first position that reads early (the note Stage controller). From all loads off to the 4 GHz null
at band 2 fine 9 takes 176 logic cycles at tt, yet the case read 4748 in the sign-off run.

## What was run

The relock scenario was run with `crasurf-model bench --tables DIR --only relock --relock-trace FILE` on copies of
the tables that the model bench wrote from the schematic in the sign-off run of commit d1aff78, at tt, ss and ff.
The model was built from the commit that adds this note, with rtl/surf_ctrl.sv unchanged. It printed the same relock
figures as the sign-off run at every corner. `CORNER=tt bash benches/model.sh` was also run once on the same commit.
It wrote tt tables identical to the sign-off run's and printed the same figures, with relock_cycles at 4748. The
pulse widths at the hops' far ends came from the chain's crossings in the same case, read by a short program outside
the tree.

No transistor run was made. The dropped edges below come from the model's runt rule alone (the note Chain model,
section Limits of the model), and whether the transistor stage drops the same edges past T/2 was not checked.

Every figure in this note is from the model. Each stage's logic clock comes from its own sout, so each stage's
cycles are counted on its own clock.

| case | tt | ss | ff |
|---|---|---|---|
| relock_cycles_phase_jump | no loss | no loss | no loss |
| relock_cycles_delay_step | 152 | 70 | 266 |
| relock_cycles_frequency_step | 236 | 130 | 360 |
| relock_cycles_input_stop | no loss | no loss | no loss |
| relock_cycles_low_start | 4748 | 438 | 274 |
| relock_cycles, largest | 4748 | 438 | 360 |

## Trace at tt

The switch to 4 GHz is at 20.000 µs.

| stage | code before the switch | loss (cycle, µs, from) | after the loss | lock (cycle, µs, code) | cycles |
|---|---|---|---|---|---|
| 1 | 4:20 | 6993, 21.486, 4:18 | search to 2:12, acquisition | 7169, 21.838, 2:8 | 176 |
| 2 | 4:20 | 7481, 23.205, 4:19 | search to 2:12, acquisition | 7657, 23.557, 2:8 | 176 |
| 3 | 4:20 | 6787, 22.148, 4:21 | search to 5:28, failed acquisition, out of range, search to 2:12, acquisition | 11535, 31.943, 2:8 | 4748 |
| 4 | 4:19 | 6993, 22.851, 4:21 | search to 2:12, acquisition | 7169, 23.380, 2:8 | 176 |

The 4748 cycles are stage 3's. Its own trace reads as follows.

| µs | cycle | state, code | what happens |
|---|---|---|---|
| 22.148 | 6787 | search, 0:0 | loss of lock from 4:21, while stage 2 still tracks at 4:21 |
| 22.488 | 6957 | search, 2:20 | still late (e 14.9 ps), where a clean 4 GHz input reads early at 2:12 |
| 22.608 to 22.648 | 7017 to 7027 | search, 3:20 to 3:24 | from here the stage drops one input pair in every output cycle and runs at 2 GHz |
| 23.168 | 7157 | search, 5:28 | the first position that reads early, D 227 ps against the 2 GHz null of 234 ps |
| 23.205 | | | stage 2 loses lock and starts its own search |
| 23.207 to 23.399 | 7167 to 7263 | acquire, 5:28 to 7:28 | every decision late (e 134 to 74 ps), 48 steps without a reversal |
| 23.401 | 7264 | range, 7:31 | out_of_range set at 4 GHz, inside the range |
| 31.591 | 11359 | search, 0:0 | retry after RETRY_CYCLES = 4096 cycles |
| 31.943 | 11535 | track, 2:8 | lock, out_of_range clear |

Stage 2's output explains the early part. After the switch stage 2 ran at 2 GHz until about 21 µs, dropping every
other input pair, and stages 3 and 4 did so until about 22 µs. While stage 3 searched, stage 2 passed every edge
again, but its high pulses ranged from 50 to 200 ps about a mean of 125 ps (hop 2's far end, 22.2 to 22.5 µs).
Stage 3's detector therefore measured half periods up to 200 ps and read late at every short code, and once its D
was long enough it dropped the short pulses and surfed at half rate.

## Cause

Stage 3 lost lock 1.06 µs before stage 2, which feeds it, and searched on stage 2's output while stage 2 still held
its 2.5 GHz code. The search stopped near the null of a 2 GHz input, and the acquisition then ran out of its 48
steps while stage 2 searched. The logic counts a loss of lock as the first failed search, because tracking calls
fail_search when it loses lock, so this failed acquisition was the second failure. The stage therefore set
out_of_range and held band 7 fine 31 for RETRY_CYCLES = 4096 cycles before it searched again. This follows the note
Stage controller, section Loss of lock and out of range, where a lost lock counts as a failure. It is not a fault of
the model or the scenario, and no logic state sticks.

The scenario checks out_of_range only during 2.5 GHz and at the end, so the 8.5 µs of false out of range at 4 GHz
showed in no figure. The bench now prints a `#` line for every stage that sets out_of_range after a case's event.

At ss the same sequence ends in false locks instead of the range hold. Stage 3 searched on stage 2's output up to
6:16 and locked at 6:24 438 cycles after its loss, lost lock again and last locked at 0:27 2828 cycles after its first
loss. Stage 4 locked at 0:10 52 cycles after its loss and last locked 3836 cycles after it. relock_cycles counts the
first lock after a loss, so the 438 understates the chain's relock at ss. The figure was kept as it is, and the bench
prints every stage's last lock in a `#` line when it lost lock more than once. At ff every stage lost lock once and
relocked in 272 to 274 cycles, the search to band 3 fine 28 and its acquisition.

## What mends it

A copy of surf_ctrl.sv in which tracking calls start_search in place of fail_search on a loss, so that a loss no
longer counts as a failure, was built into the model outside the tree and run on the same tables. The case then
read 652 at tt, where stage 3's second search locked 176 cycles after its failed acquisition and no stage set
out_of_range. At ss it read 438 with the same last locks, and at ff 274.

The mend therefore needs rtl/surf_ctrl.sv and belongs to the work on the loss-of-lock rule.

1. A loss of lock should start the search without counting a failure. That removes the 4096-cycle hold and the
   false out_of_range at tt.
2. What remains comes from a downstream stage that searches on a stage still holding a code past T/2. At K = 256 a
   loss takes at least 768 decisions, and stage 2 lost lock 3.2 µs after the switch. A loss rule that sees a code past T/2 sooner,
   or a search that confirms its lock once the input is steady, would let the stages leave the old code together.
3. A relock from the last code does not help in this case, because the last code lies past T/2 at the new
   frequency, where the decisions do not point at the null.

If the relock row is meant to cover the whole chain, relock_cycles should count the last lock rather than the first.
It would then read 3836 at ss on these tables.

## Under the run rule

The loss rule now flags a run of more than 16 fine steps one way, and a relock starts one band below the code held
at the loss (the note Stage controller). A loss no longer counts as a failed search, which was the first mend above.
The relock scenario also runs 3.2 to 4.8 GHz now, the rise inside the specification's range. The figures below
come from `crasurf-model bench` of commit 77d199c on the tables that the model bench wrote by hand at each corner on
commit e91555f (schematic). relock_false_locks counts the stages that end off the fundamental null in these two
cases.

| case (model) | tt | ss | ff |
|---|---|---|---|
| 2.5 GHz then 4 GHz, stages off the null at the end | 4 | 3 | 4, never relocked |
| 3.2 to 4.8 GHz, stages off the null at the end | 0 (relock 462 cycles) | 4, no loss | 4, never relocked |
| 3.2 to 4.8 GHz under the rule of three steps (logic of commit d87dfd5 with the case added outside the tree, tables of the sign-off run of commit 8fb8067) | 0 | 0 | 0 |

After 3.2 to 4.8 GHz at ss, stage 1 walked down from band 1 fine 19 to fine 14 and then dithered between fine 14 and
15, where D + τ_c is 145.6 ps against a half period of 104.2 ps. Its decisions there read late about as often as
early (501 of 1,200 late, mean e +34.8 ps), so the trim sees a null, and no edge was dropped. At ff the stage settled
between band 5 fine 9 and 10 with D + τ_c at 150.4 ps, a mean e of −0.82 ps, and a far-end duty of 55 %. Held at
those codes with the logic off from a cold start at 4.8 GHz, the ff stage read late at every decision at both codes
(e +163 ps), and the ss stage read early at fine 14 and late at 48 of 120 decisions at fine 15, so where the trim
settles depends on the path by which the stage arrived there. These figures come from a short program
outside the tree that ran one stage of the model, and the mechanism was not traced further.

A run limit can't catch these cases, because the trim never makes more than 5 or 6 steps one way before it settles,
while tracking a two-step sine at ss already makes runs of 8 (the note Stage controller). The rule of three steps
lost lock here and searched from all loads off, which found the fundamental null. The relock's guards do not act,
because no loss is flagged. Downstream stages then search on the output of a stage past T/2, as the 2.5 GHz case
did, and at ff they end at range ends or at aliases. Catching a stage that settles past T/2 needs information that
the logic does not have today, such as a decision on the other edge polarity or a count of the input period, so it
stays open.

### Tracked range

The frequency scenario of the model bench measures the change that the chain follows without leaving lock. From
each starting point it steps the source period by half percents of the period before it, up in frequency from 3.2
and 4.0 GHz and down from 4.8 and 4.0 GHz, as far as the end of the range. Each step is a new run, with the chain
locked for 30 µs before the step and read 80 µs after it. A step is followed when no stage loses lock, no edge pair
is dropped, out_of_range stays clear and every stage ends locked with D within 0.15 D of the fundamental null, as the
relock check reads it. The scan stops at the first step that is not followed, so every smaller step was followed too.
tracked_rise_pct and tracked_fall_pct are the least over the starting points, and a starting point whose scan reached
the end of the range sets no bound.

The figures below come from `crasurf-model bench` of commit 7a717f6 on the tables that the model bench wrote by hand
at each corner on commit e91555f (schematic). Each cell gives the largest step of the period that was followed, in
percent, and the frequency it reached. `CORNER=tt bash benches/model.sh` (then ss and ff, two ngspice runs at a time)
was also run by hand on commit c2a772b, which has the same model. It wrote tables identical to those of commit
e91555f and printed the same figures at every corner, for this scenario and the restart below.

| start (model) | tt | ss | ff |
|---|---|---|---|
| rise from 3.2 GHz | 13.0 (3.678 GHz) | 19.0 (3.951 GHz) | 8.5 (3.497 GHz) |
| rise from 4.0 GHz | 16.0 (4.762 GHz) | every step to 4.8 GHz | 11.0 (4.494 GHz) |
| fall from 4.8 GHz | 19.0 (4.034 GHz) | 29.5 (3.707 GHz) | 12.5 (4.267 GHz) |
| fall from 4.0 GHz | 16.5 (3.433 GHz) | every step to 3.2 GHz | 11.0 (3.604 GHz) |
| tracked_rise_pct | 13.00 | 19.00 | 8.50 |
| tracked_fall_pct | 16.50 | 29.50 | 11.00 |

Every first step that was not followed lost lock on the run rule and relocked onto the null with no edge lost. None
came from the false dither. The tracked range is therefore set by RUN_LIMIT and the fine step in ps, which
is shortest at ff (about 0.9 ps), so ff set both figures on these tables. The present figure, and the steps that
fail at ff on the transistor stage, are in the datasheet's Operation section.

Past the tracked range the same case was run at every half percent to the end of the range, by a short program
outside the tree that called the scenario's own step case (same commit and tables). Every fall, up to 4.8 to 3.2 GHz,
lost lock at every stage and relocked onto the null with no edge lost, at every corner, and so did every rise from
4.0 GHz. Rises from 3.2 GHz relocked onto the null up to a step of 22.0 % at tt, 21.0 % at ss and 20.5 % at ff (about
4.0 GHz). Every larger rise dropped edges, 1 to 187,000 pairs in 80 µs, and most also set out_of_range or left
stages off the null. At ss the steps of 29.5, 30.5, 32.5 and 33.3 % flagged no loss at all, because stage 1 settled
past T/2 as in the 3.2 to 4.8 GHz case above.

### Restart after a larger change

A change past the tracked range is made with a restart. Once the source runs at the new frequency, the host writes
CTRL with enable and restart set (0x09) to every stage through the register port. Each stage takes the write on its
next logic clock and searches from all loads off as a cold start does. The restart scenario locks the chain for
30 µs, changes the source between 3.2, 4.0 and 4.8 GHz, each way, and writes the restart 1 µs or 20 µs after the
change. It counts each stage's logic cycles from the clock that took the write to the lock that the stage keeps to
the end, 100 µs after the write. restart_null_failures counts the stages that end off the null or unlocked, that
did not search after the write, or that raised out_of_range. Same commit and tables as above.

| figure (model) | tt | ss | ff |
|---|---|---|---|
| restart_cycles_rise, largest over the stages and the three rises | 179 | 93 | 275 |
| restart_cycles_fall, largest over the stages and the three falls | 239 | 133 | 363 |
| last lock after the write, 3.2 to 4.8 GHz (µs) | 0.21 | 0.13 | 0.36 |
| last lock after the write, 4.8 to 3.2 GHz (µs) | 0.60 | 0.33 | 0.91 |
| restart_null_failures | 0 | 0 | 0 |

Every stage of every case ended on the null with out_of_range clear, and the four stages of a case locked within
two logic cycles of each other, whether the write came 1 µs or 20 µs after the change. The stages search together,
and each one's input comes from a stage upstream that has also dropped to all loads off, whose D then lies far below
T/2. The chain dropped up to 7 edge pairs after the write in the rises to 4.8 GHz, and none in the rise to 4.0 GHz
or in any fall. Where they are dropped was not traced. The restart's cycles are those of a cold search, so a fall
to 3.2 GHz at ff, whose null lies in band 5, takes the longest.

The relock scenario's 3.2 to 4.8 GHz case still runs without the restart, so relock_false_locks keeps counting the
stages that end off the null there (4, 7 and 8 at tt, ss and ff with the 2.5 GHz case, the same commit and tables).

No logic-only rule that tells the false dither from tracking was tried. The stage's logic has no clock but its own
output divided by 8, so it can't measure the input period, and the dither's detector decisions (42 % late at ss) look
like those of a null between two codes.
