# Model test cases

The folder tt is a synthetic characterisation at tt, made for the model's tests before a characterisation from the
model bench exists. Its 25 C line table, g(s) table and detector offset come from the window bench's tt run (band 1
fine 21, 4 GHz). The band 0 fine-bit rows are band 1's fine weights scaled to band 0's measured span. The -40 and
125 C line tables are the 25 C table scaled by 0.92 and 1.13, and the far-end delays are typical values, not
measured.

The folder single_temp holds the 25 C tables alone, as a bench that characterises at its own corner writes them.
The folder held holds band 1 fine 21 of that table alone, with held_code = 1:21, as the chain bench measures it for
the steps scenario.
The folder anchors holds the full 25 C table of tt and, at -40 and 125 C, the anchor codes band 0 fine 0, band 0
fine 31 and band 1 fine 31 alone, scaled from 25 C by 0.93 at -40 C (0.9 for tau_c) and by 1.06, 1.07 and 1.08 at
125 C, so that the model's D there is known. The folder supply is tt with low_supply_pct = 6.5, a made-up figure near the model bench's, so that the tracking
scenario's supply ramp has a known input. The other folders are copies of tt, anchors or supply with one fault each.

| folder | fault |
|---|---|
| garbled_stage | a line of stage.txt without `=` |
| garbled_number | a unit after a number in stage.txt |
| missing_line | no line_125.dat |
| garbled_line | a word in a number of line_25.dat |
| incomplete_line | no band 0 fine 4 row at -40 C |
| garbled_gs | a g(s) row with four columns |
| short_gs | four rows of g(s) |
| swapped_bits | fine bits 2 and 3 of band 0 swapped at every temperature |
| missing_anchor | no band 1 fine 31 row at 125 C in a copy of anchors |
| held_missing | a copy of held whose one row is band 1 fine 20 |
| garbled_supply | a unit after low_supply_pct in a copy of supply |
