#!/usr/bin/env bash
# Logic bench: Icarus reset test, controller bench and the bench around the chain model
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/run/logic}
mkdir -p "$run_dir"

# Build and run the reset test
echo "logic: reset test of surf_ctrl in Icarus"
iverilog -g2012 -o "$run_dir/reset.vvp" "$root/rtl/surf_ctrl.sv" "$root/tests/rtl/surf_ctrl_reset_tb.sv"
vvp -n "$run_dir/reset.vvp" > "$run_dir/reset.log" 2>&1 || true
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$run_dir/reset.log" | tail -1)
if [ -z "$unknown" ]; then
  echo "logic: the reset test printed no unknown_outputs, see $run_dir/reset.log" >&2
  exit 1
fi
echo "unknown_outputs = $unknown"

# Run the controller bench against its behavioural detector, with the line's 24-unit cells
echo "logic: controller bench with a behavioural detector"
iverilog -g2012 -Psurf_ctrl_tb.CELL_UNITS=24 -o "$run_dir/bench.vvp" "$root/rtl/surf_ctrl.sv" "$root/tests/rtl/surf_ctrl_tb.sv"
vvp -n "$run_dir/bench.vvp" > "$run_dir/bench.log" 2>&1 || true
grep -E ' (pass|FAIL) ' "$run_dir/bench.log" | sed 's/^/logic: /'
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$run_dir/bench.log" | tail -1)
if [ -z "$summary" ]; then
  echo "logic: the controller bench printed no summary, see $run_dir/bench.log" >&2
  exit 1
fi
read -r passed _ failed _ <<< "$summary"
echo "ctrl_failures = $failed"
echo "ctrl_cases = $((passed + failed))"

# Build the bench around the model from this tree, so that a patched surf_ctrl is the one Verilated
echo "logic: building the bench around the chain model"
if ! make -C "$root" --no-print-directory build/bin/logic-bench > "$run_dir/build.log" 2>&1; then
  tail -n 20 "$run_dir/build.log" >&2
  echo "logic: the bench around the model did not build, see $run_dir/build.log" >&2
  exit 1
fi

# Run every case of the bench around the model
echo "logic: bench around the chain model on tests/cases/model/logic (tt, ss, ff)"
rm -rf "$run_dir/work"
mkdir -p "$run_dir/work"
log=$run_dir/model_bench.log
status=0
"$root/build/bin/logic-bench" "$root/tests/cases/model/logic" "$run_dir/work" > "$log" 2>&1 || status=$?
grep -E '^logic: ' "$log" || true
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
misses=$(sed -n 's/^misses = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
if [ "$status" -ne 0 ] || [ -z "$failures" ] || [ -z "$misses" ] || [ -z "$cases" ]; then
  tail -n 20 "$log" >&2
  echo "logic: the bench around the model ended with status $status before its summary, see $log" >&2
  exit 1
fi
echo "failures = $failures"
echo "misses = $misses"
echo "cases = $cases"

# Report the CPU time of the whole bench
echo "# cpu_seconds $(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat | awk -v hz="$(getconf CLK_TCK)" '{ printf "%.0f", $1 / hz }')"
