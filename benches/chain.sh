#!/usr/bin/env bash
# Chain bench, two-run split
set -euo pipefail
source "$(dirname "$0")/lib/env.sh"

period_ps=${PERIOD_PS:-250}
fit_cycles=14
settle_cycles=120
# Step the settling run's source first at cycle 20 and back at cycle 70
# Hop 4 comes within 0.1 ps of its final phase in 20 cycles from the zero start, and the model steps a settled chain.
first_step_cycle=20
lead_cycles=0
reference_cycles=10
# Time steps of the fit and reference runs, 200 a cycle at 4 GHz
fit_step_ps=1.25
reference_step_ps=1.25
step_ps=$(awk -v t="$period_ps" 'BEGIN { printf "%.3f", 0.3 * t / 2 }')
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
echo "chain: corner $corner, period $period_ps ps, steps of +-$step_ps ps, run folder $run_dir"

# Leave the reference run and the seeds out when SETTLE_ONLY=1, by hand only
settle_only=${SETTLE_ONLY:-0}
case $settle_only in
  0) ;;
  1) [ -z "${SIGNOFF_DIR:-}" ] || { echo "chain: SETTLE_ONLY is for runs by hand, not under signoff" >&2; exit 2; }
     echo "chain: SETTLE_ONLY=1, so the reference run and the mismatch seeds are not run" ;;
  *) echo "chain: SETTLE_ONLY is 0 or 1, not $settle_only" >&2; exit 2 ;;
esac

# Find the code at the detector null on one stage
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
find_null "$period_ps"
band=$null_band
fine=$null_fine
echo "# code band $band fine $fine"
cpu_pick=$(cpu_seconds)
echo "# cpu_seconds of the null search $cpu_pick"

# Check the stage's instance names, which the fit stage and the reference start copy
for instance in 'xinv in win sout' 'xline sout win winc' 'xpd sout winc sample_en late' \
                'xdiv sout clk_logic sample_en' 'xbuf sout out'; do
  grep -q "^$instance " "$root/spice/surf_stage.sp" || {
    echo "chain: spice/surf_stage.sp has no line '$instance ...', so the fit stage no longer copies it" >&2
    exit 1
  }
done

# Write the source edges from a start time, each edge a 20 ps ramp
# The 100 edges from the first step's cycle on are moved by the step, which is 0 in the fit and reference runs.
source_edges() {
  awk -v t="$period_ps" -v n="$1" -v step="$2" -v from="$3" -v first=$((2 * first_step_cycle)) 'BEGIN {
    printf "vclock clock 0 pwl(0 {%d*vdd}", (int((from - 100) / (t / 2)) % 2 == 0 && from > 100) ? 1 : 0
    for (k = 0; k < 2 * n; k++) {
      time = 100 + k * t / 2 + ((k >= first && k < first + 100) ? step : 0) - from
      if (time <= 0) continue
      printf "\n+ %.3fp {%d*vdd} %.3fp {%d*vdd}", time, k % 2, time + 20, 1 - k % 2
    }
    printf ")\n"
  }'
}

# Write the shared part of each parameter file
common_params() {
  local bit
  echo ".include $SIGNOFF_HEADER"
  echo ".include $1"
  echo ".include $root/spice/hop_wire.sp"
  for bit in 0 1 2; do echo ".param code_c$bit=$(( (band >> bit) & 1 ))"; done
  for bit in 0 1 2 3 4; do echo ".param code_f$bit=$(( (fine >> bit) & 1 ))"; done
}

# Run the fit stage
fit_stop=$((100 + fit_cycles * period_ps))
{
  common_params "$SIGNOFF_NETLIST"
  echo ".param fit_stop=${fit_stop}p fit_step=${fit_step_ps}p"
  source_edges $((fit_cycles + 1)) 0 0
} > "$run_dir/chain_fit.inc"
cp "$root/benches/chain_fit.sp" "$run_dir/"
echo "chain: fit run, one transistor stage for $fit_cycles cycles at band $band fine $fine"
run_deck chain_fit.sp
last_ps=$(awk 'END { printf "%d", $1 * 1e12 }' "$run_dir/chain_fit.dat")
(( last_ps >= fit_stop - 1 )) || { echo "chain: the fit run stopped at $last_ps ps of $fit_stop" >&2; exit 1; }

