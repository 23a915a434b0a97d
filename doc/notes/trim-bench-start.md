# Trim bench start and run time

The trim bench (`benches/trim.sh`) closes one transistor stage through surf_ctrl in Icarus. It finds the null code
with the stage benches' null search, whose probes drive hop 0 from a hop buffer, and compiles the logic with a warm
start four fine codes below that code. The logic acts on the second decision of each pair and locks on the fourth
reversal of its step direction. From a start n steps below the first code that reads early it therefore takes
2(n + 4) decisions, and trim_closure allows 16, which is n = 4.

## Run length and time step

The run stops when locked rises. The logic's reset synchroniser, the PRESET write and the CTRL write with restart
put the first acquisition decision at the sixth logic clock, 12 ns into the run, and 16 decisions of eight cycles
each bring the lock to 42 ns. That length is set by the logic and its register interface, so the bench cannot
shorten it. The budget of 30 decisions (73 ns) is reached only in a run that fails.

The run takes 2 ps steps, 125 a cycle (the section on the 2 ps step below). Against 1 ps steps at tt, 1.25 ps steps
gave every decision and the lock the same and moved the mean error at each code by 0.02 ps at most. The next stage's
input takes its window from its own output, as in the null probes, and not from six loaded inverters. With either load
the error at every code agreed within 0.001 ps at tt, and the decisions were the same.

The table gives the bench's own `# cpu_seconds` for runs by hand (`CORNER=tt bash benches/trim.sh` and the same at
ss and ff, schematic), with other runs sharing the machine. The two runs at ff overlapped, and a second run after
the cut took 421 s. Every run read decisions_to_lock 16 and wrong_decisions 0. The step cut the rows of the run by a
fifth at tt and at ff, but at ff each step cost about a tenth more, so the CPU fell by a tenth there.

| trim bench | tt | ss | ff |
|---|---|---|---|
| 1 ps steps, six-inverter window | 445 s | | 470 s |
| 1.25 ps steps, light load | 357 s | 367 s | 437 s |

About 40 to 60 s of each is the null search and the rest is the 42 ns run. The run's length is fixed by the logic
and its step by the error it resolves, so the bench stays over 300 s a corner unless the logic reaches acquisition
sooner after reset.

## 2 ps step

The largest step of the run was raised from 1.25 ps to 2 ps. The bench was run by hand at tt and ss
(`CORNER=tt bash benches/trim.sh`, then `CORNER=ss`, schematic and logic) with each step, and the 1.25 ps figures
agree with those of the last sign-off run at both corners. Every decision read the same sign at the same code, and
its time moved by 2 ps at most. The figures are below.

| figure | tt, 1.25 ps | tt, 2 ps | ss, 1.25 ps | ss, 2 ps |
|---|---|---|---|---|
| null code | band 1 fine 21 | band 1 fine 21 | band 0 fine 23 | band 0 fine 23 |
| lock | 42003 ps at fine 21 | 42005 ps at fine 21 | 42047 ps at fine 23 | 42047 ps at fine 23 |
| decisions_to_lock | 16 | 16 | 16 | 16 |
| wrong_decisions | 0 | 0 | 0 | 0 |
| detector decisions checked | 20 | 20 | 20 | 20 |
| static_error_ps | 0.182 | 0.120 | −0.079 | −0.139 |
| error_pp_ps | 1.541 | 1.547 | 2.217 | 2.226 |
| rows of the run's table | 35678 | 22900 | 35719 | 22921 |
| cpu_seconds by hand, at different times | 280 | 253 | 266 | 309 |
| cpu_seconds by hand, side by side | 352 | 234 | 343 | 276 |
| cpu_seconds in the sign-off run | 396 | | 389 | |

The error after lock moves by 0.06 ps at both corners, well inside a fine step, and the judged figures are the same.
The run holds a third fewer time points. The CPU of runs made at different times moved more with the load on the
machine than with the step, so each corner was run again with both steps side by side, where the 2 ps run took a third
less at tt and a fifth less at ss. The bench was not run at ff with 2 ps steps, and the cold start (`COLD=1`), which
takes the same step, was not run again.

## Source and start

The deck drives hop 0 from a 16-fin inverter. With the real hop buffer as the source the bench reads 18 decisions
at tt, and the cause is the start, not the number of reversals. The runs below are by hand at tt with 1 ps steps,
the null search having given band 1 fine 21 (e = +0.24 ps there and −2.74 ps at fine 23). The error is the mean of
sout less winc over the four cycles before the decision that acts at each code.

| band 1 fine code | 17 | 18 | 19 | 20 | 21 | 22 |
|---|---|---|---|---|---|---|
| e with the 16-fin inverter (ps) | 4.50 | 3.09 | 1.67 | 0.34 | −1.20 | |
| e with the hop buffer (ps) | 6.10 | 4.58 | 3.08 | 1.71 | 0.22 | −1.27 |

| source | start | steps up to the first early code | reversals | decisions_to_lock | wrong_decisions | lock at |
|---|---|---|---|---|---|---|
| 16-fin inverter | fine 17 | 4 | 4 | 16 | 0 | fine 21 |
| hop buffer | fine 17 | 5 | 4 | 18 | 0 | fine 22 |
| hop buffer | fine 18 | 4 | 4 | 16 | 0 | fine 22 |

At the stage input the inverter's edges take 31 ps rising and 25 ps falling (20 to 80 %) at tt, against 7.4 ps
from the hop buffer. The slower edge lowers e by 1.4 to 1.6 ps at every code, which moves the stage's null from
fine 21.15 (the null search reads 21.16) down to fine 20.2. The inverter bench therefore starts 3.2 steps below its
own stage's null, and its 16 decisions come from that shorter distance. With the hop buffer the stage's null is where
the null search puts it, fine 17 is 4.15 steps below it, and the logic needs a fifth step up to pass it before the
first reversal. The logic takes exactly four reversals with either source.

The start rule itself is sound, because fine 17 is the code nearest four steps below the null. A start four steps
below the first code that reads early (fine 18 here) reads 16, but it lies 3.15 steps from the null, so it would
ease the row. With the real source the row holds only if its start is defined that way or if the logic locks in 16
decisions from more than four steps off the null, which is a change to rtl/surf_ctrl.sv. Neither is made here, and
the bench keeps its inverter source until one is chosen. Note that its 16 at tt comes from a start closer than four
steps to the null, because of that source.
