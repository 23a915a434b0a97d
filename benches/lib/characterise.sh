# Stage characterisation for the benches
#
# Source after env.sh. Each function runs only what its caller needs, in its own folder under the run folder.

meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
workers=${WORKERS:-4}

# Turn off the "&" expansion of bash 5.2 substitutions, because deck text holds ngspice's "$&name"
shopt -u patsub_replacement 2>/dev/null || true

# Run block benches, each into its own folder
# The code pick reads only the band ends of the line, so the fine sweep of band 0 is left out.
characterise() {
  local bench
  for bench in "$@"; do
    echo "characterise: $bench.sh at $corner"
    SIGNOFF_DIR=$run_dir/$bench LINE_CODES=ends bash "$root/benches/$bench.sh" > "$run_dir/$bench.out" 2>&1 || {
      echo "characterise: $bench.sh failed, see $run_dir/$bench.out" >&2
      tail -5 "$run_dir/$bench.out" >&2
      return 1
    }
  done
}

# Read one figure that a block bench printed
figure() {
  local value
  value=$(sed -n "s/^$2 = //p" "$run_dir/$1.out" | tail -1)
  [ -n "$value" ] || { echo "characterise: $1.sh printed no $2" >&2; return 1; }
  echo "$value"
}

# Pick the code at the detector null by the logic's rule
# The line table and the offset default to the pd and line benches; a caller of the stage functions gives its own.
pick_null() {
  local period_ps=$1 table=${2:-$run_dir/line/line_codes.dat} offset=${3:-}
  [ -x "$meas" ] || { echo "characterise: $meas is missing, run make first" >&2; return 1; }
  [ -n "$offset" ] || offset=$(figure pd offset_ps) || return 1
  band='' fine='' predicted=''
  read -r band fine predicted < <("$meas" pick --table "$table" --period-ps "$period_ps" \
    --offset-ps "$offset" --cell-units "${CELL_UNITS:-24}") || true
  [ -n "${predicted:-}" ] || { echo "characterise: no code picked at $period_ps ps" >&2; return 1; }
  echo "characterise: code band $band fine $fine at $period_ps ps, predicted error $predicted ps against an offset of $offset ps"
}

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# Make a deck folder with the run folder's ngspice start-up file
deck_folder() {
  local folder=$run_dir/$1
  rm -rf "$folder"
  mkdir -p "$folder"
  [ -f "$run_dir/.spiceinit" ] && cp "$run_dir/.spiceinit" "$folder/"
  echo "$folder"
}

# Write the includes that every stage deck starts with
setup_includes() {
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/spice/hop_wire.sp"
}

# Run a bench deck in its folder and fail unless it ran cleanly
# A run that stops on a time step too small is run again with half the largest step, down to 1 ps, which ASAP7 can
# need. Halving first spares the 4 ps g(s) runs at ff most of the cost of a 1 ps run. Each failed log is kept.
run_stage_deck() {
  local folder=$1 deck=$2 status=0 step next
  (cd "$folder" && ngspice -b "$root/benches/$deck" > run.log 2>&1) || status=$?
  while grep -q 'Timestep too small' "$folder/run.log"; do
    step=$(sed -n 's/.*tmax=\([0-9.]*\)p.*/\1/p' "$folder/setup.inc" | head -1)
    [ -n "$step" ] && awk -v step="$step" 'BEGIN { exit !(step > 1) }' || break
    next=$(awk -v step="$step" 'BEGIN { print (step / 2 < 1) ? 1 : step / 2 }')
    echo "characterise: time step too small in $folder, running again with a $next ps largest step" >&2
    mv "$folder/run.log" "$folder/run_tmax${step}p.log"
    sed -i "s/tmax=[0-9.]*p/tmax=${next}p/" "$folder/setup.inc"
    status=0
    (cd "$folder" && ngspice -b "$root/benches/$deck" > run.log 2>&1) || status=$?
  done
  [ "$status" -eq 0 ] || { echo "characterise: ngspice failed on $deck in $folder" >&2; return 1; }
  if grep -Eiq '^error|simulation\(s\) aborted|timestep too small|measurement .* failed|^ *[a-z_0-9]+ *= *failed' "$folder/run.log"; then
    echo "characterise: ngspice reported an error or a failed measurement in $folder/run.log" >&2
    grep -Ei '^error|aborted|timestep too small|failed' "$folder/run.log" | head -3 >&2
    return 1
  fi
}

