Figures of the test run. A stretch row gates nothing. The margin is the least distance from the limit over the corners run, negative where the row is missed. The doubled-wire column gives the row's stretch twin with every wire capacitance doubled, at the corner where it runs.

| row | limit | unit | tt | ss | ff | margin | doubled wires | source | kind |
|---|---|---|---|---|---|---|---|---|---|
| jitter_transfer | at most 3.2 | ps pk-pk | 2.5 | 2.9 | 2.7 | 0.3 |  | schematic, jitter bench | binding |
| static_error | -4 to 4 | ps | -3.5 | 1 | 0.5 | 0.5 |  | schematic, chain bench | binding |
| window_margin | at least 10 | % of D | 8.5 | 12 | 9.5 | -1.5 | ff 7.25 | schematic, window bench | binding |
| random_jitter | at most 1.5 | ps rms |  |  |  | not measured |  | schematic estimate, noise bench | stretch |
| relock | at most 200 | logic cycles | 4748 | 438 |  | -4548 |  | model, model bench | stretch |
