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

Not made yet, and the lock and settling rows stay open at ss. The operating point has to move toward the window
centre at ss, which needs a window that follows D rather than the inverter's own speed (the note on the surfing
window over corners), or a shorter held-edge lag from a faster output swing. The review case on the ss cold start
asks for a faster weak path at ss for its own reason, and both will be taken together.

## In the two-run split

The settling run of the split chain bench at ss (run by hand, blocks before the redesign, code band 0 fine 22, delay
line and divider behavioural and fitted at ss) loses the same pulse at every hop, 196 crossings of 198, so
settle_cycles reads 50, the whole segment. The ten reference cycles of the whole transistor chain at ss have no step
and keep every edge, with all four hops locked and a static error of −3.31 ps. Not fixed here; the fix is the block
redesign.
