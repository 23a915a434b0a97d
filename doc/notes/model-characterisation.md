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
and the band below otherwise. Eight hops spaced by T + T/8 put each direction at four phases of the 4 GHz period, where the
window bench's 32 hops spaced by T + T/32 put it at 16.

far_rise_ps and far_fall_ps come from the g(s) run (`crasurf-meas fardelay`, v(sout) to v(rxin), the far end of
hop 1 at the next stage's input). Every sout edge from two cycles into the sweep to its last half cycle counts, and
the mean of each polarity is kept. The delay grows where the input comes so early or late that sout swings slowly
(at tt 26.4 to 32.8 ps rising and 28.9 to 41.0 ps falling, means 27.7 and 31.0 ps).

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

All figures are from the schematic (transistor runs), `CORNER=tt bash benches/model.sh`, then ss, then ff, run by
hand one corner at a time with other benches sharing the machine (load 10 to 15 on eight cores).

| figure | tt | ss | ff |
|---|---|---|---|
| gs_band, gs_fine (4 GHz null, offset 0) | 1, 21 | 0, 23 | 3, 5 |
| offset_ps (flip gap) | +0.096 (0.61) | −0.077 | +0.132 (0.62) |
| hop forced, hop_excursion_ps (8 hops) | band 1 to 2, 3.910 | band 0 to 1, 6.561 | band 2 to 3, 2.803 |
| far_rise_ps, far_fall_ps | 27.709, 31.014 | 36.392, 38.767 | 21.662, 25.623 |
| D of band 0 fine 0 at −40, 25, 125 °C (rising sout) | 44.08, 47.18, 50.43 ps | 55.65, 59.75, 63.56 ps | 35.76, 38.15, 40.94 ps |
| D of band 7 fine 31 at −40, 25, 125 °C (rising sout) | 297.09, 318.70, 341.69 ps | 413.34, 442.81, 469.06 ps | 220.29, 236.23, 254.56 ps |
| cpu_seconds after the line runs | 458 | 446 | 396 |
| cpu_seconds after the g(s) and hop runs | 687 | 634 | 580 |
| cpu_seconds of the model | 33 | 46 | 38 |
| cpu_seconds | 720 | 680 | 618 |

The model printed these figures on the three folders (model, `crasurf-model bench`):

| figure | tt | ss | ff |
|---|---|---|---|
| ramp_phase_ps | 5.099 | 6.960 | 3.591 |
| ramp_lock_losses | 0 | 0 | 0 |
| trim_bandwidth_mhz | 0.909 | 1.799 | 1.862 |
| calibration_failures | 0 | 0 | 0 |
| range_flag_errors | 0 | 0 | 0 |
| relock_cycles | 180 | 110 | 292 |
| hop4_wander_ps | 16.4 | 33.6 | 15.9 |

### CPU time

The bench takes 620 to 720 CPU seconds a corner, against an aim of 200. The line runs take 400 to 460 s of it, and
the g(s) sweep (2 ps steps, 52 cycles, with a second delay line on sout) and the hop run 160 to 250 s together, of
which the hop run takes 40 to 90 s. The g(s) sweep alone uses most of the aim. Each cheaper setting below was measured against the bench's own and left
out, because it moved D by 0.2 ps or more, failed, or saved too little.

| setting tried | corner, temperature | effect | CPU |
|---|---|---|---|
| long codes at a 4 ps largest step, not 2 ps | tt, 25 °C | D of every long code 0.07 to 0.24 ps longer, most at band 2 fine 0 | 38 s against 76 s |
| long codes held 2 cycles, not 3 | tt, 25 °C | D within 0.054 ps | a third fewer cycles |
| long codes held 2 cycles, not 3 | ss, 125 °C | the run fails, because winc of band 7 fine 31 crosses 4 ps after the hold ends | |
| the seven long codes as seven lines held at fixed codes in one deck, one pulse each | tt, 25 °C | D not read | 66 s against 76 s |

A shorter hold can't be had at ss. In the 3-cycle run at 125 °C, the rising edge that leaves 214 ps after the change
to band 7 fine 31 reads 470.60 ps, and the one a period later 468.33 ps (410.47 and 409.00 ps at band 7 fine 0).
The same codes also read up to 0.7 ps apart between this bench and the window bench at ss (band 1 fine 0 by
0.63 ps, at a 250 ps clock here and 500 ps there, and band 7 fine 31 by 0.71 ps), so D of one code carries about
that much uncertainty at ss whatever the step.

## Model approximations checked at tt

The model builds the codes that were not measured and g(s) away from the sweep's code and temperature. Both were
checked once by hand at tt against transistor runs.

### D by superposition

The model keeps every measured code and builds the others as D(b, f) = D(b, 0) + k_b times the sum of band 0's
fine-bit weights set in f, with k_b taken from band b's fine 31 where it was measured and interpolated between
bands elsewhere (the note Chain model, section Characterisation folder). The built codes were compared with the window bench's table of the sign-off run
at tt (`build/signoff/crasurf/spec/window/tt/line_codes.dat`, the whole 4 GHz band 1 at a 250 ps clock and every
band end at 500 ps, 46 codes), per polarity:

```
awk -f check_d.awk build/run/model/tt/tables/line_25.dat line_codes.dat
grep -vE '^(1|4) 31 ' build/run/model/tt/tables/line_25.dat > minimum.dat
awk -f check_d.awk minimum.dat line_codes.dat
```

| codes measured by the bench | codes built | worst error of a built code | worst difference of a code measured in both |
|---|---|---|---|
| the bench's 17 (fine 31 of bands 0, 1, 4 and 7) | 34 | +0.580 ps (band 1 fine 16, falling) | 0.096 ps (band 6 fine 0) |
| the minimum 15 (fine 31 of bands 0 and 7 only) | 36 | −2.039 ps (band 1 fine 31, falling) | 0.096 ps |

A fine step is about 1.3 ps at tt, so with the minimum codes the model's D sits up to 1.5 steps short of the
transistors in band 1, the band in use at 4 GHz, and the step across a band hop seam is off by about a step. With
fine 31 of bands 1 and 4 added, the error falls to under half a step, for 2 ns more of line run a temperature. Every
band's fine 31 would give the same 0.606 ps at tt (the window bench's band ends taken as measured).

