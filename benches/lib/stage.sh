# Stage under test of the jitter, ripple and duty benches
#
# Source after env.sh. stage_run writes the parameter file of benches/stage_bench.sp and runs the deck in a folder
# of its own, so that workers never share one.

meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
stage_step_ps=1.25
stage_edge_ps=20
stage_blocks="surf_inv delay_line bbpd div8 hop_buffer"

# Check the tools and the leaf blocks before the first run
stage_check() {
  local name
  [ -x "$meas" ] || { echo "stage: $meas is missing, run make first" >&2; return 1; }
  command -v ngspice > /dev/null || { echo "stage: ngspice is not on the path" >&2; return 1; }
  for name in $stage_blocks; do
    grep -Eiq "^\.subckt +$name " "$SIGNOFF_NETLIST" || { echo "stage: $name is missing from $SIGNOFF_NETLIST" >&2; return 1; }
  done
  for name in hop_wire surf_stage; do
    [ -f "$root/spice/$name.sp" ] || { echo "stage: spice/$name.sp is missing" >&2; return 1; }
  done
}

# Print the source as a pwl source line
# Edges cross vdd/2 every half period from 100 ps, every edge time t moves by JITTER_PP_PS / 2 sin(2 pi JITTER_MHZ t),
# and every falling edge moves by HIGH_SKEW_PS more.
stage_source() {
  local cycles=$1 period=$2 jitter_pp=${3:-0} jitter_mhz=${4:-500} skew=${5:-0}
  awk -v n="$cycles" -v t="$period" -v pp="$jitter_pp" -v f="$jitter_mhz" -v skew="$skew" -v ramp="$stage_edge_ps" '
    BEGIN {
      pi = atan2(0, -1)
      printf "vclock clock 0 pwl(0 0"
      for (k = 0; k < 2 * n; k++) {
        cross = 100 + k * t / 2
        cross += pp / 2 * sin(2 * pi * f * 1e6 * cross * 1e-12) + (k % 2 ? skew : 0)
        printf "\n+ %.4fp %s %.4fp %s", cross - ramp / 2, k % 2 ? "{vdd}" : "0", cross + ramp / 2, k % 2 ? "0" : "{vdd}"
      }
      print ")"
    }'
}

# Run the stage in its own folder
# Usage: stage_run NAME STOP_PS SOURCE_FILE band=B fine=F [mc=1 seed=S ripple_mv=M ripple_deg=P light_load=0 step=PS
#        from=PS deck=FILE]
# light_load=0 gives the load its own delay line, for a check by hand of the light load that every bench uses. from
# keeps the run's output from that time on, and deck runs another copy of the stage bench in place of
# benches/stage_bench.sp.
# Every run starts from zero (uic), because div8 has no DC solution with its clock held low.
stage_run() {
  local name=$1 stop=$2 source=$3 folder=$run_dir/$1 pair key value
  shift 3
  local band="" fine="" mc=0 seed="" ripple_mv=0 ripple_deg=0 light_load=1 step=$stage_step_ps from=0
  local deck=$root/benches/stage_bench.sp
  for pair in "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    case $key in
      band | fine | mc | seed | ripple_mv | ripple_deg | light_load | step | from | deck) printf -v "$key" '%s' "$value" ;;
      *) echo "stage_run: unknown setting $pair" >&2; return 2 ;;
    esac
  done
  [[ "$band" =~ ^[0-7]$ && "$fine" =~ ^[0-9]+$ ]] && (( fine <= 31 )) \
    || { echo "stage_run: code '$band $fine' is not a band 0..7 and a fine code 0..31" >&2; return 2; }
  mkdir -p "$folder"
  rm -f "$folder/stage.dat" "$folder/stage.log"

  # Write the parameter file
  # A seed option must come ahead of the header, because ngspice keeps the first one that it reads.
  {
    [ -n "$seed" ] && echo ".option seed=$seed"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/spice/hop_wire.sp"
    echo ".include $root/spice/surf_stage.sp"
    printf '.param c0=%d c1=%d c2=%d\n' $((band & 1)) $(((band >> 1) & 1)) $(((band >> 2) & 1))
    printf '.param f0=%d f1=%d f2=%d f3=%d f4=%d\n' $((fine & 1)) $(((fine >> 1) & 1)) $(((fine >> 2) & 1)) \
      $(((fine >> 3) & 1)) $(((fine >> 4) & 1))
    echo ".param mc=$mc light_load=$light_load"
    echo ".param ripple_amplitude=$(awk -v m="$ripple_mv" 'BEGIN { print m / 2000 }') ripple_frequency=500meg ripple_phase=$ripple_deg"
    cat "$source"
    echo ".tran ${step}p ${stop}p ${from}p ${step}p uic"
  } > "$folder/run.inc"
  cp "$deck" "$folder/stage_bench.sp"

  # Run and check that the run reached its end
  # An OSDI model load given by the run folder's own .spiceinit is kept for the subfolder.
  (
    cd "$folder" || exit 1
    if [ -z "${SPICE_USERINIT_DIR:-}" ] && [ -f "$run_dir/.spiceinit" ]; then export SPICE_USERINIT_DIR=$run_dir; fi
    ngspice -b stage_bench.sp > stage.log 2>&1
  ) || { echo "stage_run: ngspice failed in $folder, see stage.log" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small' "$folder/stage.log"; then
    echo "stage_run: ngspice reported an error in $folder, see stage.log" >&2
    return 1
  fi
  [ -s "$folder/stage.dat" ] || { echo "stage_run: $folder wrote no table" >&2; return 1; }
  awk -v stop="$stop" 'END { exit !($1 * 1e12 >= stop - 1) }' "$folder/stage.dat" \
    || { echo "stage_run: $folder stopped before $stop ps" >&2; return 1; }
}

