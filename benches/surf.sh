#!/bin/bash
# Surfing inverter g(s) bench
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
set -e

s_min=${S_MIN:--150}
s_max=${S_MAX:-50}
s_step=2
half=${HALF:-200}
step=${STEP:-1p}

period=250
d_ps=$(awk -v t=$period 'BEGIN { printf "%.2f", t / 2 * 6 / 7 }')
g_op=$(awk -v d=$d_ps 'BEGIN { printf "%.3f", d / 6 }')
echo "surf: corner $corner, run folder $run_dir"
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
if [ ! -x "$meas" ]; then echo "surf: $meas is missing, build the meas target first" >&2; exit 1; fi
echo "surf: D = $d_ps ps at 4 GHz, operating point g = $g_op ps"

# Run one free-running stage behind hop 0 instead of the sweep
if [ "${1:-}" = stage ]; then
  band=${BAND:-1}
  fine=${FINE:-21}
  cycles=40
  stop=$((100 + 250 * cycles))
  echo "surf: free-running stage at 4 GHz, band $band, fine $fine, $cycles cycles"
  levels=()
  for bit in 0 1 2; do levels+=("-e" "s|@C$bit@|$( (( (band >> bit) & 1 )) && echo "$vdd" || echo 0)|"); done
  for bit in 0 1 2 3 4; do levels+=("-e" "s|@F$bit@|$( (( (fine >> bit) & 1 )) && echo "$vdd" || echo 0)|"); done
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
      -e "s|@STEP@|$step|g" -e "s|@STOP@|${stop}p|" "${levels[@]}" "$root/benches/surf_stage.sp" > "$run_dir/stage.sp"
  run_deck stage.sp

  # Compare every sout edge of the last 20 cycles with the input edge before it
  "$meas" stage --table "$run_dir/stage.dat" --vdd "$vdd" --from-ps $((100 + 250 * (cycles - 20))) --stop-ps "$stop"
  exit $?
fi

# Load sout with the charge that the real blocks take over a swing
# The blocks themselves make the sweep too slow, so they are replaced by one capacitor of the same charge.
if grep -qi '^\.subckt delay_line ' "$SIGNOFF_NETLIST" && grep -qi '^\.subckt bbpd ' "$SIGNOFF_NETLIST" \
   && grep -qi '^\.subckt div8 ' "$SIGNOFF_NETLIST"; then
  echo "surf: measuring the load of delay_line (band 3, fine 16), bbpd and div8 on sout"
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" "$root/benches/surf_load.sp" > "$run_dir/load.sp"
  rm -f "$run_dir/load.txt"
  run_deck load.sp
  load_ff=$(awk -v v=$vdd 'NF == 3 && $2 > $1 { printf "%.3f", (($2 - $1) + ($2 - $3)) / 2 / v * 1e15 }' "$run_dir/load.txt" 2>/dev/null || true)
  if [ -z "$load_ff" ]; then echo "surf: load measurement failed, see $run_dir/load.log" >&2; exit 1; fi
  echo "load_ff = $load_ff"
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  echo "surf: delay_line, bbpd or div8 missing from the netlist" >&2
  exit 1
else
  load_ff=2
  echo "surf: delay_line, bbpd or div8 missing, sout loaded by a $load_ff fF estimate instead"
fi
echo "Csoutload sout 0 ${load_ff}f" > "$run_dir/loads.inc"

# Write the source edges for a list of arrivals
# Each cycle opens the window for a rising input at its start and for a falling input half a cycle later.
write_sources() {
  local offset_rise=$1 offset_fall=$2
  shift 2
  printf '%s\n' "$@" | awk -v h=$half -v vdd=$vdd -v sources="$run_dir/sources.inc" -v orise=$offset_rise -v ofall=$offset_fall '
    function edge(name, t, from, to) { pts[name] = pts[name] sprintf("\n+ %.3fp %g %.3fp %g", t, from, t + 10, to) }
    { s[n++] = $1 }
    END {
      for (j = 0; j < n; j++) {
        t = 300 + 2 * h * j
        edge("win", t, 0, vdd)
        edge("in", t + s[j] + ofall, vdd, 0)
        edge("win", t + h, vdd, 0)
        edge("in", t + h + s[j] + orise, 0, vdd)
      }
      printf "vsrcwin srcwin 0 pwl(0 0%s)\n", pts["win"] > sources
      printf "vsrcin srcin 0 pwl(0 %g%s)\n", vdd, pts["in"] > sources
      print 300 + 2 * h * n
    }' 
}