The same comparison at ss (the ss run above with the window bench's band ends of that sign-off run) gave 5.05 ps (band 3
fine 31) with the minimum codes, 2.08 ps (band 6 fine 31) with bands 1 and 4 added, and 1.67 ps (band 0 fine 17, inside the 4 GHz
band) with every band's fine 31, so at ss the fine bits of band 0 themselves add up to 1.7 ps less than they do
together. The codes measured in both differ by up to 0.71 ps there (the section on CPU time). The check_d.awk
program:

```
# D of every code of the window bench's table (second file), built from the model folder's line table (first file)
# by the model's rule, per polarity: worst error of the codes built and of the codes measured in both
FNR == 1 { file++ }
/^#/ { next }
file == 1 { r[$1, $2] = $3; f[$1, $2] = $4; have[$1, $2] = 1; next }
file == 2 {
  if (!done) {
    for (k = 0; k < 5; k++) { wr[k] = r[0, 2 ^ k] - r[0, 0]; wf[k] = f[0, 2 ^ k] - f[0, 0]; sr += wr[k]; sf += wf[k] }
    for (b = 0; b < 8; b++) if (have[b, 31]) { kr[b] = (r[b, 31] - r[b, 0]) / sr; kf[b] = (f[b, 31] - f[b, 0]) / sf; anchor[b] = 1 }
    for (b = 0; b < 8; b++) if (!anchor[b]) {
      for (lo = b; !anchor[lo]; lo--) {}
      for (hi = b; !anchor[hi]; hi++) {}
      kr[b] = kr[lo] + (kr[hi] - kr[lo]) * (b - lo) / (hi - lo); kf[b] = kf[lo] + (kf[hi] - kf[lo]) * (b - lo) / (hi - lo)
    }
    done = 1
  }
  b = $1; fine = $2
  if (have[b, fine]) { er = r[b, fine] - $3; ef = f[b, fine] - $4; kind = "measured" }
  else {
    ar = af = 0
    for (k = 0; k < 5; k++) if (int(fine / 2 ^ k) % 2) { ar += wr[k]; af += wf[k] }
    er = r[b, 0] + kr[b] * ar - $3; ef = f[b, 0] + kf[b] * af - $4; kind = "built"
  }
  for (j = 0; j < 2; j++) {
    e = j ? ef : er; a = e < 0 ? -e : e
    if (a > worst[kind]) { worst[kind] = a; at[kind] = "band " b " fine " fine (j ? " falling" : " rising"); sign[kind] = e }
  }
  n[kind]++
}
END { for (kind in worst) printf "%s codes: %d, worst error %+.3f ps at %s\n", kind, n[kind], sign[kind], at[kind] }
```