# Print the window around MEASURED whole cycles that start at the first rising crossing of SIGNAL after FROM_PS
# The window opens a quarter period before that crossing, so no edge lies near either end.
stage_window() {
  local table=$1 signal=$2 from_ps=$3 period=$4 cycles=$5
  "$meas" edges --table "$table" --vdd "$vdd" --signal "$signal" --edge rising \
    | awk -v from="$from_ps" -v t="$period" -v n="$cycles" '
        $2 * 1e12 > from { start = $2 * 1e12 - t / 4; printf "%.4f %.4f\n", start / 1000, (start + n * t) / 1000; found = 1; exit }
        END { exit !found }'
}

# Measure one signal's edge grid and check that the window held the expected edges
# Prints the figure line and keeps the grid output in FILE.
stage_grid() {
  local table=$1 signal=$2 from=$3 to=$4 cycles=$5 name=$6 file=$7
  "$meas" grid --table "$table" --vdd "$vdd" --signal "$signal" --from-ns "$from" --to-ns "$to" --name "$name" > "$file" \
    || { echo "stage: grid of $signal in $table failed" >&2; return 1; }
  awk -v n="$cycles" '/^# (rising|falling)_edges = / && $4 != n { bad = 1 } END { exit bad }' "$file" \
    || { echo "stage: $signal in $table lost or gained an edge in the window" >&2; cat "$file" >&2; return 1; }
  grep "^$name = " "$file"
}

# Fit one signal's sine at the jitter frequency per polarity and check that the window held the expected edges
# Prints the figure lines and keeps the whole output in FILE.
stage_sine() {
  local table=$1 signal=$2 from=$3 to=$4 cycles=$5 mhz=$6 name=$7 file=$8
  "$meas" sinefit --table "$table" --vdd "$vdd" --signal "$signal" --from-ns "$from" --to-ns "$to" \
    --jitter-mhz "$mhz" --name "$name" > "$file" || { echo "stage: sine fit of $signal in $table failed" >&2; return 1; }
  awk -v n="$cycles" '/^# [a-z_]+_(rising|falling)_edges = / { seen++; if ($4 != n) bad = 1 } END { exit bad || seen != 2 }' \
    "$file" || { echo "stage: $signal in $table lost or gained an edge in the window" >&2; cat "$file" >&2; return 1; }
  grep -v '^#' "$file"
}

# Measure the far-end edge and swing of hop 1 and the sout swing
stage_swing() {
  local table=$1 from=$2 to=$3 prefix
  for prefix in hop1:'v(next)' sout:'v(xs1.sout)'; do
    "$meas" swing --table "$table" --vdd "$vdd" --signal "${prefix#*:}" --from-ns "$from" --to-ns "$to" \
      --name "${prefix%%:*}" || { echo "stage: swing of ${prefix#*:} failed" >&2; return 1; }
  done
}
