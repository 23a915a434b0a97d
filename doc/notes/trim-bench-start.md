# Trim bench start and run time

The trim bench (`benches/trim.sh`) closes one transistor stage through surf_ctrl in Icarus, with the d_cosim wrapper
`tests/rtl/surf_ctrl_cosim.sv`. A hop buffer drives hop 0 from a clock with 20 ps ramps that cross vdd/2 every half
period from 100 ps, and hop 1 ends at the next stage's surfing inverter. That is the source, stage and load of the
null probes in the stage benches, so the bench closes the loop on the stage that its null search measures.

The bench runs in three steps:

1. The stage benches' null search finds the probed code nearest e = 0.
2. The bench decides which code is the first that reads early, with a held-code run when the search leaves it open.
3. The logic is compiled with a warm start four fine steps below that code, and the stage runs until locked rises.

## Start

The logic steps up on late, acts on the second decision of each pair and locks on the fourth reversal of its step
direction. Its null is therefore the first code that reads early on the way up, the same rule by which its cold
search stops. From a start n steps below that code it takes 2(n + 4) decisions, and trim_closure allows 16, which is n = 4.

Below the null e is positive and the detector reads late. The null search keeps the probed code nearest e = 0, and
that code can lie on either side of the logic's null. The bench picks the first early code from the error at the
search's code:

| e at the search's code | first early code |
|---|---|
| −1 ps or lower | the search's code |
| +1 ps or higher | the code above it |
| within 1 ps | the search's code if it reads early when held, else the code above it |

Within 1 ps the detector's own flip decides, because its offset is of that order and detector_sign does not judge
decisions there. The held run is the trim deck with the wrapper driving the search's code from time zero and the
logic out of the loop. It ends 4.4 ns in, and the bench reads the decision at the end of the second whole logic
cycle (near 4.1 ns). The decision near 2.1 ns is not used, because the stage has not settled from power-up by then
(it read late at ff where the later ones read early). At tt and ff the reading near 4.1 ns agreed with the one near
6.1 ns, and with the one that the logic in manual mode read two logic cycles after it applied the code.

After the main run the bench finds the first acting decision that read early and fails unless it came exactly four
steps above the start. You can name the first early code yourself in `null_code.txt` in the run folder (band and
fine on one line) or with NULL_BAND and NULL_FINE, and the bench then skips the search and the held run.

## Why the source and the start changed

The deck used to drive hop 0 from a 16-fin inverter and start four steps below the search's code. At the stage input
the inverter's edges took 31 ps rising and 25 ps falling (20 to 80 %) at tt, against 7.4 ps from the hop buffer.
The slower edges lowered e by 1.4 to 1.6 ps at every code, which moved the stage's null from fine 21.15 to 20.2, so
the start at fine 17 lay 3.2 steps below its own null and four below its first early code (fine 21). With the hop
buffer, fine 17 lay five steps below the first early code (fine 22), and runs by hand read 18 decisions at tt and ss.
The table gives e at each code at tt, with 1 ps steps, taken as the mean of sout less winc over the four cycles
before each acting decision.

| band 1 fine code | 17 | 18 | 19 | 20 | 21 | 22 |
|---|---|---|---|---|---|---|
| e with the 16-fin inverter (ps) | 4.50 | 3.09 | 1.67 | 0.34 | −1.20 | |
| e with the hop buffer (ps) | 6.10 | 4.58 | 3.08 | 1.71 | 0.22 | −1.27 |

A sign rule alone was tried first. At ff it placed the start at band 3 fine 2, because the search's code (band 3
fine 5) read e = +0.10 ps. The detector read early there, the start lay three steps below the first early code, and
the run locked in 14 decisions. The held reading was added for that case, and the check after the run now fails
such a start.

Note that the start lies four steps below the first early code, not four steps below the interpolated e = 0. The
interpolated null lies 3.16 steps above the start at tt, 3.39 at ss and 4.09 at ff.

## Run length

The run stops when locked rises. The reset synchroniser, the PRESET write and the CTRL write with restart used to
take five rising edges of clk_logic, which put the first decision 12 ns into the run and the lock near 42 ns. The
wrapper now clocks those four steps from short pulses of its own, 50 ps high and 50 ps low, placed in the low half
of clk_logic that follows the reset release at 0.5 ns. The warm start then comes at the next rising edge of
clk_logic, near 2 ns, the first decision near 4 ns and the lock near 34 ns. Acquisition runs on clk_logic alone.
The pulses took 100 ps a half in the runs of the tables below and were then shortened to 50 ps, so that the four fit
well inside the low half of clk_logic at 4.8 GHz. A run at tt with 50 ps pulses gave the same decisions at the same
times, the same table of 18632 rows and the same figures (426 CPU seconds).

