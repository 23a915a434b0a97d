#!/bin/bash
# Behavioural chain bench
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
set -e

blocks="surf_inv delay_line bbpd div8 hop_buffer"
swap=${SWAP:-}
period=250
cycles=140
step_cycle=40
return_cycle=90
step_ps=$(awk -v t=$period 'BEGIN { print 0.3 * t / 2 }')
start_ps=1000
settle_ps=800
tail_cycles=3
stop_ps=$((start_ps + (cycles + tail_cycles) * period - period / 4))
echo "behavioural: corner $corner, run folder $run_dir"

# Check the swap list
for name in $swap; do
  case " $blocks " in
    *" $name "*) ;;
    *) echo "behavioural: $name in SWAP is not a leaf block ($blocks)" >&2; exit 2 ;;
  esac
  [ -f "$root/spice/$name.sp" ] || { echo "behavioural: SWAP names $name but spice/$name.sp is missing" >&2; exit 2; }
done

# Collect the leaf blocks and the levels above them
SIGNOFF_NETLIST=$run_dir/behavioural.spice
: > "$SIGNOFF_NETLIST"
for name in $blocks; do
  if [[ " $swap " == *" $name "* ]]; then
    echo "behavioural: $name from spice/$name.sp (transistors)"
    cat "$root/spice/$name.sp" >> "$SIGNOFF_NETLIST"
  else
    cat "$root/spice/behavioural/$name.sp" >> "$SIGNOFF_NETLIST"
  fi
done
cat "$root/spice/behavioural/defaults.sp" >> "$SIGNOFF_NETLIST"
for name in hop_wire surf_stage surf_chain; do
  [ -f "$root/spice/$name.sp" ] || { echo "behavioural: spice/$name.sp is missing" >&2; exit 1; }
  cat "$root/spice/$name.sp" >> "$SIGNOFF_NETLIST"
done

# Write the code bits of one stage as supply nets
code_nets() {
  local bit nets=""
  for bit in 0 1 2; do nets+=" $( (( ($1 >> bit) & 1 )) && echo vdd || echo 0)"; done
  for bit in 0 1 2 3 4; do nets+=" $( (( ($2 >> bit) & 1 )) && echo vdd || echo 0)"; done
  echo "$nets"
}

# Pick the code whose D + D/6 is half a period on the stand-in line
# The stand-in's own D at all loads off and step are read from its defaults, so the code follows any edit there.
stand_in_code() {
  local d0 line_step
  read -r d0 line_step < <(sed -n 's/^\.param line_d_rise=\([^ ]*\) .* line_step=\([^ ]*\) .*/\1 \2/p' \
    "$root/spice/behavioural/defaults.sp")
  [ -n "${d0:-}" ] && [ -n "${line_step:-}" ] || { echo "behavioural: no d0 or step on the stand-in line" >&2; return 1; }
  awk -v t=$period -v d0=$d0 -v s=$line_step 'BEGIN {
    units = int((6 / 7 * t / 2 * 1e-12 - d0) / s + 0.5)
    if (units < 0) units = 0
    coarse = int(units / 16); if (coarse > 7) coarse = 7
    fine = units - 16 * coarse; if (fine > 31) fine = 31
    print coarse, fine }'
}