### g(s) scaled by D

Away from the sweep's code and temperature the model takes g(s) = r g0(s/r), with r the ratio of D at the code and
temperature to D at the sweep's code at gs_temp, per polarity (the line's d_fall for the rise columns, d_rise for the
fall columns). The reference g0 was a sweep of the bench at tt, 25 °C, band 1 fine 22 (the code that a first run
picked, before fine 31 of bands 1 and 4 joined the codes). It was compared with four measured sweeps: two of the
window bench's sign-off run at tt (band 1 fine 21 at 4 GHz with 2 ps steps, and band 2 fine 16 at 3.2 GHz with 4 ps
steps) and two run by hand at −40 and 125 °C at band 1 fine 22, with 2 ps steps:

```
RUN_DIR=$PWD/build/run/model/tt_temps CORNER=tt bash -c '
  source benches/lib/env.sh; source benches/lib/characterise.sh
  tables=$root/build/run/model/tt
  for temp in -40 125; do
    SIGNOFF_HEADER=$tables/header_$temp.spice surf_sweep gs_$temp 1 22 250 \
      $tables/line_ends_$temp.dat $tables/line_short_$temp/lags.txt 2p
  done'
```

line_ends_TEMP.dat holds the band ends of that temperature, each band's fine 31 filled in from band 0's fine range,
which only aims the sweep. r and the null come from the bench's tables at tt (line_TEMP.dat, codes built as above). The null is where g equals τ_c
at the code and temperature plus the offset read in the same sweep, and g' there is the slope of a line fitted to
the six cycles around it. The first three cycles of every sweep are left out, because they read g several ps off.

```
awk -v r_rise=R -v r_fall=R -v target_rise=G -v target_fall=G -f gscale.awk gs_25.dat g_cycles.dat
```

| measured sweep | r (rise, fall) | worst \|Δg\| over the sweep (rise, fall) | worst \|Δg\| within 20 ps of the null | null moved in s | g' measured, Δg' (rise; fall) |
|---|---|---|---|---|---|
| band 1 fine 21, 25 °C, 4 GHz | 0.988, 0.989 | 1.13, 1.47 ps | 0.30, 0.28 ps | 0.9, 0.9 ps | 0.302, −0.001; 0.280, +0.001 |
| band 2 fine 16, 25 °C, 3.2 GHz | 1.230, 1.229 | 1.43, 1.68 ps | 0.30, 0.54 ps | 0.6, 1.6 ps | 0.301, −0.009; 0.276, −0.005 |
| band 1 fine 22, −40 °C, 4 GHz | 0.933, 0.933 | 1.32, 7.32 ps | 0.41, 0.52 ps | 1.1, 0.8 ps | 0.304, −0.001; 0.275, +0.009 |
| band 1 fine 22, 125 °C, 4 GHz | 1.069, 1.074 | 1.61, 8.65 ps | 0.79, 0.56 ps | 1.9, 0.8 ps | 0.301, −0.001; 0.285, −0.007 |

Near the null the scaled curve lies within 0.8 ps of the measured one and its slope within 0.009 (3 %), so the
model's operating point and jitter transfer follow the transistors there. The worst errors over the whole sweep lie
at s below −90 ps, where the input comes so early that sout follows it through the weak path. That delay belongs to
the surfing inverter alone and does not scale with D, and at −40 and 125 °C the falling sout edge there is off by
7.3 and 8.6 ps. The model meets that region only when an input edge arrives about 0.7 T/2 ahead of its window, as
after a large source phase step. The gscale.awk program:

