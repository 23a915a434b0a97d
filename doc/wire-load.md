# Wire-load study

No layout of crasurf is drawn on ASAP7, so every wire in the schematic is an estimate. Each local net of the leaf
blocks carries 0.15 fF × wire_scale to ground, and each of the five segments of a hop carries 6 fF × hopscale ×
wire_scale. The study doubles every one of them at once (wire_scale = 2) and reruns the rows of the specification's
limits, section Wire loads doubled. These are stretch rows, printed by every sign-off run and gating nothing, while
the same rows at wire_scale = 1 stay binding.

Every figure below comes from the schematic (transistors) in the sign-off run of commit e502e28, made by `.ci/run`,
which runs `signoff run signoff/crasurf.toml`. You can rerun any bench at doubled wires by hand, for example
`WIRE_SCALE=2 CORNER=ss bash benches/jitter.sh`.

## What doubles

| wire | each at wire_scale = 1 | what it loads |
|---|---|---|
| hop segment | 6 fF × hopscale (30 fF a hop at tt, 36 fF at ss, 24 fF at ff) | the hop buffer's driver, and the far-end edge through the hop's 150 Ω |
| line node (n1 to n5, win, winc) | 0.15 fF | D with all loads off, and τ_c through win and winc |
| load cell of the delay line | 0.15 fF, on the cap node behind the switch | every switched load of D and its share on sout |
| other nets of surf_inv, bbpd, div8 and hop_buffer | 0.15 fF | sout, the detector, the divider and the buffer's taper |

The wire of a load cell does not scale with its units, so doubling it adds 0.15 fF to every cell whatever its size.
The table gives the capacitors of the switched loads at tt (cscale 1), summed from the netlist, without the
switches' own capacitance.

| load | cells | 1x (fF) | 2x (fF) | growth |
|---|---|---|---|---|
| f0 | 1 | 0.21 | 0.36 | 72 % |
| f1 | 2 | 0.40 | 0.70 | 74 % |
| f2 | 2 | 0.80 | 1.10 | 38 % |
| f3 | 8 | 2.11 | 3.31 | 57 % |
| f4 | 8 | 4.13 | 5.33 | 29 % |
| one coarse cell | 8 | 6.24 | 7.44 | 19 % |
| fine 0 to 31 (all five bits) | 21 | 7.65 | 10.80 | 41 % |

At 1x a coarse cell equals f4 and f3 together. At 2x it is 1.2 fF short of them, and f0 to f3 (5.47 fF) outweigh f4
(5.33 fF).

## Results

The margin is the distance from the limit, positive when the row is met. The move is the 2x figure less the 1x
figure.

| row | limit | corner | 1x | 2x | margin at 1x | margin at 2x | move |
|---|---|---|---|---|---|---|---|
| window_margin (% of D) | at least 10 | tt | 8.94 | 8.95 | −1.06 | −1.05 | +0.01 |
| | | ss | 9.35 | 9.93 | −0.65 | −0.07 | +0.58 |
| | | ff | 7.85 | 7.64 | −2.15 | −2.36 | −0.21 |
| band_overlap (ps) | at least 0 | tt | 9.369 | 16.892 | 9.369 | 16.892 | +7.523 |
| | | ss | 12.292 | 21.380 | 12.292 | 21.380 | +9.088 |
| | | ff | 6.992 | 12.224 | 6.992 | 12.224 | +5.232 |
| jitter_transfer (ps pk-pk) | at most 3.2 | tt | 2.648 | 2.677 | 0.552 | 0.523 | +0.029 |
| | | ss | 2.779 | 3.127 | 0.421 | 0.073 | +0.348 |
| | | ff | 2.662 | 2.748 | 0.538 | 0.452 | +0.086 |
| supply_ripple (ps pk-pk) | at most 10 | ss | 8.520 | 8.941 | 1.480 | 1.059 | +0.421 |
| settling (cycles) | at most 40 | tt | 11 | 11 | 29 | 29 | 0 |
| | | ss | 11 | not run | 29 | | |
| | | ff | 11 | not run | 29 | | |
| static_error (ps) | ±4 | tt | 0.346 | −0.423 | 3.654 | 3.577 | −0.769 (magnitude +0.077) |
| | | ss | 1.421 | not run | 2.579 | | |
| | | ff | 0.323 | not run | 3.677 | | |
| power (mW) | at most 2.0 | tt | 0.7202 | 0.9864 | 1.2798 | 1.0136 | +0.2662 |