# Pick the code whose D + tau_c is half a period on the transistor line
# Every band is run at fine 0 and 31 in one deck, D is the mean of both edges, and fine is interpolated in the
# first band that reaches half a period, as the band search would stop there.
transistor_code() {
  local band fine probes=""
  {
    echo "* Delay line code search"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options method=trap"
    echo "vsupply vdd 0 {vdd}"
    echo "vedge in 0 pwl(0 0 190p 0 210p {vdd} 590p {vdd} 610p 0)"
    for band in 0 1 2 3 4 5 6 7; do
      for fine in 0 31; do
        echo "xline${band}_$fine in win${band}_$fine winc${band}_$fine$(code_nets $band $fine) vdd 0 delay_line"
        echo "Cwin${band}_$fine win${band}_$fine 0 0.5f"
        echo "Cwinc${band}_$fine winc${band}_$fine 0 0.5f"
        probes+=" v(win${band}_$fine) v(winc${band}_$fine)"
      done
    done
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p 1100p 0 0.5p"
    echo "wrdata line_search.dat v(in)$probes"
    echo ".endc"
    echo ".end"
  } > "$run_dir/line_search.sp"
  run_deck line_search.sp || return 1
  awk -v vdd=$vdd -v t=$period '
    NR == 1 { next }
    {
      for (c = 2; c <= NF; c++) {
        if (NR > 2 && (last[c] - vdd / 2) * ($c - vdd / 2) < 0) {
          k = ++count[c]
          when[c, k] = (tp + (vdd / 2 - last[c]) / ($c - last[c]) * ($1 - tp)) * 1e12
        }
        last[c] = $c
      }
      tp = $1
    }
    END {
      if (count[2] != 2) { print "behavioural: line search source has " count[2] " edges" > "/dev/stderr"; exit 1 }
      for (j = 0; j < 16; j++) {
        win = 3 + 2 * j; winc = win + 1
        if (count[win] != 2 || count[winc] != 2) {
          print "behavioural: line search instance " j " did not pass both edges" > "/dev/stderr"; exit 1
        }
        loop[j] = (when[win, 1] - when[2, 1] + when[win, 2] - when[2, 2]) / 2 + when[winc, 2] - when[win, 2]
        printf "behavioural: band %d fine %2d gives D + tau_c = %.1f ps\n", int(j / 2), 31 * (j % 2), loop[j] > "/dev/stderr"
      }
      for (band = 0; band < 8; band++) {
        low = loop[2 * band]; high = loop[2 * band + 1]
        if (high < t / 2 && band < 7) continue
        fine = int((t / 2 - low) / (high - low) * 31 + 0.5)
        if (fine < 0) fine = 0
        if (fine > 31) fine = 31
        print band, fine
        exit 0
      }
    }' "$run_dir/line_search.dat"
}

if [[ " $swap " == *" delay_line "* ]]; then
  echo "behavioural: searching the code on the transistor line"
  read -r coarse fine < <(transistor_code) || true
else
  read -r coarse fine < <(stand_in_code) || true
fi
coarse=${COARSE:-${coarse:-}}
fine=${FINE:-${fine:-}}
[ -n "$coarse" ] && [ -n "$fine" ] || { echo "behavioural: no held code" >&2; exit 1; }
echo "behavioural: codes held at band $coarse, fine $fine"

chain_codes=""
for k in 1 2 3 4; do chain_codes+=$(code_nets $coarse $fine); done

# Take the surfing interval from the stand-in, or measure it on the transistor inverter
if [[ " $swap " == *" surf_inv "* ]]; then
  if [ -z "${S_LO_PS:-}" ] || [ -z "${S_HI_PS:-}" ]; then
    echo "behavioural: measuring the surfing interval with benches/surf.sh"
    mkdir -p "$run_dir/surf"
    cp "$run_dir/.spiceinit" "$run_dir/surf/" 2>/dev/null || true
    env -u SIGNOFF_DIR RUN_DIR="$run_dir/surf" bash "$root/benches/surf.sh" > "$run_dir/surf.log" 2>&1 \
      || { echo "behavioural: benches/surf.sh failed, see $run_dir/surf.log" >&2; exit 1; }
    S_LO_PS=$(sed -n 's/^s_lo_ps = //p' "$run_dir/surf.log")
    S_HI_PS=$(sed -n 's/^s_hi_ps = //p' "$run_dir/surf.log")
  fi
  s_lo=${S_LO_PS:-}; s_hi=${S_HI_PS:-}
else
  read -r s_lo s_hi < <(sed -n 's/^\.subckt surf_inv .* fast=\([^ ]*\) slope=\([^ ]*\).*/\1 \2/p' \
    "$root/spice/behavioural/surf_inv.sp" | awk '{ printf "%.2f 0\n", -$1 / $2 * 1e12 }')
fi
[ -n "${s_lo:-}" ] && [ -n "${s_hi:-}" ] || { echo "behavioural: no surfing interval" >&2; exit 1; }
echo "behavioural: surfing interval of s from $s_lo to $s_hi ps"

# Write the source edges with both phase steps
# The source runs on past the last measured cycle, because a stopped source leaves each stage one winc edge with
# no sout edge to compare.
source_pwl=$(awk -v t=$period -v n=$((cycles + tail_cycles)) -v t0=$start_ps -v a=$step_cycle -v b=$return_cycle -v step=$step_ps \
                 -v vdd=$vdd 'BEGIN {
  printf "0 0"
  for (edge = 0; edge < 2 * n; edge++) {
    at = t0 + edge * t / 2 + (edge >= 2 * a && edge < 2 * b ? step : 0)
    from = edge % 2 ? vdd : 0
    printf " %.3fp %g %.3fp %g", at - 7.5, from, at + 7.5, vdd - from
  }
}')

