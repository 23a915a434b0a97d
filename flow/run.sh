#!/usr/bin/env bash
# Stock OpenROAD flow of surf_ctrl on ASAP7
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Print the detailed router's final violation count, which its report must list as many of
route_violations() {
  local log=$1 report=$2 count listed
  [ -f "$log" ] || fail "no router log $log"
  [ -f "$report" ] || fail "no router report $report"
  count=$({ grep 'Number of violations' "$log" || true; } | tail -n 1 | sed -n 's/^.*Number of violations = \([0-9][0-9]*\)\.$/\1/p')
  [ -n "$count" ] || fail "no final violation count in $log"
  listed=$(grep -c 'violation type:' "$report" || true)
  [ "$count" -eq "$listed" ] || fail "$log gives $count violations but $report lists $listed"
  echo "$count"
}

# Print the slack and endpoint of the worst setup or hold path from the timer's log
worst_path() {
  local log=$1 check=$2 lines
  [ -f "$log" ] || fail "no timer log $log"
  lines=$(grep "^worst $check " "$log" || true)
  [[ $lines =~ ^worst\ $check\ slack\ (-?[0-9]{1,6}\.[0-9]{2})\ endpoint\ ([^ ]+)$ ]] ||
    fail "no single readable $check slack in $log"
  echo "${BASH_REMATCH[1]} ${BASH_REMATCH[2]}"
}

# Print the smaller of the early and late derates, in percent, from the constraints that the timer wrote back
derate_pct() {
  local sdc=$1
  [ -f "$sdc" ] || fail "no constraints written by the timer, $sdc"
  awk '
    $1 != "set_timing_derate" { next }
    NF == 3 && $2 == "-early" && $3 ~ /^[0-9]+\.[0-9]+$/ && early == "" { early = $3; next }
    NF == 3 && $2 == "-late" && $3 ~ /^[0-9]+\.[0-9]+$/ && late == "" { late = $3; next }
    { bad = 1 }
    END {
      if (bad || early == "" || late == "") exit 1
      early_pct = (1 - early) * 100
      late_pct = (late - 1) * 100
      printf "%.2f\n", early_pct < late_pct ? early_pct : late_pct
    }' "$sdc" || fail "no single early and late derate in $sdc"
}

# Run one reader alone, for the tests
if [ "${1:-}" = --parse ]; then
  case ${2:-} in
    route_violations | worst_path | derate_pct) "$2" "${@:3}" ;;
    *) fail "unknown reader ${2:-}" ;;
  esac
  exit 0
fi

# Find the flow and the run folder
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
run_dir=${SIGNOFF_DIR:-$root/build/run/flow}
start=$(date +%s)

# Keep the caller's make settings and corner out of the flow
unset MAKEFLAGS MFLAGS MAKELEVEL CORNER
export CRASURF_ROOT=$root

# Copy the flow's inputs into a fresh run folder
rm -rf "$run_dir/config" "$run_dir/work"
mkdir -p "$run_dir/config"
cp "$root/flow/config.mk" "$root/flow/constraint.sdc" "$run_dir/config/"
flow_make=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$run_dir/config/config.mk"
  WORK_HOME="$run_dir/work" NUM_CORES=1)

# Run the flow to the finished design on one core
echo "flow: OpenROAD-flow-scripts on asap7 to 6_final.odb, log in $run_dir/make.log"
if ! "${flow_make[@]}" finish > "$run_dir/make.log" 2>&1; then
  tail -n 20 "$run_dir/make.log" >&2
  fail "the flow stopped, see $run_dir/make.log"
fi
results=$run_dir/work/results/asap7/surf_ctrl/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done
echo "flow: routed and finished in $(($(date +%s) - start)) s"

# Read the routing result
violations=$(route_violations "$run_dir/work/logs/asap7/surf_ctrl/base/5_2_route.log" \
  "$run_dir/work/reports/asap7/surf_ctrl/base/5_route_drc.rpt")

# Write the timer's session
cat > "$run_dir/timing.tcl" <<'EOF'
# One corner of the routed block
foreach lib $env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $env(TIMING_RESULTS)/6_final.odb
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $env(TIMING_RESULTS)/6_final.spef

# Stop unless the libraries time in ps, the SDC's unit
if {abs([sta::unit_scale time] - 1e-12) > 1e-15} {
  error "the libraries' time unit is not 1 ps"
}

# Report the worst setup and hold path, recovery and removal among them
foreach {check type} {setup max hold min} {
  set ends [find_timing_paths -path_delay $type -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    error "no $check path"
  }
  set end [lindex $ends 0]
  puts [format "worst %s slack %.2f endpoint %s" $check [sta::time_sta_ui [$end slack]] [get_full_name [$end pin]]]
}

# Write back the constraints as the timer holds them
write_sdc $env(TIMING_WRITTEN_SDC)

# Count the cells without fill, decap and tap cells
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / double($dbu * $dbu)}]
puts [format "cells %d cell_area %.2f core_area %.2f" $cells $cell_area $core_area]
EOF

# Time each corner alone, with its own libraries
declare -A setup hold derate
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libs=$("${flow_make[@]}" "print-$variable" 2> /dev/null | sed -n "s/^$variable: //p")
  [ -n "$libs" ] || fail "the flow gives no $variable"
  for lib in $libs; do
    [ -f "$lib" ] || fail "no library $lib"
  done

  echo "flow: timing the routed block at $corner"
  log=$run_dir/timing_$corner.log
  if ! TIMING_LIBS=$libs TIMING_RESULTS=$results TIMING_SDC=$run_dir/config/constraint.sdc \
    TIMING_WRITTEN_SDC=$run_dir/timer_$corner.sdc \
    openroad -no_init -threads 1 -exit "$run_dir/timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the timer stopped at $corner, see $log"
  fi
  path=$(worst_path "$log" setup)
  setup[$corner]=${path%% *}
  echo "# worst setup at $corner: ${path#* } (${path%% *} ps)"
  path=$(worst_path "$log" hold)
  hold[$corner]=${path%% *}
  echo "# worst hold at $corner: ${path#* } (${path%% *} ps)"
  derate[$corner]=$(derate_pct "$run_dir/timer_$corner.sdc")
done
[ "${derate[slow]}" = "${derate[fast]}" ] || fail "the derate reads ${derate[slow]} % at slow and ${derate[fast]} % at fast"

# Print the figures
cells=$(grep '^cells ' "$run_dir/timing_slow.log" || true)
[[ $cells =~ ^cells\ ([0-9]+)\ cell_area\ ([0-9.]+)\ core_area\ ([0-9.]+)$ ]] || fail "no cell count in $run_dir/timing_slow.log"
echo "# cells ${BASH_REMATCH[1]} (without fill, decap and tap cells)"
echo "# core_area_um2 ${BASH_REMATCH[3]}"
echo "# utilisation_pct $(awk -v cell="${BASH_REMATCH[2]}" -v core="${BASH_REMATCH[3]}" 'BEGIN { printf "%.1f", 100 * cell / core }')"
echo "route_violations = $violations"
echo "setup_slack_slow_ps = ${setup[slow]}"
echo "hold_slack_slow_ps = ${hold[slow]}"
echo "setup_slack_fast_ps = ${setup[fast]}"
echo "hold_slack_fast_ps = ${hold[fast]}"
echo "derate_pct = ${derate[slow]}"
echo "# wall_seconds $(($(date +%s) - start))"
echo "# cpu_seconds $(awk -v hz="$(getconf CLK_TCK)" '{ printf "%.0f", ($14 + $15 + $16 + $17) / hz }' /proc/$$/stat)"
