# Model agreement

The chain bench checks the model against the settling run of the two-run split. After its settling and reference runs
it characterises the stage for the model at the code it found and at the corner's own temperature, runs `crasurf-model
steps` with that code held in all four stages, and compares the far-end phase of hops 1 to 4 with the settling run's
through both source steps. The figure is model_error_pct, the largest difference of φ − φ_final between model and
transistors over hops, polarities and both steps, as a share of the step. φ_final is each hop's and polarity's mean
over the last 16 cycles of its segment, as the settle measurement takes it.

## Characterisation for the model

The model holds the code through the steps, so only D, τ_c and g(s) at that code and the far-end delay enter its
response. The chain bench measures these in three ngspice runs, all at the corner's own process, supply and
temperature:

| run | contents | time step |
|---|---|---|
| line, short codes | band 0 fine 0, 1, 2, 4, 8, 16 and 31, band 1 fine 0 and the code in use, 2 cycles of the chain's clock each | 2 ps |
| line, long codes | bands 2 to 7 fine 0 and band 7 fine 31, 3 cycles of 500 ps each | 4 ps, 2 ps on a retry |
| g(s) | the 52-cycle sweep of the window bench at the code in use, with the detector flip and the far end of hop 1 (`crasurf-meas fardelay`, sout to the next stage's input) | 4 ps, 2 ps on a retry |

The long codes and most short ones are there only because the model builds every code's D when it loads the folder, so
no figure reads them. At tt their D moved by 0.07 to 0.24 ps between 4 ps and 2 ps steps. No band hop is forced,
because no edge meets a hop while the code is held, and the folder's stage.txt says so beside its `hop_excursion_ps =
0`. The functions are `agreement_tables` and `agreement_compare` in benches/lib/agreement.sh.

## Pairing the two tables

The model numbers every far-end crossing from its own start and pairs the n-th crossing with the n-th source crossing
of either direction. The settle measurement pairs each hop crossing with the source crossing that caused it, as
`make chain` does (the note on the two-run chain split), and writes each final phase against the source crossing of
the hop crossing's own direction in its cause's cycle. `crasurf-meas modelerror` therefore moves the model's rows at
hops 1 and 3 by half a period, because every stage inverts. Any whole periods left between the two tables are taken
per hop and polarity from the two final phases, and what is left between them after whole periods must be under T/4.
In the runs below no whole period was left at any hop or polarity, where the pairing by index left up to two at hop
4, and the remainder was 23 to 43 ps. About 28 ps of it at tt is the model's source edge, which lies ahead of the
source's hop driver where the transistor runs take v(src), and the rest grows by 2.2 to 3.5 ps a hop.

The segments must start as the chain bench starts them, a quarter period before the first stepped rising crossing at
src. The nominal step times of chain_full.sh put the last late falling edge before the early step into the second
segment, which showed as a 100 % error at the first cycle of that step.

## Against the whole transistor chain

`make chain-agreement CORNER=... CHAIN_DIR=...` (benches/chain_agreement.sh) takes a recorded `make chain` run (140
cycles, steps at cycles 40 and 90, every block transistors). It reads the code from the chain deck, takes the hop
phases with `crasurf-meas settle` as the chain bench does, characterises the stage at that code alone (a held-code
folder), and runs the model with its steps at the same cycles and the comparison. The model figures come from
`crasurf-model steps` and the transistor figures from the schematic. The table gives the runs by hand on commit
6593411, side by side with one worker each, on the `make chain` runs of the note on the corner runs (commit 6593411,
schematic).

| corner | code (band, fine) | model_error_pct | first step | second step | worst | characterisation CPU |
|---|---|---|---|---|---|---|
| tt | 2, 8 | 5.10 | 4.16 | 5.10 | hop 4 falling, second step, cycle 3, 1.91 ps | 82 s |
| ss | 0, 27 | 8.25 | 3.01 | 8.25 | hop 4 falling, second step, cycle 3, 3.09 ps | 78 s |
| ff | 3, 25 | 8.45 | 4.86 | 8.45 | hop 1 falling, second step, cycle 0, −3.17 ps | 133 s |

The first step now starts from a chain that has settled for 40 cycles. In the runs of the line before, whose first
step came 10 cycles after the start from zero, the worst row at every corner was the first cycle of the first step at
hop 4 (9.96, 10.76 and 11.72 % at tt, ss and ff), because hop 4 still lay about 4 ps off its final phase there. The
worst row of either step now lies between 3.0 and 8.5 % of the step. At ff the g(s) sweep stopped on a time step too
small at 4 ps and ran again at 2 ps, which the characterisation CPU includes. The same phase tables taken with the
pairing by index gave the same model_error_pct at every corner. In the whole chain hop 4 ends each segment at the
delay that it has before the first step (within 0.04 ps), so the crossings that the pairing by index put into the next
segment read as settled there, in the model as on transistors. Against the settling run, whose hop 4 ends each step at a different phase, the two
pairings differ (below).


`make chain-agreement CORNER=ss` on the `make chain` run at ss on commit 8cad180 (the line with followers of its off
load caps, run by hand) read model_error_pct 6.29 %, worst at hop 4 after the second step (2.36 ps), with 176 CPU s
for the bench (model against the whole transistor chain, schematic). tt and ff were not rerun on that line.

## Against the settling run

`CORNER=tt bash benches/chain.sh` read model_error_pct = 19.21 (model against the settling run), 4.58 % at the first
step and 19.21 % at the second, the worst at hop 4 rising in the first cycle of the second step (7.21 ps). Its other
figures were those of the corner runs: code band 1 fine 21, hops_locked 4, settle_cycles 11, static_error_ps 0.346 and
power_mw 0.720. The bench took 367 CPU seconds at a machine load of about 4, of which 136 s were the model's
characterisation and comparison. A run before the line deck was changed read the same figures in 661 s, 241 s of them
in the model's part, at a load of about 12. With the corrected model and the held-code folder the bench read the same
19.21 % in 369 s, 85 s of them in the model's part, and the sign-off run of commit e502e28 read 19.21, 14.13 and
16.87 % at tt, ss and ff.

With each crossing paired with its cause, the first two crossings of hop 4 in each segment no longer answer the
previous segment, whose final phase differs in the settling run. The chain bench by hand on commit 7a83f44
(schematic) read 15.85, 12.59 and 13.60 % at tt, ss and ff, where the same tables paired by index read 18.24, 15.86
and 17.80 %, the figures of the last sign-off run (the note on the two-run chain split).

The settling run's hop phases settle to a different value after the late step than after the early step. At tt hop 1
sits 1.42 ps and hop 4 7.20 ps earlier in the first segment. The settling runs of the split chain bench made on the
same day as the whole-chain runs show the same, 5.2 ps at hop 4 at ss and 6.3 ps at ff. The phase before the first
step equals the first segment's final phase. The same settling deck was run once more by hand at tt with the steps in
the opposite order, the early step first (about 200 CPU seconds). Hop 4 then settled to −215.30 ps after the early
step and to −222.51 ps after the late one, the two values of the first run exchanged, and it started at the late
value. The settling run thus has two steady phases at the held code, and the direction of the last step picks one of
them. The whole transistor chain settles to the same value after both steps within 0.03 ps, which lies within 1.1 ps
of the settling run's value after the early step. Compared with the model, the offset shows at the first cycle of the
second step, where hop 4 has not yet moved. The model reads 19.21 % at tt, 14.13 % at ss and 16.87 % at ff against
those earlier settling runs, each at that cycle, and 5.05, 3.87 and 5.50 % at the first step. The earlier runs kept
the detector's hold latch, which the settling run now leaves out, and read the same 19.21 % at tt, so the latch is not
the cause. Against the run with the steps exchanged, the model (`crasurf-model steps --step-frac -0.3`) reads 19.24 %,
at the start of both steps.

The two steady phases came from the stand-in line, whose D depended on where each edge fell on the time grid, and
the late step moves every edge by 37.5 ps (the note on the two-run chain split, section on the settling run's time
step). With the mended line both segments end at the same phase within 0.01 ps. The first step then showed the next
error. It came 10 cycles after the zero start, while hop 4 still lay 6.4 ps (tt) to 8.3 ps (ff) from its final phase,
and the model read 17.10 and 22.23 % at tt and ff at hop 4 in that first cycle (chain bench with SETTLE_ONLY=1 by
hand on commit 07cebdb, 16.38 % at ss after the early step). The settling run now steps first at cycle 20 and back at
cycle 70, and the model reads the figures below against it.

| corner | code (band, fine) | model_error_pct | first step | second step | worst |
|---|---|---|---|---|---|
| tt | 2, 8 | 16.50 | 1.49 | 16.50 | hop 1 rising, second step, cycle 1, 6.19 ps |
| ss | 0, 27 | 16.38 | 2.21 | 16.38 | hop 1 rising, second step, cycle 1, 6.14 ps |
| ff | 3, 25 | 17.09 | 0.96 | 17.09 | hop 1 rising, second step, cycle 1, 6.41 ps |

Each row is one whole run of `CORNER=... bash benches/chain.sh` by hand on commit 80ba34b (tt on commit 13530c7,
which differs in comments and notes alone), the model against the settling run (behavioural line and divider, the
other blocks schematic). The same runs with SETTLE_ONLY=1 and the steps at cycles 30 and 80 (commit e348c76) read
16.50, 16.37 and 17.09 %. The model follows the first step within 2.3 % of the step at every corner. The worst row is hop 1 in the first cycle after the early step at every
corner, where the settling run and the whole transistor chain also differed most in the step check (4.49 ps at tt,
with the line before the mend). The stand-in line senses its input at vdd/2 with a fixed D, while the transistor
line's D follows the slope of sout, which the early edge changes.

## CPU

In batch mode ngspice ran the line deck (benches/window_line.sp) twice, once from its control section and once more
for its .meas lines, with the same result. The deck now quits after its control section. The line runs then read the
same lags and wrote the same waveforms in half the CPU, and the characterisation of benches/chain_agreement.sh at tt
fell from 207 to 141 CPU seconds. The same deck serves every line sweep and forced band hop of the window and model
benches, so both benches save about half of their line runs' CPU. The hop bench's deck (benches/hop_deck.sp), which
had the same pattern, now quits after its control section too.

With it, the part that the chain bench adds took 136 CPU seconds at tt inside the bench, of which the g(s) sweep at 4
ps is the larger share. The chain bench now measures the held code alone, because the steps scenario reads no other,
and its part takes 85 s at tt. A g(s) sweep at 2 ps in place of
4 ps moved g by up to 0.75 ps below s = −75 ps (1.6 ps in the sweep's first cycle) and by less across the middle, and
left the figures at 9.96 % (whole chain) and 19.21 % (settling run).
