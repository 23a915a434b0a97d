# Model agreement test cases

These tables are the known-answer inputs of `build/bin/agreement-test`, which `make meas-test` runs. They are
written by make_cases.py, which you run again after changing it. Each case compares a settling-run phase file, in
the format that `crasurf-meas settle --phase-out` writes, with a model table in the format of `crasurf-model steps`.

The source has a period of 250 ps and steps of +37.5 ps at cycle 5 and −37.5 ps at cycle 35, and the model runs 65
cycles. Each hop's far end follows the hop before it through a first-order lag, with a gain of 0.45 to 0.6 a cycle
for rising crossings and 0.7 to 0.55 for falling ones, so the two polarities respond differently. The far end of hop k
lies 60k + 5 ps (5 ps less falling) plus the lag after the source crossing of its own direction. The model pairs
its n-th crossing with the n-th source crossing of either direction, as `crasurf-model steps` does, so at hops 1 and
3 its rising rows are T/2 earlier and its falling rows T/2 later than that. The settling run reads its source
18 ps later than the model, stops one cycle earlier, and counts a rising crossing at power-up at hops 1 and 3, so
there its n-th rising crossing is the model's (n − 1)-th.

| model table | settling table | expected result |
|---|---|---|
| model.txt | transistors.txt | model_error_pct 0, hops 1 and 3 rising paired one cycle on, offset 18 ps |
| model_hop3_late.txt, hop 3 falling 3.75 ps late for 6 cycles after the first step | transistors.txt | 10.00, hop 3, step 1, fall, from cycle 1 |
| model_hop1_early.txt, hop 1 rising 3.75 ps early for 3 cycles after the second step | transistors.txt | 10.00, hop 1, step 2, rise, at source cycles 38 to 40 |
| model_two_off.txt, hop 2 rising +5 % and hop 4 falling −10 % | transistors.txt | 10.00 at hop 4 |
| model_two_off_reversed.txt, hop 2 rising −10 % and hop 4 falling +5 % | transistors.txt | 10.00 at hop 2 |
| model_swapped.txt, rise and fall exchanged | transistors.txt | over 25 (28.94) or refused |
| model_step_sign.txt, both steps of the wrong sign | transistors.txt | over 150 (185) or refused |
| model_no_hop2.txt, model_gap.txt (cycle 20 of hop 4 rising left out), model_short.txt (last 3 cycles left out), model_garbled.txt | transistors.txt | refused |
| model.txt | transistors_no_hop3.txt, transistors_gap.txt, transistors_no_finals.txt, transistors_garbled.txt | refused |

The test also refuses hop 0 in `--hops`, which the settling run does not hold, a `--hops` list that leaves out a
hop of the settling run, and a missing file.
