# Duty cycle at ss

## What failed

At ss the far end of hop 1 is high for 46.4% of the cycle on average over the 20 mismatch seeds, with a sigma of
1.13%, so mean − 3σ lies 7.0% from 50% against the specification's 3% (schematic, duty.sh at ss by hand, null code
band 0 fine 21). The nominal stage alone gives 46.7%.

## Cause

The stage itself keeps the duty. With the stage input at 50.3%, sout is high for 49.96% of the cycle in the nominal
run, and the far end of hop 1 for 46.7%. The loss of 3.3% comes from the hop buffer driving hop 1, a two-inverter
taper with equal NMOS and PMOS fins, whose rising far-end edge is slower than its falling one at ss. The source's own
hop buffer, the same block, shows it too: a 50% pwl source reaches the stage input at 47.4% at ss and 49.4% at tt,
which is why the duty bench moves its falling source edges until the stage input reads 50%.

## Fix

Not fixed in the bench. The hop buffer is being resized for the far-end edge of finding T11 in the design review,
and its rise and fall must come out equal at ss as well (within about 1% of the cycle, or 2.5 ps, to leave the
mismatch spread its share of the 3% row). The row duty_cycle stays on the pending list with this figure.