# Fill the deck template
write_deck() {
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
      -e "s|@WINLOAD@|$win_load|g" -e "s|@STEP@|$step|g" -e "s|@STOP@|${1}p|" -e "s|@HALF@|$(awk -v v=$vdd 'BEGIN { print v / 2 }')|g" \
      "$root/benches/surf_gs.sp" > "$run_dir/$2"
}

# Pair the crossings of each cycle into s and g for both polarities
# Prints: cycle s_rise g_rise s_fall g_fall, with rise and fall naming the sout edge.
measure_cycles() {
  "$meas" gcycles --table "$run_dir/gs.dat" --vdd "$vdd" --cycles "$1" --stop-ps "$2"
}

# Run the calibration deck at s = 0 with one window load and print the window stage delay in ps
calibrate_at() {
  local win_load=$1
  write_deck "$stop" calibrate.sp
  rm -f "$run_dir/win_stage.txt"
  run_deck calibrate.sp || return 1
  awk '$1 == "win_stage" && $2 + 0 > 0 { printf "%.3f", $2 * 1e12 }' "$run_dir/win_stage.txt" 2>/dev/null
}

# Load the window stage for a delay of D/6 at this corner, by secant steps from 0.5 and 2.5 fF
# WIN_LOAD_FF skips the search. The search stops within 0.2 ps of D/6 and fails after five runs.
stop=$(write_sources 0 0 0 0 0)
if [ -n "${WIN_LOAD_FF:-}" ]; then
  win_load=$WIN_LOAD_FF
  win_stage=$(calibrate_at "$win_load") || true
else
  echo "surf: searching the window load for a window stage delay of $g_op ps"
  load_a=0.5
  delay_a=$(calibrate_at "$load_a") || true
  load_b=2.5
  win_stage=""
  for run in 2 3 4 5; do
    [ -n "$delay_a" ] || break
    win_stage=$(calibrate_at "$load_b") || true
    [ -n "$win_stage" ] || break
    echo "surf: window load $load_b fF gives $win_stage ps"
    awk -v d="$win_stage" -v g="$g_op" 'BEGIN { exit !(d - g < 0.2 && g - d < 0.2) }' && break
    next_load=$(awk -v la="$load_a" -v da="$delay_a" -v lb="$load_b" -v db="$win_stage" -v g="$g_op" \
      'BEGIN { if (db == da) exit 1; l = lb + (g - db) * (lb - la) / (db - da); if (l <= 0) exit 1; printf "%.3f", l }') \
      || { echo "surf: no window load reaches $g_op ps (secant from $load_a and $load_b fF)" >&2; exit 1; }
    load_a=$load_b
    delay_a=$win_stage
    load_b=$next_load
    win_stage=""
  done
  [ -n "$win_stage" ] || { echo "surf: the window load search did not reach $g_op ps within five runs" >&2; exit 1; }
  win_load=$load_b
fi
if [ -z "$win_stage" ]; then echo "surf: window stage delay not measured, see $run_dir/calibrate.log" >&2; exit 1; fi
echo "win_load_ff = $win_load"
echo "win_stage_ps = $win_stage"

# Calibrate the source offsets at s = 0
read -r _ s_rise _ s_fall _ < <(measure_cycles 3 "$stop" | tail -n 1) || true
if [ -z "${s_fall:-}" ]; then echo "surf: calibration run gave no edges, see $run_dir/calibrate.log" >&2; exit 1; fi
offset_rise=$(awk -v s=$s_rise 'BEGIN { print -s }')
offset_fall=$(awk -v s=$s_fall 'BEGIN { print -s }')
echo "surf: offsets $offset_rise ps (sout rising), $offset_fall ps (sout falling)"

# Sweep the arrival past both ends of the table
echo "surf: sweeping s from $s_min to $s_max ps"
arrivals=$(seq $((s_min - 6)) $s_step $((s_max + 6)))
cycles=$(echo "$arrivals" | wc -l)
stop=$(write_sources "$offset_rise" "$offset_fall" $arrivals)
write_deck "$stop" sweep.sp
run_deck sweep.sp
measure_cycles "$cycles" "$stop" > "$run_dir/g_cycles.dat"
echo "surf: $cycles cycles measured"

# Resample onto the table grid and take the figures
"$meas" gcurve --cycles "$run_dir/g_cycles.dat" --s-min "$s_min" --s-max "$s_max" --s-step "$s_step" \
  --g-op "$g_op" --d-ps "$d_ps" --curve-out "$run_dir/g_curve.dat"
echo "surf: table written to $run_dir/g_curve.dat"