# Read a .meas result in ps from a deck log
meas_ps() {
  local value
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { printf "%.4f", $3 * 1e12; found = 1; exit } END { exit !found }' "$1/run.log") || {
    echo "characterise: $1/run.log has no $2" >&2; return 1
  }
  echo "$value"
}

# Write PWL code sources that hold each BAND:FINE of a list for a time in turn
# Prints the schedule, one `band fine begin_ps end_ps` row a code.
code_sources() {
  local hold_ps=$1 schedule=$2 k=0 word timed=()
  shift 2
  for word in "$@"; do timed+=("$(calc "$k * $hold_ps"):$word"); k=$((k + 1)); done
  timed_code_sources "$(calc "$k * $hold_ps")" "$schedule" "${timed[@]}"
}

# Write PWL code sources from a list of BEGIN_PS:BAND:FINE, each code held to the next begin or to END_PS
timed_code_sources() {
  local end_ps=$1 schedule=$2
  shift 2
  awk -v end="$end_ps" -v schedule="$schedule" '
    BEGIN {
      n = ARGC - 1
      for (k = 1; k <= n; k++) {
        split(ARGV[k], code, ":")
        begin[k] = code[1]
        level[k, 0] = code[2] % 2; level[k, 1] = int(code[2] / 2) % 2; level[k, 2] = int(code[2] / 4) % 2
        for (bit = 0; bit < 5; bit++) level[k, 3 + bit] = int(code[3] / 2 ^ bit) % 2
        band[k] = code[2]; fine[k] = code[3]
      }
      begin[n + 1] = end
      for (k = 1; k <= n; k++) printf "%d %d %.3f %.3f\n", band[k], fine[k], begin[k], begin[k + 1] > schedule
      split("c0 c1 c2 f0 f1 f2 f3 f4", pin, " ")
      for (bit = 0; bit < 8; bit++) {
        text = sprintf("v%s %s 0 pwl(0 {%d*vdd}", pin[bit + 1], pin[bit + 1], level[1, bit])
        for (k = 2; k <= n; k++)
          if (level[k, bit] != level[k - 1, bit])
            text = text sprintf(" %.3fp {%d*vdd} %.3fp {%d*vdd}", begin[k] - 5, level[k - 1, bit], begin[k] + 5, level[k, bit])
        print text ")"
      }
      exit
    }' "$@"
}

# D of each code of a list, held in turn for a number of clock cycles
# A code is measured on edges that leave 100 ps or more after it was set, once the gate lines have settled.
# Writes NAME/line_codes.dat and NAME/lags.txt (source to line input, source to stage input, in ps).
line_sweep() {
  local name=$1 period_ps=$2 cycles=$3 folder hold_ps
  shift 3
  folder=$(deck_folder "$name")
  hold_ps=$((period_ps * cycles))
  {
    setup_includes
    echo ".param period=${period_ps}p start=$(calc "$period_ps / 4 - 10")p tstop=$((hold_ps * $#))p tmax=${STEP_MAX:-2p}"
    code_sources "$hold_ps" "$folder/codes.txt" "$@"
  } > "$folder/setup.inc"
  echo "characterise: D of $# codes at $period_ps ps, $cycles cycles each ($name)"
  run_stage_deck "$folder" window_line.sp || return 1
  {
    echo "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps"
    "$meas" linesweep --table "$folder/line.wave" --vdd "$vdd" --codes "$folder/codes.txt" \
      --settle-ps 100 --period-ps "$period_ps"
  } > "$folder/line_codes.dat" || { echo "characterise: linesweep failed in $folder" >&2; return 1; }
  local lag
  for lag in lag_ref_rise lag_ref_fall lag_in_rise lag_in_fall; do
    echo "$lag $(meas_ps "$folder" $lag)" || return 1
  done > "$folder/lags.txt"
  grep -q ' $' "$folder/lags.txt" && { echo "characterise: a source lag is missing in $folder" >&2; return 1; }
  return 0
}