At every corner the run with the pulses read the same sign at the same code in all 16 decisions as the run without
them from the same start, each decision 8000 ± 1 ps sooner, with the same lock code and error_pp_ps. The
static_error_ps was the same at tt and ff and moved by 0.003 ps at ss. The runs without the pulses had the hop buffer
source and the same start, the reset release at 1 ns, the earlier wrapper and a deck that saved every trace (at ss
and ff the first early code was given with NULL_BAND and NULL_FINE). The deck now saves only the seven traces that it
writes. The budget of 30 decisions ends the run at 66 ns, which only a failing run reaches. The cold start (`COLD=1`)
takes the same pulses and was not run again.

A start on the divider's first edge after power-up (near 55 ps) was also tried, with the pulses placed before it. It
locks 2 ns sooner, but acquisition would then start while the divider comes out of its power-up state, so it was not
kept.

## Time step

The run takes 2 ps steps, about 125 a cycle. Against 1.25 ps steps, runs by hand at tt and ss (inverter source) read
the same sign at the same code in every decision, each within 2 ps of the same time, with the same lock code and
decisions_to_lock 16. The static error moved by 0.06 ps at both corners and the run held a third fewer time points.
The next stage's input takes its window from its own output, as in the null probes. Against a window from six loaded
inverters the error at every code agreed within 0.001 ps at tt, with the same decisions.

## Figures

The runs below were made by hand on branch trim at commit c48139b with the schematic and the logic
(`CORNER=tt bash benches/trim.sh`, then ss and ff), one at a time, with WORKERS=2.

| figure | tt | ss | ff |
|---|---|---|---|
| search's code, e | band 1 fine 21, +0.238 ps | band 0 fine 23, +1.442 ps | band 3 fine 5, +0.100 ps |
| held reading near 4.1 ns | late | not run | early |
| first early code | band 1 fine 22 | band 0 fine 24 | band 3 fine 5 |
| warm start | band 1 fine 18 | band 0 fine 20 | band 3 fine 1 |
| lock | 34117 ps at fine 22 | 34151 ps at fine 24 | 34088 ps at fine 5 |
| decisions_to_lock | 16 | 16 | 16 |
| wrong_decisions | 0 | 0 | 0 |
| detector decisions checked | 16 | 16 | 16 |
| static_error_ps | 0.040 | 0.911 | 1.038 |
| error_pp_ps | 1.477 | 5.367 | 1.143 |

## CPU time

Other runs shared the machine, so the CPU of the same run moved by up to a fifth with the load (the null search at tt
took 58 s in one run and 81 s in another). The table gives the bench's `# cpu_seconds` and its parts.

| run by hand | tt | ss | ff |
|---|---|---|---|
| before, inverter source, whole bench | 469 s | | |
| before, hop buffer, whole bench | 487 s | | |
| before, hop buffer, main run alone (lock near 42 ns) | | 323 s | 460 s |
| after, commit c48139b, whole bench | 454 s | 354 s | 386 s |
| after, null search | 81 s | 61 s | 81 s |
| after, held run (4.4 ns) | 45 s | not run | 37 s |
| after, main run (lock near 34 ns) | 327 s | 293 s | 267 s |

The two whole-bench runs before the change were made with about twice the load of the others. The time points of
the main run do not depend on the load, and the table gives them below.

| main run's table | tt | ss | ff |
|---|---|---|---|
| before, first decision at 12 ns | 22987 rows | 22988 rows | 23626 rows |
| after, first decision at 4 ns | 18632 rows | 18638 rows | 19148 rows |

The main run is cut by a fifth at every corner. The held run adds 4.4 ns of stage time where the search's code lies
within 1 ps of e = 0 (tt and ff here), about 14 % of the main run's CPU. The null search takes three probes at tt and
ss and four at ff, about a fifth of the bench. The whole bench is therefore estimated to fall by about 7 % at tt and
ff and 15 % at ss. Scaled from the last sign-off run (278, 264 and 312 s with the inverter source), that is about
260, 225 and 290 s, so the bench stays over the plan's 240 s a corner at tt and ff.

## Held run and loop one step apart

On the line with followers of its off load caps, the null search at tt put band 1 fine 22 at e = −0.476 ps, and the
held run read it early. The loop, reaching fine 22 from below, read it late and read early first at fine 23, so the
run started five steps below the loop's own first early code and took 18 decisions (sign-off run of commit 8cad180,
stopped before its end, schematic). The fine step at tt is now 1.34 ps on average, so a null code lies within a few
tenths of a ps of the detector's flip more often, where the two readings can differ.

The bench now runs a second time from four steps below the loop's own first early code when the first run finds it
elsewhere, and fails if the second run does not start exactly four steps below its first early code. By hand at tt
on commit 380ea75 the first run again read fine 23, and the second, from band 1 fine 19, locked in 16 decisions
with no wrong decision (trim bench, schematic, 238 CPU s for each run). The second run costs one more main run only
where the two readings differ.
