# Delay line: gate-line drivers at a band hop

## Design

A band hop swaps one coarse cell against f4 and f3, so the coarse gate line and the f4 and f3 lines must switch together. Every line now has its own driver, two inverters sized at about one fin for every six fins of switch load it drives.

| line | switch fins a side | follow fins a side | driver fins, on and off edges | first stage |
|---|---|---|---|---|
| coarse cell t1 to t7 | 29 | 16 | 5, 5 | decoder gate, stacks with as many fins as they are deep |
| f4 | 19, and 10 dummy | 10, and 5 dummy | 3, 5 | 1-fin inverter with a decoder's drain load |
| f3 | 9 | 5 | 1, 1 | 1-fin inverter |
| f2, f1, f0 | 4, 2, 1 | 2, 2, 1 | 1, 1 | 1-fin inverter |

## Results

On the line before the f4 path was copied, a scratch deck holds the line static and moves the pins from band 0 fine 24 (f4 and f3 on) to band 1 fine 0 and back, with 10 ps edges on all pins at once, and takes the vdd/2 crossings of the gate lines (schematic, by hand).

| corner | t1on after f4on, on hop up (ps) | t1on after f3on, on hop up (ps) | t1on after f4on, on hop down (ps) | t1on after f3on, on hop down (ps) |
|---|---|---|---|---|
| tt | 6.4 | 9.1 | 7.0 | 9.2 |
| ss | 7.6 | 11.1 | 10.8 | 13.3 |

The first design drove every line from the same 1-fin pair, so a coarse line with 30 fins of load switched about 2.7 times later than f3 (the design review, finding T3).

## f4 path copied from a coarse line

With the off caps on followers (the note Model characterisation, section Band hop), the skew between the coarse line
and f4 became the largest part of what a band hop does to the edge in flight. A hop up turns f4 off and a coarse
cell on, and while only one of them loads the line the edge runs fast or slow. The decoder gate and the 1-fin
inverter also scale differently with the corner, so f4 led the coarse line by 5.4 ps at ss and trailed it by 2.6 ps
at tt with a 1-fin driver (scratch hop runs, schematic).

f4 now takes a coarse line's gate path. f4b carries the drain load of a decoder output (a 3-fin PMOS and two 1-fin
NMOS dummies), its driver has 5 fins like a coarse driver, and dummy gates bring f4on and f4off to a coarse line's
29 switch fins and, within one fin, its 16 follow fins. The edges that switch f4's loads on use 3 fins of the 5, because with 4 and 5
fins the first hop down read 2.1 and 2.5 ps at ss. The driver subcircuit takes a second size, drop, for the edges
that switch the loads off.

The dummies add gate and drain capacitance that switches only when the code changes, so they cost no power in lock.

## Still open

The coarse line still switches a few ps after f3, which carries 2 units a node against f4's 6, and the decoder gates
differ from band to band, so only the hops into band 1 (ss), 2 (tt) and 3 (ff), the seams next to the 4 GHz null,
were measured on the stage.
