#!/usr/bin/env bash
# Supply ripple bench
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
set -e

period=250
ripple_mv=20
ripple_mhz=500
settle=7
measured=16
step=2
echo "ripple: corner $corner, $ripple_mv mV pk-pk at $ripple_mhz MHz on the stage supply, run folder $run_dir"

# Find the null code on the stage itself
find_null "$period"

# Run without ripple and with it at two phases half a clock period apart
# 500 MHz divides the clock, so each edge meets the ripple at one of eight phases, and the second run moves them
# all by half a clock period. The ripple leads by the phase of 3 clock cycles (135 degrees), so that the measured
# edges meet it at the same phases as after 10 settling cycles. The three runs take 2 ps steps in place of 1.25 ps,
# because the figure is the difference of runs on the same time points, where the step's own error cancels
# (added_pp_ps moved by 0.03 ps at ss).
lead_deg=$(awk -v t="$period" -v f="$ripple_mhz" -v n=$((10 - settle)) 'BEGIN { printf "%.4f", 360 * f * 1e6 * t * n * 1e-12 }')
half_period_deg=$(awk -v a="$lead_deg" -v t="$period" -v f="$ripple_mhz" 'BEGIN { printf "%.4f", a + 360 * f * 1e6 * t / 2 * 1e-12 }')
stop=$((100 + (settle + measured + 1) * period))
stage_source $((settle + measured + 2)) "$period" > "$run_dir/ripple_source.inc"
echo "ripple: running $((stop / 1000)) ns at band $null_band fine $null_fine, ripple phases $lead_deg and $half_period_deg degrees"
stage_run clean "$stop" "$run_dir/ripple_source.inc" band="$null_band" fine="$null_fine" step="$step" & clean=$!
stage_run ripple_0 "$stop" "$run_dir/ripple_source.inc" band="$null_band" fine="$null_fine" step="$step" \
  ripple_mv="$ripple_mv" ripple_deg="$lead_deg" & first=$!
wait $clean || { wait $first; exit 1; }
wait $first
stage_run ripple_1 "$stop" "$run_dir/ripple_source.inc" band="$null_band" fine="$null_fine" step="$step" \
  ripple_mv="$ripple_mv" ripple_deg="$half_period_deg"

# Measure whole ripple periods after the settling cycles
read -r from to < <(stage_window "$run_dir/clean/stage.dat" 'v(next)' $((100 + settle * period)) "$period" "$measured") \
  || { echo "ripple: no far-end edge after the settling cycles" >&2; exit 1; }
echo "ripple: far end measured from $from to $to ns"
stage_grid "$run_dir/clean/stage.dat" 'v(next)' "$from" "$to" "$measured" self_pp_ps "$run_dir/clean_grid.txt" | sed 's/^/# /'

# Take the residual of the edge time differences, the worse phase kept
added=0
for phase in 0 1; do
  stage_grid "$run_dir/ripple_$phase/stage.dat" 'v(next)' "$from" "$to" "$measured" "ripple_${phase}_pp_ps" \
    "$run_dir/ripple_${phase}_grid.txt" | sed 's/^/# /'
  "$meas" edgediff --table "$run_dir/ripple_$phase/stage.dat" --reference "$run_dir/clean/stage.dat" --vdd "$vdd" \
    --signal 'v(next)' --from-ns "$from" --to-ns "$to" --name "added_${phase}_pp_ps" > "$run_dir/ripple_${phase}_diff.txt"
  sed -e "s/^# /# phase $phase /" -e 's/^added_/# added_/' "$run_dir/ripple_${phase}_diff.txt"
  value=$(sed -n "s/^added_${phase}_pp_ps = //p" "$run_dir/ripple_${phase}_diff.txt")
  added=$(awk -v a="$added" -v b="$value" 'BEGIN { print (b > a ? b : a) }')
done
stage_swing "$run_dir/ripple_0/stage.dat" "$from" "$to"

echo "added_pp_ps = $added"
echo "# cpu_seconds $(cpu_seconds)"
