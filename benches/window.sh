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
echo "# cpu_seconds after the band ends $(cpu_seconds)"
ends=$run_dir/line_ends/line_codes.dat
declare -A sweep_of fast_of
for period in "${periods[@]}"; do
  pick_null "$period" "$ends" 0
  [ "$period" = 250 ] && band_4g=$band
  [ -n "${sweep_of[$band]:-}" ] || sweep_of[$band]="$fine $period"
  fast_of[$band]="$fine $period"
done

# List the g(s) sweeps, each band at the slowest clock that uses it and again at the fastest when that is another
# The 4 GHz band's first sweep, which gives the detector offset, takes 2 ps steps. At 4 ps the flip read 0.5 ps off
# the 1 ps run at ff (band 3), and at 2 ps it is within 0.05 ps of it at tt and ff. With every wire capacitance
# doubled no offset is judged, so there it takes 4 ps steps like the others, and so does every second sweep.
sweeps=()
for band in "${!sweep_of[@]}"; do
  step_max=""
  [ "$band" = "$band_4g" ] && [ "$wire_scale" = 1 ] && step_max=2p
  sweeps+=("gs_band$band $band ${sweep_of[$band]} $step_max")
  [ "${fast_of[$band]}" = "${sweep_of[$band]}" ] || sweeps+=("gs_band${band}_fast $band ${fast_of[$band]}")
done

# Time each sweep with the lag of its own code
"$meas" soutlag --table "$run_dir/line_ends/line.wave" --vdd "$vdd" --codes "$run_dir/line_ends/codes.txt" \
  --settle-ps 100 > "$run_dir/end_lags.dat" || { echo "window: soutlag failed on the band ends" >&2; exit 1; }
"$meas" soutlag --table "$run_dir/line_ends_slow/line.wave" --vdd "$vdd" --codes "$run_dir/line_ends_slow/codes.txt" \
  --settle-ps 100 | grep -v '^#' >> "$run_dir/end_lags.dat" \
  || { echo "window: soutlag failed on the upper band ends" >&2; exit 1; }
commands=("line_band $band_4g")
sweep_list="# band period_ps cycles_file rail_file"
for sweep in "${sweeps[@]}"; do
  read -r name band fine period step_max <<< "$sweep"
  code_lags "$band" "$fine" "$run_dir/line_ends/lags.txt" "$run_dir/end_lags.dat" > "$run_dir/lags_$name.txt" \
    || { echo "window: no source lags for $name" >&2; exit 1; }
  commands+=("surf_sweep $name $band $fine $period $ends $run_dir/lags_$name.txt $step_max")
  sweep_list+=$'\n'"$band $period $run_dir/$name/g_cycles.dat $run_dir/$name/rail.dat"
done
echo "$sweep_list" > "$run_dir/sweeps.txt"

# Sweep the whole band of 4 GHz and g(s) of every sweep listed
run_parallel "${commands[@]}" || { echo "window: characterisation failed" >&2; exit 1; }
echo "# cpu_seconds after the line and g(s) runs $(cpu_seconds)"
merge_tables "$run_dir/line_codes.dat" "$run_dir/line_band$band_4g/line_codes.dat" "$ends"

# Print the stage's detector offset on its own edges at 4 GHz
echo "# detector flip on the stage's own sout, winc and sample_en edges, band $band_4g, 4 GHz"
grep -v '^#' "$run_dir/gs_band$band_4g/flip.txt"
offset=$(sed -n 's/^offset_ps = //p' "$run_dir/gs_band$band_4g/flip.txt")

# Take the steps, the overlap and the margins
"$meas" steps --table "$run_dir/line_codes.dat"
"$meas" window --table "$run_dir/line_codes.dat" --sweeps "$run_dir/sweeps.txt" --s-step 2 \
  --periods-ps "$(IFS=,; echo "${periods[*]}")" --offset-ps "$offset" --cell-units "${CELL_UNITS:-24}"

# Stop here with every wire capacitance doubled
# The rows at wire_scale = 2 judge the margin and the overlap alone, so the error steps and the phase steps are left
# out there to save CPU.
if [ "$wire_scale" != 1 ]; then
  echo "# wire_scale $wire_scale: error steps and phase steps not run"
  echo "# cpu_seconds $(cpu_seconds)"
  exit 0
fi

# Step the detector error over every fine carry of the 4 GHz band
# The share on sout moves sout's own delay, read as the lag of in from the source inverter's input in the line run.
"$meas" soutlag --table "$run_dir/line_band$band_4g/line.wave" --vdd "$vdd" \
  --codes "$run_dir/line_band$band_4g/codes.txt" --settle-ps 100 > "$run_dir/sout_lags.dat" \
  || { echo "window: soutlag failed" >&2; exit 1; }
"$meas" errorsteps --table "$run_dir/line_codes.dat" --lags "$run_dir/sout_lags.dat" \
  --cycles "$run_dir/gs_band$band_4g/g_cycles.dat" --s-step 2 --band "$band_4g" --period-ps 250 --offset-ps "$offset" \
  --cell-units "${CELL_UNITS:-24}"

# Run one stage through both source steps at 3.2 and 4.8 GHz
# The forced band hops are measured in the model bench, which feeds their excursion to the model.
commands=("step_edges step_3g2 312.5 $run_dir/line_codes.dat $offset" "step_edges step_4g8 208.333 $run_dir/line_codes.dat $offset")
run_parallel "${commands[@]}" || { echo "window: a step run failed" >&2; exit 1; }
for name in 3g2 4g8; do
  sed -n "s/^edges_lost = /edges_lost_$name = /p" "$run_dir/step_$name/edges.txt"
done

# Report the CPU time of the whole bench
echo "# cpu_seconds $(cpu_seconds)"