The specification sets supply_ripple at ss and power at tt, so neither has a figure at another corner. settling and
static_error run at every corner at 1x, but their rows at doubled wires run at tt alone, so ss and ff have no 2x
figure. window_margin misses its limit at 1x too, and the 2x row misses it by about as much at tt and ff and by
0.07 % of D at ss.

Against the sign-off run of commit b03c869, window_margin at 2x moved from 8.91 to 8.95 at tt and from 9.72 to 9.93
at ss because the window bench now takes every g(s) sweep at doubled wires, the 4 GHz band's included, at 4 ps,
which also moved the bounds of the worst period by 0.4 ps at most (the note on the window bench, section Cuts of
this revision). The ripple bench's shorter settling moved supply_ripple by 0.002 ps at 1x and 0.001 ps at 2x, and
every other figure reads as before.

## Why the figures move

The benches print the detail lines below along with their figures. Each comes from the same sign-off run.

| detail line | bench | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
|---|---|---|---|---|---|---|---|
| null code (band, fine) | jitter | 1, 21 | 1, 10 | 0, 23 | 0, 16 | 3, 5 | 2, 14 |
| D with all loads off (`null: 0 units`, ps) | jitter | 46.81 | 51.80 | 62.39 | 69.73 | 35.68 | 39.06 |
| τ_c at the null code (ps) | jitter | 17.72 | 18.40 | 16.98 | 19.11 | 17.67 | 17.42 |
| hop 1 far end, 20 to 80 % rise, fall (ps) | jitter | 7.46, 7.37 | 13.64, 13.51 | 12.20, 11.49 | 22.76, 21.32 | 4.66, 4.74 | 8.21, 8.43 |
| sout rise, fall (ps) | jitter | 34.01, 30.04 | 34.26, 30.48 | 38.19, 31.30 | 41.92, 35.16 | 31.18, 29.01 | 30.92, 28.84 |
| sout distance from the rails (%) | jitter | 0.00 | 0.01 | 0.43 | 3.11 | 0.00 | 0.00 |
| slope g' (`# out_pp gslope`) | jitter | 0.276 | 0.281 | 0.296 | 0.360 | 0.278 | 0.292 |
| step_max_ps | window | 1.806 | 2.624 | 2.637 | 3.898 | 1.171 | 1.768 |
| step_min_ps | window | 0.701 | −2.488 | 1.523 | −2.605 | 0.156 | −2.252 |

### D and the null code

Every line node and every switched cell gains 0.15 fF, so D with all loads off grows by 9 to 12 % and each unit of
load adds more delay. The null search therefore stops at fewer units, 11 fewer at tt, 7 at ss and 15 at ff, with D
at the null near 107 ps at every corner either way. τ_c grows by 0.7 ps at tt and 2.1 ps at ss because win and winc
carry more wire. At ff the null code drops one band, so win and winc lose one coarse cell's units, which offsets the
wire.

The fine code is no longer monotonic at 2x. f0 to f3 outweigh f4, so D falls by 2.25 to 2.61 ps from fine 15 to fine
16 at every corner (step_min_ps), while τ_c rises by 1.1 to 2.6 ps there because f4 puts more units on winc. The
largest step grows to 3.9 ps at ss (fine 23 to 24), past the 2.5 ps budget of the fine step. At tt D_rise of band 1
reads 116.02 ps at fine 15 and 113.53 ps at fine 16 (line_codes.dat of the window bench). At ss the null code of the
stage benches is band 0 fine 16, on this seam, where D_rise + τ_c reads 125.8 ps at both fine 15 and 16, so the
detector sees no change across that step. No row at doubled wires judges the steps, and static_error at doubled
wires runs at tt alone, so neither the seam nor a trim dithering across it is measured.

