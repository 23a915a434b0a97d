#!/usr/bin/env bash
# Settling run against its time step
set -euo pipefail
source "$(dirname "$0")/lib/env.sh"

period_ps=${PERIOD_PS:-250}
steps=(${STEPS_PS:-2 1 0.5})
workers=${WORKERS:-2}
split_dir=${SPLIT_DIR:-$root/build/run/chain/$corner}
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
step_ps=$(awk -v t="$period_ps" 'BEGIN { printf "%.3f", 0.3 * t / 2 }')
[[ "$workers" =~ ^[1-9][0-9]*$ ]] || { echo "settle steps: WORKERS is a positive whole number, not $workers" >&2; exit 2; }
(( ${#steps[@]} >= 2 )) || { echo "settle steps: STEPS_PS needs two time steps at least" >&2; exit 2; }
echo "settle steps: corner $corner, time steps ${steps[*]} ps, settling run of $split_dir, run folder $run_dir"

# Reuse the chain bench's settling deck, cells and fitted stand-ins
for file in chain_settle.inc stand_in.inc; do
  [ -f "$split_dir/$file" ] || { echo "settle steps: $split_dir/$file is missing, run the chain bench first" >&2; exit 1; }
done
settle_stop=$(sed -n 's/^\.param settle_stop=\([0-9.]*\)p first_step_cycle=[0-9]*$/\1/p' "$split_dir/chain_settle.inc")
first_step_cycle=$(sed -n 's/^\.param settle_stop=[0-9.]*p first_step_cycle=\([0-9]*\)$/\1/p' "$split_dir/chain_settle.inc")
[ -n "$settle_stop" ] && [ -n "$first_step_cycle" ] \
  || { echo "settle steps: no settle_stop or first_step_cycle in $split_dir/chain_settle.inc" >&2; exit 1; }

# Write one settling run for each time step
for step in "${steps[@]}"; do
  [[ "$step" =~ ^[0-9]*\.?[0-9]+$ ]] || { echo "settle steps: $step is not a time step in ps" >&2; exit 2; }
  folder=$run_dir/step_$step
  mkdir -p "$folder"
  cp "$split_dir/chain_settle.inc" "$split_dir/stand_in.inc" "$folder/"
  sed "s/^\.tran 1p {settle_stop} 0 1p uic\$/.tran ${step}p {settle_stop} 0 ${step}p uic/" \
    "$root/benches/chain_settle.sp" > "$folder/chain_settle.sp"
  grep -q "^\.tran ${step}p " "$folder/chain_settle.sp" || { echo "settle steps: no .tran line to set in chain_settle.sp" >&2; exit 1; }
done

# Run them, WORKERS at a time
run_step() {
  local folder=$run_dir/step_$1
  run_dir=$folder run_deck chain_settle.sp || return 1
  awk -v stop="$settle_stop" 'END { if ($1 * 1e12 < stop - 1) {
    printf "settle steps: the run stopped at %.1f ps of %s\n", $1 * 1e12, stop > "/dev/stderr"; exit 1 } }' \
    "$folder/chain_settle.dat"
}
pids=()
failed=0
for step in "${steps[@]}"; do
  echo "settle steps: settling run at ${step} ps"
  run_step "$step" &
  pids+=($!)
  if (( ${#pids[@]} >= workers )); then
    wait "${pids[0]}" || failed=1
    pids=("${pids[@]:1}")
  fi
done
for pid in "${pids[@]}"; do wait "$pid" || failed=1; done
(( failed == 0 )) || { echo "settle steps: a settling run failed" >&2; exit 1; }

# Measure each run as the chain bench does
hops='v(xchain.hop1),v(xchain.hop2),v(xchain.hop3),v(hop4)'
for step in "${steps[@]}"; do
  folder=$run_dir/step_$step
  step_times=$("$meas" edges --table "$folder/chain_settle.dat" --vdd "$vdd" --signal 'v(src)' --edge rising \
    | awk -v t="$period_ps" -v first=$((first_step_cycle + 1)) '
      NR == first || NR == first + 50 { printf "%s%.6f", (NR > first ? "," : ""), ($2 * 1e12 - t / 4) / 1000 }')
  "$meas" settle --table "$folder/chain_settle.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
    --hop "$hops" --step-times-ns "$step_times" --steps-ps "$step_ps,-$step_ps" \
    --phase-out "$folder/settle_phase.txt" > "$folder/settle.txt"
  echo "# at $step ps: settle_cycles $(sed -n 's/^settle_cycles = //p' "$folder/settle.txt")," \
    "hop 4 delay $(sed -n 's/^# hop4_delay_ps = //p' "$folder/settle.txt") ps"
  rm -f "$folder/chain_settle.dat"
done

# Compare each time step with the next finer one, phases against the source
for (( k = 0; k + 1 < ${#steps[@]}; k++ )); do
  coarse=${steps[k]}
  fine=${steps[k + 1]}
  "$meas" stepdiff --first "$run_dir/step_$coarse/settle_phase.txt" --second "$run_dir/step_$fine/settle_phase.txt" \
    --step-ps "$step_ps" --absolute > "$run_dir/stepdiff_${coarse}_$fine.txt"
  grep '^# hop' "$run_dir/stepdiff_${coarse}_$fine.txt" | sed "s/^# /# $coarse against $fine ps: /"
  echo "# largest move of the step response, every hop, step, polarity and cycle, $coarse against $fine ps"
  echo "settle_move_ps_${coarse}_$fine = $(sed -n 's/^stepdiff_ps = //p' "$run_dir/stepdiff_${coarse}_$fine.txt")"
done
echo "# cpu_seconds $(cpu_seconds)"
