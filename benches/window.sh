#!/usr/bin/env bash
# Window bench
source "$(dirname "$0")/lib/env.sh"
set -euo pipefail
source "$root/benches/lib/characterise.sh"
[ -x "$meas" ] || { echo "window: $meas is missing, build it with make first" >&2; exit 1; }

periods=(312.5 277.778 250 227.273 208.333)
echo "window: corner $corner, run folder $run_dir, $workers ngspice runs at a time"

# Measure D at every band end and pick the band in use at each frequency
line_ends
ends=$run_dir/line_ends/line_codes.dat
lags=$run_dir/line_ends/lags.txt
declare -A sweep_of
for period in "${periods[@]}"; do
  pick_null "$period" "$ends" 0
  [ "$period" = 250 ] && band_4g=$band
  [ -n "${sweep_of[$band]:-}" ] || sweep_of[$band]="$fine $period"
done

# Sweep the whole band of 4 GHz and g(s) of every band in use
commands=("line_band $band_4g")
for band in "${!sweep_of[@]}"; do
  read -r fine period <<< "${sweep_of[$band]}"
  commands+=("surf_sweep gs_band$band $band $fine $period $ends $lags")
done
run_parallel "${commands[@]}" || { echo "window: characterisation failed" >&2; exit 1; }
merge_tables "$run_dir/line_codes.dat" "$run_dir/line_band$band_4g/line_codes.dat" "$ends"

# Print the stage's detector offset on its own edges at 4 GHz
echo "# detector flip on the stage's own sout, winc and sample_en edges, band $band_4g, 4 GHz"
grep -v '^#' "$run_dir/gs_band$band_4g/flip.txt"
offset=$(sed -n 's/^offset_ps = //p' "$run_dir/gs_band$band_4g/flip.txt")

# Take the steps, the overlap and the margins
"$meas" steps --table "$run_dir/line_codes.dat"
cycle_list=""
for band in "${!sweep_of[@]}"; do cycle_list+="${cycle_list:+,}$band=$run_dir/gs_band$band/g_cycles.dat"; done
"$meas" window --table "$run_dir/line_codes.dat" --cycles "$cycle_list" --s-step 2 \
  --periods-ps "$(IFS=,; echo "${periods[*]}")" --offset-ps "$offset" --cell-units "${CELL_UNITS:-24}"

# Repeat the offset over the mismatch seeds
echo "# mismatch: the detector alone, mc=1, driven by inverters loaded to the stage's slopes at its flip, not the whole stage"
offset_mismatch "$run_dir/gs_band$band_4g/flip.txt" 250
"$meas" spread --values "$run_dir/pd_seeds.txt"

# Run one stage at its null through both source steps at 3.2 and 4.8 GHz
step_run() {
  local name=$1 period_ps=$2 folder step_ps
  pick_null "$period_ps" "$run_dir/line_codes.dat" "$offset" > /dev/null
  folder=$(deck_folder "$name")
  step_ps=$(calc "0.3 * $period_ps / 2")
  {
    setup_includes
    echo ".include $root/spice/surf_stage.sp"
    awk -v b="$band" -v f="$fine" 'BEGIN {
      printf ".param c0=%d c1=%d c2=%d", b % 2, int(b / 2) % 2, int(b / 4) % 2
      for (bit = 0; bit < 5; bit++) printf " f%d=%d", bit, int(f / 2 ^ bit) % 2
      print ""
    }'
    awk -v t="$period_ps" -v step="$step_ps" 'BEGIN {
      text = "vclock clock 0 pwl(0 0"
      level = 0
      for (k = 0; k < 64; k++) {
        shift = (k >= 16 && k < 40) ? step : 0
        time = 100 + k * t / 2 + shift
        text = text sprintf(" %.3fp {%d*vdd} %.3fp {%d*vdd}", time, level, time + 20, 1 - level)
        level = 1 - level
      }
      print text ")"
      printf ".param tstop=%.3fp tmax=%s\n", 100 + 32 * t + t / 2, "'"${STEP_MAX:-4p}"'"
    }'
  } > "$folder/setup.inc"
  echo "window: one stage at band $band fine $fine, $period_ps ps, steps of +-$step_ps ps ($name)"
  run_stage_deck "$folder" window_step.sp || return 1
  "$meas" edgecount --table "$folder/step.wave" --vdd "$vdd" --input 'v(hop0)' --output 'v(hop1)' \
    --from-ps "$(calc "100 + 4 * $period_ps")" --to-ps "$(calc "100 + 30 * $period_ps")" > "$folder/edges.txt"
}
run_parallel "step_run step_3g2 312.5" "step_run step_4g8 208.333" || { echo "window: a step run failed" >&2; exit 1; }
for name in 3g2 4g8; do
  sed -n "s/^edges_lost = /edges_lost_$name = /p" "$run_dir/step_$name/edges.txt"
done

# The forced band hops are not run by this bench yet
echo "# hop_excursion_ps not measured: the forced band-hop runs are not built"

# Report the CPU time of the whole bench
echo "# cpu_seconds $(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat | awk -v hz="$(getconf CLK_TCK)" '{ printf "%.0f", $1 / hz }')"
