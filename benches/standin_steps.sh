#!/usr/bin/env bash
# Stand-in delay line against its time step
set -euo pipefail
source "$(dirname "$0")/lib/env.sh"

phases=(0 0.2 0.4 0.6 0.8)
steps=(${STEPS_PS:-2 1 0.5})
reference_step=0.02
split_dir=${SPLIT_DIR:-}
echo "standin steps: corner $corner, time steps ${steps[*]} ps against $reference_step ps, run folder $run_dir"

# Take the fitted line of a chain bench run, or the generic one
fitted=$root/spice/behavioural/defaults.sp
if [ -n "$split_dir" ]; then
  fitted=$split_dir/stand_in.inc
  [ -f "$fitted" ] || { echo "standin steps: $fitted is missing, run the chain bench first" >&2; exit 1; }
fi
echo "standin steps: line values from $fitted"

# Run the line alone at one time step and grid phase
run_line() {
  local step=$1 phase=$2 folder=$run_dir/step_${1}_phase_$2
  mkdir -p "$folder"
  {
    echo ".param vdd=$vdd step=${step}p phase=${phase}p"
    cat "$root/spice/behavioural/defaults.sp"
    [ "$fitted" = "$root/spice/behavioural/defaults.sp" ] || cat "$fitted"
  } > "$folder/standin_steps.inc"
  sed -e "s#@ROOT@#$root#" -e "s#@VDD@#$vdd#" "$root/benches/standin_steps.sp" > "$folder/standin_steps.sp"
  run_dir=$folder run_deck standin_steps.sp
  awk -v step="$step" -v phase="$phase" 'NF == 3 && $2 + 0 > 0 && $3 + 0 > 0 { printf "%s %s %s %.4f\n", step, phase, $1, ($2 - $3) * 1e12; n++ }
    END { if (n != 8) { print "standin steps: " n " of 8 figures in the run at " step " ps" > "/dev/stderr"; exit 1 } }' \
    "$folder/standin_steps.txt"
}

# Run every time step at every grid phase, and the reference once
{
  run_line "$reference_step" 0
  for step in "${steps[@]}"; do
    for phase in "${phases[@]}"; do run_line "$step" "$phase"; done
  done
} > "$run_dir/standin_steps.txt"

# Print each figure at the reference and the largest error of each time step
awk -v reference="$reference_step" '
  $1 == reference { truth[$3] = $4; order[++n] = $3; next }
  { error = $4 - truth[$3]; if (error < 0) error = -error
    if (error > worst[$1, $3]) worst[$1, $3] = error
    if (error > largest[$1]) largest[$1] = error
    if (!($1 in seen)) { seen[$1] = 1; steps[++m] = $1 } }
  END {
    for (i = 1; i <= n; i++) {
      line = sprintf("# %s %.3f at %s ps", order[i], truth[order[i]], reference)
      for (j = 1; j <= m; j++) line = line sprintf(", off by %.3f at %s ps", worst[steps[j], order[i]], steps[j])
      print line
    }
    for (j = 1; j <= m; j++) printf "standin_step_error_ps_%s = %.3f\n", steps[j], largest[steps[j]]
  }' "$run_dir/standin_steps.txt"
