#!/usr/bin/env bash
# Hop buffer bench

source "$(dirname "$0")/lib/env.sh"
set -euo pipefail

period_ps=${PERIOD_PS:-208.333}
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
[ -x "$meas" ] || { echo "hop.sh: $meas is missing, build it with make first" >&2; exit 1; }
echo "hop.sh: corner $corner, period $period_ps ps, run folder $run_dir"

# Write the settings and copy the deck
cat > "$run_dir/hop_settings.sp" <<SETTINGS
* Hop bench settings, written by benches/hop.sh
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/hop_wire.sp
.param period=${period_ps}p
SETTINGS
cp "$root/benches/hop_deck.sp" "$run_dir/hop.sp"
grep -Eiq '^\.subckt +hop_buffer ' "$SIGNOFF_NETLIST" || { echo "hop.sh: hop_buffer is missing from the netlist" >&2; exit 1; }

# Run and check that the run reached its end
run_deck hop.sp
stop_s=$(awk -v t="$period_ps" 'BEGIN { printf "%.6e", (50 + 14 * t) * 1e-12 }')
awk -v stop="$stop_s" 'NR > 1 { last = $1 } END { exit !(last >= stop - 1e-12) }' "$run_dir/hop.dat" \
  || { echo "hop.sh: the run stopped before $stop_s s, see $run_dir/hop.log" >&2; exit 1; }

# Read every measurement from the log, a missing or failed one stopping the bench
read_meas() {
  local value
  value=$(sed -n "s/^$1 *= *\([-+]\?[0-9][-+0-9.eE]*\)\( .*\)\?$/\1/p" "$run_dir/hop.log" | tail -1)
  [ -n "$value" ] || { echo "hop.sh: measurement $1 failed, see $run_dir/hop.log" >&2; return 1; }
  echo "$value"
}
figures=()
for name in buffer_delay_rise buffer_delay_fall far_delay_rise far_delay_fall buffer_current; do
  figures+=("$(read_meas "$name")") || exit 1
done

# Print the delays and the buffer's supply power
awk -v rise="${figures[0]}" -v fall="${figures[1]}" -v far_rise="${figures[2]}" -v far_fall="${figures[3]}" \
    -v current="${figures[4]}" -v vdd="$vdd" 'BEGIN {
  printf "buffer_delay_rise_ps = %.2f\nbuffer_delay_fall_ps = %.2f\n", rise * 1e12, fall * 1e12
  printf "far_delay_rise_ps = %.2f\nfar_delay_fall_ps = %.2f\n", far_rise * 1e12, far_fall * 1e12
  printf "buffer_power_uw = %.2f\n", -current * vdd * 1e6
}'

# Measure the far end and the source edge over the last eight cycles
from_ns=$(awk -v t="$period_ps" 'BEGIN { printf "%.4f", (50 + 6 * t - t / 4) / 1000 }')
to_ns=$(awk -v t="$period_ps" 'BEGIN { printf "%.4f", (50 + 13.5 * t) / 1000 }')
"$meas" swing --table "$run_dir/hop.dat" --vdd "$vdd" --signal 'v(far)' --from-ns "$from_ns" --to-ns "$to_ns" --name far
"$meas" swing --table "$run_dir/hop.dat" --vdd "$vdd" --signal 'v(sout)' --from-ns "$from_ns" --to-ns "$to_ns" --name sout \
  | sed 's/^\([a-z]\)/# \1/'

# Report the CPU time of the whole bench
echo "# cpu_seconds $(cpu_seconds)"