# D at every band end, per direction
# Bands 4 to 7 run on a 1000 ps clock, because at ss their fine 31 (D of 310 to 460 ps) no longer swings to the
# rails on a 500 ps clock: band 5 fine 31 read D_fall 14 ps short of D_rise there, and band 7 fine 31 lost edges.
line_ends() {
  local band codes=() slow_codes=()
  for band in 0 1 2 3; do codes+=("$band:0" "$band:31"); done
  for band in 4 5 6 7; do slow_codes+=("$band:0" "$band:31"); done
  # Hold each code three cycles, because at ss the longest code's edge reaches win almost a whole 500 ps later
  # Two cycles leave no winc edge for tau_c inside the hold at ss, and the gate lines there are still settling
  # 200 ps after a change, so a shorter or shifted hold moves D of the fine 31 codes by up to 7 ps.
  run_parallel "line_sweep line_ends ${ENDS_PERIOD_PS:-500} 3 ${codes[*]}" \
    "line_sweep line_ends_slow ${ENDS_SLOW_PERIOD_PS:-1000} 3 ${slow_codes[*]}" || return 1
  grep -v '^#' "$run_dir/line_ends_slow/line_codes.dat" >> "$run_dir/line_ends/line_codes.dat"
}

# D over one whole band, per direction
line_band() {
  local codes=() fine
  for fine in $(seq 0 31); do codes+=("$1:$fine"); done
  line_sweep "line_band$1" "${BAND_PERIOD_PS:-250}" 2 "${codes[@]}"
}

# Merge the band ends with the whole bands swept, keeping a band's own sweep
merge_tables() {
  local out=$1
  shift
  {
    echo "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps"
    awk '!/^#/ && !seen[$1 " " $2]++' "$@" | sort -n -k1,1 -k2,2
  } > "$out"
}

# Print the source lags of LAGS moved to the code BAND FINE
# The lags are read at band 0 fine 0, and the line's share on in lengthens the reference edges' lag with the code,
# by 26 ps at band 4 fine 13 at tt on a line with a larger share. Without the move a sweep there ends short of the
# surfing interval's high end. END_LAGS is the band-end table of `crasurf-meas soutlag`, taken linear in fine.
code_lags() {
  local band=$1 fine=$2 lags=$3 end_lags=$4
  awk -v band="$band" -v fine="$fine" -v lags="$lags" '
    !/^#/ { rise[$1 " " $2] = $3; fall[$1 " " $2] = $4 }
    END {
      if (!((band " 0") in rise) || !((band " 31") in rise) || !(("0 0") in rise)) exit 1
      w = fine / 31
      shift_rise = rise[band " 0"] + w * (rise[band " 31"] - rise[band " 0"]) - rise["0 0"]
      shift_fall = fall[band " 0"] + w * (fall[band " 31"] - fall[band " 0"]) - fall["0 0"]
      n = 0
      while ((getline line < lags) > 0) {
        split(line, word, " ")
        if (word[1] == "lag_ref_rise") word[2] += shift_rise
        if (word[1] == "lag_ref_fall") word[2] += shift_fall
        printf "%s %.4f\n", word[1], word[2]; n++
      }
      if (n != 4) exit 1
    }' "$end_lags"
}

# Write the reference and input sources of the g(s) sweep at one code
# Each cycle opens the window for a rising input at its start and for a falling input half a cycle later.
gs_sources() {
  local period_ps=$1 d_rise=$2 d_fall=$3 lags=$4 s_list=$5
  awk -v t="$period_ps" -v dr="$d_rise" -v df="$d_fall" -v s_list="$s_list" '
    FNR == NR { lag[$1] = $2; next }
    END {
      n = split(s_list, s, " ")
      start = 3.5 * t
      clock = "vclk clk 0 pwl(0 0"
      input = "vsrc src 0 pwl(0 {vdd}"
      for (j = 1; j <= n; j++) {
        ref = start + (j - 1) * t
        clock = clock sprintf(" %.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", ref - 10, ref + 10, ref + t / 2 - 10, ref + t / 2 + 10)
        fall = ref + lag["lag_ref_rise"] + dr + s[j] - lag["lag_in_rise"]
        rise = ref + t / 2 + lag["lag_ref_fall"] + df + s[j] - lag["lag_in_fall"]
        input = input sprintf(" %.3fp {vdd} %.3fp 0 %.3fp 0 %.3fp {vdd}", fall - 10, fall + 10, rise - 10, rise + 10)
      }
      print clock ")"
      print input ")"
      printf ".param tstop=%.3fp\n", start + (n + 0.5) * t
      printf ".param tstart=%.3fp\n", start - 0.2 * t
    }' "$lags" /dev/null
}

