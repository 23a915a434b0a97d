# Model test cases

The folder tt is a synthetic characterisation at tt, made for the model's tests before a characterisation from the
model bench exists. Its 25 C line table and g(s) table come from the window bench's tt run (band 1 fine 21, 4 GHz).
The band 0 fine-bit rows are band 1's fine weights scaled to band 0's measured span. The -40 and 125 C line tables
are the 25 C table scaled by 0.92 and 1.13, and the far-end delays and the offset are typical values, not measured.

The other folders are copies of tt with one fault each: garbled_stage (a line without `=`), missing_line (no
line_125.dat), garbled_line (a word in a number), incomplete_line (no band 0 fine 4 row at -40 C), garbled_gs (a
row with four columns) and swapped_bits (fine bits 2 and 3 of band 0 swapped at every temperature).
