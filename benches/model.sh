#!/usr/bin/env bash
# Model bench
source "$(dirname "$0")/lib/env.sh"
set -euo pipefail
source "$root/benches/lib/characterise.sh"
[ -x "$meas" ] || { echo "model: $meas is missing, build it with make first" >&2; exit 1; }
export CRASURF_MODEL=${CRASURF_MODEL:-$root/build/bin/crasurf-model}
model=$CRASURF_MODEL
[ -x "$model" ] || { echo "model: $model is missing, build it with make first" >&2; exit 1; }
workers=${WORKERS:-3}
temps=(-40 25 125)
period=250
tables=$run_dir/tables

echo "model: corner $corner, run folder $run_dir, $workers ngspice runs at a time"

# Copy the corner's header once for each temperature
gs_temp=$(sed -n 's/^\.temp[[:space:]]\+\([-+0-9.]*\).*/\1/Ip' "$SIGNOFF_HEADER" | head -1)
[ -n "$gs_temp" ] || { echo "model: no .temp line in $SIGNOFF_HEADER" >&2; exit 1; }
gs_temp=$(awk -v t="$gs_temp" 'BEGIN { print t + 0 }')
[[ " ${temps[*]} " == *" $gs_temp "* ]] || { echo "model: corner temperature $gs_temp is not one of ${temps[*]}" >&2; exit 1; }
for temp in "${temps[@]}"; do
  sed "s/^\.temp[[:space:]].*/.temp $temp/I" "$SIGNOFF_HEADER" > "$run_dir/header_$temp.spice"
  grep -qx "\.temp $temp" "$run_dir/header_$temp.spice" || { echo "model: .temp not set in header_$temp.spice" >&2; exit 1; }
done

# Copy the corner's own header once more at 0.95 vdd, for D's supply sensitivity
low_vdd=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.95 * v }')
sed "s/^\.param vdd=.*/.param vdd=$low_vdd/I" "$run_dir/header_$gs_temp.spice" > "$run_dir/header_low_supply.spice"
grep -qx "\.param vdd=$low_vdd" "$run_dir/header_low_supply.spice" || { echo "model: vdd not set in header_low_supply.spice" >&2; exit 1; }

# Measure D of the codes that the model superposes at gs_temp, and of the anchor codes at the other temperatures
# Codes up to 55 units are held 2 cycles of a 250 ps clock, as in the whole-band sweep, and the longer ones 3 cycles
# of a 500 ps clock, because at ss the line can't carry 4 GHz in the upper bands. Fine 31 of bands 4 and 7 takes a
# 1000 ps clock, as the upper band ends do, because at ss it no longer swings to the rails at 500 ps. Fine 31 of
# bands 1 and 4 gives the model's band scale two more anchors, which cut its largest error at tt from 2.0 to 0.6 ps.
# The long codes take 4 ps steps, which lengthen their D by 0.07 to 0.24 ps and halve their run. D at another
# temperature is D at gs_temp times the anchors' ratio, which the model interpolates in D (the note on the model
# characterisation).
short_codes=(0:0 0:1 0:2 0:4 0:8 0:16 0:31 1:0 1:31)
long_codes=(2:0 3:0 4:0 5:0 6:0 7:0)
slow_codes=(4:31 7:31)
anchor_codes=(0:0 0:31 1:31)
commands=(
  "SIGNOFF_HEADER=$run_dir/header_$gs_temp.spice line_sweep line_short_$gs_temp 250 2 ${short_codes[*]}"
  "SIGNOFF_HEADER=$run_dir/header_$gs_temp.spice STEP_MAX=4p line_sweep line_long_$gs_temp 500 3 ${long_codes[*]}"
  "SIGNOFF_HEADER=$run_dir/header_$gs_temp.spice STEP_MAX=4p line_sweep line_slow_$gs_temp 1000 3 ${slow_codes[*]}"
)
for temp in "${temps[@]}"; do
  [ "$temp" = "$gs_temp" ] && continue
  commands+=("SIGNOFF_HEADER=$run_dir/header_$temp.spice line_sweep line_anchors_$temp 250 2 ${anchor_codes[*]}")
done
commands+=("vdd=$low_vdd SIGNOFF_HEADER=$run_dir/header_low_supply.spice line_sweep line_low_supply 250 2 ${anchor_codes[*]}")
run_parallel "${commands[@]}" || { echo "model: a line run failed" >&2; exit 1; }
echo "# cpu_seconds after the line runs $(cpu_seconds)"

