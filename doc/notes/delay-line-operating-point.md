# Delay line: operating point convergence

## What failed

ngspice could not find the operating point of the delay line bench. Gmin stepping, source stepping and the transient operating point all failed, and every node came out as nan. With NMOS switches and no leak resistors it failed at tt as soon as three isolated cap nodes were present. With transmission gates and 10 Gohm leak resistors it still failed at ff (-40 C) for some codes, for example band 7 fine 0 and band 0 fine 28.

The hand-written line with its share on the input failed again at ff with 1 Gohm leaks: band 1 fine 0 with 3-fin decoder stacks, and band 6 fine 31 with 2-fin stacks (line.sh at ff by hand, schematic). More gmin or source steps and more iterations did not help.

## Cause

An off load cell leaves its capacitor node isolated, and an off stack in the band decoder leaves its middle node isolated. The kit's model has no junction leakage, so these nodes have almost no DC conductance, and at -40 C the subthreshold current is too small to define them. Which code fails depends on small changes to the matrix, so the failure looks random.

## Fix

Each capacitor node and each decoder stack node has a 100 Mohm resistor to vss inside the block. Its time constant with the largest cell is about 80 ns, over 300 cycles, and it draws under 10 nA. With 100 Mohm the band 6 fine 31 deck converged, and the line bench at ff ran every band end (see the note on the delay line range). The bench also sets `rshunt=1e10`, which puts 10 Gohm on every node. Any testbench that includes delay_line at ff should set the same option.
