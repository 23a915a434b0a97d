# Wire-estimate fault

No layout is drawn on ASAP7, so the layout fault of the specification is a slip in the wire estimate of the
schematic, caught by a binding row. A fault reruns its row at every corner where the row runs, so the slip was aimed
at the short stage benches: supply_ripple (ss alone) and jitter_transfer (tt, ss and ff).

## The slip kept

tests/faults/hop_cap_per_segment.patch gives every segment of hop_wire the whole hop's 30 fF instead of one fifth of
it. It is a slip you can make when you copy a hop total into a segmented netlist. Every hop then carries five times
its load, and the far end at ss rises in 55 ps against the 26 ps budget. The slower input edge raises g' of the
stage behind hop 0, and jitter_transfer fails at ss.

| corner | clean (sign-off run of b03c869) | with the slip | far end of hop 1, rise and fall (ps) | g' | CPU |
|---|---|---|---|---|---|
| tt | 2.648 | 3.011 | 32.63, 32.34 | 0.336 | 168 s |
| ss | 2.779 | 3.264 | 55.03, 51.44 | 0.385 | 168 s |
| ff | 2.662 | 2.717 | 19.27, 19.87 | 0.287 | 172 s |

Every figure is out_pp_ps in ps pk-pk against the 3.2 limit, from the schematic, jitter bench run by hand
(`CORNER=ss bash benches/jitter.sh`) on a copy of the tree with the patch applied (`patch -p1`), one corner at a
time. A first run of the same circuit, with other comments on the changed lines, gave the same figures. The null
search kept the clean code at every corner. The row fails at ss by 0.064 ps only, so the fault must be run again
when the hop buffer, surf_inv or the jitter bench changes.

## Caught by the settling row

With the followers of the line's off load caps, the clean stage at ss passes 2.731 ps pk-pk and the stage with the
slip 3.069 ps (jitter bench by hand at ss on commit 6da8061 and on a patched copy of it, schematic), so the jitter row
no longer catches the slip. The fault now aims at the settling row. In the chain bench at tt on the patched copy
(schematic, behavioural line and divider in the settling run), hops 2 to 4 drop two to three edges through the phase
steps, hop 4 settles in 50 cycles after the early step and 47 after the late one against the row's 40 (11 and 10 on
the clean tree of the same commit), and the four stages draw 2.043 mW against the power row's 2.0. The chain bench
costs about 650 CPU s a corner, so the fault costs about three times the jitter bench's runs.

## A larger slip on the ripple row

With 60 fF on every segment (ten times the hop) the ripple bench at ss prints added_0_pp_ps 12.579 against 8.518
clean, and then stops, because the far end of hop 1 no longer reaches 80 % of vdd between its edges (`crasurf-meas
swing` fails). The row then has no figure, which sign-off counts as a failure. It would be a cheaper fault than the
jitter row (one run at ss in place of three), but it is caught by the swing check before the figure is printed, and
the bench printed no CPU time.

## Slips that were not caught

Each slip below was run on a patched copy at ss, one bench at a time (schematic), and passed the row that was tried.
The ripple run of the slip kept is listed with them.

| slip | bench at ss | figure (clean) | far end of hop 1, rise and fall (ps) | null code, g' | CPU |
|---|---|---|---|---|---|
| far-end segment of every hop ten times too large (60 fF) | ripple | 9.239 (8.518) | 37.79, 35.52 | 0, 23 | 223 s |
| the same | jitter | 3.143 (2.779) | 37.76, 35.51 | 0, 23; 0.362 | 112 s |
| far-end segment of every hop without its capacitor | ripple | 8.410 (8.518) | 9.79, 9.24 | 0, 23 | 217 s |
| every segment carries the hop's 30 fF (the slip kept) | ripple | 9.853 (8.518) | 55.08, 51.45 | 0, 23 | 239 s |
| winc wire ten times too large (1.5 fF) | jitter | 2.632 (2.779) | 12.20, 11.49 | 0, 20; 0.274 | 156 s |
| win wire ten times too large | jitter | 2.872 (2.779) | 12.20, 11.50 | 0, 19; 0.312 | 108 s |
| wire of the weak pull-up's middle node (weakp1) ten times too large | ripple | 8.443 (8.518) | 12.21, 11.50 | 0, 23 | 231 s |
| wire of the strong pull-down's middle node (lown) ten times too large | jitter | 3.177 (2.779) | 12.17, 11.49 | 0, 24; 0.371 | 210 s |
| wire of the strong pull-up's middle node (highp) ten times too large | jitter | 2.603 (2.779) | 12.19, 11.45 | 0, 23; 0.270 | 168 s |

The ripple row barely moves with the hop load. Five times the hop adds 1.3 ps, because the hop buffer's delay and
its supply sensitivity grow while the higher g' lowers the loop's gain on a change of its own delay. A larger winc
wire raises τ_c from 17.0 to 24.3 ps and moves the null to a shorter D (100.6 ps), where g' is lower, so the jitter
falls. A larger lown wire sits between the two devices of the strong pull-down, which must discharge it with sout,
so the falling sout edge slows from 31.3 to 47.5 ps. That raises g' to 0.371 and comes within 0.023 ps of the jitter
limit, but does not fail it.
