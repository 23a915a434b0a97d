# Lost edge at the early step at ss

## What failed

In the chain bench at ss (sign-off run in CI, schematic, code band 0 fine 22 from the code pick) every hop made 196
crossings against the source's 198 from the first step on, so no hop locked and hop 4 never settled to the source
phase. The same loss appeared at tt with every wire capacitance doubled (code band 1 fine 9). At tt and ff with the
nominal wire loads every hop kept the source's edge count and locked.

## Cause

At ss the surfing curve is slow. The operating point g = D/6 lies at s = −79 ps (surf bench at ss), so a held edge
leaves the stage about 97 ps after its input. The −0.3·T/2 step brings the next input edge 87.5 ps after the one
before, which is before the held output has finished its swing. The weak path then turns the output back and the
pulse is lost, as in the note on the first chain runs. At ss the weak path alone takes 133.6 ps, so the operating
point sits only 39 ps above the early end of the surfing interval (−118 ps).

The trim bench waveform at ss (sign-off run in CI, schematic, 4 GHz) shows the same slowness directly. sout swings
only from about 0.06 V to 0.60 V of the 0.665 V supply before it turns, because the gate load on out that sets the
strong delay leaves no time to reach the rails at ss. A held edge therefore starts from partway up the swing, and an
early input edge finds it further from the rail. The same waveform shows the hold latch output late kicked by about
30 mV at each winc edge, now that the comparator fires every cycle. The kick stays far from the logic threshold.

## Fix

The surfing inverter's fixed gate load was replaced by a band-switched share of the delay line on sout, and its strong and weak paths were resized (the note Surfing window that follows D). On one stage at ss in its own loop (schematic, scratch decks by hand), the held-edge lag at the null is now 67.1 ps at 4 GHz (0.54 T/2) and 61.1 ps at 4.8 GHz (0.59 T/2), and sout swings from 0.03 V to 0.64 V at 4 GHz. The early step leaves 87.5 ps at 4 GHz, so a held edge should finish before the next one arrives. With these blocks the chain keeps every edge at ss. The split chain bench by hand at ss locked all four hops and settled hop 4 in 11 cycles after either step, and the whole transistor chain (`make chain`, by hand) locked all four hops and settled in 12 cycles (the note on the corner runs).

## In the two-run split

The settling run of the split chain bench at ss (run by hand, blocks before the redesign, code band 0 fine 22, delay
line and divider behavioural and fitted at ss) loses the same pulse at every hop, 196 crossings of 198, so
settle_cycles reads 50, the whole segment. The ten reference cycles of the whole transistor chain at ss have no step
and keep every edge, with all four hops locked and a static error of −3.31 ps. Not fixed here; the fix is the block
redesign.