```
# usage: awk -v r_rise=RATIO -v r_fall=RATIO -v target_rise=PS -v target_fall=PS -f gscale.awk REFERENCE_g_cycles MEASURED_g_cycles
# Compares g(s) scaled from REFERENCE (g = r g0(s / r)) with MEASURED, per sout polarity.
function interp(n, xs, ys, x,    k) {
  if (x < xs[1] || x > xs[n]) return "none"
  for (k = 1; k < n; k++) if (x <= xs[k + 1]) return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
  return ys[n]
}
function sortpairs(n, xs, ys,    i, j, t) {
  for (i = 2; i <= n; i++) for (j = i; j > 1 && xs[j - 1] > xs[j]; j--) {
    t = xs[j]; xs[j] = xs[j - 1]; xs[j - 1] = t; t = ys[j]; ys[j] = ys[j - 1]; ys[j - 1] = t
  }
}
# s where g first crosses the target, and the slope of a line fitted to the six points around it
function null_of(n, xs, ys, target,    k, w, i, lo, hi, sx, sy, sxx, sxy, m) {
  for (k = 1; k < n; k++) if ((ys[k] - target) * (ys[k + 1] - target) <= 0 && ys[k + 1] != ys[k]) break
  if (k >= n) { nulls = "none"; slope = "none"; return }
  w = (target - ys[k]) / (ys[k + 1] - ys[k]); nulls = xs[k] + w * (xs[k + 1] - xs[k])
  lo = k - 2; hi = k + 3; if (lo < 1) lo = 1; if (hi > n) hi = n
  sx = sy = sxx = sxy = 0; m = 0
  for (i = lo; i <= hi; i++) { sx += xs[i]; sy += ys[i]; sxx += xs[i] ^ 2; sxy += xs[i] * ys[i]; m++ }
  slope = (m * sxy - sx * sy) / (m * sxx - sx ^ 2)
}
FNR == 1 { file++ }
/^#/ { next }
$1 <= 3 { next }
file == 1 { n0r++; s0r[n0r] = $2; g0r[n0r] = $3; n0f++; s0f[n0f] = $4; g0f[n0f] = $5; next }
file == 2 { n1r++; s1r[n1r] = $2; g1r[n1r] = $3; n1f++; s1f[n1f] = $4; g1f[n1f] = $5 }
END {
  sortpairs(n0r, s0r, g0r); sortpairs(n0f, s0f, g0f); sortpairs(n1r, s1r, g1r); sortpairs(n1f, s1f, g1f)
  for (pol = 1; pol <= 2; pol++) {
    worst = 0; near = 0; m = 0
    for (k = 1; k <= (pol == 1 ? n1r : n1f); k++) {
      s = (pol == 1) ? s1r[k] : s1f[k]; g = (pol == 1) ? g1r[k] : g1f[k]
      p = (pol == 1) ? interp(n0r, s0r, g0r, s / r_rise) : interp(n0f, s0f, g0f, s / r_fall)
      if (p == "none") continue
      r = (pol == 1) ? r_rise : r_fall; sg[++m] = s; pg[m] = r * p
      e = r * p - g; if (e < 0) e = -e; if (e > worst) { worst = e; worst_s = s }
    }
    target = (pol == 1) ? target_rise : target_fall
    if (pol == 1) { null_of(n1r, s1r, g1r, target) } else { null_of(n1f, s1f, g1f, target) }
    ms = nulls; mslope = slope
    for (k = 1; k <= (pol == 1 ? n1r : n1f); k++) {
      s = (pol == 1) ? s1r[k] : s1f[k]; g = (pol == 1) ? g1r[k] : g1f[k]
      if (s < ms - 20 || s > ms + 20) continue
      p = (pol == 1) ? interp(n0r, s0r, g0r, s / r_rise) : interp(n0f, s0f, g0f, s / r_fall)
      if (p == "none") continue
      r = (pol == 1) ? r_rise : r_fall; e = r * p - g; if (e < 0) e = -e; if (e > near) near = e
    }
    null_of(m, sg, pg, target)
    printf "%s sout: %d points, worst |dg| %.3f ps at s %.1f, %.3f ps within 20 ps of the null; null s %.2f (measured) %.2f (scaled), g' %.4f (measured) %.4f (scaled), dg' %.4f\n",
      pol == 1 ? "rising" : "falling", m, worst, worst_s, near, ms, nulls, mslope, slope, slope - mslope
  }
}
```

