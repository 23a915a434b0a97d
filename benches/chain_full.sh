#!/usr/bin/env bash
# Whole transistor chain, both phase steps
set -euo pipefail
source "$(dirname "$0")/lib/env.sh"

period_ps=${PERIOD_PS:-250}
lead_cycles=40
cycles=$((lead_cycles + 100))
step_ps=$(awk -v t="$period_ps" 'BEGIN { printf "%.3f", 0.3 * t / 2 }')
echo "chain: corner $corner, period $period_ps ps, steps of +-$step_ps ps, run folder $run_dir"

# Characterise the blocks at this corner and pick the code
source "$root/benches/lib/characterise.sh"
characterise surf
s_lo=$(figure surf s_lo_ps)
s_hi=$(figure surf s_hi_ps)
echo "chain: surfing interval $s_lo to $s_hi ps"

# Find the code at the detector null on one stage, as the split chain bench does
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
find_null "$period_ps"
band=$null_band
fine=$null_fine
echo "# code band $band fine $fine"

# Write the source edges with the two phase steps
# The first step comes 40 cycles after the start from zero, because at cycle 10 hop 4 was still about 5 ps from its
# final phase. The measurement prints hop 4's drift over the cycles before the step, so every run shows it settled.
edges=$(awk -v t="$period_ps" -v n="$((cycles + 3))" -v step="$step_ps" -v lead="$lead_cycles" 'BEGIN {
  level = 0
  for (k = 0; k < 2 * n; k++) {
    shift = (k >= 2 * lead && k < 2 * lead + 100) ? step : 0
    time = 100 + k * t / 2 + shift
    printf "+ %.3fp %d %.3fp %d\n", time, level, time + 20, 1 - level
    level = 1 - level
  }
}')
step_times_ns=$(awk -v t="$period_ps" -v lead="$lead_cycles" 'BEGIN {
  printf "%.4f,%.4f", (100 + lead * t - t / 4) / 1000, (100 + (lead + 50) * t - t / 4) / 1000
}')
stop_ps=$(awk -v t="$period_ps" -v n="$cycles" 'BEGIN { printf "%d", 100 + n * t + t / 2 }')

# Tie each code pin to a rail
codes=""
for stage in 1 2 3 4; do
  for bit in 0 1 2; do codes+=" $([ $(( (band >> bit) & 1 )) = 1 ] && echo hi || echo 0)"; done
  for bit in 0 1 2 3 4; do codes+=" $([ $(( (fine >> bit) & 1 )) = 1 ] && echo hi || echo 0)"; done
done

cat > "$run_dir/chain.sp" <<DECK
crasurf four-hop chain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/hop_wire.sp
.include $root/spice/surf_stage.sp
.include $root/spice/surf_chain.sp
.options method=trap rshunt=1e10

* Supplies, source and receiver apart from the chain
vchain vdd 0 {vdd}
vsource vsrc 0 {vdd}
vreceive vrx 0 {vdd}
vcode hi 0 {vdd}

* Source with real edges through a hop driver and hop 0
vclock clock 0 pwl(0 0
$(echo "$edges" | sed 's/ \([01]\)\b/ {\1*vdd}/g'))
xsource clock src vsrc 0 hop_buffer
xhop0 src hop0 hop_wire

xchain hop0 hop4$codes late1 late2 late3 late4 clk1 clk2 clk3 clk4 vdd 0 surf_chain

* Receiver
xreceiver hop4 rxout vrx 0 hop_buffer

.tran 1p ${stop_ps}p 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.dat v(src) v(hop0) v(xchain.hop1) v(xchain.hop2) v(xchain.hop3) v(hop4)
+ v(xchain.xs1.win) v(xchain.xs2.win) v(xchain.xs3.win) v(xchain.xs4.win)
+ v(xchain.xs1.sout) v(xchain.xs2.sout) v(xchain.xs3.sout) v(xchain.xs4.sout)
+ v(xchain.xs1.winc) v(xchain.xs2.winc) v(xchain.xs3.winc) v(xchain.xs4.winc)
+ v(late1) v(late2) v(late3) v(late4)
+ v(xchain.xs1.sample_en) v(xchain.xs2.sample_en) v(xchain.xs3.sample_en) v(xchain.xs4.sample_en)
+ i(vchain)
.endc
.end
DECK

# Run the chain
echo "chain: running $cycles cycles of the transistor chain"
started=$SECONDS
run_deck chain.sp
echo "# chain run: $((SECONDS - started)) s wall"

# Check that the run reached its end time, since ngspice can stop early on ASAP7 with exit code 0
awk -v stop="$stop_ps" 'NR > 1 && NF { last = $1 } END { exit !(last * 1e12 >= stop - 1) }' "$run_dir/chain.dat" \
  || { echo "chain: chain.dat ends before ${stop_ps} ps" >&2; exit 1; }

# Measure
list() { local out=() k; for k in 1 2 3 4; do out+=("${1//K/$k}"); done; local IFS=,; echo "${out[*]}"; }
"$meas" chain --table "$run_dir/chain.dat" --vdd "$vdd" --period-ps "$period_ps" --source 'v(src)' \
  --hop "$(list 'v(xchain.hopK)' | sed 's/v(xchain.hop4)/v(hop4)/')" \
  --stage-in "v(hop0),$(list 'v(xchain.hopK)' | cut -d, -f1-3)" \
  --win "$(list 'v(xchain.xsK.win)')" --sout "$(list 'v(xchain.xsK.sout)')" --winc "$(list 'v(xchain.xsK.winc)')" \
  --late "$(list 'v(lateK)')" --sample-en "$(list 'v(xchain.xsK.sample_en)')" --supply 'i(vchain)' \
  --step-times-ns "$step_times_ns" --steps-ps "$step_ps,-$step_ps" --s-lo "$s_lo" --s-hi "$s_hi"

# Report the CPU time of the whole bench
echo "# cpu_seconds $(cpu_seconds)"
