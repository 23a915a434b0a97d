# Delay line: fine bit weights

The placement and trims below were replaced when every fine bit moved to n2 to n5 (the note Detector error step at
the f3 bit, section Fix). f3 and f4 are now trimmed to 0.95 and 0.92 of a unit.

## What failed

With the small fine bits placed on n1 and win, and f3 spread like f4, the fine code was far from binary. At tt the step from fine 7 to 8 and from 15 to 16 was 2.6 to 3.3 ps against a mean step of 1.45 ps, and some single-unit steps fell to 0.6 ps. Scaled to ss by the measured ratio of 1.5, the largest step would have been about 5 ps, twice the limit.

These figures come from the schematic of that version (3-fin line inverters, 0.26 fF units, 16-unit coarse cells), bench line.sh at tt.

## Cause

A load on win adds delay only through the last line stage, because the slower win edge goes on into the centring stage and not into D. From the single-bit steps, one unit on win added about 0.85 ps at tt, against 1.45 ps on n1 and about 1.54 ps on n2 to n5. The bits that put a larger share of their units on win came out light. In addition, every on transmission gate adds its own channel capacitance, so cells whose fin count was not in proportion to their units weighed more.

## Fix

f0, f1 and f2 sit on the middle nodes. f2 is split over n2 and n3 and f1 over n4 and n5, so each sees one rising and one falling node, and f0 sits alone on n4. f3 and f4 are spread over all six nodes with one fin a unit, and the f3 caps (with the f3 share of each coarse cell) are 13% larger to make up for its larger share on win. The small-bit and f4 caps carry trims of 0 to 4.5%, taken from line.sh decks with each bit alone at tt. After the fix the steps lie between 0.72 and 1.45 ps at tt and between 1.33 and 2.27 ps at ss. The balance still moves with the corner, and the step from fine 15 to 16 falls to 0.09 to 0.17 ps at ff in the upper bands.

## The share on sout

### What failed

Once f4, f3 and every coarse cell put units on sout (the note Surfing window that follows D), the steps onto fine 8, 16 and 24 grew at ss. Before the trim below, band 0 stepped 2.68 and 2.78 ps onto fine 8, 3.08 and 3.75 ps onto fine 16 and 3.02 and 3.28 ps onto fine 24 (rising and falling sout), against a mean step of about 2.05 ps (schematic, line.sh at ss by hand, all 50 codes).

### Cause

A unit on sout slows the sout edge, and a slower input edge delays the first line inverter's output. At ss each unit on sout added about half a line unit to D, at tt about a tenth. f4 puts 3 units on sout and f3 1, while f0 to f2 put none, so f4 outweighed the 15 units below it.

### Fix

f4 and f3, and with them the coarse cells, are trimmed down by about half a unit for every unit they put on sout: the f4 cap is 0.929 of a unit and the f3 cap 1.059 (they were 1.025 and 1.13). Two trims of 0.3 and 0.44 of a unit were tried first on eight codes at ss and left the falling step onto fine 16 at 2.97 and 2.56 ps. With the trim of 0.5 the largest step of band 0 at ss is 2.52 ps (falling, onto fine 24) and the step onto fine 16 is 1.70 and 2.41 ps (line.sh at ss by hand, all 50 codes). The trim is set for ss, so at tt and ff f4 comes out light: the step from band 3 fine 15 to 16 is 0.27 to 0.67 ps at tt and 0.27 ps at ff (line.sh at the band ends by hand). The code stays monotonic at the codes measured at all three corners.