## Planted fault

`tests/faults/fine_bits_swapped.patch` exchanges the inputs of the f3 and f4 gate-line inverters in the delay
line, a wiring slip that leaves every band end and every coarse cell as it was. Fine bit 3 then switches the 16-unit
loads and bit 4 the 8-unit ones, and the bench measures exactly that: at tt and 25 °C, band 0 fine 8 reads 67.45 ps
and fine 16 57.51 ps, the two swapped against the unpatched line. The model builds every code from these weights,
so D of the model's line rises by 9 units from fine 7 to 8 and from 23 to 24 and falls by 15 units from 15 to 16.

The bench was run at tt on a copy of the project with the patch applied (`patch -p1`, then `CORNER=tt bash
benches/model.sh`), and compared with the run without it above. Both figures are from the model on the schematic
characterisation.

| figure | without the patch | with the patch |
|---|---|---|
| ramp_phase_ps | 5.099 | 21.963 |
| ramp_lock_losses | 0 | 0 |
| trim_bandwidth_mhz | 0.909 | 1000000 (the response never fell 3 dB from 0.02 to 5 MHz) |
| calibration_failures | 0 | 0 |
| range_flag_errors | 0 | 0 |
| relock_cycles | 180 | 1000000 (stage 2 never relocked after D rose six steps) |
| hop4_wander_ps | 16.4 | 151.6 |
| cpu_seconds | 720 | 516 |

The 4 GHz null (107.5 ps) falls between band 1 fine 23 and 24, which the model builds at 98.8 and 111.8 ps, so the
trim dithers across a 13 ps gap and a stage's detector error reaches 22 ps, past the 6 ps of the specification's
ramp row. The cold starts still end within 0.15 D of the null, so calibration_failures does not move. The code pick
reads the band ends only, which the patch leaves alone, so both runs swept g(s) at band 1 fine 21, whose D the patch
does change.

## Open

- The bench takes 620 to 720 CPU seconds a corner, three to 3.6 times the 200 s aimed at. The line runs and the 2 ps g(s)
  sweep need their settings as they stand (the section on CPU time).
- hop_excursion_ps comes from one band hop at four phases of the period for each direction. It read higher than the
  window bench's 32 hops of the same hop in the sign-off run at every corner: 3.910 against 1.781 ps at tt (band 1
  to 2), 6.561 against 4.655 ps at ss (band 0 to 1) and 2.803 against 1.780 ps at ff (band 2 to 3). At tt the worst
  edge was a falling edge that the hop down met 87 ps into its 119 ps flight, and it read 3.8 ps above the span of
  the two codes. So the excursion depends on the hop spacing as well as the phase, and neither run is sure to find
  the worst edge. One likely cause is in the note on the window bench: the cap nodes of switched-off cells keep the
  line voltage that they were left at, so each hop sees the history of the hops before it.
- D by superposition still errs by up to 2.1 ps at ss (band 6 fine 31) and 1.7 ps inside band 0, the band in use at
  4 GHz there, because band 0's fine bits add up to less alone than together.
- g(s) scaled by D is off by up to 8.6 ps where the input is far early and sout follows it on the weak path.
- The offset read in the sweep moves by up to half its flip gap (0.61 ps at tt) with the code: at tt band 1 fine 22
  read −0.407 ps and fine 21 +0.096 ps.
- On these folders the model printed ramp_phase_ps 6.960 at ss, past the 6 ps of the specification's ramp row,
  trim_bandwidth_mhz 1.799 at ss and 1.862 at ff, past the 1 MHz that the specification allows the drift trim, and
  relock_cycles 292 at ff, past the 200 of the relock row. They are the model's figures on this characterisation
  and are not compared with transistors here.
- The bench has run by hand at tt, ss and ff, and not yet under sign-off.