# g(s) of the real stage at one code, and the detector's flip on the stage's own edges
# The window comes from a delay line at the code driven by a reference edge train, and sout carries a second
# delay line at the code, the detector, the divider and the hop buffer with hop 1 and the next stage's input.
# The largest step is 4 ps unless given. Writes NAME/g_cycles.dat, NAME/rail.dat and NAME/flip.txt.
surf_sweep() {
  local name=$1 band=$2 fine=$3 period_ps=$4 table=$5 lags=$6 step_max=${7:-${STEP_MAX:-4p}}
  local folder d_rise d_fall s_list cycles half
  folder=$(deck_folder "$name")
  read -r d_rise d_fall < <(awk -v b="$band" -v f="$fine" '
    !/^#/ && $1 == b { fines[++n] = $2; rise[$2] = $3; fall[$2] = $4 }
    END {
      for (k = 1; k <= n; k++) if (fines[k] <= f) lo = fines[k]
      for (k = n; k >= 1; k--) if (fines[k] >= f) hi = fines[k]
      w = (hi == lo) ? 0 : (f - lo) / (hi - lo)
      printf "%.3f %.3f\n", rise[lo] + w * (rise[hi] - rise[lo]), fall[lo] + w * (fall[hi] - fall[lo])
    }' "$table")
  [ -n "$d_fall" ] || { echo "characterise: band $band is not in $table" >&2; return 1; }

  # Sweep s past both ends of the surfing interval, finer across the middle where the detector flips
  # The sweep runs from -0.95 to 0.12 of T/2, and g' is near 1 beyond both ends at every corner. Below the fine
  # middle the steps stay T/60, because after a larger jump in s the next cycle reads g up to 0.7 ps off. The first
  # three cycles after the idle start read g several ps off, so they must lie well below the interval. The interval
  # check fails a sweep that ends inside the interval.
  half=$(calc "$period_ps / 2")
  s_list=$(awk -v h="$half" -v middle="${GS_MIDDLE_STEPS:-60}" 'BEGIN {
    s = -0.95 * h
    while (s < 0.12 * h) { printf "%.3f ", s; s += (s > -0.7 * h && s < -0.05 * h) ? h / middle : h / 30 }
  }')
  cycles=$(wc -w <<< "$s_list")
  {
    setup_includes
    echo ".param period=${period_ps}p tmax=$step_max"
    awk -v b="$band" -v f="$fine" 'BEGIN {
      printf ".param c0=%d c1=%d c2=%d", b % 2, int(b / 2) % 2, int(b / 4) % 2
      for (bit = 0; bit < 5; bit++) printf " f%d=%d", bit, int(f / 2 ^ bit) % 2
      print ""
    }'
    gs_sources "$period_ps" "$d_rise" "$d_fall" "$lags" "$s_list"
  } > "$folder/setup.inc"
  echo "characterise: g(s) at band $band fine $fine, $period_ps ps, $cycles cycles ($name)"
  run_stage_deck "$folder" window_gs.sp || return 1
  local stop
  stop=$(sed -n 's/^\.param tstop=\(.*\)p$/\1/p' "$folder/setup.inc")
  "$meas" gsweep --table "$folder/gs.wave" --vdd "$vdd" --cycles "$cycles" --stop-ps "$stop" > "$folder/g_cycles.dat" \
    || { echo "characterise: gsweep failed in $folder" >&2; return 1; }
  "$meas" railgap --table "$folder/gs.wave" --vdd "$vdd" --cycles "$cycles" --stop-ps "$stop" > "$folder/rail.dat" \
    || { echo "characterise: railgap failed in $folder" >&2; return 1; }
  "$meas" compflip --table "$folder/gs.wave" --vdd "$vdd" --data 'v(sout)' --clock 'v(winc)' \
    --outa 'v(xpd.outa)' --outb 'v(xpd.outb)' --period-ps "$period_ps" --from-ps "$period_ps" > "$folder/flip.txt" \
    || { echo "characterise: the detector flip was not found in $folder" >&2; return 1; }
}

