# Corner runs of the window that follows D

The blocks of this revision (the window that follows D, the hand-written delay line, the four-inverter hop buffer
and the logic's search from all loads off) were run bench by bench, each alone at its corner, by hand. Every figure
is from the transistor schematic. The README gives the rows, and this note gives what the runs showed beyond them.

## Chain

The chain bench (two-run split) at tt, ss and ff found its code on the stage in four to six probes of 10 cycles
(55 to 59 CPU seconds), and the fit stage had settled to 0.03 to 0.08 ps. In the settling run every hop kept the
source's 201 crossings through both steps at every corner, and hop 4 settled in 11 cycles after either step. In
the first design the same run lost one pulse at every hop at ss. The ten reference cycles locked all four hops at
every corner, each with its one latched decision of the right sign, and the detector error of each hop moved by
0.2 ps at most over them.

The first run of the bench failed after its figures, in the far-end swing measurement. The reference run starts
from the fit stage's state and stops 0.75 of a period after its tenth cycle, so the first and the last edge of the
table are cut, and crasurf-meas swing refused them. The swing is now taken from half a period after the start to the
end of the tenth cycle.

## Whole transistor chain

`make chain` runs the whole four-hop transistor chain, every block transistors, at the code that the stage's null
search finds (the same code as the split chain bench). The source starts from zero, and the two ±0.3·T/2 steps come
at cycles 40 and 90 of 140. Each hop crossing is paired with the source crossing that caused it (the note on the
two-run chain split gives the rule), and the bench prints hop 4's phase drift over the 8 cycles before the first step
(prestep_drift_ps, 0.2 ps at most for prestep_settled = 1).

The tables give `make chain` run by hand at tt, ss and ff side by side on commit 6593411, schematic, each with one
ngspice thread, niced, while benches of other work shared the machine, so the CPU is an upper bound. An earlier run
of the same deck on commit 36d4e91, measured again with the pairing by cause, gave the same figures.

| corner | code (band, fine) | hops locked | settle_cycles | static_error_ps | power_mw | CPU |
|---|---|---|---|---|---|---|
| tt | 2, 8 | 4 | 10 | 0.290 | 0.715 | 1027 s |
| ss | 0, 27 | 4 | 10 | 0.423 | 0.623 | 973 s |
| ff | 3, 25 | 4 | 10 | 0.337 | 0.879 | 1104 s |

| corner | hop delay from its cause, hops 1 to 4 (ps) | hop 4 drift before the first step (ps) | prestep_offset_ps | edges counted at hops 1 to 4 |
|---|---|---|---|---|
| tt | 85.0, 167.2, 249.4, 331.6 | 0.009 | 0.001 | 200, 199, 199, 198 |
| ss | 94.2, 184.2, 274.3, 364.3 | 0.015 | −0.039 | 200, 199, 199, 198 |
| ff | 80.5, 159.2, 237.9, 316.6 | 0.025 | 0.003 | 200, 200, 199, 198 |

Every hop made exactly the crossings that the counted source crossings caused, at every corner. The count is smaller
at the later hops because a source crossing is counted only when its answer at that hop is due a quarter period
before the end of the run. prestep_offset_ps is hop 4's mean phase before the first step less its final phase after
the second step, which returns the source to its first timing.

Measured with the pairing by index, the same tables read hop delays of −40 to −168 ps at tt, and settle_cycles 12 at
every corner. Hop 4 makes two crossings of each direction at the start from zero before it answers the source, so
each of its crossings was paired with the source crossing two periods after its cause. For two cycles after each step
it was read against a stepped source crossing while it still answered an unstepped one, which added those two cycles
to the count.

The first step used to come at cycle 10. In these runs hop 4 was 0.9 to 1.6 ps from its final phase there, and it
stayed within 0.1 ps of it from cycle 16 on at every corner (its crossings read from the tables by hand against the
same causes). Both steps now start from a settled chain, and each reads 10 cycles at every corner.

### On the line with followers

`make chain` was run again by hand at ss on commit 8cad180, whose line has followers of its off load caps and whose
hop buffer is the one of the runs above, side by side with a sign-off run, so its 2,299 CPU s is an upper bound. At
band 0 fine 20 all four hops locked, hop 4 settled in 11 cycles after the first step and 10 after the second, the
static error was 1.032 ps and the four stages drew 0.964 mW (schematic). Hop 4 drifted 0.011 ps over the 8 cycles
before the first step, every hop kept the source's edge count (200, 199, 199 and 198 crossings at hops 1 to 4), and
the hop delays from their causes were 89.2, 174.3, 259.4 and 344.5 ps. The runs at tt and ff were stopped before
their end, to leave the machine to the sign-off run, so they are not recorded on this line.

## Trim and cold start

The trim bench locked in 16 decisions at every corner with no wrong decision, warm-started four steps below the
null that it found on the stage (band 1 fine 21 at tt, band 0 fine 23 at ss, band 3 fine 5 at ff). The static error
of the dither after lock was 0.20, −0.06 and 0.39 ps.

`make coldstart CORNER=ss PERIOD_PS=208` ran the same stage and logic from all loads off at ss and 4.81 GHz. The
stage's own null search put the null at band 0 fine 14. The search stepped up from fine 0 in 4-unit steps, and
acquisition locked at band 0 fine 12 after 118 ns and 16 acquisition decisions, two units below the null, with a mean
detector error of −1.6 ps. None of the 70 latched decisions disagreed with the sign of the measured error. The run
took 1447 CPU seconds and is not part of CI.

## Window bench

The window bench ran at tt, ss and ff. Its margin stays under 10 % at every corner (8.94, 9.55 and 7.85 % of D),
because the window is 14 to 18 % of D. Its other figures held: no edge was lost through the steps at 3.2 and
4.8 GHz, where the first design lost two at 4.8 GHz at tt and ss, and the worst band-hop excursion fell from 7.72 to
4.17 ps at tt and from 11.60 to 4.66 ps at ss with the gate-line drivers sized to their loads. The excursion is still
about two fine steps, against a budget of one.

The first ss run stopped in the band-end sweep. At ss band 7 fine 31 delays the line by about 477 ps, so with each
code held two 500 ps cycles no edge of one direction left and arrived inside the hold. The band ends are now held
three cycles.

The largest fine step at ss is 2.64 ps, over the 2.5 ps budget of the architecture (section Budgets), in band 0
where the share on sout slows the first line stage most.

## Stage benches

Finding T10 is closed by the window that follows D and the hop buffer: at ss the stage now passes 2.78 of 4 ps
pk-pk, with a slope of 0.30, against 3.79 ps and 0.56 before. The duty row failed at ss before because the old hop
buffer skewed the duty by 3.3 %. With the new buffer it reads 2.71 % at ss, but the far-end duty sits 0.8 to 1.3 %
above 50 % at every corner, which leaves little room under the 3 % row.

## Waveforms read

One waveform of each bench was plotted and read: the chain's reference and settling runs at tt, the cold start at
ss, the jitter, ripple and duty runs at ss, and the window bench's g(s) sweep at tt. Every stage input, sout and hop
far end swings to both rails with clean single edges, and the chain settles through the early step without a runt,
except in the cold start. There the trim bench's source, a 16-fin inverter into hop 0, swings the stage input only
from 0.01 to 0.62 V with edges of about 70 ps at ss and 4.81 GHz.

The trim bench was then run by hand at tt, ss and ff with the real hop buffer as its source. It read
decisions_to_lock 18 at tt and ss and 16 at ff, with no wrong decision, against the 16 of trim_closure. Each run
started four steps below the null found with the stage benches' source, so a different source moves either the
null or the number of alternations before lock. The cause is not found, the bench keeps its inverter source for now,
and the item stands on the pending list.
