# Behavioural chain and block swaps

The behavioural chain is the four-hop chain with every leaf block replaced by a stand-in from spice/behavioural/. It closes the loop before the transistor blocks are ready, and it then takes the transistor blocks one at a time, so that you can see what each block changes on its own. A stand-in has the same subcircuit name and ports as its block and ignores mc. The delay_line and div8 stand-ins, fitted at the corner, serve in the settling run of the chain bench (the note on the two-run chain split), and no other stand-in is part of a signed-off bench.

## Stand-ins

Each stand-in senses its inputs at vdd/2 and moves an internal node between 0 and 1 at a limited slew, and its outputs are that node times vdd. Its delays therefore do not move with supply, temperature or corner. Every input carries 0.5 fF (1 fF on hop_buffer) as the gate load that a transistor driver sees.

| stand-in | behaviour | values |
|---|---|---|
| surf_inv | weak path always on, strong path on while win agrees with in | fast delay 24 ps and slope 0.25, so g(s) = 24 ps + 0.25·s for s from −96 to 0 ps |
| delay_line | four slew stages and an output stage from in to win, a branch stage and an inverting output stage to winc, each polarity with its own D, τ_c and edge times | D = 60 ps + (16·band + fine) × 1.2 ps, τ_c = D/6 |
| bbpd | data tracked while winc is low and held at its mid-swing crossing, late latched while winc is above 0.6 vdd and sample_en is high | late for e above −0.15 ps (behavioural, the stand-in alone) |
| div8 | three-bit counter on rising clk, count 7 retimed on falling clk, each output through a delay and a slew stage | clk_logic is the counter's top bit, 5 ps after clk, sample_en 5 ps after the falling clk |
| hop_buffer | one slew stage behind an output resistance | 12 ps, 250 Ω |

The surf_inv and hop_buffer values are parameters on each subcircuit line (fast, slope, delay, rout). The delay_line and div8 parameters default to global parameters, which spice/behavioural/defaults.sp sets for this bench and the chain bench sets from its fit run. The bench reads fast and slope from the subcircuit line and D and step from defaults.sp, so you can edit each in one place.

## Running the bench

```
make chain-behavioural
SWAP="bbpd div8" make chain-behavioural
```

The target runs benches/behavioural.sh, which you can also call directly with the same variables.

| variable | effect |
|---|---|
| SWAP | blocks taken from spice/NAME.sp instead of their stand-ins |
| COARSE, FINE | held code of every stage, in place of the one the bench picks |
| S_LO_PS, S_HI_PS | surfing interval for the lock test when surf_inv is swapped |
| CORNER | tt, ss or ff (default tt) |
| RUN_DIR | run folder (default build/run/behavioural/CORNER) |

The source has 15 ps edges and drives hop 0 through a 16-fin inverter, and hop 4 ends in a 4-fin inverter. The source and the receiver have their own supply, so power_mw covers the chain's transistor blocks alone. The stand-ins draw nothing, so with no block swapped the bench reports the source's and receiver's power instead, because crasurf-meas refuses a zero figure. The bench runs 110 cycles at 4 GHz. The source edges are delayed by 0.3·T/2 (37.5 ps) from cycle 10 and put back at cycle 60, and the source runs on for three more cycles. The transient starts from all nodes at zero (uic) and the table begins 0.2 ns before the first source edge.

Every stage holds the same code. With the stand-in line, it is the code nearest to D + D/6 = T/2 on the stand-in's formula, which is band 2 and fine 7 at 4 GHz. With the transistor line, the bench first runs every band at fine 0 and fine 31 in one deck, takes D as the mean of both edges, and interpolates fine in the first band whose fine-31 value reaches T/2.

