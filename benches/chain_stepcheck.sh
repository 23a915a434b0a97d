#!/usr/bin/env bash
# Stand-in check against the transistor chain
set -euo pipefail
source "$(dirname "$0")/lib/env.sh"

period_ps=${PERIOD_PS:-250}
lead_cycles=2
after_cycles=${AFTER_CYCLES:-30}
step_ps=$(awk -v t="$period_ps" 'BEGIN { printf "%.3f", -0.3 * t / 2 }')
split_dir=${SPLIT_DIR:-$root/build/run/chain/$corner}
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
echo "stepcheck: corner $corner, $step_ps ps step after $lead_cycles cycles, $after_cycles cycles after it"
echo "stepcheck: start state and settling run from $split_dir, run folder $run_dir"

# Reuse the chain bench's reference start and settling response
for file in chain_reference.inc reference_start.inc standin.txt chain_settle.dat chain_settle.inc; do
  [ -f "$split_dir/$file" ] || { echo "stepcheck: $split_dir/$file is missing, run the chain bench first" >&2; exit 1; }
done
start_ps=$(sed -n 's/^\* .* nodes at \([0-9.]*\) ps$/\1/p' "$split_dir/reference_start.inc" | head -1)
[ -n "$start_ps" ] || { echo "stepcheck: no start time in reference_start.inc" >&2; exit 1; }

# Write the transistor chain with the source stepped early after the lead cycles
# Source edges keep the fit run's grid (edge k at 100 + k T/2 ps), started at the same time as the reference run.
stop_ps=$(calc "($lead_cycles + $after_cycles + 0.5) * $period_ps")
first_step=$(awk -v t="$period_ps" -v from="$start_ps" -v lead="$lead_cycles" 'BEGIN {
  k = int((from - 100) / (t / 2)) + 1; while (k % 2) k++; print k + 2 * lead }')
{
  grep -v -e '^vclock' -e '^+ ' -e '^\.param reference_stop' "$split_dir/chain_reference.inc"
  echo ".param reference_stop=${stop_ps}p"
  awk -v t="$period_ps" -v n="$((first_step / 2 + after_cycles + 2))" -v step="$step_ps" -v from="$start_ps" \
      -v first="$first_step" 'BEGIN {
    k = int((from - 100) / (t / 2))
    printf "vclock clock 0 pwl(0 {%d*vdd}", k % 2 == 0 ? 1 : 0
    for (k = 0; k < 2 * n; k++) {
      time = 100 + k * t / 2 + (k >= first ? step : 0) - from
      if (time <= 0) continue
      printf "\n+ %.3fp {%d*vdd} %.3fp {%d*vdd}", time, k % 2, time + 20, 1 - k % 2
    }
    printf ")\n"
  }'
} > "$run_dir/chain_reference.inc"
cp "$split_dir/reference_start.inc" "$root/benches/chain_reference.sp" "$run_dir/"
nominal_ns=$(calc "(100 + $first_step * $period_ps / 2 - $start_ps - $period_ps / 4) / 1000")

echo "stepcheck: running $((lead_cycles + after_cycles)) cycles of the whole transistor chain"
run_deck chain_reference.sp
awk -v stop="$stop_ps" 'END { if ($1 * 1e12 < stop - 1) { print "stepcheck: run stopped short" > "/dev/stderr"; exit 1 } }' \
  "$run_dir/chain_reference.dat"

# Start the step a quarter period before the first stepped rising crossing at src
step_ns=$("$meas" edges --table "$run_dir/chain_reference.dat" --vdd "$vdd" --signal 'v(src)' --edge rising \
  | awk -v t="$period_ps" -v after="$nominal_ns" '$2 * 1e9 > after { printf "%.6f", ($2 * 1e12 - t / 4) / 1000; exit }')
[ -n "$step_ns" ] || { echo "stepcheck: no stepped source edge" >&2; exit 1; }

# Compare the transistor response with the settling run's second step, cycle by cycle
# That step is the same -0.3 T/2 and starts from a chain settled for 50 cycles, while the first is the opposite
# step. Each step starts a quarter period before the first stepped rising crossing at src, as in the chain
# bench. Both runs pair each hop crossing with the source crossing nearest to it less k stage delays less
# k half periods, because their edges in flight differ at the start. Each response is taken from its own mean over
# its last 16 cycles.
stage_ps=$(sed -n 's/^stage_delay_ps = //p' "$split_dir/standin.txt")
[ -n "$stage_ps" ] || { echo "stepcheck: no stage delay in $split_dir/standin.txt" >&2; exit 1; }
pairs=$(awk -v d="$stage_ps" -v t="$period_ps" 'BEGIN { for (k = 1; k <= 4; k++) printf "%s%.3f", (k > 1 ? "," : ""), k * (d - t / 2) }')
hops="v(xchain.hop1),v(xchain.hop2),v(xchain.hop3),v(hop4)"
"$meas" settle --table "$run_dir/chain_reference.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
  --hop "$hops" --step-times-ns "$step_ns" --steps-ps "$step_ps" --pair-delays-ps "$pairs" \
  --phase-out "$run_dir/transistor_phase.txt" | sed 's/^/# transistors: /'
first_step_cycle=$(sed -n 's/^\.param settle_stop=[0-9.]*p first_step_cycle=\([0-9]*\)$/\1/p' "$split_dir/chain_settle.inc")
[ -n "$first_step_cycle" ] || { echo "stepcheck: no first_step_cycle in $split_dir/chain_settle.inc" >&2; exit 1; }
settle_steps=$("$meas" edges --table "$split_dir/chain_settle.dat" --vdd "$vdd" --signal 'v(src)' --edge rising \
  | awk -v t="$period_ps" -v first=$((first_step_cycle + 1)) '
    NR == first || NR == first + 50 { printf "%s%.6f", (NR > first ? "," : ""), ($2 * 1e12 - t / 4) / 1000 }')
"$meas" settle --table "$split_dir/chain_settle.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
  --hop "$hops" --step-times-ns "$settle_steps" \
  --steps-ps "$(calc "-($step_ps)"),$step_ps" --pair-delays-ps "$pairs" --phase-out "$run_dir/settling_both.txt" \
  | sed 's/^/# settling run: /'
awk '$1 == "#" { print; next } $2 == 2 { $2 = 1; print }' "$run_dir/settling_both.txt" > "$run_dir/settling_phase.txt"
"$meas" stepdiff --first "$run_dir/settling_phase.txt" --second "$run_dir/transistor_phase.txt" --step-ps "$step_ps"
echo "# cpu_seconds $(cpu_seconds)"
