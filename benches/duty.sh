#!/usr/bin/env bash
# Duty cycle bench under mismatch
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
set -e

period=250
# Sign-off takes 20 seeds; make duty-mc takes 500 at ff, where 20 leave about 0.35 % of sampling error in
# error_3sigma_pct (error_3sigma_se_pct prints it)
seeds=${SEEDS:-20}
[[ "$seeds" =~ ^[0-9]+$ ]] && (( seeds >= 2 )) || { echo "duty: SEEDS '$seeds' is not a count of two or more" >&2; exit 2; }
workers=${WORKERS:-4}
settle=0
nominal_settle=4
measured=8
seed_step_ps=2
echo "duty: corner $corner, $seeds mismatch seeds in $workers workers, run folder $run_dir"

# Find the null code on the nominal stage
find_null "$period"

# Set the source so that the stage input has a 50% duty
# The source's own hop buffer skews the duty, so the falling source edges move by the error that the probe at the
# null read at the stage input.
probe_table=$run_dir/null_u$null_units/stage.dat
read -r from to < <(stage_window "$probe_table" 'v(in)' $((100 + 2 * period)) "$period" 6) \
  || { echo "duty: the null probe has no stage input edges" >&2; exit 1; }
probe_duty=$("$meas" duty --table "$probe_table" --vdd "$vdd" --signal 'v(in)' --from-ns "$from" --to-ns "$to" \
  | sed -n 's/^duty_pct = //p')
[ -n "$probe_duty" ] || { echo "duty: no input duty in the null probe" >&2; exit 1; }
skew=$(awk -v d="$probe_duty" -v t="$period" 'BEGIN { printf "%.4f", (50 - d) / 100 * t }')
echo "duty: stage input duty $probe_duty % with a 50% source, falling source edges moved by $skew ps"

# Measure the far-end duty of one run over one whole divider period after SETTLE cycles
# A seed is measured from its first far-end edge after the first source edge, because the stage surfs from there.
# That moved error_3sigma_pct by 0.016 % at most from four settling cycles (ss). The nominal run settles for four,
# because its sout edge times are printed too. The window opens at the first far-end rising edge half a period after
# the settling cycles, which leaves out the crossing that the start from zero makes near 50 ps, and holds measured + 1
# rising edges, so measured whole cycles. The far end follows its source edge by 0.7 to 0.9 of a period, so the run
# ends an eighth of a period after the last of them, and a run that misses it fails the cycle count.
stage_source $((nominal_settle + measured + 2)) "$period" 0 500 "$skew" > "$run_dir/duty_source.inc"
duty_of() {
  local name=$1 cycles=$2 from to
  shift 2
  stage_run "$name" $((100 + (cycles + measured + 1) * period + period / 8)) "$run_dir/duty_source.inc" \
    band="$null_band" fine="$null_fine" "$@" || return 1
  read -r from to < <(stage_window "$run_dir/$name/stage.dat" 'v(next)' $((100 + cycles * period + period / 2)) "$period" \
    $((measured + 1))) \
    || { echo "duty: $name has no far-end edge after the settling cycles" >&2; return 1; }
  "$meas" duty --table "$run_dir/$name/stage.dat" --vdd "$vdd" --signal 'v(next)' --from-ns "$from" --to-ns "$to" \
    > "$run_dir/$name/duty.txt" || { echo "duty: duty of $name failed" >&2; return 1; }
  grep -qx "# cycles = $measured" "$run_dir/$name/duty.txt" \
    || { echo "duty: $name did not give $measured whole cycles" >&2; cat "$run_dir/$name/duty.txt" >&2; return 1; }
}

# Run the nominal stage and the seeds, each worker taking every fourth one
# mc=1 puts delvtrand = agauss(0, 20 mV / sqrt(nfin)) on every device of the stage under test. The seeds take 2 ps
# steps in place of 1.25 ps, which moved error_3sigma_pct by 0.011 % at ff with 0.64 of the time points, because the
# step moves the rising and falling far-end edges of a seed nearly alike. The nominal run keeps 1.25 ps for the edge
# times that it prints.
worker() {
  local first=$1 seed
  for ((seed = first; seed <= seeds; seed += workers)); do
    if (( seed == 0 )); then
      duty_of nominal "$nominal_settle" || return 1
    else
      duty_of "seed$seed" "$settle" mc=1 seed="$seed" step="$seed_step_ps" || return 1
    fi
  done
}
echo "duty: running $(((100 + (settle + measured + 1) * period) / 1000)) ns a seed at band $null_band fine $null_fine"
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

# Print the nominal far-end duty as a figure, then the nominal stage input and sout
nominal_duty=$(sed -n 's/^duty_pct = //p' "$run_dir/nominal/duty.txt")
[ -n "$nominal_duty" ] || { echo "duty: the nominal run gave no duty" >&2; exit 1; }
echo "nominal_duty_pct = $nominal_duty"
for signal in 'v(in)' 'v(xs1.sout)'; do
  read -r signal_from signal_to < <(stage_window "$run_dir/nominal/stage.dat" "$signal" $((100 + nominal_settle * period)) "$period" $((measured + 1)))
  echo "# nominal $signal duty_pct $("$meas" duty --table "$run_dir/nominal/stage.dat" --vdd "$vdd" --signal "$signal" \
    --from-ns "$signal_from" --to-ns "$signal_to" | sed -n 's/^duty_pct = //p')"
done
read -r from to < <(stage_window "$run_dir/nominal/stage.dat" 'v(next)' $((100 + nominal_settle * period)) "$period" "$measured")
stage_swing "$run_dir/nominal/stage.dat" "$from" "$to"

"$meas" dutyspread --values "$run_dir/duty_seeds.txt"
echo "# cpu_seconds $(cpu_seconds)"