# Measure the stand-in values from the last four cycles, the divider's over ten
"$meas" standin --table "$run_dir/chain_fit.dat" --vdd "$vdd" --period-ps "$period_ps" \
  --sout xs1.sout --win xs1.win --winc xs1.winc --line-current 'i(v.xs1.vline)' --div-current 'i(v.xs1.vdiv)' \
  --clk-logic clk1 --sample-en xs1.sample_en --stage-in hop0 --stage-out hop1 \
  --from-ns "$(calc "(100 + ($fit_cycles - 4) * $period_ps) / 1000")" \
  --div-from-ns "$(calc "(100 + 4 * $period_ps) / 1000")" > "$run_dir/standin.txt"
sed 's/^/# fit: /' "$run_dir/standin.txt"
fitted() { sed -n "s/^$1 = //p" "$run_dir/standin.txt"; }

# Check that the fit stage has settled, since the reference start copies its state
awk -v drift="$(fitted stage_drift_ps)" 'BEGIN { if (!(drift <= 0.5 && drift >= -0.5)) {
  print "chain: the fit stage still drifts by " drift " ps over its last cycles" > "/dev/stderr"; exit 1 } }'

# Check that every stand-in stage has time left for its own delay
awk -v w="$(fitted line_win_rise_ps)" -v x="$(fitted line_win_fall_ps)" -v wc="$(fitted line_winc_rise_ps)" \
    -v xc="$(fitted line_winc_fall_ps)" -v dr="$(fitted line_d_rise_ps)" -v df="$(fitted line_d_fall_ps)" \
    -v tr="$(fitted line_tauc_rise_ps)" -v tf="$(fitted line_tauc_fall_ps)" -v s="$(fitted div_slew_ps)" \
    -v lr="$(fitted div_logic_rise_ps)" -v lf="$(fitted div_logic_fall_ps)" -v er="$(fitted div_en_rise_ps)" \
    -v ef="$(fitted div_en_fall_ps)" 'BEGIN {
  least = 0.5
  split(sprintf("%f %f %f %f %f %f %f %f", dr - 0.7989 * w, df - 0.7989 * x, tr + 0.7989 * (w - wc),
                tf + 0.7989 * (x - xc), lr - 0.7989 * s, lf - 0.7989 * s, er - 0.7989 * s, ef - 0.7989 * s), d)
  for (i = 1; i <= 8; i++) if (!(d[i] >= least)) { print "chain: stand-in stage " i " has " d[i] " ps" > "/dev/stderr"; exit 1 }
}'

# Write the fitted values as the stand-ins' parameters
units=$((24 * band + fine))
{
  printf '.param line_d_rise=%sp line_d_fall=%sp line_units=%d line_step=0 line_cell=24\n' \
    "$(fitted line_d_rise_ps)" "$(fitted line_d_fall_ps)" "$units"
  printf '.param line_tauc_rise=%sp line_tauc_fall=%sp line_cin=%sf\n' \
    "$(fitted line_tauc_rise_ps)" "$(fitted line_tauc_fall_ps)" "$(fitted line_cin_ff)"
  printf '.param line_win_rise=%sp line_win_fall=%sp line_winc_rise=%sp line_winc_fall=%sp\n' \
    "$(fitted line_win_rise_ps)" "$(fitted line_win_fall_ps)" "$(fitted line_winc_rise_ps)" "$(fitted line_winc_fall_ps)"
  printf '.param div_logic_rise=%sp div_logic_fall=%sp div_en_rise=%sp div_en_fall=%sp div_slew=%sp div_cin=%sf\n' \
    "$(fitted div_logic_rise_ps)" "$(fitted div_logic_fall_ps)" "$(fitted div_en_rise_ps)" \
    "$(fitted div_en_fall_ps)" "$(fitted div_slew_ps)" "$(fitted div_cin_ff)"
} > "$run_dir/stand_in.inc"
cpu_fit=$(cpu_seconds)

# Collect the settling run's blocks, transistors from the netlist and the fitted stand-ins
settle_netlist=$run_dir/settle_cells.spice
: > "$settle_netlist"
for name in surf_inv bbpd hop_buffer; do
  awk -v name="$name" '
    tolower($1) == ".subckt" && tolower($2) == name { keep = 1 }
    keep { print }
    keep && tolower($1) ~ /^\.ends/ { keep = 0; found = 1 }
    END { exit !found }' "$SIGNOFF_NETLIST" >> "$settle_netlist" \
    || { echo "chain: $name is missing from $SIGNOFF_NETLIST" >&2; exit 1; }
done
cat "$root/spice/behavioural/delay_line.sp" "$root/spice/behavioural/div8.sp" >> "$settle_netlist"

