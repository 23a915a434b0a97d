# Hop buffer sizing

The hop buffer is a taper of four inverters from sout to the hop. Its input inverter has 6 fins a side, so the
buffer puts a small, fixed load on sout, which takes the rest of its load from the band-switched cells of the line.
The next three inverters have 12/16, 32/40 and 80/104 fins (NMOS/PMOS). The driver's PMOS is made wider so that
the far end rises and falls at the same speed at ss. Four inverters keep the buffer non-inverting, like the two of
the first sizing.

The far end of every hop must rise and fall in 26 ps at most (20 to 80% of vdd) at ss, a quarter of the 4.8 GHz
half period, and reach within 3% of both rails (the architecture, section Budgets, and the design review, finding
T11). You check it with `make hop` (benches/hop.sh) at one corner a run, CORNER=tt, ss or ff.

## Bench

The hop bench drives the buffer at 4.8 GHz from an edge shaped like sout: a 2-fin inverter drives a surf_inv whose
window follows its own input, as in the delay line bench. The buffer drives one hop_wire, and the far end drives the
input of the next stage's surf_inv, window tied to its input, whose output drives the next stage's buffer. The
buffer has its own supply. The run lasts 14 cycles and every figure is taken from the sixth cycle on.

| figure | meaning |
|---|---|
| far_rise_ps, far_fall_ps | mean 20 to 80% time of the far end (with the _max_ps figures, the slowest edge) |
| far_low_v, far_high_v, far_rail_gap_pct | worst levels between edges and their larger gap to a rail, in % of vdd |
| buffer_delay_rise_ps, buffer_delay_fall_ps | sout to the buffer output, vdd/2 crossings |
| far_delay_rise_ps, far_delay_fall_ps | sout to the far end |
| buffer_power_uw | the buffer's supply over four cycles, which includes charging the hop and the far-end gates |

The edge and level figures come from `crasurf-meas swing`, which the stage and chain benches can call on any far end
or on sout. The source edge's own figures are printed as `# sout_...` lines.

## Results

Every figure below is from the schematic (transistors), hop bench at 4.8 GHz, run by hand, one corner a run. The
slow-cold run used a header written by hand (SS models, 0.665 V, −40 °C, ss passives and hopscale 1.2), and so did
the fast-hot run (FF models, 0.665 V, 125 °C, ff passives and hopscale 0.8). The doubled wire loads are the ss corner
with WIRE_SCALE=2.

| corner | far rise (ps) | far fall (ps) | far low (V) | far high (V) | rail gap | buffer delay rise/fall (ps) | buffer power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.42 | 7.32 | −0.012 | 0.715 | 0 % | 22.4 / 24.6 | 130.4 | 10 |
| ss | 12.18 | 11.45 | −0.008 | 0.676 | 0 % | 30.8 / 32.8 | 128.2 | 13 |
| ff | 4.60 | 4.67 | −0.018 | 0.755 | 0 % | 17.1 / 19.3 | 137.0 | 12 |
| slow-cold | 10.01 | 9.94 | −0.011 | 0.678 | 0 % | 26.1 / 28.5 | 122.6 | 14 |
| fast-hot, low supply | 5.84 | 5.72 | −0.013 | 0.682 | 0 % | 22.3 / 24.5 | 117.2 | 14 |
| ss, every wire load doubled | 22.77 | 21.31 | −0.003 | 0.670 | 0 % | 35.4 / 37.5 | 206.1 | 12 |

The slowest edge equals the mean in every run, because the source is periodic. The far end passes both rails by a
few mV just before each edge, since the driver's gate-drain capacitance kicks its output the wrong way when its input
starts to move. The swing figures count the kick as the level reached, so the waveforms were also read: the far end
settles within 1 mV of both rails before the kick at ss and at ff.

At tt and 4 GHz (PERIOD_PS=250, 13 CPU seconds) the buffer's supply delivers 108.8 µW, of which about 59 µW charges
the 30 fF hop (C vdd² f). The first sizing drew 67.0 µW in the same run, so the four stages of the chain draw about
0.17 mW more than the 0.54 mW of the last sign-off run, still within 2.0 mW. The architecture's per-stage budget of
100 µW for the hop, its load and the buffer is exceeded by about 9 µW.

The source edge rises in 33 ps at ss in this bench, while sout rose in 80 ps in the last sign-off run. With 4 fF added
on sout at ss, so that the source rose in 86 ps and stayed 18.7% short of a rail, the far end still rose in 12.2 ps
(scratch run of the same bench, schematic). The buffer's delay then grew by 6 to 7 ps.

## What failed

The first sizing (4 fins, then 16 fins) misses the edge limit at ss and slow-cold and the rail limit at ss, in the
same bench (schematic, by hand, 4.8 GHz).

| corner | far rise (ps) | far fall (ps) | far high (V) | rail gap | buffer power (µW) |
|---|---|---|---|---|---|
| tt | 31.65 | 25.58 | 0.700 | 0.04 % | 80.0 |
| ss | 56.49 | 42.36 | 0.610 | 8.28 % | 76.6 |
| ff | 17.85 | 15.46 | 0.741 | 0 % | 74.6 |
| slow-cold | 44.47 | 36.12 | 0.648 | 2.61 % | 80.8 |
| ss, every wire load doubled | not measured, the far end turns back before 80% of vdd | | | | 96.6 |

The ss, tt and ff rise times agree with the 56, 31 and 18 ps of the chain in the last sign-off run. The 16-fin driver
is too weak for the 180 Ω and 36 fF of the ss hop, and the 4-fin inverter before it gives it a slow input.

Two-inverter tapers from a 6-fin input were also run at ss. A driver of 24, 32, 48 and 64 fins a side gave far rise
times of 39.0, 30.7, 23.3 and 20.3 ps, and 48/64 fins gave 19.9 ps rise and 20.2 ps fall, with 82.1 µW at tt and
4 GHz. That passes at the specification's wire loads but rises in 34.7 ps at ss with every wire load doubled, so the
four-inverter taper was taken, which also has the shorter delay.

## Not run

The bench was run with the passives at the opposite extreme of the transistors in the note on the corner crossings, where the far end rose in 9.18 ps at ss_rc_low and 8.00 ps at ff_rc_high. The buffer was not run inside the stage or the chain, so its effect on sout, on g' and on the chain's
power there is not measured yet. No mismatch run was made.