### window_margin

The window follows D because sout carries a share of every band-switched load. Doubling the wires loads sout and the
line together, so the window keeps its share of D (0.16 to 0.22 D at the worst frequency of each corner), and the
margin moves by less than a fine step. The worst period of each corner, from the `# period` lines, is below.

| corner | wires | worst period (ps) | band, best fine (margin) | s interval (ps) | D_fall bounds (ps) | D_rise bounds (ps) |
|---|---|---|---|---|---|---|
| tt | 1x | 312.5 | 2, 19 (8.9 %) | −77.9 to 1.3 | 124.6 to 151.7 | 124.9 to 149.9 |
| tt | 2x | 312.5 | 1, 29 (9.0 %) | −80.3 to 1.1 | 124.2 to 151.8 | 124.6 to 150.3 |
| ss | 1x | 250 | 0, 24 (9.3 %) | −69.9 to 0.0 | 97.4 to 120.4 | 98.3 to 120.7 |
| ss | 2x | 312.5 | 0, 27 (9.9 %) | −87.8 to 0.2 | 120.5 to 150.4 | 121.8 to 151.1 |
| ff | 1x | 312.5 | 4, 14 (7.9 %) | −67.9 to 2.6 | 126.5 to 151.2 | 125.6 to 147.4 |
| ff | 2x | 312.5 | 3, 19 (7.6 %) | −69.0 to 2.0 | 127.3 to 151.7 | 126.5 to 148.1 |

At tt and ff the 3.2 GHz code drops one band, so sout loses one coarse cell's share while its own wires double, and
the window is the same width within 0.7 ps. At ss the whole range from 3.2 to 4.8 GHz now lies in band 0. Its
surfing interval starts at −87.8 ps instead of −69.9 ps, because the weak path alone takes longer to finish an early
edge on the heavier sout, so earlier inputs are still held. The 4 GHz margin rises from 9.3 to 13.1 %. The 3.2 GHz
point then sets the ss figure.

### band_overlap

The overlap is D at fine 31 less D one band up at fine 0, the fine range less one coarse cell. The fine range has 21
cells and a coarse cell 8, so doubling the wires adds 3.15 fF to the first and 1.2 fF to the second. The excess of
the fine range grows from 1.4 to 3.4 fF at tt, and the overlap grows by 74 to 80 % in ps at every corner.

### jitter_transfer

The jitter passed is set by g' at the null. The hop buffer drives twice the hop, so the far end of every hop, the
stage's input included, rises in 13.6 ps at tt and 22.8 ps at ss instead of 7.5 and 12.2 ps. With a slower input
edge the window opens while more of the input's ramp is still to come, so the strong path's drive, and with it the
output time, follow the input's arrival more closely, which raises g'. A run by hand at ss with only the far-end
segment of each hop ten times too large, at the 1x null code and τ_c, gave g' 0.362 with a 37.8 ps far-end edge (the
note on the wire-estimate fault), so the input edge sets it, not the line. At ss sout also stays 3.1 % short of a
rail, so each edge carries part of the one before it. g' rises by 0.06 at ss and by 0.014 or less at tt and ff, and
the ss figure comes within 0.073 ps of the limit. The far-end edge stays inside the 26 ps budget at every corner,
with a rail gap of 0.72 % at most (ripple bench, ss).

### supply_ripple

The ripple is on the stage's own supply, which also feeds its hop buffer. The buffer drives twice the hop, so its
delay grows, and with it the part that moves with the supply, and the rising far-end edges move 8.94 ps pk-pk
against 8.52 ps (`# added_1_pp_ps`). The higher g' at ss partly offsets this, because a stage at a higher slope
amplifies a change of its own delay less. sout stays 4.99 % short of a rail in the ripple run (`sout_rail_gap_pct`),
against the 5 % budget of the sout swing.

### settling, static_error and power