# Delay from sout to the far end of hop 1 in a g(s) sweep's folder, past its first two cycles
# Prints far_rise_ps and far_fall_ps, the mean of each sout polarity.
sweep_far_delay() {
  local folder=$1 period_ps=$2 start stop
  start=$(sed -n 's/^\.param tstart=\(.*\)p$/\1/p' "$folder/setup.inc")
  stop=$(sed -n 's/^\.param tstop=\(.*\)p$/\1/p' "$folder/setup.inc")
  [ -n "$start" ] && [ -n "$stop" ] || { echo "characterise: no start or stop time in $folder/setup.inc" >&2; return 1; }
  "$meas" fardelay --table "$folder/gs.wave" --vdd "$vdd" --input 'v(sout)' --output 'v(rxin)' \
    --from-ps "$(calc "$start + 2 * $period_ps")" --to-ps "$(calc "$stop - $period_ps / 2")" \
    || { echo "characterise: fardelay failed on $folder/gs.wave" >&2; return 1; }
}

# Run commands a few at a time in subshells, failing when any fails
run_parallel() {
  local pids=() pid status=0 command
  for command in "$@"; do
    ( eval "$command" ) &
    pids+=($!)
    if [ ${#pids[@]} -ge "$workers" ]; then
      wait "${pids[0]}" || status=1
      pids=("${pids[@]:1}")
    fi
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  return $status
}

# Loads that give the detector's drivers the stage's slopes at the flip
# Prints `cdata_ff cclock_ff data_delay_ps clock_delay_ps` from one run of driver copies under growing loads.
driver_loads() {
  local data_slope=$1 clock_slope=$2 folder
  folder=$(deck_folder pd_drivers)
  setup_includes > "$folder/setup.inc"
  run_stage_deck "$folder" window_pdcal.sp || return 1
  awk -v vdd="$vdd" -v want_data="$data_slope" -v want_clock="$clock_slope" '
    BEGIN { split("0.01 1 2 4 8 16", load, " ") }
    $2 == "=" && $1 ~ /^(clock)?(slope|delay)[0-5]$/ {
      k = substr($1, length($1)) + 1; name = substr($1, 1, length($1) - 1)
      value[name, k] = $3; seen++
    }
    # Interpolate ps per mV, which is close to linear in the load
    function fit(prefix, want,    k, need, w, a, b) {
      need = 1 / want
      for (k = 1; k < 6; k++) {
        a = value[prefix "slope", k] * 1e12 / (100 * vdd)
        b = value[prefix "slope", k + 1] * 1e12 / (100 * vdd)
        if (need >= a && need <= b) {
          w = (need - a) / (b - a)
          return sprintf("%.4f %.3f", load[k] + w * (load[k + 1] - load[k]), (value[prefix "delay", k] + w * (value[prefix "delay", k + 1] - value[prefix "delay", k])) * 1e12)
        }
      }
      return ""
    }
    END {
      if (seen != 24) { print "missing " 24 - seen > "/dev/stderr"; exit 1 }
      data = fit("", want_data); clock = fit("clock", want_clock)
      if (data == "" || clock == "") { print "slope out of the driver range" > "/dev/stderr"; exit 1 }
      split(data, d, " "); split(clock, c, " ")
      print d[1], c[1], d[2], c[2]
    }' "$folder/run.log"
}

# Detector offset over fixed mismatch seeds, drivers loaded for the stage's slopes
# Each seed sweeps e across the flip of the nominal stage in one run and reads the comparator on every edge.
offset_mismatch() {
  local flip=$1 period_ps=$2 seeds=${SEEDS:-20} data_slope clock_slope loads commands=() seed
  data_slope=$(sed -n 's/^data_slope_mv_ps = //p' "$flip")
  clock_slope=$(sed -n 's/^clock_slope_mv_ps = //p' "$flip")
  [ -n "$data_slope" ] && [ -n "$clock_slope" ] || { echo "characterise: no slopes in $flip" >&2; return 1; }
  loads=$(driver_loads "$data_slope" "$clock_slope") || { echo "characterise: driver loads not found" >&2; return 1; }
  echo "characterise: detector drivers loaded $(awk '{ printf "%.2f fF (data) and %.2f fF (clock)", $1, $2 }' <<< "$loads") for $data_slope and $clock_slope mV/ps"
  for ((seed = 1; seed <= seeds; seed++)); do commands+=("offset_seed $seed $period_ps '$loads'"); done
  run_parallel "${commands[@]}" || return 1
  for ((seed = 1; seed <= seeds; seed++)); do
    sed -n 's/^offset_ps = //p' "$run_dir/pd_seed$seed/flip.txt"
  done > "$run_dir/pd_seeds.txt"
  [ "$(grep -c . "$run_dir/pd_seeds.txt")" -eq "$seeds" ] || { echo "characterise: a seed gave no offset" >&2; return 1; }
}

# One mismatch seed of the detector, e swept from -6 to 6 ps in 0.3 ps steps
# SEED_SPAN_PS and SEED_STEP_PS set the half width and the step of the sweep.
offset_seed() {
  local seed=$1 period_ps=$2 cdata cclock data_delay clock_delay folder
  read -r cdata cclock data_delay clock_delay <<< "$3"
  folder=$(deck_folder "pd_seed$seed")
  {
    # ngspice keeps the first seed option it reads, so it goes ahead of the header
    echo ".option seed=$seed"
    setup_includes
    echo ".param cdata=${cdata}f cclock=${cclock}f"
    awk -v t="$period_ps" -v skew="$(calc "$clock_delay - $data_delay")" -v span="${SEED_SPAN_PS:-6}" \
        -v step="${SEED_STEP_PS:-0.3}" 'BEGIN {
      n = int(2 * span / step + 1.5)
      data = "vdatasrc datasrc 0 pwl(0 {vdd}"; clock = "vclocksrc clocksrc 0 pwl(0 {vdd}"
      for (j = 0; j <= n; j++) {
        edge = t / 2 + j * t
        x = (j == 0) ? 0 : -span + (j - 1) * step
        clock = clock sprintf(" %.3fp {vdd} %.3fp 0 %.3fp 0 %.3fp {vdd}", edge - 10, edge + 10, edge + t / 2 - 10, edge + t / 2 + 10)
        data = data sprintf(" %.3fp {vdd} %.3fp 0 %.3fp 0 %.3fp {vdd}", edge + skew + x - 10, edge + skew + x + 10, edge + t / 2 - 10, edge + t / 2 + 10)
      }
      print data ")"; print clock ")"
      printf ".param tstop=%.3fp\n", t / 2 + (n + 1) * t
    }'
  } > "$folder/setup.inc"
  run_stage_deck "$folder" window_pd.sp || return 1
  "$meas" compflip --table "$folder/pd.wave" --vdd "$vdd" --data 'v(data)' --clock 'v(clock)' \
    --outa 'v(xpd.outa)' --outb 'v(xpd.outb)' --period-ps "$period_ps" --from-ps "$((period_ps * 3 / 2))" \
    > "$folder/flip.txt" || { echo "characterise: seed $seed gave no single flip, see $folder" >&2; return 1; }
}

# One stage at its null through the settling row's two source steps, fed through a hop buffer and hop 0
# and loaded by hop 1 and the next stage's input. Writes NAME/edges.txt with the edges lost.
# The late step comes at 6 T and the early one at 14 T, and edges are counted from 4 T to 22 T. With g' under 0.5
# the stage has settled to a few hundredths of the step 8 T after either step, long before the next.
step_edges() {
  local name=$1 period_ps=$2 table=$3 offset=$4 folder step_ps
  pick_null "$period_ps" "$table" "$offset" > /dev/null || return 1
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
      for (k = 0; k < 50; k++) {
        shift = (k >= 12 && k < 28) ? step : 0
        time = 100 + k * t / 2 + shift
        text = text sprintf(" %.3fp {%d*vdd} %.3fp {%d*vdd}", time, level, time + 20, 1 - level)
        level = 1 - level
      }
      print text ")"
      printf ".param tstop=%.3fp tmax=%s\n", 100 + 24 * t + t / 2, "'"${STEP_MAX:-2p}"'"
    }'
  } > "$folder/setup.inc"
  echo "characterise: one stage at band $band fine $fine, $period_ps ps, steps of +-$step_ps ps ($name)"
  run_stage_deck "$folder" window_step.sp || return 1
  "$meas" edgecount --table "$folder/step.wave" --vdd "$vdd" --input 'v(hop0)' --output 'v(hop1)' \
    --from-ps "$(calc "100 + 4 * $period_ps")" --to-ps "$(calc "100 + 22 * $period_ps")" > "$folder/edges.txt" \
    || { echo "characterise: edgecount failed in $folder" >&2; return 1; }
}

