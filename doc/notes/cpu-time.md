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
open: force only the band hops next to the bands in use, and give the g(s) sweep fewer cycles (58 now). Neither was
done, because each trades away a figure that the window bench is asked for.
