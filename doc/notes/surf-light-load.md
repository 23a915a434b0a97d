# Slope at the operating point with the real loads

Superseded by the note Surfing window that follows D. The 16-fin gate capacitors described here were removed, and the delay line's band-switched share on sout sets the strong delay instead.

## What failed

The first sizing was made against a lumped estimate of 2 fF on sout in place of delay_line, bbpd and div8. With the real blocks on sout (surf.sh, tt), g reached D/6 only past the end of the held region, and g' at the operating point was above 0.5.

## Cause

The three blocks took 0.82 fF at tt. The strong delay, and with it the whole g(s) curve, shrank with the load, so the window centre fell well below τ_c.

## Fix

A 16-fin NMOS and a 16-fin PMOS gate capacitor on out brought the load back to about the estimate, and g' at the operating point was then 0.25 to 0.29 at every corner (schematic, surf.sh at tt, ss and ff). That fixed load made the window follow the inverter's speed rather than D, and it has since been replaced by the band-switched share.
