# Model agreement with a transistor chain run
#
# Source after env.sh and characterise.sh. agreement_tables characterises the stage for the model's settling
# scenario, and agreement_compare runs that scenario and compares it with a settle phase file.

model=${CRASURF_MODEL:-$root/build/bin/crasurf-model}

# Characterise the stage at one code and the corner's own temperature, into NAME/tables
# The model holds the code through the steps, so the folder measures that code alone (held_code), and the forced
# band hop is not run.
agreement_tables() {
  local name=$1 band=$2 fine=$3 period_ps=$4 tables=$run_dir/$1/tables temp value
  local offset far_rise far_fall
  temp=$(sed -n 's/^\.temp[[:space:]]\+\([-+0-9.eE]*\).*/\1/Ip' "$SIGNOFF_HEADER" | head -1)
  [ -n "$temp" ] || { echo "agreement: no .temp line in $SIGNOFF_HEADER" >&2; return 1; }
  temp=$(awk -v t="$temp" 'BEGIN { print t + 0 }')
  rm -rf "$run_dir/$name"
  mkdir -p "$tables"

  # Measure D of the code in use, held three cycles
  line_sweep "${name}_line" "$period_ps" 3 "$band:$fine" || { echo "agreement: the line run failed" >&2; return 1; }
  cp "$run_dir/${name}_line/line_codes.dat" "$run_dir/$name/line.dat"
  {
    echo "# band fine d_rise_ps d_fall_ps tauc_ps"
    awk '!/^#/ { print $1, $2, $3, $4, $5 }' "$run_dir/$name/line.dat"
  } > "$tables/line_$temp.dat"
  value=$(grep -vc '^#' "$tables/line_$temp.dat")
  [ "$value" -eq 1 ] || { echo "agreement: line_$temp.dat holds $value codes" >&2; return 1; }

  # Sweep g(s) at the code, with the detector flip and the far end of hop 1 from the same run
  surf_sweep "${name}_gs" "$band" "$fine" "$period_ps" "$run_dir/$name/line.dat" \
    "$run_dir/${name}_line/lags.txt" || return 1
  sweep_far_delay "$run_dir/${name}_gs" "$period_ps" > "$run_dir/$name/far.txt" || return 1
  offset=$(sed -n 's/^offset_ps = //p' "$run_dir/${name}_gs/flip.txt")
  far_rise=$(sed -n 's/^far_rise_ps = //p' "$run_dir/$name/far.txt")
  far_fall=$(sed -n 's/^far_fall_ps = //p' "$run_dir/$name/far.txt")
  [ -n "$offset" ] && [ -n "$far_rise" ] && [ -n "$far_fall" ] \
    || { echo "agreement: the flip or a far-end delay is missing in $run_dir/$name" >&2; return 1; }

  # Write the stage figures and the g(s) table
  {
    echo "corner = $corner"
    echo "cell_units = ${CELL_UNITS:-24}"
    echo "temps = $temp"
    echo "offset_ps = $offset"
    echo "# No band hop was forced, because the code is held and no edge meets a hop."
    echo "hop_excursion_ps = 0"
    echo "gs_band = $band"
    echo "gs_fine = $fine"
    echo "gs_temp = $temp"
    echo "held_code = $band:$fine"
    echo "period_ps = $period_ps"
    echo "far_rise_ps = $far_rise"
    echo "far_fall_ps = $far_fall"
  } > "$tables/stage.txt"
  {
    echo "# cycle s_rise g_rise s_fall g_fall"
    cat "$run_dir/${name}_gs/g_cycles.dat"
  } > "$tables/gs_$temp.dat"
  [ "$(grep -vc '^#' "$tables/gs_$temp.dat")" -ge 20 ] || { echo "agreement: too few g(s) cycles" >&2; return 1; }
  echo "agreement: tables in $tables, band $band fine $fine at $temp C, offset $offset ps, far end $far_rise and $far_fall ps"
}

# Run the model's settling scenario and compare it with a settle phase file
# Usage: agreement_compare TABLES BAND FINE PERIOD_PS CYCLES PHASE_FILE OUTPUT [STEP_CYCLES]; prints model_error_pct
# and its detail. STEP_CYCLES are the source cycles of both steps, 10,60 unless given.
agreement_compare() {
  local tables=$1 band=$2 fine=$3 period_ps=$4 cycles=$5 phase=$6 output=$7 step_cycles=${8:-10,60} step_ps
  [ -x "$model" ] || { echo "agreement: $model is missing, build it with make first" >&2; return 1; }
  step_ps=$(calc "0.3 * $period_ps / 2")
  "$model" steps --tables "$tables" --codes "$band:$fine" --period-ps "$period_ps" --step-cycles "$step_cycles" \
    --step-frac 0.3 --cycles "$cycles" > "$output" || { echo "agreement: crasurf-model steps failed on $tables" >&2; return 1; }
  "$meas" modelerror --transistors "$phase" --model "$output" --hops 1,2,3,4 --period-ps "$period_ps" \
    --step-cycles "$step_cycles" --steps-ps "$step_ps,-$step_ps" || { echo "agreement: modelerror failed" >&2; return 1; }
}
