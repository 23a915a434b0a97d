#!/usr/bin/env bash
# Model against the whole transistor chain
set -euo pipefail
source "$(dirname "$0")/lib/env.sh"
source "$root/benches/lib/characterise.sh"
source "$root/benches/lib/agreement.sh"

period_ps=${PERIOD_PS:-250}
lead_cycles=40
cycles=$((lead_cycles + 100))
chain_dir=${CHAIN_DIR:-$root/build/run/chain_full/$corner}
step_ps=$(calc "0.3 * $period_ps / 2")
echo "agreement: corner $corner, whole chain run in $chain_dir, run folder $run_dir"

# Read the code from the chain deck's ties of stage 1
for file in chain.dat chain.sp; do
  [ -f "$chain_dir/$file" ] || { echo "agreement: $chain_dir/$file is missing, run make chain first" >&2; exit 1; }
done
read -r band fine < <(awk '$1 == "xchain" {
  for (bit = 0; bit < 8; bit++) {
    tie = $(4 + bit)
    if (tie != "hi" && tie != "0") exit 1
    value[bit] = tie == "hi"
  }
  print value[0] + 2 * value[1] + 4 * value[2], value[3] + 2 * value[4] + 4 * value[5] + 8 * value[6] + 16 * value[7]
  found = 1; exit
} END { exit !found }' "$chain_dir/chain.sp") || { echo "agreement: no code ties in $chain_dir/chain.sp" >&2; exit 1; }
echo "# code band $band fine $fine, read from $chain_dir/chain.sp"

# Take the hop phases as the chain bench does
# Each step starts a quarter period before the first stepped rising crossing at src, because at the nominal time
# the last falling edge before the early step, 37.5 ps late, falls inside the second segment.
step_times_ns=$("$meas" edges --table "$chain_dir/chain.dat" --vdd "$vdd" --signal 'v(src)' --edge rising \
  | awk -v t="$period_ps" -v first="$((lead_cycles + 1))" 'NR == first || NR == first + 50 {
      printf "%s%.6f", (NR > first ? "," : ""), ($2 * 1e12 - t / 4) / 1000 }')
[[ "$step_times_ns" == *,* ]] \
  || { echo "agreement: fewer than $((lead_cycles + 51)) rising source crossings in $chain_dir/chain.dat" >&2; exit 1; }
echo "# steps from $step_times_ns ns"
"$meas" settle --table "$chain_dir/chain.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
  --hop 'v(xchain.hop1),v(xchain.hop2),v(xchain.hop3),v(hop4)' --step-times-ns "$step_times_ns" \
  --steps-ps "$step_ps,-$step_ps" --phase-out "$run_dir/chain_phase.txt" > "$run_dir/settle.txt"
sed 's/^/# whole chain: /' "$run_dir/settle.txt"
cpu_settle=$(cpu_seconds)

# Characterise the stage at the chain's code, unless a folder is given
tables=${TABLES:-}
if [ -z "$tables" ]; then
  agreement_tables model_tables "$band" "$fine" "$period_ps"
  tables=$run_dir/model_tables/tables
fi
cpu_tables=$(cpu_seconds)

agreement_compare "$tables" "$band" "$fine" "$period_ps" $((cycles + 2)) "$run_dir/chain_phase.txt" \
  "$run_dir/model_steps.txt" "$lead_cycles,$((lead_cycles + 50))" > "$run_dir/agreement.txt"
grep '^#' "$run_dir/agreement.txt"
echo "# model_error_pct from the model (tables in $tables) against the whole transistor chain in $chain_dir"
grep '^model_error_pct = ' "$run_dir/agreement.txt"

# Report the CPU time of each part and of the whole script
cpu_all=$(cpu_seconds)
echo "# cpu_seconds of the characterisation $((cpu_tables - cpu_settle))"
echo "# cpu_seconds of the model and the comparison $((cpu_all - cpu_tables))"
echo "# cpu_seconds $cpu_all"