# Leave the detector's hold latch out of the settling run
# Nothing there reads late, and the latch hangs on the comparator only through the buffer gates at ia and ib. It took
# a third of the run's CPU, and leaving it out moved no hop phase by more than 0.02 ps at tt.
awk -v latch='late lateb sp1 sp3 sn1 sn3' -v feed='ia ib sample_en vdd vss' '
  BEGIN { split(latch, names); for (i in names) net[names[i]] = 1; split(feed, names); for (i in names) input[names[i]] = 1 }
  tolower($1) == ".subckt" { inside = tolower($2) == "bbpd" }
  /^\+/ && skipping { next }
  { skipping = 0 }
  inside && tolower($1) !~ /^\.(subckt|ends)/ && $1 !~ /^\*/ {
    terminals = tolower(substr($1, 1, 1)) == "n" ? 4 : 2
    hit = 0
    for (i = 2; i <= terminals + 1; i++) hit += net[$i] ? 1 : 0
    if (hit) {
      for (i = 2; i <= terminals + 1; i++) if (!net[$i] && !input[$i]) {
        print "chain: the hold latch device " $1 " of bbpd reaches " $i ", so it cannot be left out" > "/dev/stderr"; bad = 1
      }
      dropped++
      skipping = 1
      next
    }
  }
  { print }
  END { if (bad || !dropped) { if (!bad) print "chain: bbpd has no hold latch on late to leave out" > "/dev/stderr"; exit 1 } }
' "$settle_netlist" > "$settle_netlist.tmp" && mv "$settle_netlist.tmp" "$settle_netlist" || exit 1

# Write the settling run
settle_stop=$((100 + settle_cycles * period_ps + period_ps / 2))
{
  common_params "$settle_netlist"
  echo ".include $root/spice/surf_stage.sp"
  echo ".include $root/spice/surf_chain.sp"
  echo ".include stand_in.inc"
  echo ".param settle_stop=${settle_stop}p first_step_cycle=$first_step_cycle"
  source_edges $((settle_cycles + 3)) "$step_ps" 0
} > "$run_dir/chain_settle.inc"
cp "$root/benches/chain_settle.sp" "$run_dir/"

# Start the reference run from the fit stage's state
# Stage k sees the fit stage's input delayed by k - 1 stage delays less half a period each, because every
# stage inverts, so its state is the fit stage's at that much earlier in the last fitted cycle.
start_ps=$(calc "100 + ($fit_cycles - 1) * $period_ps + 72.5")
stage_ps=$(fitted stage_delay_ps)
echo "chain: reference start at $start_ps ps of the fit run, stage delay $stage_ps ps"
{
  "$meas" state --table "$run_dir/chain_fit.dat" --at-ps "$start_ps" \
    --rename 'xsource.=xsource.,src=src,xhop0.=xhop0.,hop0=hop0'
  for k in 1 2 3 4; do
    at_ps=$(awk -v t0="$start_ps" -v d="$stage_ps" -v t="$period_ps" -v k="$k" 'BEGIN {
      shift = (k - 1) * (d - t / 2); shift -= t * int(shift / t); if (shift < 0) shift += t
      printf "%.3f", t0 - shift }')
    far=xchain.hop$k
    (( k == 4 )) && far=hop4
    rename="xs1.line_in=-,xs1.div_in=-,xs1.=xchain.xs$k.,out1=xchain.out$k,xhop1.=xchain.xhop$k.,hop1=$far"
    rename+=",late1=late$k,clk1=clk$k"
    (( k == 4 )) && rename+=",xnext.=xreceiver.,next=rxout"
    "$meas" state --table "$run_dir/chain_fit.dat" --at-ps "$at_ps" --rename "$rename"
  done
} > "$run_dir/reference_start.inc"
echo "chain: $(grep -c '^\.ic' "$run_dir/reference_start.inc") nodes set for the reference start"
rm -f "$run_dir/chain_fit.dat"

reference_stop=$(calc "($lead_cycles + $reference_cycles + 0.75) * $period_ps")
{
  common_params "$SIGNOFF_NETLIST"
  echo ".include $root/spice/surf_stage.sp"
  echo ".include $root/spice/surf_chain.sp"
  echo ".include reference_start.inc"
  echo ".param reference_stop=${reference_stop}p"
  echo ".param reference_step=${reference_step_ps}p"
  source_edges $((fit_cycles + lead_cycles + reference_cycles + 3)) 0 "$start_ps"
} > "$run_dir/chain_reference.inc"
cp "$root/benches/chain_reference.sp" "$run_dir/"

