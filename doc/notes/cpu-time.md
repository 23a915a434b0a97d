# CPU time of the transistor runs

The plan budgets 15 CPU minutes a corner for the chain and 4 for block characterisation. The first transistor
chain is about four times larger than the plan assumed, because the delay line alone has 242 FinFETs, so the chain
runs well over its budget. Every figure below is one thread of ngspice on this machine with other runs sharing it.

| run | corner | CPU | budget |
|---|---|---|---|
| chain bench, whole (line, surf and pd characterisation, code pick, 110-cycle transistor chain) | tt | 2239 s (37 min) | 19 min |
| transistor chain alone, 110 cycles at 1 ps steps | tt | 1586 s wall (26 min) | 15 min |
| one free-running stage, 40 cycles (`surf.sh stage`) | ss | 116 s | |
| trim bench, one stage and surf_ctrl in Icarus, 53 ns | tt | 316 s | 4 min |
| line bench, 50 codes, three workers | tt | about 6 min wall | 4 min |

The chain figures come from run chain.sh at tt (schematic), the stage figure from `CORNER=ss bash benches/surf.sh
stage`, and the trim figure from trim.sh at tt with the null given.

In the full sign-off run, with the line characterisation cut to the band ends and all benches sharing eight cores,
each chain bench took the CPU time below (its command.log, which CI prints).

| chain bench | CPU | transistor chain alone (wall) |
|---|---|---|
| tt | 2482 s | 1699 s |
| ss | 2671 s | 1597 s |
| ff | 2386 s | 1849 s |
| tt, wire loads doubled | 2571 s | 1574 s |

The trim bench (band-end characterisation, then one stage with its logic) took 1438 s at tt, 1674 s at ss and
1120 s at ff in the last sign-off run, and the chain benches of that run took 2433 to 2744 s each. The whole sign-off
run took about 50 minutes of wall time on eight cores, and `.ci/run` about 48 minutes in all.

## What follows

CI runs the chain at tt, ss, ff and again at tt with doubled wire loads, each in its own worker, so the chain sets
the CI time at about 40 minutes of wall time. The specification allows the two-run split (a behavioural settling
run and ten transistor cycles) where the chain passes 30 minutes a corner. The ss chain is the first to need it.
The characterisation inside the chain bench runs the line bench over 50 codes, which could shrink to the band ends
that the code pick reads.

## Stage benches

Each stage bench finds its own null code and then runs one transistor stage between hop 0 and the next stage's
input. The null search runs probes of 10 cycles with a light load (about 30 s each at tt), and every measured run
takes about 46 s of CPU for 27 cycles at tt. The figures below are the benches' own `# cpu_seconds`, run by hand
one corner at a time (schematic), with other runs sharing the machine.

| bench | corner | CPU | budget |
|---|---|---|---|
| jitter (null search of 4 to 6 probes, two 27-cycle runs side by side) | tt, ss, ff | 323 s (176 s), 296 s, 361 s | 4 min |
| ripple (null search of 5 probes, three 27-cycle runs) | ss | 311 s | 4 min |
| duty (null search, 21 runs of 14 cycles in four workers) | tt, ss, ff | 997 s, 815 s, 1154 s | 8 min |
| jitter and ripple with every wire capacitance doubled | tt (jitter), ss (ripple) | 293 s, 415 s | 4 min |

The same tt jitter run took 323 s with the machine full and 176 s when it was quieter (the second figure), so CPU
time here moves by up to a factor of two with the load that shares the cores. The jitter and ripple benches run 20
to 50% over their budget on a full machine, and the duty bench about twice its budget. The
stage with its delay line and the load's delay line costs about 15 s of CPU a nanosecond at 1.25 ps steps, and the
null search alone takes 120 to 180 s. A time step of 2.5 ps halves the run but moved far-end edges by 0.25 to
0.38 ps, which is too much for a 0.1 ps duty or jitter figure.

## Two-run chain split

The chain bench of sign-off is now the two-run split (the note on the two-run chain split). The table gives the CPU
seconds that each bench printed for its parts, runs of `bash benches/chain.sh` by hand with the blocks before the
redesign. The settling and reference runs go side by side, so their split between the two comes from the wall time of
each, which on a free core is its CPU time.

| part | tt | ss | ff | budget |
|---|---|---|---|---|
| characterisation and code pick (line band ends, detector offset) | 708 | 738 | 345 | 300 |
| fit run, one transistor stage for 14 cycles, and the stand-in figures | 42 | 43 | 46 | |
| start state for the reference run (five `crasurf-meas state` calls on the fit table) | about 11 | about 12 | about 10 | |
| settling run, 110 cycles, behavioural line and divider | about 194 | about 213 | about 165 | |
| reference run, ten cycles of the whole transistor chain | about 128 | about 130 | about 111 | |
| settling and reference runs with their measurements | 333 | 351 | 284 | 600 |
| whole bench | 1083 | 1132 | 675 | 900 |

The run at tt with doubled wire loads (WIRE_SCALE=2) took 987 s: 612 for the characterisation, 44 for the fit and 331
for both runs. A second run at ff with the final script gave the same figures in 776 s (372, 25 and 379), so the
machine's load moves these times by about a fifth.

Against the whole chain bench of the last sign-off run (2482, 2671 and 2386 s at tt, ss and ff), the split saves
about 1400 to 1700 CPU seconds a corner, and the fit and both runs stay within the architecture's 10 CPU minutes. The
whole bench is still over its 15 minutes at tt and ss, because the characterisation costs more than both runs
together there. It is the line bench, which reruns at 500 ps, and at ss at 1000 ps, the band-end codes that lose or
smear edges at 250 ps (17 at tt, 15 at ss and 13 at ff). The step check (`make chain-stepcheck`, 32 cycles of the
whole transistor chain) took 337 s at tt and 437 s at ff and is not part of sign-off. Neither is `make chain`, the
whole transistor chain for 140 cycles with its first step after 40, which took 1027, 973 and 1104 s at tt, ss and
ff run by hand side by side on commit 6593411 (schematic, the note on the corner runs), and `make chain-agreement`
on those runs took 83, 79 and 134 s.

