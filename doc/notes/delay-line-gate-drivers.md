# Delay line: gate-line drivers at a band hop

## Design

A band hop swaps one coarse cell against f4 and f3, so the coarse gate line and the f4 and f3 lines must switch together. Every line now has its own driver, two inverters sized at about one fin for every six fins of switch load it drives.

| line | switch fins a side | driver fins | first stage |
|---|---|---|---|
| coarse cell t1 to t7 | 32 | 5 | decoder gate, stacks with as many fins as they are deep |
| f4 | 22 | 4 | 1-fin inverter |
| f3 | 10 | 2 | 1-fin inverter |
| f2 | 4 | 1 | 1-fin inverter |
| f1, f0 | 2, 1 | 1 | 1-fin inverter |

## Results

A scratch deck holds the line static and moves the pins from band 0 fine 24 (f4 and f3 on) to band 1 fine 0 and back, with 10 ps edges on all pins at once, and takes the vdd/2 crossings of the gate lines (schematic, by hand).

| corner | t1on after f4on, on hop up (ps) | t1on after f3on, on hop up (ps) | t1on after f4on, on hop down (ps) | t1on after f3on, on hop down (ps) |
|---|---|---|---|---|
| tt | 6.4 | 9.1 | 7.0 | 9.2 |
| ss | 7.6 | 11.1 | 10.8 | 13.3 |

The first design drove every line from the same 1-fin pair, so a coarse line with 30 fins of load switched about 2.7 times later than f3 (the design review, finding T3).

## Still open

The coarse line still switches 6 to 13 ps after f4 and f3. Its first stage is a decoder gate with stacked devices, which drives the 5-fin driver more slowly than a 1-fin inverter drives the smaller f4 and f3 drivers. Two fins in the three-deep decoder stacks were tried first and gave 5.4 ps on the way up and 18 ps on the way down at ss. Only the hop into band 1 (line t1, a three-input NOR) was measured. Larger decoder devices, or a stacked first stage on f4 and f3 like the decoder's, would bring the lines closer. The excursion of an edge in flight at a hop has not been measured on the stage.