# Run the settling run, again at 0.5 ps steps when 1 ps stops on a time step too small
# At ff the stand-ins' line met that at 17 ns on the line of commit 94a5f74, where 0.5 ps ran through.
settle_run() {
  run_deck chain_settle.sp && return 0
  grep -q 'Timestep too small' "$run_dir/chain_settle.log" || return 1
  echo "chain: time step too small in the settling run, running it again with 0.5 ps steps"
  mv "$run_dir/chain_settle.log" "$run_dir/chain_settle_1ps.log"
  sed -i 's/^\.tran 1p {settle_stop} 0 1p uic$/.tran 0.5p {settle_stop} 0 0.5p uic/' "$run_dir/chain_settle.sp"
  grep -q '^\.tran 0\.5p' "$run_dir/chain_settle.sp" || { echo "chain: no .tran line to halve in chain_settle.sp" >&2; return 1; }
  run_deck chain_settle.sp
}

# Run both, side by side
runs=settle:$settle_stop
if (( settle_only )); then
  echo "chain: settling run, $settle_cycles cycles"
  settle_run
else
  echo "chain: settling run, $settle_cycles cycles, and reference run, $lead_cycles + $reference_cycles cycles"
  settle_run &
  settle_pid=$!
  run_deck chain_reference.sp &
  reference_pid=$!
  wait "$settle_pid" || { wait "$reference_pid" || true; exit 1; }
  wait "$reference_pid" || exit 1
  runs+=" reference:$reference_stop"
fi
for run in $runs; do
  name=${run%%:*}
  stop=${run#*:}
  awk -v stop="$stop" -v name="$name" 'END { if ($1 * 1e12 < stop - 1) {
    printf "chain: the %s run stopped at %.1f ps of %s\n", name, $1 * 1e12, stop > "/dev/stderr"; exit 1 } }' \
    "$run_dir/chain_$name.dat"
done