The mended stand-in line (the note on the two-run chain split, section on the settling run's time step) evaluates
about twice the expressions of the line before, and the settling run now takes 120 cycles where it took 110. Run by
hand one after the other at tt on a quiet machine, the whole chain bench took 260 s on commit d87dfd5 and 292 s on
commit 13530c7, and its settling and reference runs with their measurements 163 and 189 s. The line alone costs
about twice the old line's CPU alone (17.3 to 20.6 s against 9.5 to 11.0 s for 100 ns at 1 ps steps, runs by hand), and the ten
more cycles about 9 s. Widths taken from parameters in place of nodes saved nothing.

## Window bench

The window bench (`benches/window.sh`) runs its own characterisation, because benches share no results. Its budget
is 8 CPU minutes a corner, characterisation included. Run by hand at tt (schematic, two ngspice runs at a time), it
took 1294 CPU seconds, 2.7 times the budget. An earlier run of the bench at tt, before the g(s) deck started from
zero, took 1608 s, and its ngspice logs give the split of the line runs and the hops. The parts marked "about" come
from scratch runs of the same decks at tt.

| part | runs | CPU at tt |
|---|---|---|
| D at the 16 band ends, 500 ps clock | 1 | 95 s |
| D over the whole 4 GHz band and g(s) with the detector flip of both bands in use | 3 | 311 s |
| detector driver loads and 20 mismatch seeds | 21 | 146 s |
| one stage through both steps at 3.2 and 4.8 GHz | 2 | about 80 s |
| forced band hops, 32 hops for each of the 7 band hops | 7 | about 660 s (809 s in the earlier run) |
| whole bench | | 1294 s |

The ss and ff runs were made with one ngspice run at a time and with the bench's CPU checkpoints, which count the
runs finished so far.

| corner | after the band ends | after the whole band and g(s) | after the mismatch seeds | whole bench |
|---|---|---|---|---|
| ss | 103 s | 394 s (two bands in use) | 501 s | 1321 s |
| ff | 102 s | 470 s (three bands in use) | 581 s | 1250 s |

The steps and the forced hops took the rest, 820 s at ss (three of the hops at 2 GHz) and 669 s at ff. In CI the
bench also runs with wire_scale = 2 at every corner, so the six runs take about 2.3 CPU hours.

The forced hops cost half of the bench, because each band hop needs a line run of about 43 cycles and there are
seven. Without them the bench is about 630 CPU seconds, still 1.3 times the budget. The line runs use a 2 ps largest
step (a 4 ps step stopped on a time step too small at tt), and the g(s) runs 4 ps. Two ways to reach the budget are
open: force only the band hops next to the bands in use, and give the g(s) sweep fewer cycles (58 now). The first is
now done (the section below), and the second is not, because it trades away resolution of the window figure.

## This revision

The blocks of the window that follows D were run bench by bench by hand, each alone at its corner but with other
runs sharing the machine (the note on the corner runs). The chain and trim benches now find their code on the stage
in about a minute instead of a line characterisation. The window bench forces only the band hops next to the bands
in use at its corner (two at ss, three at tt, four at ff), and with every wire capacitance doubled it stops after
the margin and the overlap, which are all that its rows there judge.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| chain, null search | 59 s | 55 s | 59 s | |
| trim (null search, then the logic's run, which stops at lock near 42 ns of its 73 ns) | 417 s | 404 s | 437 s | 8 min |
| window | 1178 s | 1252 s | 2299 s | 8 min |
| jitter | 255 s | 239 s | 273 s | 4 min |
| ripple | | 343 s | | 4 min |
| duty | 1212 s | 853 s | 1274 s | 8 min |
| cold start at 4.81 GHz (`make coldstart`, not in CI) | | 1447 s | | |

The window bench at ff took the longest, because three bands are in use there, so it runs three g(s) sweeps and
forces four hops. The window and duty benches are each more than twice their budget, and together with the runs at
doubled wire loads they put a whole CI run over 200 CPU minutes. That stands on the pending list until it is cut.

## Sign-off run of this revision

`.ci/run` on a clean clone of commit 1d4b7d8, eight cores, printed the bench CPU times below and a total of
20310 CPU seconds (338 minutes), with 2819 s of wall time for the whole run. Every bench ran alongside the others, so
each figure is higher than the same bench run by hand.

| bench | tt | ss | ff | wire_scale = 2 |
|---|---|---|---|---|
| chain | 656 s | 619 s | 679 s | 469 s (tt) |
| trim | 646 s | 631 s | 650 s | |
| window | 1638 s | 1460 s | 2471 s | 757, 586, 901 s |
| jitter | 372 s | 355 s | 412 s | 322, 313, 345 s |
| ripple | | 513 s | | 400 s (ss) |
| duty | 1433 s | 1339 s | 1464 s | |
| logic | 1 s | | | |
| fault weak_path_oversized (jitter row) | 301 s | 264 s | 313 s | |

The total is 1.7 times the 200 CPU minutes that a 2-core machine allows within CI's 120 minutes. The window bench
(8336 s with its doubled-wire runs) and the duty bench (4236 s) are the two to cut first.

## A cut tried for the duty bench

The duty bench was run twice more at tt by hand on a machine with nothing else running, once as it stands and once
with the load's delay line left out of every seed run (the load's window then follows its own output, as in the null
probes). error_3sigma_pct read 2.774 % and 2.775 %, with the same mean and sigma within 0.001 %. The bench took
982 and 741 CPU seconds. The cut is now made (the section below).

## Cuts of this revision

The runs of the last section put a whole CI run at 1.7 times its budget, so every bench was cut in runs, cycles and
parts that no printed figure reads. Each cut was compared at one corner or more against the figures before it, and
a cut that moved a figure by more than a small part of its margin was not made. The notes on each bench give the
figures before and after and the cuts tried.

- Null search (every stage bench, chain and trim): probes take 2 ps steps, which read e within 0.1 ps of 1.25 ps
  steps at tt in half the CPU, and the second probe is aimed from the first probe's D and e. The search takes three
  probes at tt and ss and four at ff, and picks the same code as before at every corner.
- Jitter, ripple and duty: the load's delay line is left out of every run (its window comes from its own output),
  which moved out_pp_ps by 0.001 ps. Each duty seed is measured from its first far-end edge over one whole divider
  period of 8 cycles, 9.1 cycles a run in place of 13.
- Chain: the fit and reference runs take 1.25 ps steps (200 a cycle) in place of 1 ps, and the settling run leaves
  out the detector's hold latch, which no figure of that run reads.
- Trim: 1.25 ps steps, and the next stage's input takes its window from its own output.
- Window: a g(s) sweep of 52 cycles in place of 58, the 4 GHz band's sweep (which gives the detector offset) at 2 ps,
  forced hop runs that end two periods after the last hop, step runs of 24.5 periods, and a deck that stops on a time
  step too small retried at half its step rather than at 1 ps.

CPU seconds of runs by hand after the cuts (schematic, `# cpu_seconds` of each bench, other runs sharing the
machine at load 4 to 9):

| bench | tt | ss | ff | wire_scale = 2 |
|---|---|---|---|---|
| chain | 304 s | 311 s | 363 s | 381 s (tt) |
| trim | 357 s | 367 s | 437 s | |
| window | 1106 s | 899 s | 1200 s | 545 s (tt) |
| jitter | 143 s | 147 s | 155 s | 166, 188, 183 s |
| ripple | | 150 s | | 236 s (ss) |
| duty | 294 s | 507 s | 411 s | |
| fault weak_path_oversized (jitter) | 151 s | 123 s | 158 s | |

The trim bench stays over 300 s because its run is set by the logic: the reset synchroniser and the register
writes put the first decision 12 ns in, and the 16 decisions bring lock at 42 ns, where the run stops. The window
bench stays over its 8 minutes a corner because the forced hops (about 100 s a hop run), the band ends and the
whole 4 GHz band (300 to 350 s) and the g(s) sweeps hold only cycles that their figures need, and a larger step moved
those figures too far (the note on the window bench).

## Sign-off run of the cuts

`.ci/run` on a clean clone of commit f8e50de, eight cores, printed the bench CPU times below and a total of
12230 CPU seconds (203 minutes), 230 s over the budget, with 1701 s of wall time for the whole run.

| bench | tt | ss | ff | wire_scale = 2 |
|---|---|---|---|---|
| chain | 362 s | 340 s | 388 s | 335 s (tt) |
| trim | 422 s | 407 s | 409 s | |
| window | 1250 s | 1114 s | 1604 s | 633, 531, 786 s |
| jitter | 142 s | 126 s | 197 s | 186, 145, 152 s |
| ripple | | 226 s | | 178 s (ss) |
| duty | 573 s | 555 s | 640 s | |
| logic | 1 s | | | |
| fault weak_path_oversized (jitter row) | 183 s | 160 s | 185 s | |

Two benches were cut once more. The window bench forces only the two band hops on either side of the 4 GHz band and
takes the mismatch seeds at 2 ps steps (the note on the window bench), and the jitter bench with every wire
capacitance doubled runs the jittered stage alone, because its row there judges out_pp_ps only (the stage bench
note). Run by hand at tt, the window bench's seeds took 64 s against 161 s in the sign-off run, and the jitter bench
with doubled wires took 99 s against 186 s and read the same out_pp_ps, 2.677 ps.

## Sign-off run of this revision

`.ci/run` on a clean clone of commit d9caa88, eight cores, printed a total of 11878 CPU seconds (197 minutes), within
the 12000 s budget, and took 1669 s of wall time for the whole run.

| bench | tt | ss | ff | wire_scale = 2 |
|---|---|---|---|---|
| chain | 344 s | 315 s | 378 s | 366 s (tt) |
| trim | 451 s | 435 s | 457 s | |
| window | 1183 s | 1024 s | 1429 s | 652, 560, 807 s |
| jitter | 175 s | 175 s | 151 s | 117, 111, 86 s |
| ripple | | 187 s | | 182 s (ss) |
| duty | 577 s | 541 s | 654 s | |
| logic | 1 s | | | |
| fault weak_path_oversized (jitter row) | 187 s | 146 s | 187 s | |

The margin to the budget is 1 %, and CPU time moves more than that from run to run. The window bench at tt took
806 s by hand and 1183 s in this run, and the duty bench 294 to 507 s by hand against 541 to 654 s here, so the
same bench costs up to half as much again when all the benches share the machine. A later revision that adds a
bench must cut first. The cuts measured but not made are the 4 GHz band's g(s) sweep at 4 ps with doubled wires
(about 80 s a run, with the offset less sure), and the ripple bench settling for 7 cycles with the ripple started
135° later (3 of 27 cycles).

A last run of `.ci/run` on a clean clone of commit 0bb7168, whose bench scripts differ from d9caa88 only in how they
are written, gave every figure the same and printed 11820 CPU seconds (197 minutes) with 1655 s of wall time. The
window bench took 1148, 1011 and 1370 s at tt, ss and ff and 689, 553 and 744 s with doubled wires, the duty bench
577, 510 and 636 s, the trim bench 454, 434 and 453 s and the chain bench 387, 359, 422 and 300 s.

## The model bench and the cuts that made room for it

This revision adds the model bench at three corners, its planted fault at three more, the model's comparison in
the chain bench, the logic bench around the model and the fault in the hop's wire estimate, about 2500 CPU seconds
at the rates of the last runs. Four changes made room for them.

- The line deck (benches/window_line.sp), which serves every line sweep and forced band hop, ran each transient
  twice, because in batch mode ngspice runs a deck with .meas lines once more after its control section. It now
  quits after its control section, so every line run costs half as much, with the same lags and waveforms.
- The window bench no longer forces band hops. The model bench forces one hop each way after a stay at one code,
  which is the chain's own case, and feeds it to the model (the note on the window bench).
- With doubled wires the window bench takes every g(s) sweep at 4 ps. The trim bench takes 2 ps steps, and the
  ripple bench settles 7 cycles with the ripple started 135° later (the notes on the window bench, the trim bench's
  start and the stage benches).
- `.ci/run` sets WORKERS=1, so each bench runs its ngspice runs one at a time. signoff hands each command bench one
  core and runs eight at once, and by hand 24 line runs at once on eight cores each took 1.2 times the CPU of one
  alone. By hand the benches keep their workers (four, and three in the model bench).

## Sign-off run of commit e502e28

`.ci/run` on a clean clone of commit e502e28, eight cores, nothing else running, printed a total of 9369 CPU seconds
(156 minutes) against the 12000 s budget, and took 1776 s of wall time for the whole run.

| bench | tt | ss | ff | wire_scale = 2 |
|---|---|---|---|---|
| chain (with the model's comparison) | 374 s | 349 s | 384 s | 366 s (tt) |
| trim | 217 s | 208 s | 250 s | |
| window | 508 s | 481 s | 650 s | 322, 219, 505 s |
| jitter | 165 s | 161 s | 123 s | 67, 83, 93 s |
| ripple | | 127 s | | 190 s (ss) |
| duty | 371 s | 355 s | 409 s | |
| model | 166 s | 172 s | 208 s | |
| logic | 3 s | | | |
| fault weak_path_oversized (jitter row) | 209 s | 194 s | 153 s | |
| fault hop_cap_per_segment (jitter row) | 201 s | 203 s | 158 s | |
| fault fine_bits_swapped (model row ramp_phase) | 232 s | 227 s | 219 s | |
| fault trim_clamp_off_by_one (logic row, with its build) | 47 s | | | |

The chain bench's comparison with the model took 85 CPU seconds of its 369 s by hand at tt, once it measured the
held code alone. The circuit fault on the model is now the coarse cell on the wrong gate line, which reruns the same
model bench. On two cores the same CPU time would take about 78 minutes of wall time.

## Sign-off run of commit f30c3d1

`.ci/run` on a clean clone of commit f30c3d1, whose benches differ from e502e28 in the circuit fault on the model
(the coarse cell on the wrong gate line) and the chain bench's held-code folder, printed a total of 9100 CPU seconds
(152 minutes) and took 1727 s of wall time, with SIGNOFF OPEN and all four faults caught. A second run was sharing the
machine for about 6 of its 29 minutes (the whole-chain comparison by hand, three runs of 66 to 96 CPU s).

| bench | tt | ss | ff | wire_scale = 2 |
|---|---|---|---|---|
| chain (with the model's comparison) | 323 s | 302 s | 349 s | 313 s (tt) |
| trim | 278 s | 264 s | 312 s | |
| window | 491 s | 469 s | 681 s | 375, 289, 504 s |
| jitter | 111 s | 103 s | 112 s | 99, 103, 110 s |
| ripple | | 113 s | | 190 s (ss) |
| duty | 408 s | 387 s | 469 s | |
| model | 209 s | 204 s | 239 s | |
| logic | 3 s | | | |
| fault weak_path_oversized (jitter row) | 128 s | 108 s | 141 s | |
| fault hop_cap_per_segment (jitter row) | 110 s | 113 s | 142 s | |
| fault coarse_cell_wrong_line (model row calibration) | 151 s | 160 s | 199 s | |
| fault trim_clamp_off_by_one (logic row, with its build) | 38 s | | | |

A last run of `.ci/run` on a clean clone of commit 37aeefe, whose benches differ from f30c3d1 only in how the model
bench and the chain bench take the far-end delay and in the removal of the unused forced-hop run, printed every
figure the same, caught all four faults and took 10232 CPU seconds (170 minutes) and 1794 s of wall time, with
nothing else running. The same benches thus moved by about a tenth in CPU from one run to the next (the window
bench 491 to 677 s at tt).

## Budget for a 2-core machine

A `.ci/run` of commit 465168f on a clean clone with an empty HOME printed 15,134 CPU seconds and took 46 minutes on
a slower 8-core host, so on 2 cores of that host it would pass CI's 120 minutes. The plan (section Budgets)
therefore holds the whole `.ci/run` under 8,400 CPU seconds and 30 minutes of wall time as printed on the host that
printed 10,232 s (commit 37aeefe), with the OpenROAD flow and the noise bench counted in. The benches of today get
7,380 s of that.

`.ci/run` prints every run's `# cpu_seconds` with its bench's budget a run, each bench's sum against its budget, the
total against 8,400 s and the wall time of the whole run against 30 minutes. The fault runs share one budget.

| bench | budget a run | runs | budget | f30c3d1, doubled-wire rows at one corner | expected after the cuts |
|---|---|---|---|---|---|
| chain | 360 s | tt, ss, ff and tt doubled | 1440 s | 1290 s | 1270 s |
| trim | 240 s | 3 | 720 s | 850 s | 835 s |
| window | 420 s | 3 and ff doubled | 1680 s | 2150 s | 2150 s |
| jitter | 120 s | 3 and ss doubled | 480 s | 430 s | 410 s |
| ripple | 120 s | ss and ss doubled | 240 s | 300 s | 205 s |
| duty | 300 s | 3 | 900 s | 1260 s | 870 s |
| model | 240 s | 3 | 720 s | 650 s | 650 s |
| faults | 120 s | 3 for each of three faults, logic once | 1140 s | 1290 s | 1260 s |
| logic | 60 s | 1 | 60 s | 3 s | 3 s |
| noise | 180 s | 3 | 540 s | | |
| flow | 480 s | 1 | 480 s | | |
| total | | | 8400 s | 8230 s | 7650 s, and the flow and the noise bench |

The f30c3d1 column is that run's figures with the doubled-wire rows cut to one corner each. The last column scales
it by the time points that the cuts below save in each run (0.69 of the duty bench and 0.685 of the ripple bench),
and counts the shorter first null probe as about 5 s a search in the other stage benches, the chain and the trim
bench. It leaves out the circuit changes being made to the detector, the line and the chain bench's detector seeds.
The window, trim and fault runs stay over their budgets, and so does the total of today's benches, 7,650 s against
7,380 s.

### Host

Every figure of this section comes from an Intel Xeon Processor at 2.00 GHz (family 6, model 85, 36 MB cache), 8
cores, shared with other runs at a load of 6 to 16, so a CPU figure reads up to half again high. Each cut was run
by hand before and after at one corner or more, with `WORKERS=1` as CI runs, one bench at a time or two side by
side, and every figure comes from the transistor schematic. Its ratio to the host that printed 10,232 s is measured in the section Host ratio from a whole run below.

### Cuts

| cut | bench | figure before, after | CPU before, after |
|---|---|---|---|
| first null probe of 5 cycles in place of 10 | null search alone, tt | band 1 fine 21, e 0.238 ps, both | 76 s, 66 s |
| | null search alone, ss | band 0 fine 23, e 1.442 ps, both | 74 s, 61 s |
| | null search alone, tt doubled | band 1 fine 10, e −0.370 ps, both | 72 s, 62 s |
| duty seeds at 2 ps steps | duty, ff | error_3sigma_pct 2.812, 2.823 | 860 s, 487 s and 508 s |
| | duty, tt and ss | error_3sigma_pct 2.776, 2.775 and 2.726, 2.719 | 493 s and 450 s after |
| ripple runs at 2 ps steps | ripple, ss | added_pp_ps 8.520, 8.490 | 237 s, 204 s and 220 s |
| | ripple, ss doubled | added_pp_ps 8.941, 8.942 | 248 s, 140 s |
| first null probe only | jitter, ss doubled | out_pp_ps 3.127, 3.127 | 128 s after |

The null search picks the same code with the same e at every corner and wire load, so every stage bench, the chain
and the trim bench keep their figures. The duty and ripple cuts move their figures by 0.011 % and 0.03 ps at most,
6 % and 2 % of their margins. The note on the stage benches gives the reasons and every figure.

### Faults

A fault reruns its row at every corner of that row, so each fault is aimed at the shortest bench whose row fails
with it. With the cheaper null search, the jitter bench with weak_path_oversized read out_pp_ps 3.690 at tt and with
hop_cap_per_segment 3.264 at ss, each as before (schematic, by hand, 212 s and 198 s).

| fault | row | runs | caught by |
|---|---|---|---|
| weak_path_oversized | jitter_transfer | jitter at tt, ss and ff | out_pp_ps 3.690, 3.671 and 3.770 ps against 3.2 |
| hop_cap_per_segment | jitter_transfer | jitter at tt, ss and ff | out_pp_ps 3.264 ps at ss against 3.2 |
| coarse_cell_wrong_line | calibration | model at tt, ss and ff | calibration_failures 1 against 0 |
| trim_clamp_off_by_one | logic_bench | logic once | failures above 0 |

The hop slip is caught at ss alone and narrowly, and the only 2-minute row at one corner does not catch it. With
the slip applied to a copy, the ripple bench at ss read added_pp_ps 9.850 against 10 (schematic, by hand, 272 s). Its clean run put the
stage's own duty shift at −0.15 % against +0.95 % without the slip, so the duty row would pass it too, and power at
tt grows by about 4 × 120 fF × (0.7 V)² × 4 GHz = 0.94 mW to about 1.66 mW against 2.0 (by arithmetic, not run).
The doubled-wire rows are stretch rows, which gate nothing, so a fault aimed at one is never caught. The model
fault takes three 4-minute model runs, 510 s in f30c3d1, which is why the fault runs stay about 120 s over their
share.

## Sign-off run of commit 2aad429 and the host ratio

`.ci/run` on a clean clone of commit 2aad429 with an empty HOME, nothing else running, exited 0 with SIGNOFF OPEN
and all four faults caught. It printed 11,877 CPU seconds and took 2,245 s (37 minutes) of wall time on the host
of the section Host above (Intel Xeon Processor at 2.00 GHz, 8 cores). The detector pair and the delay line are
those of commit 4dd5bee, so the benches differ from f30c3d1 in the cuts of this section, the trim bench's source and
start, the chain bench's 20 detector seeds and the window bench's error steps in place of its seeds.

| bench | tt | ss | ff | doubled wires | sum, this host | budget on the reference host |
|---|---|---|---|---|---|---|
| chain | 647 s | 633 s | 710 s | 424 s (tt) | 2414 s | 1440 s |
| trim | 342 s | 268 s | 387 s | | 997 s | 720 s |
| window | 682 s | 716 s | 929 s | 589 s (ff) | 2916 s | 1680 s |
| jitter | 201 s | 187 s | 273 s | 117 s (ss) | 778 s | 480 s |
| ripple | | 222 s | | 173 s (ss) | 395 s | 240 s |
| duty | 416 s | 393 s | 446 s | | 1255 s | 900 s |
| model | 248 s | 293 s | 317 s | | 858 s | 720 s |
| logic | 3 s | | | | 3 s | 60 s |
| faults (ten runs) | | | | | 2261 s | 1140 s |
| total | | | | | 11877 s | 7380 s, 8400 s with the flow and the noise bench |

This host is slower than the one that printed 10,232 s. To measure by how much, the benches of commit 37aeefe whose
figures the sign-off run of f30c3d1 printed on that host (the same benches) were run here right after the run
above, eight at a time with `WORKERS=1`, nothing else running: the jitter bench at tt, ss and ff and again with
doubled wires, the ripple bench at ss and ss doubled, and the model bench at tt, ss and ff.

| bench of 37aeefe | tt | ss | ff | tt, ss, ff doubled | sum here | sum in the run of f30c3d1 |
|---|---|---|---|---|---|---|
| jitter | 226 s | 222 s | 252 s | 146, 141, 152 s | 1139 s | 638 s |
| ripple | | 272 s | | ss 268 s | 540 s | 303 s |
| model | 300 s | 273 s | 332 s | | 905 s | 652 s |
| all | | | | | 2584 s | 1593 s |

The ratio is 1.62 against the run of f30c3d1. That host printed 12 % more for the run of 37aeefe (10,232 s against
9,100 s with the same figures), so against that run the ratio is about 1.45. Single benches moved from 1.3 to 2.4
times, so the ratio is good to about a tenth.

Scaled by 1.62, the run of 2aad429 comes to about 7,330 CPU seconds and 23 minutes of wall time on the reference
host, at the 7,380 s left to today's benches, and about 8,350 s with the flow and the noise bench's shares. Scaled by
1.45 it comes to about 8,190 s, over. The budget is therefore met only at the upper ratio and with no margin, and the
item stays on the pending list (ci_cpu_budget). The window bench (about 1,800 s scaled against 1,680), the chain
bench (1,490 against 1,440) and the fault runs (1,400 against 1,140) are over their shares, and the other benches
are within theirs. On 2 cores of this host the run would take about 100 minutes of CPU-bound wall time plus the
build, inside CI's 120 minutes but with the flow and the noise bench still to come.

This estimate of the ratio is replaced by the whole runs of the section Host ratio from a whole run below.

Levers not yet taken then: `make test` ran its builds one at a time in `.ci/run` (about 3.5 minutes of wall time), the
window bench's g(s) sweep of each band in use (three at ff), and the model bench's three runs for the coarse-cell
fault, whose calibration row catches it at tt and ss but not at ff (calibration_failures 0 there).

## Host ratio from a whole run, and the sign-off run of commit 59d5f5d

### The ratio

The budget is counted on the host where `.ci/run` of commit 37aeefe printed 10,232 CPU seconds and 1,794 s of wall
time. The ratio to this host (Intel Xeon Processor at 2.00 GHz, family 6, model 85, 8 cores, the section Host above)
now comes from the whole `.ci/run` of commit 37aeefe, run here on a clean clone with an empty HOME, with nothing else
running. Its bench runs are the same as there, so the two totals compare the same work. It ran twice, once before
and once after the sign-off run below.

| run of commit 37aeefe here | started | CPU seconds | wall time | ratio, CPU | ratio, wall |
|---|---|---|---|---|---|
| first | 11:57 | 14,336 | 2,582 s | 1.40 | 1.44 |
| second | 13:29 | 12,003 | 2,185 s | 1.17 | 1.22 |

The two runs differ by a fifth, because the speed of this host moves with the hour as well as with its load. A speed
probe, one 10-cycle null probe of the stage at tt (`ngspice -b stage_bench.sp`, one thread), took 11.3 to 14.1 s of
CPU alone and 13.4 to 21.5 s during the sign-off run below and the second run of 37aeefe. The model bench is the same
work in all three runs (the same ngspice runs on the same blocks and the same model since 37aeefe, with one more
vector written by the line deck), so it marks the state of the host in each. With its three corners and its three fault runs it took 1,819 s in the first run of 37aeefe,
1,516 s in the second and 1,536 s in the sign-off run below, so the sign-off run met the host as the second run did,
and the second run's ratio, 1.17, is the one used. The first run's ratio, taken down by its slower model bench
(1.40 × 1,536 / 1,819), reads 1.18, the same within the spread.

### Cuts of this revision

| cut | bench | figure before, after | CPU before, after |
|---|---|---|---|
| the jitter bench runs the jittered stage alone; `make jitter` keeps the clean twin (self_pp_ps and response_pp_ps) | jitter, tt | out_pp_ps 2.648, 2.648 | 201 s (sign-off run of 2aad429), 96 s (by hand) |
| the jittered run takes 2 ps steps | jitter, tt, ss, ff | out_pp_ps 2.648, 2.615; 2.779, 2.782; 2.662, 2.661 | 61, 68 and 76 s after (by hand) |
| | jitter with hop_cap_per_segment, ss | out_pp_ps 3.264, 3.277 | 95 s after (sign-off run) |
| `make test` with a job a core | `.ci/run` | the same tests, 0 failed | about 3.5 min, 29 s of wall time |

The note on the stage benches gives the reasons. Both jitter cuts act on the four jitter runs and the six runs of
the two faults that the jitter row catches.

### Cuts tried and not made

- **g(s) sweeps with T/80 steps across the middle** in place of T/120, as the model bench takes them. The window
  bench at ff read margin_pct 7.78 against 7.61 and null_margin_pct 4.51 against 4.27, and the detector offset read
  from the 4 GHz band's sweep moved from 0.076 to 0.589 ps. In the chain bench at tt model_error_pct read 19.21 both
  ways, but the offset of the model's tables moved from −0.352 to 0.114 ps. The coarser steps read the flip half a
  ps off, because after a larger jump in s the next cycle reads g off, so the cut was not made. The window bench's
  CPU at ff fell to 542 s with it (by hand).
- **KLU in place of Sparse 1.3 in the g(s) deck** (the stage decks already take KLU). The model bench's sweep at tt
  took 111.2 s with KLU against 112.8 s with Sparse, side by side, because the BSIM-CMG device evaluation, not the
  matrix, sets the time.
- **The load's delay line in the g(s) deck.** Left out, the model bench's sweep at tt took 41 s in place of 84 s, so
  sout's own load costs half of every g(s) sweep (the window bench's three to four, the model bench's one and the
  chain bench's one at each corner). A copy of the line generated from the netlist, with its first two stages,
  every cell on in and n1, the decoders and the line drivers, took 90 s against 110 s side by side, but it read g
  larger by 0.04 to 0.08 ps across the interval and by up to 0.3 ps near its weak end, and the flip 0.075 ps later.
  n2's load most likely reaches sout through n1, which was not taken further. The cut was not made.
- **Ideal code lines.** Both lines of the g(s) deck with their decoders and line drivers replaced by ideal sources at
  the decoded levels took 64 s against 100 s side by side, but s moved by up to 0.17 ps and g by up to 0.25 ps,
  presumably because the real code lines bounce when the switches on them kick (not taken further). A tenth of a fine step is too much for the
  error steps and the margins, so the cut was not made.

### Sign-off run of commit 59d5f5d

`.ci/run` on a clean clone of commit 59d5f5d with an empty HOME exited 0 with SIGNOFF OPEN and all four faults
caught (weak_path_oversized out_pp_ps 3.703, 3.658 and 3.742 ps, hop_cap_per_segment 3.277 ps at ss,
coarse_cell_wrong_line calibration_failures 1 at tt and ss, trim_clamp_off_by_one 3 failed checks). Every figure
equals the run of commit 2aad429 but the jitter bench's (the README's results). It printed 8,825 CPU seconds and
took 1,674 s (28 minutes) of wall time here, with `make test` 29 s of it.

| bench | tt | ss | ff | doubled wires | sum here | sum scaled by 1.17 | budget on the reference host |
|---|---|---|---|---|---|---|---|
| chain | 461 s | 413 s | 472 s | 308 s (tt) | 1654 s | 1410 s | 1440 s |
| trim | 305 s | 256 s | 323 s | | 884 s | 754 s | 720 s |
| window | 560 s | 542 s | 769 s | 494 s (ff) | 2365 s | 2016 s | 1680 s |
| jitter | 69 s | 64 s | 89 s | 99 s (ss) | 321 s | 274 s | 480 s |
| ripple | | 127 s | | 132 s (ss) | 259 s | 221 s | 240 s |
| duty | 369 s | 356 s | 448 s | | 1173 s | 1000 s | 900 s |
| model | 264 s | 254 s | 294 s | | 812 s | 692 s | 720 s |
| logic | 3 s | | | | 3 s | 3 s | 60 s |
| faults (ten runs) | | | | | 1354 s | 1154 s | 1140 s |
| total | | | | | 8825 s | 7523 s | 7380 s, 8400 s with the flow and the noise bench |

Scaled by 1.17, the run comes to about 7,520 CPU seconds on the reference host, against the 7,380 s that the plan
leaves to today's benches, and to about 8,540 s with the flow's and the noise bench's shares, against 8,400 s. Its
wall time scales to about 23 minutes by the wall ratio of 1.22, within the 30. The CPU budget is therefore missed by
about 2 %, less than the host's own spread from hour to hour, and it stays on the pending list (ci_cpu_budget).
The window bench (2,016 s scaled against 1,680), the chain bench (1,410 against 1,440, within), the duty bench
(1,000 against 900) and the trim bench (754 against 720) carry the excess, and the window bench's g(s) sweeps are
most of it. On 2 cores of this host the run would take about 74 minutes of CPU-bound wall time.

The same unchanged benches moved from 0.66 to 0.95 times their CPU of the run of commit 2aad429 (chain 1,654 against
2,414 s, window 2,365 against 2,916 s, duty 1,173 against 1,255 s), which is the host's state and not a cut. The
jitter bench's cuts took its four runs from 778 to 321 s, and the six fault runs on it took 586 s.

## Sign-off run of commit 757ad17, the line with its fine bits on the middle nodes

### Cuts of this revision

| cut | bench | figure before, after | CPU before, after |
|---|---|---|---|
| the probes near the null run 6 cycles in place of 10 and extrapolate e from the last three (the note on the stage benches, section Null probes of six cycles) | the null search of the trim bench, tt | the same code and e within 0.06 ps on the tables checked | 60 to 76 s a search before (by hand), 33 to 52 s a search in this run |
| the line has 64 load cells in place of 77 | every bench with a stage | every figure moves with the line (the note on the f3 carry) | not separated from the host's state |

### The run

`.ci/run` on a clean clone of commit 757ad17 with an empty HOME ran with nothing else on the machine.

| bench | tt | ss | ff | doubled wires | sum here |
|---|---|---|---|---|---|
| chain | 614 s | 576 s | 732 s | 449 s (tt) | 2371 s |
| trim | 362 s | 341 s | 384 s | | 1087 s |
| window | 870 s | 684 s | 1314 s | 696 s (ff) | 3564 s |
| jitter | 76 s | 79 s | 81 s | 94 s (ss) | 330 s |
| ripple | | 152 s | | 169 s (ss) | 321 s |
| duty | 464 s | 454 s | 505 s | | 1423 s |
| model | 329 s | 338 s | 464 s | | 1131 s |
| logic | 4 s | | | | 4 s |
| faults (ten runs) | | | | | 1723 s |
| total | | | | | 11954 s |

It exited 0 with SIGNOFF OPEN and all four faults caught, and took 2,414 s (40 minutes) of wall time here. It is over the budget by any ratio measured on this host. Three causes were
seen in the logs, and none was separated from the host's own state:

- **More bands in use.** The window bench sweeps g(s) once for each band that a clock from 3.2 to 4.8 GHz uses. On
  the present line those are three bands at tt and four at ff, against two and three before, so the window bench
  runs one g(s) sweep more at each of those corners.
- **Time steps at ff.** At ff the g(s) sweeps of bands 2 and 4 in the window bench, and the line, g(s) and hop runs of
  the model bench, stopped on a time step too small at 4 ps and ran again at 2 ps.
- **The host.** The model bench at tt runs the same decks as before on a line with fewer cells, and took 329 s
  against 264 s in the run of commit 59d5f5d, so the host ran at least about 1.25 times slower than in that run,
  which puts it near the first run of commit 37aeefe (ratio 1.40) rather than the second (1.17).

Scaled by 1.40, the run comes to about 8,540 CPU seconds on the reference host, against the 7,380 s left to today's
benches, and its wall time to about 29 minutes by that run's wall ratio of 1.44.
On 2 cores of a host half as slow again as this one the run would take about 150 minutes of CPU-bound wall time
(11,954 s × 1.5 / 2), over CI's 120, so it would not land there. ci_cpu_budget stays on the pending list with these
figures. The levers left are a g(s) sweep shared by the bands
whose clocks fall close together (window_gs_period is the same question for the margins), and the ff time steps.

## Budget on the host that runs CI

The budget is now the CPU of the whole `.ci/run` as it prints it on the host that runs it, make test and sign-off's
own work included, at most 12,000 s, so that 2 cores of that host finish in about 100 of CI's 120 minutes. No ratio
to another host is taken. `.ci/run` prints each bench run's CPU seconds, their sum and the whole run's CPU, read from
the shell's own and its children's times, and says whether the whole is over the budget.

### Release run of commit 6714ed4

`signoff run signoff/crasurf.toml --release` ran on a clean clone of commit 6714ed4 with an empty HOME, through a copy
of `.ci/run` that adds `--release`, with nothing else running on the machine but two ngspice runs of the corner
crossings. It is the first run with the flow and the noise bench.

| bench | tt | ss | ff | doubled wires | sum |
|---|---|---|---|---|---|
| chain | 230 s | 219 s | 271 s | 162 s (tt) | 882 s |
| trim | 115 s | 110 s | 130 s | | 355 s |
| window | 296 s | 237 s | 453 s | 232 s (ff) | 1218 s |
| jitter | 30 s | 29 s | 31 s | 34 s (ss) | 124 s |
| ripple | | 58 s | | 61 s (ss) | 119 s |
| duty | 156 s | 148 s | 161 s | | 465 s |
| model | 107 s | 110 s | 152 s | | 369 s |
| noise | 128 s | 122 s | 132 s | | 382 s |
| flow | 209 s (once) | | | | 209 s |
| logic | 1 s (once) | | | | 1 s |
| faults (ten runs) | | | | | 599 s |
| total of the benches | | | | | 4723 s |

The whole run printed 4,811 CPU seconds and took 17 minutes of wall time. The same benches of commit 757ad17 printed
11,954 s on the host of the last section, and the benches that are unchanged since took 2.3 to 2.7 times less CPU
here (the jitter bench 30 s against 76 to 81 s a corner), so the host, not the benches, makes most of that
difference. The flow and the noise bench add 591 s, 12 % of the total. On 2 cores of this host the run would take
about 40 minutes if CPU-bound. Scaled by the same 2.3 to 2.7, the run would print about 11,000 to 13,000 s on the
host of the last section, around the budget, so a slow host can still take it over.

### CI run of commit 8ce616f

`.ci/run` ran whole on a clean clone of commit 8ce616f with an empty HOME and CI=true, with nothing else on the
machine. It adds the fifth planted fault, a flow run of 234 s. It printed 5,266 CPU seconds for the benches and
5,361 s for the whole run, within the 12,000 s budget, and took 1,073 s (18 minutes) of wall time. It ended SIGNOFF
OPEN, window_margin the one failed row, and every fault caught.

## Second g(s) sweeps

The window bench now sweeps each band a second time at the fastest clock that uses it, at most one sweep more a
band. `.ci/run` on a clean clone of commit e4a7ab5 printed 1,847 CPU seconds for the window bench's four runs
(1,680 s is the line that `.ci/run` prints beside it), 6,175 s for all bench runs and 6,299 s for the whole run, in
21 minutes of wall time on this 8-core host, against 5,266 s and 5,361 s for commit 8ce616f. The whole run stays
within the 12,000 s budget, while the window bench alone runs over its own printed line by 167 s.

`.ci/run` on a clean clone of commit 8fb8067, whose window bench reads its sweeps from one list, gave the same figure
for every row and printed 1,888 s for the window bench, 6,378 s for all bench runs and 6,516 s for the whole run, in
22 minutes.

## Line with followers

The band ends of bands 4 to 7 now run on a 1000 ps clock in the window bench, and fine 31 of bands 4 and 7 in the
model bench, because at ss the line with followers no longer swings to the rails there on a 500 ps clock. The model
bench no longer runs the rest level of an off cap node. The benches were run by hand on commit 2f33e92, each alone at
its corner with at most two ngspice runs at a time and other sessions sharing the machine:

| bench | corner | CPU seconds | last figure before |
|---|---|---|---|
| window | ss | 1,048 with one ngspice run at a time (225 for the band ends); 719 on commit 4821450 with two | 1,888 for the four corners and wire runs of the CI run of commit 8fb8067 |
| model | ss | 275 (116 for the line runs); 195 on commit 4821450 | 230 (the note on the model characterisation) |
| trim | ff | 313 | 437 (the section on the stage benches) |

The model and trim benches moved within the spread of a shared machine. The CI run prints the window bench's CPU for its four runs together, so its move
at ss alone is not known, and the CI total will be read from the next CI run.

`.ci/run` on a clean clone of commit 380ea75 with an empty HOME passed (SIGNOFF OPEN, window_margin the one failed
row, every planted fault caught) and printed 16,997 s for the bench runs and 17,154 s for the whole run, over the
12,000 s budget, in 67 minutes of wall time. Three `make chain` runs by hand shared the machine for about its first
half, so the figures are an upper bound. The window bench took 5,030 s for its four runs (1,888 s before), the chain
bench 2,152 s, the trim bench 1,296 s (630 s at tt, where it ran its main run twice), and the faults 3,980 s, of which
the hop capacitance fault on the chain bench took 2,022 s. The budget is listed as ci_cpu_budget on the pending list.

`.ci/run` on a clean clone of commit 09aec81 with an empty HOME passed (SIGNOFF OPEN, the same figures as the run of
commit 380ea75, whose netlist and benches it shares) and printed 30,409 s for the bench runs and 30,735 s for the
whole run in 101 minutes of wall time, with no other run on the machine. Each bench with a figure for commit 380ea75
took longer: the window bench 9,268 s (1.84 times), the chain bench 4,631 s (2.15 times), the trim bench 2,605 s (2.01
times) and the faults 4,790 s (1.20 times). The duty, model and noise benches took 2,803, 2,510 and 1,813 s. The same
work thus costs this host up to twice the CPU seconds from one run to the next, and the budget stays listed as
ci_cpu_budget with the later figure.

`.ci/run` on a clean clone of commit d799750, which changes documents only, passed with an empty HOME (SIGNOFF OPEN,
window_margin the one failed row, faults 5 of 5, every figure of the datasheet's table the same as in the run of
commit d1dae04) and printed 13,380 s for the bench runs and 13,514 s for the whole run in 50 minutes of wall time,
with no other run on the machine. The window bench took 4,002 s, the chain bench 1,944 s, the trim bench 1,025 s, the
faults 2,758 s, and the duty, model and noise benches 1,065, 941 and 823 s: less than half the figures of commit
09aec81 on the same netlist and benches. The spread from run to run on this host is thus more than a factor of two,
and the total stays over the budget in the fastest of the three runs, so ci_cpu_budget stays listed with this figure.
