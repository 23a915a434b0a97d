# Band hop size in the trim bench

## What failed

The first trim run (tt, behavioural bbpd and div8, null given as band 2 fine 16) made an acquisition hop from band 2 fine 4 to band 1 fine 19. On the delay line that is a jump of nine fine steps, not one.

## Cause

surf_ctrl was built with CELL_UNITS = 16, while spice/delay_line.sp has 24-unit coarse cells (four units on each of the six nodes). A hop then swaps a 24-unit cell against 16 fine units.

## Fix

trim.sh builds the wrapper with CELL_UNITS = 24 unless CELL_UNITS is set. Every bench that builds surf_ctrl or picks a code must use the same cell size as the delay line. surf_ctrl and its co-simulation wrapper now default to CELL_UNITS = 24 as well, so a build that sets no parameter gets the line's cell size.