# Measure
list() { local out=() k; for k in 1 2 3 4; do out+=("${1//K/$k}"); done; local IFS=,; echo "${out[*]}"; }
hops="$(list 'v(xchain.hopK)' | sed 's/v(xchain.hop4)/v(hop4)/')"
# Start each step a quarter period before the first stepped rising crossing at src
# A fixed time misplaces the last late edge before the early step, which crosses at src after the hop driver.
step_times=$("$meas" edges --table "$run_dir/chain_settle.dat" --vdd "$vdd" --signal 'v(src)' --edge rising \
  | awk -v t="$period_ps" -v first=$((first_step_cycle + 1)) '
    NR == first || NR == first + 50 { printf "%s%.6f", (NR > first ? "," : ""), ($2 * 1e12 - t / 4) / 1000 }')
"$meas" settle --table "$run_dir/chain_settle.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
  --hop "$hops" --step-times-ns "$step_times" --steps-ps "$step_ps,-$step_ps" \
  --phase-out "$run_dir/settle_phase.txt" > "$run_dir/settle.txt"
grep '^#' "$run_dir/settle.txt" | sed 's/^# /# settling: /'
echo "# settle_cycles from the settling run (behavioural delay_line and div8 fitted at this corner)"
grep '^settle_cycles = ' "$run_dir/settle.txt"

if (( ! settle_only )); then
  "$meas" reference --table "$run_dir/chain_reference.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
    --hop "$hops" --sout "$(list 'v(xchain.xsK.sout)')" --winc "$(list 'v(xchain.xsK.winc)')" \
    --late "$(list 'v(lateK)')" --sample-en "$(list 'v(xchain.xsK.sample_en)')" --supply 'i(vchain)' \
    --from-ns "$(calc "$lead_cycles * $period_ps / 1000")" --cycles "$reference_cycles" > "$run_dir/reference.txt"

  grep '^#' "$run_dir/reference.txt" | sed 's/^# /# reference: /'
  echo "# hops_locked from the reference run (whole transistor chain, $reference_cycles cycles started in lock)"
  grep '^hops_locked = ' "$run_dir/reference.txt"
  echo "# static_error_ps from the reference run (mean detector error of the worst hop over $reference_cycles cycles)"
  grep '^static_error_ps = ' "$run_dir/reference.txt"
  echo "# power_mw from the reference run (last 8 cycles, source and hop 0 excluded)"
  grep '^power_mw = ' "$run_dir/reference.txt"

  # Measure the far-end edge time and swing of each hop and of sout, reference run
  # The window leaves out the start from the fit state and the edges cut by the end of the run.
  swing_from_ns=$(calc "($lead_cycles + 0.5) * $period_ps / 1000")
  swing_to_ns=$(calc "($lead_cycles + $reference_cycles) * $period_ps / 1000")
  swing_names=(hop0 hop1 hop2 hop3 hop4 sout1 sout2 sout3 sout4)
  sout_list=$(list 'v(xchain.xsK.sout)')
  swing_signals=("v(hop0)" ${hops//,/ } ${sout_list//,/ })
  for k in "${!swing_names[@]}"; do
    "$meas" swing --table "$run_dir/chain_reference.dat" --vdd "$vdd" --signal "${swing_signals[k]}" \
      --from-ns "$swing_from_ns" --to-ns "$swing_to_ns" --name "${swing_names[k]}" \
      || { echo "chain: swing of ${swing_signals[k]} failed" >&2; exit 1; }
  done
else
  echo "# SETTLE_ONLY=1: hops_locked, static_error_ps, power_mw and the swings not run"
fi

cpu_runs=$(cpu_seconds)

# Compare the model with the settling run
# The model is characterised at the code in use and the corner's own temperature, and runs the same two steps with
# the code held. With every wire capacitance doubled no row reads the comparison, so it is left out to save CPU.
if [ "$wire_scale" = 1 ]; then
  source "$root/benches/lib/characterise.sh"
  source "$root/benches/lib/agreement.sh"
  agreement_tables model_tables "$band" "$fine" "$period_ps"
  agreement_compare "$run_dir/model_tables/tables" "$band" "$fine" "$period_ps" $((settle_cycles + 2)) \
    "$run_dir/settle_phase.txt" "$run_dir/model_steps.txt" "$first_step_cycle,$((first_step_cycle + 50))" \
    > "$run_dir/agreement.txt"
  grep '^#' "$run_dir/agreement.txt" | sed 's/^# /# model against settling run: /'
  echo "# model_error_pct from the model (characterised at band $band fine $fine) against the settling run's hop phases"
  grep '^model_error_pct = ' "$run_dir/agreement.txt"
else
  echo "# wire_scale $wire_scale: the model's comparison with the settling run not run"
fi
cpu_model=$(cpu_seconds)

# Repeat the detector offset over the mismatch seeds, on the slopes of the held code's g(s) sweep at its flip
# The seeds run the detector alone, so they need the characterisation above. No row reads them with every wire
# capacitance doubled.
if (( settle_only )); then
  echo "# SETTLE_ONLY=1: mismatch seeds not run"
elif [ "$wire_scale" = 1 ]; then
  # Take the detector less its hold latch from the settling run's cells, and sweep e in 0.6 ps steps over +-4.8 ps
  # At ss the seeds read within 0.002 ps without the latch, and their sigma 0.008 ps higher in the coarser sweep,
  # which together cut the seeds' CPU from 139 to 35 s.
  awk 'tolower($1) == ".subckt" && tolower($2) == "bbpd" { keep = 1 } keep { print } keep && tolower($1) ~ /^\.ends/ { exit }' \
    "$settle_netlist" > "$run_dir/seed_cells.spice"
  grep -qi '^\.ends' "$run_dir/seed_cells.spice" || { echo "chain: no bbpd in $settle_netlist" >&2; exit 1; }
  echo "chain: ${SEEDS:-20} mismatch seeds of the detector alone, mc=1, on the slopes of $run_dir/model_tables_gs/flip.txt"
  SIGNOFF_NETLIST=$run_dir/seed_cells.spice SEED_SPAN_PS=4.8 SEED_STEP_PS=0.6 \
    offset_mismatch "$run_dir/model_tables_gs/flip.txt" "$period_ps" || { echo "chain: the mismatch seeds failed" >&2; exit 1; }
  "$meas" mismatch --reference "$run_dir/reference.txt" --values "$run_dir/pd_seeds.txt" > "$run_dir/mismatch.txt" \
    || { echo "chain: the static error under mismatch was not measured" >&2; exit 1; }
  grep '^#' "$run_dir/mismatch.txt" | sed 's/^# /# mismatch: /'
  echo "# offset_mean_ps and offset_sigma_ps from 20 seeds of the detector alone, driven to the held code's slopes"
  grep '^offset_mean_ps = \|^offset_sigma_ps = ' "$run_dir/mismatch.txt"
  echo "# static_error_3sigma_ps from the reference run's worst hop and 3 sigma of the seeds"
  grep '^static_error_3sigma_ps = ' "$run_dir/mismatch.txt"
else
  echo "# wire_scale $wire_scale: mismatch seeds not run"
fi

# Report the CPU time of each part and of the whole bench
cpu_all=$(cpu_seconds)
echo "# cpu_seconds of the fit run $((cpu_fit - cpu_pick))"
echo "# cpu_seconds of the settling and reference runs $((cpu_runs - cpu_fit))"
echo "# cpu_seconds of the model characterisation and comparison $((cpu_model - cpu_runs))"
echo "# cpu_seconds of the mismatch seeds $((cpu_all - cpu_model))"
echo "# cpu_seconds $cpu_all"