# Write the deck
hop_nodes="src xchain.hop1 xchain.hop2 xchain.hop3 hop4"
probes="v(clk)"
for node in $hop_nodes; do probes+=" v($node)"; done
for k in 1 2 3 4; do probes+=" v(xchain.xs$k.sout)"; done
for k in 1 2 3 4; do probes+=" v(xchain.xs$k.winc)"; done
for k in 1 2 3 4; do probes+=" v(xchain.xs$k.win) v(late$k) v(xchain.xs$k.sample_en)"; done
probes+=" i(vsupply) i(vsource)"
cat > "$run_dir/behavioural.sp" <<DECK
* Behavioural four-hop chain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap

* Supply the chain apart from the source and receiver
vsupply vdd 0 {vdd}
vsource vsource 0 {vdd}
vclk clk 0 pwl($source_pwl)

* Source inverter and hop 0
Nsourcen near clk 0 0 nmos_lvt l=20n nfin=16 $ drives hop 0 like a hop buffer
Nsourcep near clk vsource vsource pmos_lvt l=20n nfin=16 $ same as sourcen
xhop0 near src hop_wire

xchain src hop4$chain_codes late1 late2 late3 late4 clk1 clk2 clk3 clk4 vdd 0 surf_chain

* Receiver at the end of hop 4
Nreceivern sink hop4 0 0 nmos_lvt l=20n nfin=4 $ a stage input
Nreceiverp sink hop4 vsource vsource pmos_lvt l=20n nfin=4 $ same as receivern
Csink sink 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start from all nodes at zero, because the latches have no unique operating point and a mixed deck's op can fail.
* The table begins once that start has died out, so every node's first crossing is a source edge.
tran 0.5p ${stop_ps}p ${settle_ps}p 0.5p uic
wrdata chain.dat $probes
.endc
.end
DECK

echo "behavioural: running ${cycles} cycles at $((1000000 / period)) MHz"
run_deck behavioural.sp

# List the probed columns of each kind
columns() {
  local k list=""
  for k in 1 2 3 4; do list+="${list:+,}$(printf "$1" $k)"; done
  echo "$list"
}

