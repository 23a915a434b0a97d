# Surfing inverter window

surf_inv is a static inverter with two strengths. A weak inverter (two 1-fin NMOS in series, and a 1-fin and a 2-fin PMOS in series) is always on. A strong pull-down (3-fin NMOS gated by in, in series with a 3-fin NMOS gated by win) and a strong pull-up (4-fin PMOS gated by in, in series with a 3-fin PMOS gated by win) conduct only while the window is open. The window device sits on the output side of each stack. After sout rises, win rises D later and opens the strong pull-down for the next rising input, and the pull-up is opened the same way after sout falls. An input edge that arrives before its window edge is held on the weak path, and one that arrives after it passes at the strong delay.

The output edge time after the window edge is g(s), where s is the input crossing less the window crossing, both at vdd/2. While an edge is held, the weak path pre-charges sout, so g falls slowly as the input comes earlier. The slope there is about the weak current over the total current, and the window width W is about the strong delay. Both are set by the load on sout, which is now mostly the delay line's band-switched share (the note Surfing window that follows D). The first design held the strong delay with a fixed gate capacitor of 16 NMOS and 16 PMOS fins on out instead, and the sections below describe that design and its bench.

hop_buffer is a 4-fin inverter followed by a 16-fin inverter, which drives the 30 fF hop and the next surf_inv. hop_wire is the five-segment RC of the interface, and surf_stage and surf_chain connect the blocks with the instance and net names that the benches probe.

## Running the bench

Run the bench by hand for one corner:

```
CORNER=ss bash benches/surf.sh
```

Set RUN_DIR to keep the run folder out of the tree. The bench first measures the charge that delay_line (band 3, fine 16), bbpd and div8 draw from sout over a swing and replaces them with one capacitor of that charge, because the blocks themselves make the sweep several minutes long. The input reaches surf_inv through a hop_buffer and a hop wire (hop 0), and sout drives a hop_buffer, hop 1 and a receiving surf_inv. win comes from two 2-fin inverters, and the last one is loaded for a stage delay of one sixth of D at 4 GHz (load 1.65 fF at tt, 0.95 fF at ss, 2.7 fF at ff). A short run calibrates the source offsets, and one transient then sweeps s from −150 to +50 ps in 2 ps steps, one cycle for each s with both polarities. g_curve.dat in the run folder holds s_ps, g_rise_ps and g_fall_ps, where rise and fall name the sout edge. The bench fails if any edge is missing, if the run stops early, or if the surfing interval runs past either end of the sweep.

The operating point is taken at g = D/6 with D = 6/7·T/2 = 107.1 ps at 4 GHz. The surfing interval is the range of s around it where g' ≤ 0.5 for both polarities, and window_ps is the smaller g(s_hi) less the larger g(s_lo). window_rise_ps and window_fall_ps use each polarity's own interval. weak_ps is the delay of the weak path alone, taken at s = −150 ps.

`bash benches/surf.sh stage` runs one surf_stage free behind hop 0 at 4 GHz with fixed codes (BAND and FINE, default band 1 and fine 21 for tt) and checks that sout follows the input edge for edge over the last 20 of 40 cycles.

## Results

Figures are from the schematic of the first design (fixed 16-fin load, 2-fin strong stacks, three-in-series weak path), bench surf.sh at the corner given. The window stage delay (win_stage_ps) shows that the window edge had the delay of one line stage at 4 GHz.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| load_ff (real blocks on sout) | 0.82 | 0.73 | 0.96 | |
| win_stage_ps | 17.5 | 16.9 | 18.1 | D/6 = 17.9 |
| gslope_op_rise | 0.255 | 0.250 | 0.262 | 0.20 to 0.30 |
| gslope_op_fall | 0.274 | 0.267 | 0.277 | 0.20 to 0.30 |
| s_op_ps | −36.4 | −68.8 | −17.7 | |
| s_lo_ps | −81.7 | −113.4 | −62.4 | |
| s_hi_ps | −1.0 | −4.3 | 0.6 | |
| g_lo_ps | 5.5 | 5.9 | 4.8 | |
| g_hi_ps | 28.0 | 35.9 | 23.1 | |
| window_ps | 22.4 | 30.0 | 18.2 | 24.0 at least (0.2 D plus a 2.5 ps step) |
| window_pct (of D) | 20.9 | 28.0 | 17.0 | about 30 |
| window_rise_ps | 26.3 | 35.3 | 20.8 | |
| window_fall_ps | 25.5 | 33.3 | 20.6 | |
| weak_ps | 92.4 | 124.6 | 71.3 | below 156 at ss (T/2 at 3.2 GHz) |

The slope at the operating point is inside the design window at every corner. The window is not. It meets 0.2 D plus a step at ss, and at tt only for each polarity on its own. At ff it is 18.2 ps, and the operating point lies 5.2 ps below the upper bound. The window centre, (g_lo + g_hi)/2, is 16.7 ps at tt, 20.9 ps at ss and 14.0 ps at ff, while the operating point stays at 17.9 ps. The centre follows the inverter's own speed and not D, which is the limit of a fixed surfing inverter. The note Surfing window over corners lists what is open.

At the operating point a held edge leaves sout g − s after its input: 54.3 ps at tt, 35.5 ps at ff and 86.6 ps at ss. The early step of the settling row makes a runt unless this lag plus the rest of the output swing stays below 0.7·T/2 (87.5 ps at 4 GHz), so ss has no margin left.

The sweep takes 60 to 70 s of CPU a corner, of which about 12 s is the load measurement.

## Free-running stage

One surf_stage of the first design, every block as transistors, ran free behind hop 0 at 4 GHz, band 1 and fine 21 (schematic, `bash benches/surf.sh stage` at tt). Over the last 20 of 40 cycles sout made 40 edges for 40 input edges, so it followed the input edge for edge and surfed.

| figure | sout rising | sout falling |
|---|---|---|
| D (ps) | 111.9 | 111.7 |
| s (ps) | −52.2 | −51.0 |
| g (ps) | 13.6 | 12.8 |
| lag of sout after in (ps) | 65.8 | 63.7 |
| lag pk-pk over 20 cycles (ps) | 0.95 | 1.29 |

D + g comes to 125.5 ps and 124.5 ps, half the period. The run takes about 2.5 minutes of CPU, and you can set BAND and FINE for other codes.
