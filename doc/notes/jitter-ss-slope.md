# Jitter transfer at ss

## What failed

At ss one stage passes 3.79 ps pk-pk of the 4 ps pk-pk input jitter at 500 MHz to the far end of hop 1, against
the specification's 3.2 ps (schematic, jitter.sh at ss by hand, null code band 0 fine 21). The gain of 0.91 implies
a slope g' of 0.56 at the operating point, twice the design target of 0.20 to 0.30. The same bench at tt gives
2.87 ps pk-pk and g' = 0.31 (band 1 fine 18). No edge was lost in either run.

## Cause

This is the failing case of the design review, finding T10, seen again on the real stage. At ss the surfing
inverter's window and its held-edge lag follow its own speed rather than D, sout swings slowly, and a held edge
lags its input so far that the stage works high up its g(s) curve. The review's findings T1 and T11 give the cause
and the fix.

## Fix

Not fixed in the bench. The fix is in the blocks: the load on sout that follows the band (T1) and the larger hop
buffer (T11). The bench reads the null code and every figure from the netlist and the runs, so it runs unchanged on
the new blocks. The row jitter_transfer stays on the pending list with this figure until the bench passes at every
corner.