# Measure with crasurf-meas when it is built, else settle and detector error here as well
meas=$root/build/bin/crasurf-meas
full=1
[ -x "$meas" ] && full=0
echo "behavioural: extracting hop phases from chain.dat"
awk -v full=$full -v vdd=$vdd -v stop=$stop_ps -v t=$period -v n=$cycles -v extra=$tail_cycles -v a=$step_cycle -v b=$return_cycle '
  NR == 1 { next }
  {
    for (c = 2; c <= NF; c++) {
      v = $c
      if (NR > 2) {
        p = last[c]
        if ((p < vdd / 2 && v >= vdd / 2) || (p > vdd / 2 && v <= vdd / 2)) {
          k = ++count[c]
          when[c, k] = (tp + (vdd / 2 - p) / (v - p) * ($1 - tp)) * 1e12
          rise[c, k] = v > p
        }
      }
      last[c] = v
    }
    tp = $1
  }
  function fail(message) { print "behavioural: " message > "/dev/stderr"; exit 1 }
  function mean_phase(c, first, final, parity,   k, sum, m) {
    for (k = first; k <= final; k++) if (k % 2 == parity) { sum += when[c, k] - when[2, k]; m++ }
    return sum / m
  }
  END {
    if (tp * 1e12 < stop - 1) fail(sprintf("run stopped at %.1f ps of %d ps", tp * 1e12, stop))
    if (count[2] != 2 * (n + extra)) fail("source has " count[2] " crossings, " 2 * (n + extra) " expected")

    # Check each hop edge for edge, less the source edges still in flight at the end
    # A runt drops two crossings, so a difference of one is only an edge at the boundary.
    following = 0
    for (hop = 0; hop <= 4; hop++) {
      c = 3 + hop
      flight = 0
      for (k = 1; k <= count[2]; k++) if (when[2, k] > tp * 1e12 - (when[c, 1] - when[2, 1])) flight++
      ok = count[c] >= 1 && (count[c] - count[2] + flight) ^ 2 <= 1
      follows[hop] = ok
      following += ok
      printf "hop%d_edges = %d\nhop%d_follows = %d\n", hop, count[c], hop, ok
    }
    printf "hops_following = %d\n", following - follows[0]

    # Report final phases and hop 4 settling per segment and polarity
    segments[1] = 2 * a + 1; ends[1] = 2 * b
    segments[2] = 2 * b + 1; ends[2] = 2 * n
    for (hop = 0; hop <= 4; hop++) {
      if (!follows[hop]) continue
      c = 3 + hop
      for (parity = 0; parity < 2; parity++) {
        label = rise[c, ends[2] - 1 + parity] ? "rise" : "fall"
        printf "hop%d_phase_%s_ps = %.2f\n", hop, label, mean_phase(c, ends[2] - 31, ends[2], (ends[2] - 1 + parity) % 2)
      }
    }
    if (!full) exit 0
    if (!follows[4]) fail("hop 4 does not follow the source, no settling figure")
    worst = 0
    for (s = 1; s <= 2; s++) {
      final[0] = mean_phase(7, ends[s] - 31, ends[s], 0)
      final[1] = mean_phase(7, ends[s] - 31, ends[s], 1)
      latest = segments[s] - 1
      for (k = segments[s]; k <= ends[s]; k++) {
        error = when[7, k] - when[2, k] - final[k % 2]
        if (error > 2 || error < -2) latest = k
      }
      cycles_to_settle = int((latest - segments[s] + 2) / 2)
      printf "settle_%s_cycles = %d\n", s == 1 ? "up" : "down", cycles_to_settle
      if (cycles_to_settle > worst) worst = cycles_to_settle
    }
    printf "settle_cycles = %d\n", worst

    # Pair each winc rising crossing with the nearest sout rising crossing
    static = 0
    for (stage = 1; stage <= 4; stage++) {
      sout = 7 + stage; winc = 11 + stage
      worst_mean = 0; worst_pp = 0
      for (s = 1; s <= 2; s++) {
        mean_from = when[2, ends[s] - 31]; pp_from = when[2, ends[s] - 39]; to = when[2, ends[s]]
        sum = 0; m = 0; low = 1e9; high = -1e9
        for (j = 1; j <= count[winc]; j++) {
          if (!rise[winc, j] || when[winc, j] < pp_from || when[winc, j] > to) continue
          best = 1e9
          for (i = 1; i <= count[sout]; i++) {
            if (!rise[sout, i]) continue
            e = when[sout, i] - when[winc, j]
            if (e * e < best * best) best = e
          }
          if (best * best > t * t / 4) fail("stage " stage " has no sout edge near winc at " when[winc, j] " ps")
          if (best < low) low = best
          if (best > high) high = best
          if (when[winc, j] >= mean_from) { sum += best; m++ }
        }
        if (m == 0) fail("stage " stage " has no winc edge in segment " s)
        if ((sum / m) * (sum / m) > worst_mean * worst_mean) worst_mean = sum / m
        if (high - low > worst_pp) worst_pp = high - low
      }
      printf "stage%d_error_ps = %.2f\nstage%d_error_pp_ps = %.2f\n", stage, worst_mean, stage, worst_pp
      if (worst_mean * worst_mean > static * static) static = worst_mean
    }
    printf "static_error_ps = %.2f\n", static
  }' "$run_dir/chain.dat"

if [ $full = 0 ]; then
  echo "behavioural: measuring lock and settling with crasurf-meas chain"
  step_times=$(awk -v t0=$start_ps -v t=$period -v a=$step_cycle -v b=$return_cycle \
    'BEGIN { printf "%g,%g", (t0 + a * t - 25) / 1000, (t0 + b * t - 25) / 1000 }')
  # Give crasurf-meas the bench supply when the chain has no transistor block, because it refuses zero power
  supply="i(vsupply)"
  if [ -z "$swap" ]; then
    supply="i(vsource)"
    echo "behavioural: no transistor block in the chain, power_mw is the source's and receiver's"
  fi
  "$meas" chain --table "$run_dir/chain.dat" --vdd "$vdd" --period-ps $period \
    --source "v(src)" --hop "v(xchain.hop1),v(xchain.hop2),v(xchain.hop3),v(hop4)" \
    --stage-in "v(src),v(xchain.hop1),v(xchain.hop2),v(xchain.hop3)" \
    --win "$(columns 'v(xchain.xs%d.win)')" --sout "$(columns 'v(xchain.xs%d.sout)')" \
    --winc "$(columns 'v(xchain.xs%d.winc)')" --late "$(columns 'v(late%d)')" \
    --sample-en "$(columns 'v(xchain.xs%d.sample_en)')" --supply "$supply" \
    --step-times-ns "$step_times" --steps-ps "$step_ps,-$step_ps" --s-lo "$s_lo" --s-hi "$s_hi"
fi
