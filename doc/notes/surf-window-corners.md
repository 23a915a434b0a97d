# Surfing window over corners

Superseded by the note Surfing window that follows D, which moved the surfing inverter's load onto the delay line's band-switched share. What follows records the first design.

## What failed

The window missed 0.2 D plus one fine step (24.0 ps at 4 GHz) at ff, where it was 18.2 ps, and at tt for the two polarities together, where it was 22.4 ps (schematic, surf.sh at ff and tt). At ss the lag of a held edge at the operating point was 86.6 ps, so with the rest of the output swing it passed the 87.5 ps (0.7·T/2) that the early step of the settling row allows before it makes a runt.

## Cause

The window width and its centre followed the strong delay of surf_inv, and the inverter's delay spreads about 1.75 times from ff to ss (weak_ps was 71.3 ps at ff and 124.6 ps at ss). The window centre was 14.0 ps at ff, 16.7 ps at tt and 20.9 ps at ss, while the operating point g = D/6 stayed at 17.9 ps. At ff the operating point sat near the late bound of a narrow window, and at ss it sat far down the held region, where the input leads the output by a long time.

## Fix

A share of each coarse cell, and of f4 and f3, now sits on sout in place of the fixed gate load, so the load that sets g grows with the band like the line does. The window now stays between 14% and 18% of D at every corner and clock, and the lag at the null is at most 0.59 T/2. The window is still narrower than 0.2 D plus a step (the note Surfing window that follows D).