The script prints hopK_follows (hop 0 is the bench's own wire), hops_following and the final phase of each hop per polarity (hopK_phase_rise_ps and hopK_phase_fall_ps, from the ideal source crossing, mean of the last 16 cycles). When build/bin/crasurf-meas is built, the lock, settling, static error and power figures come from its chain subcommand. Otherwise the script prints settle_up_cycles, settle_down_cycles, settle_cycles, stageK_error_ps, stageK_error_pp_ps and static_error_ps itself.

## Results

All figures below are from bench behavioural.sh at tt, with the stand-in line as it was before its stages were made independent of the time step (the note on the two-run chain split), and they were not run again after that change. The run with no swap is behavioural, and a run with a swap is mixed. The lock test used the stand-in's surfing interval (−96 to 0 ps), except in the surf_inv run. That run used −25 to 0 ps, where g' stays below 0.5 in the g(s) table that bench surf.sh wrote at tt, although that bench itself stopped on g' above 0.5 at its operating point.

| transistor blocks | code | hops following | hops locked | settle_cycles | static_error_ps | hop 4 phase (ps) | power_mw |
|---|---|---|---|---|---|---|---|
| none | 2, 7 | 4 | 4 | 11 | 1.38 | 252.2 | 0.064 (source and receiver) |
| hop_buffer | 2, 7 | 4 | 4 | 11 | 1.40 | 312.2 | 0.266 |
| div8 | 2, 7 | 4 | 4 | 11 | 1.38 | 251.8 | 0.040 |
| bbpd | 2, 7 | 4 | 2 | 11 | 1.38 | 252.2 | 0.0015 |
| bbpd | 2, 12 | 4 | 4 | 11 | −6.42 | 323.7 | 0.0015 |
| surf_inv | 2, 7 | 1 | 0 | 50 | 3.69 | hop 4 drops edges | 0.033 |
| delay_line | 1, 23 | 4 | 4 | 13 | −6.27 | 324.2 | 0.203 |

## What each swap changed

With every block behavioural, each hop follows the source edge for edge and locks, and hop 4 settles within 2 ps of its final phase 11 cycles after either step. Each stage parks near s = −18 ps, inside the stand-in's surfing interval, and the static error is 0.8 to 1.4 ps.

The transistor hop_buffer adds 16 ps to every hop (hop delay 72.2 ps against 56.3 ps) and leaves the loop as it was. It settles in 10 cycles after the late step and 11 after the early one. Its power figure includes charging the hops.

The transistor div8 leaves the timing within 0.4 ps and gives the same 12 or 13 evaluations per stage as the stand-in. Its sample_en edges stayed at least 91 ps away from every rising winc edge, against 119 ps for the stand-in.

bbpd changes no edge timing, as expected of a block that only loads sout and winc. Its decisions are wrong near zero error, however. At code (2, 7) the transistor detector read late at all 14 evaluations of every stage, and its output stayed high from the first evaluation to the end of the run. At the evaluations just after the early step, the error was e = −2.08 ps at stage 2 and −1.57 ps at stage 3, so those hops fail the lock test on a wrong decision. A second mixed run at code (2, 12) moved e to between −9.0 and −0.4 ps. Every decision with e below −2.9 ps read early, and all four hops locked. The detector's threshold therefore lies between e = −2.9 and −2.1 ps with these stand-in edges, which is more than twice the 1 ps offset budget.

The transistor surf_inv parks stage 1 at s = −57 ps with g near 20 ps, far outside its own surfing interval from bench surf.sh, because its weak path hardly moves sout before the window opens. A held edge then leaves about 78 ps after its input, and the early step gives a 48 ps pulse on hop 1 (at 16.03 ns) that stage 2 drops, which is the failure of the note Runt pulse at the early phase step. Hops 2 to 4 lose two edges there and one more at start-up, and none of the hops locks. settle_cycles reads 50, the whole segment.

The transistor delay_line, at the code that the bench's line search picked, leaves every hop following and locked. Hop 4 settles in 13 cycles after the late step and 12 after the early one. The stages park at s = −43 to −39 ps, deeper in the window than with the stand-in, and the static error is −6.3 ps. The held code is therefore about four fine steps long (1.5 ps a step). The search drives the line with 20 ps edges and interpolates fine, while in the chain the line sees the stand-in inverter's slower edges, which is the likely cause. Each hop is 18 ps slower than with the stand-in line (74.5 ps against 56.3 ps), and the four lines draw 0.203 mW.

The line search of the delay_line run measured D + τ_c on the transistor line as below (transistors, the bench's line search deck at tt, 20 ps input edges, 0.5 fF on win and winc). Band 1 is the first band to reach T/2 = 125 ps, and fine 23 is interpolated in it.

| band | fine 0 (ps) | fine 31 (ps) |
|---|---|---|
| 0 | 53.9 | 99.2 |
| 1 | 89.7 | 137.1 |
| 2 | 127.3 | 175.2 |
| 3 | 165.4 | 213.6 |
| 4 | 203.8 | 252.0 |
| 5 | 242.2 | 290.5 |
| 6 | 280.6 | 329.0 |
| 7 | 319.1 | 367.5 |

## Step after the start

The bench now runs 140 cycles and steps at cycles 40 and 90, as `make chain` does, because at cycle 10 hop 4 was
still drifting by 33.6 ps (prestep_settled 0, run by hand at tt). Run by hand at tt with every block behavioural on
commit d5ec5eb, hop 4 drifted 0.007 ps over the 8 cycles before the first step (prestep_settled 1), every hop kept
the source's edge count, and hop 4 settled in 12 cycles after either step (schematic stand-ins alone, no transistor
block).
