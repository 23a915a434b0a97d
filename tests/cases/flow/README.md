# Flow script reader cases

These are short excerpts of the reports that `flow/run.sh` reads after the flow, and the known-answer inputs of
`tests/flow/readers_test.sh`, which you run with `make flow-test`. The router excerpts follow the detailed router's
log and DRC report, the timing excerpts the lines that the script's own timer session prints, and the constraint
excerpts the derate lines that the timer writes back with write_sdc.

| file | contents | expected result |
|---|---|---|
| route_two.txt, route_two.rpt | counts of 207, 5 and 2 in turn, and a report of two violations | 2, the last count |
| route_clean.txt, route_clean.rpt | counts of 3 and 0, and an empty report | 0 |
| route_clean.txt with route_two.rpt, route_two.txt with route_clean.rpt | a count and a report that disagree | refused |
| route_garbled.txt | a count of 2, then a last count that reads 0x | refused |
| route_missing.txt | no count | refused |
| timing.txt | setup slack 199.96 ps and hold slack −12.50 ps, each with its endpoint | 199.96 and −12.50, sign kept |
| timing_garbled.txt | setup slack 199.96ps and hold slack nan | both refused |
| timing_unconstrained.txt | a slack of 1e30, as the timer gives with no path constrained | refused |
| timing_twice.txt | two setup lines | refused |
| timing_missing.txt | the timer's error and no slack | refused |
| derate.sdc | early 0.95 and late 1.05 | 5.00 |
| derate_late_less.sdc, derate_early_less.sdc | 0.95 with 1.03, and 0.97 with 1.05 | 3.00 in both orders |
| derate_missing.sdc | early alone | refused |
| derate_garbled.sdc | a late derate of 1.05x | refused |
| derate_split.sdc | late derates given apart for cells and nets | refused |

A file that does not exist is refused by every reader.
