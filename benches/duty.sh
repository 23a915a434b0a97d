#!/usr/bin/env bash
# Duty cycle bench under mismatch
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
set -e

period=250
seeds=20
workers=4
settle=4
measured=8
echo "duty: corner $corner, $seeds mismatch seeds in $workers workers, run folder $run_dir"

# Find the null code on the nominal stage
find_null "$period"

# Measure the far-end duty of one run over whole divider periods
# Every seed starts from zero and settles for a few cycles, because its mismatch moves the operating point anyway.
stop=$((100 + (settle + measured + 1) * period))
stage_source $((settle + measured + 2)) "$period" > "$run_dir/duty_source.inc"
duty_of() {
  local name=$1 from to
  shift
  stage_run "$name" "$stop" "$run_dir/duty_source.inc" band="$null_band" fine="$null_fine" "$@" || return 1
  read -r from to < <(stage_window "$run_dir/$name/stage.dat" 'v(next)' $((100 + settle * period)) "$period" "$measured") \
    || { echo "duty: $name has no far-end edge after the settling cycles" >&2; return 1; }
  "$meas" duty --table "$run_dir/$name/stage.dat" --vdd "$vdd" --signal 'v(next)' --from-ns "$from" --to-ns "$to" \
    > "$run_dir/$name/duty.txt" || { echo "duty: duty of $name failed" >&2; return 1; }
}

# Run the nominal stage and the seeds, each worker taking every fourth one
# mc=1 puts delvtrand = agauss(0, 20 mV / sqrt(nfin)) on every device of the stage under test.
worker() {
  local first=$1 seed
  for ((seed = first; seed <= seeds; seed += workers)); do
    if (( seed == 0 )); then
      duty_of nominal || return 1
    else
      duty_of "seed$seed" mc=1 seed="$seed" || return 1
    fi
  done
}
echo "duty: running $((stop / 1000)) ns a seed at band $null_band fine $null_fine"
pids=()
for ((first = 0; first < workers; first++)); do
  worker "$first" & pids+=($!)
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
(( status == 0 )) || { echo "duty: a worker failed" >&2; exit 1; }

# Collect the seeds in order
: > "$run_dir/duty_seeds.txt"
for ((seed = 1; seed <= seeds; seed++)); do
  value=$(sed -n 's/^duty_pct = //p' "$run_dir/seed$seed/duty.txt")
  [ -n "$value" ] || { echo "duty: seed $seed gave no duty" >&2; exit 1; }
  echo "# seed $seed duty_pct $value"
  echo "$value" >> "$run_dir/duty_seeds.txt"
done
echo "# nominal duty_pct $(sed -n 's/^duty_pct = //p' "$run_dir/nominal/duty.txt")"
read -r from to < <(stage_window "$run_dir/nominal/stage.dat" 'v(next)' $((100 + settle * period)) "$period" "$measured")
stage_swing "$run_dir/nominal/stage.dat" "$from" "$to"

"$meas" dutyspread --values "$run_dir/duty_seeds.txt"
echo "# cpu_seconds $(cpu_seconds)"