# Write the line tables
mkdir -p "$tables"
for temp in "${temps[@]}"; do
  if [ "$temp" = "$gs_temp" ]; then
    merge_tables "$run_dir/line_$temp.dat" "$run_dir/line_short_$temp/line_codes.dat" "$run_dir/line_long_$temp/line_codes.dat" \
      "$run_dir/line_slow_$temp/line_codes.dat"
    want=$((${#short_codes[@]} + ${#long_codes[@]} + ${#slow_codes[@]}))
  else
    merge_tables "$run_dir/line_$temp.dat" "$run_dir/line_anchors_$temp/line_codes.dat"
    want=${#anchor_codes[@]}
  fi
  {
    echo "# band fine d_rise_ps d_fall_ps tauc_ps"
    awk '!/^#/ { print $1, $2, $3, $4, $5 }' "$run_dir/line_$temp.dat"
  } > "$tables/line_$temp.dat"
  rows=$(grep -vc '^#' "$tables/line_$temp.dat")
  [ "$rows" -eq "$want" ] || { echo "model: line_$temp.dat has $rows codes, not $want" >&2; exit 1; }
done

# Fill in the other bands' fine 31 for the code pick and the sweep's timing
# The fine range of a band is interpolated between the bands whose fine 31 was measured, as the model does.
ends=$run_dir/line_ends_$gs_temp.dat
awk '
  !/^#/ { rise[$1, $2] = $3; fall[$1, $2] = $4; tauc[$1, $2] = $5; clock[$1, $2] = $7; seen[$1, $2] = 1 }
  END {
    print "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps"
    for (b = 0; b < 8; b++) {
      if (!seen[b, 0]) { print "band " b " fine 0 is missing" > "/dev/stderr"; exit 1 }
      printf "%d 0 %.3f %.3f %.3f 0 %s\n", b, rise[b, 0], fall[b, 0], tauc[b, 0], clock[b, 0]
      if (seen[b, 31]) {
        printf "%d 31 %.3f %.3f %.3f 0 %s\n", b, rise[b, 31], fall[b, 31], tauc[b, 31], clock[b, 31]
        continue
      }
      for (low = b; low >= 0 && !seen[low, 31]; low--) {}
      for (high = b; high < 8 && !seen[high, 31]; high++) {}
      if (low < 0 || high > 7) { print "band " b " lies outside the bands with a fine 31" > "/dev/stderr"; exit 1 }
      w = (b - low) / (high - low)
      printf "%d 31 %.3f %.3f %.3f 0 %s\n", b,
        rise[b, 0] + (1 - w) * (rise[low, 31] - rise[low, 0]) + w * (rise[high, 31] - rise[high, 0]),
        fall[b, 0] + (1 - w) * (fall[low, 31] - fall[low, 0]) + w * (fall[high, 31] - fall[high, 0]),
        tauc[b, 0] + (1 - w) * (tauc[low, 31] - tauc[low, 0]) + w * (tauc[high, 31] - tauc[high, 0]), clock[b, 0]
    }
  }' "$run_dir/line_$gs_temp.dat" > "$ends"
pick_null "$period" "$ends" 0
gs_band=$band gs_fine=$fine

# Hop the band once each way at the seam nearer the 4 GHz null, after a long stay at the first code
# Every off cap node follows its line node, so the run starts from the operating point with the first code held
# and the followers set the off caps' state (the note on the model characterisation).
hop_band=$gs_band
if (( gs_fine < 16 && gs_band > 0 )) || (( gs_band == 7 )); then hop_band=$((gs_band - 1)); fi
hop_period=$(awk -v b="$hop_band" -v t="$period" '!/^#/ && $1 == b && $2 == 31 { print ($4 > 1.2 * t) ? 2 * t : t }' "$ends")

# Sweep g(s) at the null code with the detector flip, and hop the band
# The sweep takes 4 ps steps and a middle step of T/80, which moved the flip by 0.09 ps and g' at the null by under
# 2 % at tt against 2 ps steps and T/120 (the note on the model characterisation).
lags=$run_dir/line_short_$gs_temp/lags.txt
run_parallel "SIGNOFF_HEADER=$run_dir/header_$gs_temp.spice GS_MIDDLE_STEPS=40 surf_sweep gs $gs_band $gs_fine $period $ends $lags 4p" \
  "SIGNOFF_HEADER=$run_dir/header_$gs_temp.spice hop_first hop_up $hop_band up $hop_period $ends $lags" \
  "SIGNOFF_HEADER=$run_dir/header_$gs_temp.spice hop_first hop_down $hop_band down $hop_period $ends $lags" \
  || { echo "model: the g(s) or hop run failed" >&2; exit 1; }
echo "# cpu_seconds after the g(s) and hop runs $(cpu_seconds)"

# Take the far-end delay of hop 1 from the sweep
sweep_far_delay "$run_dir/gs" "$period" > "$run_dir/far.txt" || { echo "model: no far-end delay" >&2; exit 1; }

# Take the supply sensitivity as the mean change of D + tau_c over the anchor codes at 0.95 vdd
low_supply=$(awk '
  FNR == 1 { file++ }
  /^#/ { next }
  file == 1 { nominal[$1 " " $2] = $3 + $4 + 2 * $5 }
  file == 2 && ($1 " " $2) in nominal { sum += ($3 + $4 + 2 * $5) / nominal[$1 " " $2] - 1; count++ }
  END { if (count == '"${#anchor_codes[@]}"') printf "%.3f", 100 * sum / count }' \
  "$run_dir/line_$gs_temp.dat" "$run_dir/line_low_supply/line_codes.dat")
[ -n "$low_supply" ] || { echo "model: the anchor codes at 0.95 vdd don't match the line table" >&2; exit 1; }

# Write the stage figures and the g(s) table
read_figure() {
  local value
  value=$(sed -n "s/^$2 = //p" "$1" | tail -1)
  [ -n "$value" ] || { echo "model: $1 has no $2" >&2; return 1; }
  echo "$value"
}
offset=$(read_figure "$run_dir/gs/flip.txt" offset_ps)
shift_up=$(read_figure "$run_dir/hop_up/hop.txt" hop_shift_ps)
shift_down=$(read_figure "$run_dir/hop_down/hop.txt" hop_shift_ps)
excursion=$(awk -v up="$shift_up" -v down="$shift_down" 'BEGIN { a = up < 0 ? -up : up; b = down < 0 ? -down : down; printf "%.3f", (a > b) ? a : b }')
[ -n "$excursion" ] || { echo "model: no hop excursion from $shift_up and $shift_down" >&2; exit 1; }
far_rise=$(read_figure "$run_dir/far.txt" far_rise_ps)
far_fall=$(read_figure "$run_dir/far.txt" far_fall_ps)
{
  echo "corner = $corner"
  echo "cell_units = ${CELL_UNITS:-24}"
  echo "temps = ${temps[*]}"
  echo "anchor_codes = ${anchor_codes[*]}"
  echo "offset_ps = $offset"
  echo "hop_excursion_ps = $excursion"
  echo "hop_up_excursion_ps = $shift_up"
  echo "hop_down_excursion_ps = $shift_down"
  echo "gs_band = $gs_band"
  echo "gs_fine = $gs_fine"
  echo "gs_temp = $gs_temp"
  echo "period_ps = $period"
  echo "far_rise_ps = $far_rise"
  echo "far_fall_ps = $far_fall"
  echo "low_supply_pct = $low_supply"
} > "$tables/stage.txt"
{
  echo "# cycle s_rise g_rise s_fall g_fall"
  cat "$run_dir/gs/g_cycles.dat"
} > "$tables/gs_$gs_temp.dat"
[ "$(grep -vc '^#' "$tables/gs_$gs_temp.dat")" -ge 20 ] || { echo "model: too few g(s) cycles" >&2; exit 1; }

# Print the characterisation
echo "# characterisation in $tables (schematic): D at $gs_temp C and anchor codes ${anchor_codes[*]} at the other temperatures, g(s) at band $gs_band fine $gs_fine and $gs_temp C"
sed 's/^/# /' "$tables/stage.txt"
echo "# band hop forced once each way after a stay: band $hop_band fine 29 and band $((hop_band + 1)) fine 6 at $hop_period ps, off cap nodes on their followers"
echo "# supply: D + tau_c of the anchor codes ${anchor_codes[*]} at $low_vdd V (0.95 vdd) against $vdd V, mean change $low_supply %"
sed -n 's/^# \(rise\|fall\): /# hop up, \1: /p' "$run_dir/hop_up/hop.txt"
sed -n 's/^# \(rise\|fall\): /# hop down, \1: /p' "$run_dir/hop_down/hop.txt"
for temp in "${temps[@]}"; do
  awk -v t="$temp" '!/^#/ && (($1 == 0 && $2 == 0) || ($1 == 1 && $2 == 31) || ($1 == 7 && $2 == 31)) {
    printf "# line at %s C: band %d fine %d d_rise_ps %s d_fall_ps %s tauc_ps %s\n", t, $1, $2, $3, $4, $5 }' "$tables/line_$temp.dat"
done

# Run the model's scenarios on the tables, tracing the relock cases into the run folder
# The model's own CPU line is renamed, so that the bench's total stays the only `# cpu_seconds N` line.
"$model" bench --tables "$tables" --relock-trace "$run_dir/relock_trace.txt" \
  | sed -u 's/^# cpu_seconds /# cpu_seconds of the model /' \
  || { echo "model: the model failed on $tables" >&2; echo "# cpu_seconds $(cpu_seconds)"; exit 1; }

# Report the CPU time of the whole bench
echo "# cpu_seconds $(cpu_seconds)"
