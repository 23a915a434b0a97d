#!/usr/bin/env bash
# Jitter transfer bench
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
set -e

period=250
jitter_pp=4
jitter_mhz=${JITTER_MHZ:-500}
settle=10
measured=16

# Check that the measured cycles hold whole periods of the jitter
# 16 cycles of 250 ps hold one period at 250 MHz, two at 500 MHz and four at 1 GHz, so no frequency needs more cycles.
[[ "$jitter_mhz" =~ ^[1-9][0-9]*$ ]] && (( jitter_mhz < 1000000 / (2 * period) )) \
  || { echo "jitter: JITTER_MHZ is a whole number of MHz below half the clock, not $jitter_mhz" >&2; exit 2; }
(( measured * period * jitter_mhz % 1000000 == 0 )) \
  || { echo "jitter: $measured cycles of $period ps hold no whole number of $jitter_mhz MHz periods" >&2; exit 2; }
echo "jitter: corner $corner, $jitter_pp ps pk-pk at $jitter_mhz MHz on a $period ps clock, run folder $run_dir"

# Find the null code on the stage itself
find_null "$period"

# Run the stage with input jitter, and without it beside when JITTER_CLEAN=1
# The row judges out_pp_ps alone, which the jittered run gives. The clean twin adds self_pp_ps and the response,
# which read 0.015 to 0.061 ps and within 0.01 ps of out_pp_ps, so sign-off leaves it out to save a third of the
# bench. make jitter runs it.
# The runs take 2 ps steps. out_pp_ps read 2.782 ps at ss against 2.779 at 1.25 ps, and 3.277 against 3.264 ps with the
# hop capacitance fault, so the step error falls out of the peak-to-peak of the edge deviations.
jitter_step_ps=2
stop=$((100 + (settle + measured + 1) * period))
stage_source $((settle + measured + 2)) "$period" "$jitter_pp" "$jitter_mhz" > "$run_dir/jitter_source.inc"
clean_run=${JITTER_CLEAN:-0}
[[ "$clean_run" =~ ^[01]$ ]] || { echo "jitter: JITTER_CLEAN is 0 or 1, not $clean_run" >&2; exit 2; }
no_clean="JITTER_CLEAN=0"
[ "$wire_scale" = 1 ] || { clean_run=0; no_clean="wire_scale $wire_scale"; }
if (( clean_run )); then
  stage_source $((settle + measured + 2)) "$period" > "$run_dir/clean_source.inc"
  echo "jitter: running $((stop / 1000)) ns at band $null_band fine $null_fine, with and without input jitter"
  stage_run jittered "$stop" "$run_dir/jitter_source.inc" band="$null_band" fine="$null_fine" step="$jitter_step_ps" & jittered=$!
  stage_run clean "$stop" "$run_dir/clean_source.inc" band="$null_band" fine="$null_fine" step="$jitter_step_ps" & clean=$!
  wait $jittered || { wait $clean; exit 1; }
  wait $clean
  reference_table=$run_dir/clean/stage.dat
else
  echo "jitter: running $((stop / 1000)) ns at band $null_band fine $null_fine with input jitter alone ($no_clean)"
  stage_run jittered "$stop" "$run_dir/jitter_source.inc" band="$null_band" fine="$null_fine" step="$jitter_step_ps"
  reference_table=$run_dir/jittered/stage.dat
fi

# Measure whole jitter periods after the settling cycles
read -r from to < <(stage_window "$reference_table" 'v(next)' $((100 + settle * period)) "$period" "$measured") \
  || { echo "jitter: no far-end edge after the settling cycles" >&2; exit 1; }
read -r in_from in_to < <(stage_window "$run_dir/jittered/stage.dat" 'v(in)' $((100 + settle * period)) "$period" "$measured") \
  || { echo "jitter: no stage input edge after the settling cycles" >&2; exit 1; }
