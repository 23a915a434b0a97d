# Model test cases

The folder tt is a synthetic characterisation at tt, made for the model's tests before a characterisation from the
model bench exists. Its 25 C line table, g(s) table and detector offset come from the window bench's tt run (band 1
fine 21, 4 GHz). The band 0 fine-bit rows are band 1's fine weights scaled to band 0's measured span. The -40 and
125 C line tables are the 25 C table scaled by 0.92 and 1.13, and the far-end delays are typical values, not
measured.

The folder single_temp holds the 25 C tables alone, as a bench that characterises at its own corner writes them.
The other folders are copies of tt with one fault each.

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
