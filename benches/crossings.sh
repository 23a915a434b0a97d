#!/usr/bin/env bash
# Corner crossings by hand
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
crossings=(${CROSSINGS:-ss_cold ff_hot_low ss_rc_low ff_rc_high})
benches=(${BENCHES:-line surf pd div hop jitter})
out=${CROSSINGS_DIR:-$root/build/run/crossings}
summary=$out/summary.txt
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}

# Keep every bench in its own run folder, build/run/BENCH/CORNER
unset RUN_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER

# Two benches run at once, and each runs one ngspice at a time, so the machine never holds more than two.
workers=2

declare -A figures=(
  [line]="d_min_ps d_max_ps step_min_ps step_max_ps band_overlap_ps codes_below_4ghz"
  [surf]="win_stage_ps load_ff gslope_op_rise gslope_op_fall s_op_ps window_ps window_pct weak_ps"
  [pd]="offset_rising_ps offset_falling_ps offset_ps hysteresis_ps pd_power_uw"
  [div]="div_ratio en_period_cycles en_width_cycles clk_to_en_ps gap_ps winc_low_margin_ps div_power_uw"
  [hop]="far_rise_max_ps far_fall_max_ps far_low_v far_high_v far_rail_gap_pct buffer_power_uw"
  [jitter]="null_band null_fine null_e_ps in_pp_ps out_pp_ps"
)

# Check the names and the tools before the first run
[ -x "$meas" ] || { echo "crossings: $meas is missing, build it with make first" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "crossings: ngspice is not on the path" >&2; exit 1; }
for bench in "${benches[@]}"; do
  [ -n "${figures[$bench]:-}" ] || { echo "crossings: no bench named $bench" >&2; exit 2; }
done
mkdir -p "$out"

# Run one bench at one corner and record its status and CPU seconds
run_one() {
  local corner=$1 bench=$2 log=$out/${1}_$2.log status cpu
  local TIMEFORMAT='%3U %3S'
  echo "crossings: $bench at $corner started"
  { time CORNER=$corner JOBS=1 JITTER_CLEAN=0 bash "$root/benches/$bench.sh" > "$log" 2>&1; } 2> "$log.cpu"
  status=$?
  cpu=$(awk '{ printf "%.0f", $1 + $2 }' "$log.cpu")
  echo "$status $cpu" > "$log.status"
  echo "crossings: $bench at $corner ended with status $status after $cpu CPU seconds"
}

echo "crossings: ${#benches[@]} benches at ${crossings[*]}, $workers at a time, logs in $out"
for corner in "${crossings[@]}"; do
  for bench in "${benches[@]}"; do
    rm -f "$out/${corner}_$bench.log.status"
    run_one "$corner" "$bench" &
    while (( $(jobs -rp | wc -l) >= workers )); do wait -n; done
  done
done
wait

# Gather the status, CPU and key figures of every run
failed=0
{
  echo "# corner bench status cpu_s figures (commit $(git -C "$root" rev-parse --short HEAD))"
  for corner in "${crossings[@]}"; do
    for bench in "${benches[@]}"; do
      log=$out/${corner}_$bench.log
      if [ -f "$log.status" ]; then read -r status cpu < "$log.status"; else status=missing; cpu=-; fi
      line=""
      for name in ${figures[$bench]}; do
        value=$(sed -n "s/^\(# \)\?$name = \([^ ]*\).*/\2/p" "$log" 2>/dev/null | tail -1)
        line+=" $name=${value:--}"
        # Count a run that ended well but lacks a figure as failed
        [ -n "$value" ] || { [ "$status" = 0 ] && status=incomplete; }
      done
      [ "$status" = 0 ] || failed=$((failed + 1))
      echo "$corner $bench $status $cpu$line"
    done
  done
} > "$summary"
cat "$summary"
echo "crossings: $failed of $(( ${#crossings[@]} * ${#benches[@]} )) runs failed, summary in $summary"
(( failed == 0 ))