echo "jitter: far end measured from $from to $to ns, stage input from $in_from to $in_to ns"
in_line=$(stage_grid "$run_dir/jittered/stage.dat" 'v(in)' "$in_from" "$in_to" "$measured" in_pp_ps "$run_dir/in_grid.txt")
out_line=$(stage_grid "$run_dir/jittered/stage.dat" 'v(next)' "$from" "$to" "$measured" out_pp_ps "$run_dir/out_grid.txt")
in_pp=${in_line#* = }
out_pp=${out_line#* = }
pairs=("out_pp:$out_pp")
echo "# in_pp_ps = $in_pp"
if (( clean_run )); then
  self_line=$(stage_grid "$run_dir/clean/stage.dat" 'v(next)' "$from" "$to" "$measured" self_pp_ps "$run_dir/self_grid.txt")
  "$meas" edgediff --table "$run_dir/jittered/stage.dat" --reference "$run_dir/clean/stage.dat" --vdd "$vdd" \
    --signal 'v(next)' --from-ns "$from" --to-ns "$to" --name response_pp_ps > "$run_dir/response.txt"
  response_pp=$(sed -n 's/^response_pp_ps = //p' "$run_dir/response.txt")
  echo "# response_pp_ps = $response_pp"
  pairs+=("response_pp:$response_pp")
else
  self_line="# no clean run ($no_clean): self_pp_ps and response_pp_ps not measured"
fi

# Give the gain and the slope g' that it implies
# The edge difference of the two runs leaves out the stage's own pattern, so it gives the cleaner slope.
for pair in "${pairs[@]}"; do
  if figures=$("$meas" transfer --out-pp "${pair#*:}" --in-pp "$in_pp" --jitter-mhz "$jitter_mhz" --clock-mhz $((1000000 / period)) 2>&1); then
    sed "s/^/# ${pair%%:*} /" <<< "$figures"
  else
    echo "# ${pair%%:*} gain $(awk -v o="${pair#*:}" -v i="$in_pp" 'BEGIN { printf "%.3f", o / i }'), no slope below 1 gives it"
  fi
done

# Fit the sine at the jitter frequency at the stage input and the far end
# One polarity's line residual reads a 4 ps sine at 500 MHz as 3.73 to 4.46 ps with where the 16 edges fall, so the
# gain against frequency comes from the sine fit. The row keeps out_pp_ps.
stage_sine "$run_dir/jittered/stage.dat" 'v(in)' "$in_from" "$in_to" "$measured" "$jitter_mhz" sine_in \
  "$run_dir/in_sine.txt" | sed 's/^/# /'
stage_sine "$run_dir/jittered/stage.dat" 'v(next)' "$from" "$to" "$measured" "$jitter_mhz" sine_out \
  "$run_dir/out_sine.txt" | sed 's/^/# /'
worst_gain=""
for polarity in rising falling; do
  sine_in=$(sed -n "s/^sine_in_${polarity}_pp_ps = //p" "$run_dir/in_sine.txt")
  sine_out=$(sed -n "s/^sine_out_${polarity}_pp_ps = //p" "$run_dir/out_sine.txt")
  [ -n "$sine_in" ] && [ -n "$sine_out" ] || { echo "jitter: no $polarity sine amplitude" >&2; exit 1; }
  if figures=$("$meas" transfer --out-pp "$sine_out" --in-pp "$sine_in" --jitter-mhz "$jitter_mhz" \
      --clock-mhz $((1000000 / period)) 2>&1); then
    sed "s/^/# sine_$polarity /" <<< "$figures"
    gain=$(sed -n 's/^gain = //p' <<< "$figures")
  else
    gain=$(awk -v o="$sine_out" -v i="$sine_in" 'BEGIN { printf "%.3f", o / i }')
    echo "# sine_$polarity gain $gain, no slope below 1 gives it"
  fi
  if [ -z "$worst_gain" ] || awk -v a="$gain" -v b="$worst_gain" 'BEGIN { exit !(a > b) }'; then
    worst_gain=$gain
    worst_polarity=$polarity
  fi
done
echo "# sine gain = $worst_gain ($worst_polarity, the worse polarity, far end over stage input at $jitter_mhz MHz)"
stage_swing "$run_dir/jittered/stage.dat" "$from" "$to"

echo "$out_line"
echo "$self_line"
echo "# cpu_seconds $(cpu_seconds)"
