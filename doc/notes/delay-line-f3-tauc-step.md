# Detector error step at the f3 bit

## What failed

The null probes of the stage benches show a step of the detector error e where the fine code crosses from 7 to 8
(f3 on, f0 to f2 off) that is two to five times a normal fine step. The probes are 10-cycle runs of the real stage
at held codes (schematic, find_null inside the jitter bench, by hand).

| run | codes | e (ps) | τ_c (ps) | D, falling (ps) |
|---|---|---|---|---|
| ff | band 2 fine 23, fine 25 | 3.72, 0.25 | 16.95, 18.27 | 103.37, 105.55 |
| tt, every wire capacitance doubled | band 1 fine 7, fine 8 | 3.70, −1.34 | 16.00, 18.72 | 103.66, 105.96 |

Away from the f3 boundary e moves by 1.0 ps a unit at ff and about 1.3 ps a unit at tt. Across it, e moves by 3.5 ps
over two units at ff and by 5.0 ps over one unit at tt with doubled wires, and τ_c takes 1.3 to 2.7 ps of it. A
one-step dither of the trim across this boundary then moves the detector error by more than the fine step budget
of 2.5 ps.

## Cause

The f3 cells put a quarter of their units on win, the input of the centring stage. That load slows the edge on win,
and the centring stage's delay from the win crossing to the winc crossing grows with that slew, so τ_c moves with
f3 while it barely moves with f0 to f2. The step figures of the line bench are taken on D alone, so they do not
show it.

## Fix

Not fixed here. The delay line is being reworked with the window that follows D. Its bench should give the step
of D + τ_c, not of D alone, across every fine bit boundary, and the f3 share on win should come with an equal
share on the other fine bits or move to a mid node.