settling is 11 cycles after either step at both scales, because g' at tt barely moves (0.276 to 0.281). The stage
delay of the fit run grows from 70.5 to 80.1 ps (`# fit: stage_delay_ps`) and the far end of every hop of the
reference run rises in 13.6 ps instead of 7.4 ps, but neither changes the settling rate.

static_error is the detector error left at the held code, so it moves with the place of the nearest code, not with
the load. e changes by 1.48 ps a unit at 1x and by 1.71 ps a unit at 2x at tt (the null probes), and the nearest
code lies on the early side at 2x, which gives −0.42 ps at hop 1 against +0.35 ps at hop 2 before.

power grows by 0.27 mW. Each of the four hops that the stages drive (hop 0 is excluded) adds 30 fF switched at 4
GHz, which is 4 × 30 fF × (0.7 V)² × 4 GHz = 0.235 mW. The local nets add the other 0.03 mW.

## Renewing the figures

Every figure of the tables above is printed in the log of its bench,
build/signoff/crasurf/spec/BENCH/RUN/command.log, where RUN is the corner (tt, ss or ff) at wire_scale = 1 and
CORNER_wire_scale_2 at 2x. The row figures are also in build/signoff/crasurf/spec/values.csv, one line a row and
corner.

| figure | bench | line in command.log |
|---|---|---|
| window_margin, band_overlap | window | `margin_pct = `, `band_overlap_ps = ` |
| worst period, band, best fine, s interval, bounds | window | the `# period` line with the least best margin |
| step_max_ps, step_min_ps | window | `step_max_ps = `, `step_min_ps = ` |
| jitter_transfer | jitter | `out_pp_ps = ` |
| g' | jitter | `# out_pp gslope = ` |
| null code, D with all loads off, τ_c | jitter | `null_band = `, `null_fine = `, the `null: 0 units` line and the `null:` line of the null code |
| hop 1 far end, sout edges and rail gap | jitter (ripple for the ss ripple run) | `hop1_rise_ps`, `hop1_fall_ps`, `sout_rise_ps`, `sout_fall_ps`, `sout_rail_gap_pct` |
| supply_ripple | ripple | `added_pp_ps = ` and the `# added_0_pp_ps`, `# added_1_pp_ps` lines |
| settling, static_error, power | chain | `settle_cycles = `, `static_error_ps = `, `power_mw = ` |
| stage delay, far end of each hop | chain | `# fit: stage_delay_ps = `, `hop1_rise_ps` to `hop4_fall_ps` |

Note that the jitter bench at 2x runs the jittered stage alone, so it prints no self_pp_ps or response_pp_ps there.
The window bench at 2x stops after the margin and the overlap, so it prints no mismatch spread or step runs.

## A slip in the wire estimate

The layout fault of the specification stands here as a planted slip in the hop wire,
tests/faults/hop_cap_per_segment.patch. Every segment of the hop is given the whole hop's 30 fF instead of one fifth
of it. At ss the far end of hop 1 then rises in 55 ps, past the 26 ps budget, g' rises to 0.385, and jitter_transfer
reads 3.264 ps pk-pk against 3.2, so the row fails at ss. The sign-off run of commit e502e28 applies the patch to a
copy and runs jitter_transfer there at every corner (schematic), and the table gives those figures against the clean
figures of the same run.

| corner | clean | with the slip | hop 1 far-end rise, fall (ps) | g' |
|---|---|---|---|---|
| tt | 2.648 | 3.011 | 32.63, 32.34 | 0.336 |
| ss | 2.779 | 3.264 (fails) | 55.03, 51.44 | 0.385 |
| ff | 2.662 | 2.717 | 19.27, 19.87 | 0.287 |

The catch is narrow, 0.064 ps at ss, so you must run this fault again whenever the hop buffer, surf_inv or the
jitter bench changes. The smaller slips that were tried (the far-end segment ten times too large, a segment without
its capacitor, one local net of surf_inv or of the line ten times too large) each passed the row tried at ss,
supply_ripple or jitter_transfer. Ten times the load on every segment stops the ripple bench at ss, because the far
end of hop 1 no longer reaches 80 % of vdd. The note on the wire-estimate fault gives those runs.
