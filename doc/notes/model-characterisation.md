# Model characterisation

The model bench (`benches/model.sh`, bench `model` of sign-off) measures one stage on transistors at the corner's
process and supply, at −40, 25 and 125 °C, writes the folder that the chain model reads, and then runs
`build/bin/crasurf-model bench --tables DIR` on it and prints the model's lines as they come. Every block comes from
the netlist that the run is given. The corner's own temperature (gs_temp) comes from the `.temp` line of the
header, and each temperature runs from a copy of the header with that line replaced. The bench fails when the header
has no `.temp` line, when the corner's temperature is not one of the three, and when any run, measurement or file
is missing. By hand you run it as `CORNER=tt bash benches/model.sh`, and its folder is `build/run/model/CORNER`.

## What it runs

| part | deck | what it gives |
|---|---|---|
| short codes at each temperature: band 0 fine 0, 1, 2, 4, 8, 16, 31, band 1 fine 0 and 31 | window_line.sp, 250 ps clock, each code held 2 cycles | d_rise, d_fall, τ_c, and at gs_temp the source delays that time the g(s) sweep |
| long codes at each temperature: band 2 to 7 fine 0, band 4 and 7 fine 31 | window_line.sp, 500 ps clock, each code held 3 cycles | d_rise, d_fall, τ_c |
| code pick at 4 GHz | none (`crasurf-meas pick`, offset 0) | gs_band, gs_fine |
| g(s) at the picked code and gs_temp | window_gs.sp, 2 ps largest step | g(s) per sout edge, the detector flip (offset_ps), the far-end delay of hop 1 |
| forced band hop at the seam nearer the null | window_line.sp, 8 hops | hop_excursion_ps |

The six line runs (two a temperature) go three at a time, then the g(s) sweep and the hop run side by side. The line
runs use the window bench's clocks and holds, because at ss the upper bands can't carry 4 GHz and the gate lines are
still settling 200 ps after a code change (the note on the window bench). The short codes reach 55 units, whose D at
ss (174 ps at 125 °C) still lets an edge of each direction leave after the settling time and reach win within the
500 ps hold.

The code pick needs every band's fine 31, so the bench fills in the missing ones by interpolating D(b, 31) − D(b, 0)
between the bands where it was measured (0, 1, 4 and 7), which is how the model scales a band's fine bits. The hop
forced is band b fine 29 to band b + 1 fine 6 and back, with b the picked band when the null sits at fine 16 or above
and the band below otherwise. Eight hops spaced by T + T/8 put each direction at four phases of the 4 GHz period, a
quarter of the window bench's 32 hops, so hop_excursion_ps here can read lower than the window bench's figure.

far_rise_ps and far_fall_ps come from the g(s) run (`crasurf-meas fardelay`, v(sout) to v(rxin), the far end of
hop 1 at the next stage's input). Every sout edge from two cycles into the sweep to its last half cycle counts, and
the mean of each polarity is kept. The delay grows where the input comes so early or late that sout swings slowly
(at tt 26.5 to 32.7 ps rising and 29.0 to 41.0 ps falling, means 27.8 and 31.1 ps).

## Folder

| file | contents |
|---|---|
| stage.txt | corner, cell_units, temps, offset_ps, hop_excursion_ps, gs_band, gs_fine, gs_temp, period_ps (250), far_rise_ps, far_fall_ps, as `key = value` |
| line_TEMP.dat | `band fine d_rise_ps d_fall_ps tauc_ps`, one row per measured code, for −40, 25 and 125 |
| gs_TEMP.dat | g_cycles.dat of the g(s) sweep at gs_temp, `cycle s_rise g_rise s_fall g_fall` |

d_rise is the delay from a rising sout to a rising win. In gs_TEMP.dat the rise columns belong to a rising sout edge,
whose input edge falls and whose window is a falling win edge (the line's d_fall), and the fall columns to a falling
sout edge under a rising win edge (d_rise), as `crasurf-meas help` gives for gcycles.

## Figures

All figures are from the schematic (transistor runs), `CORNER=tt bash benches/model.sh` and `CORNER=ss bash
benches/model.sh`, run by hand one corner at a time with other benches sharing the machine (load 10 to 15 on eight
cores).

FIGURES

## Model approximations checked at tt

The model builds the codes that were not measured and g(s) away from the sweep's code and temperature. Both were
checked once by hand at tt against transistor runs.

SUPERPOSITION

GSCALE

## Planted fault

FAULT

## Open

OPEN