# Signed excursion of D at the first band hop after a long stay, from band B fine 29 up or from band B+1 fine 6 down
# The first code is held from the operating point, where every off cap node sits on its follower, and the code
# changes once, when the third falling edge is halfway along. The edges then in flight are measured
# against both codes' D, read on edges of the same run before the hop and from T after it. Writes NAME/hop.txt with
# hop_shift_ps, the excursion of larger size, negative when D shortens.
hop_first() {
  local name=$1 band=$2 direction=$3 period_ps=$4 table=$5 lags=$6 folder first second d_first
  local start lag_fall first_fall change end_ps settle=100
  folder=$(deck_folder "$name")
  if [ "$direction" = up ]; then first="$band:29" second="$((band + 1)):6"; else first="$((band + 1)):6" second="$band:29"; fi
  d_first=$(awk -v code="$first" '
    BEGIN { split(code, c, ":") }
    !/^#/ && $1 == c[1] { d[$2] = $4 }
    END { if (!(0 in d) || !(31 in d)) exit 1; printf "%.3f", d[0] + c[2] / 31 * (d[31] - d[0]) }' "$table") \
    || { echo "characterise: no band ends for $first in $table" >&2; return 1; }
  lag_fall=$(awk '$1 == "lag_ref_fall" { print $2 }' "$lags")
  [ -n "$lag_fall" ] || { echo "characterise: no reference lag in $lags" >&2; return 1; }
  start=$(calc "$period_ps / 4 - 10")
  first_fall=$(calc "$start + $period_ps / 2 + $lag_fall")
  change=$(calc "$first_fall + 2 * $period_ps + $d_first / 2")
  end_ps=$(calc "$first_fall + 4.75 * $period_ps + $d_first + 20")
  {
    setup_includes
    echo ".param period=${period_ps}p start=${start}p tstop=${end_ps}p tmax=${STEP_MAX:-4p}"
    timed_code_sources "$end_ps" "$folder/codes.txt" "0:$first" "$change:$second"
  } > "$folder/setup.inc"
  echo "characterise: first hop $direction from band $first to band $second at $change ps ($name)"
  run_stage_deck "$folder" window_line.sp || return 1

  # Read D before, across and after the hop
  # The lags were read at band 0, whose edges on in come a few ps early, so every span ends T/10 or more from an edge.
  # The span across the hop holds the falling edge in flight and the rising edge that follows it.
  awk -v f="$first_fall" -v t="$period_ps" -v d="$d_first" -v s="$settle" -v end="$end_ps" -v a="$first" -v b="$second" 'BEGIN {
    split(a, first, ":"); split(b, second, ":")
    across = f + 2 * t - s - t / 10; after = f + 2.75 * t + d
    printf "%d %d 0 %.3f\n%d %d %.3f %.3f\n%d %d %.3f %.3f\n", first[1], first[2], across, second[1], second[2], across, after, second[1], second[2], after, end
  }' > "$folder/spans.txt"
  "$meas" linesweep --table "$folder/line.wave" --vdd "$vdd" --codes "$folder/spans.txt" --settle-ps "$settle" \
    --period-ps "$period_ps" > "$folder/spans_d.txt" || { echo "characterise: linesweep failed in $folder" >&2; return 1; }
  "${CRASURF_MODEL:-$root/build/bin/crasurf-model}" hopshift --spans "$folder/spans_d.txt" > "$folder/hop.txt" \
    || { echo "characterise: no hop shift in $folder" >&2; return 1; }
}
