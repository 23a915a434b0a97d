#!/usr/bin/env bash
# Random jitter estimate
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
source "$root/benches/lib/stage.sh"
source "$root/benches/lib/null.sh"
set -e

period=250
settle=12
stages=4
workers=${WORKERS:-2}
[[ "$workers" =~ ^[1-9][0-9]*$ ]] || { echo "noise: WORKERS is a positive whole number, not $workers" >&2; exit 2; }

# Timing nodes, as label, node of the flat netlist and kick charge in fC
# The charges move each node's crossing by a few tenths of a ps, well above the run's numerical floor.
nodes="sout:xs1.sout:0.05 n1:xs1.xline.n1:0.05 n2:xs1.xline.n2:0.05 n3:xs1.xline.n3:0.05 n4:xs1.xline.n4:0.05
  n5:xs1.xline.n5:0.05 win:xs1.win:0.05 first:xs1.xbuf.first:0.05 second:xs1.xbuf.second:0.1
  third:xs1.xbuf.third:0.25 out:out:1.0"
echo "noise: corner $corner, one stage at its detector null on a $period ps clock, run folder $run_dir"
echo "noise: the figure is an estimate from .noise at the cycle's bias points and simulated charge-kick sensitivities"

# Rules that read an ngspice ASCII raw file into name, kind and value, the first column scaled by scale
raw_rules='
  /^No. Variables:/ { count = $3 }
  /^Variables:/ { mode = 1; next }
  /^Values:/ { mode = 2; next }
  mode == 1 { name[$1] = $2; kind[$1] = $3; next }
  mode == 2 { if (NF == 2) { points++; column = 0; value[points, 0] = $2 * scale; next } column++; value[points, column] = $1 }'

# Find the null code on the stage itself
find_null "$period"

# Run the locked stage and keep two whole cycles of every node
bias_from=$((100 + settle * period))
bias_stop=$((bias_from + 2 * period + 10))
sed 's/^wrdata stage.dat .*/&\nset filetype=ascii\nwrite bias.raw/' "$root/benches/stage_bench.sp" > "$run_dir/noise_bias.sp"
stage_source $((settle + 3)) "$period" > "$run_dir/bias_source.inc"
echo "noise: bias run at band $null_band fine $null_fine, cycles $settle and $((settle + 1)) kept"
stage_run bias "$bias_stop" "$run_dir/bias_source.inc" band="$null_band" fine="$null_fine" from="$bias_from" \
  deck="$run_dir/noise_bias.sp"
[ -s "$run_dir/bias/bias.raw" ] || { echo "noise: the bias run wrote no raw file" >&2; exit 1; }

# Time each timing node's rising and falling swing through 20, 50 and 80 % of vdd
# The swing whose 50 % crossing falls in the middle cycle of the kept window is taken.
awk -v nodes="$nodes" -v vdd="$vdd" -v from="$bias_from" -v period="$period" -v scale=1e12 "$raw_rules"'
  function crossing(c, level, rising, after, before,   i, a, b) {
    for (i = 1; i < points; i++) {
      a = value[i, c]; b = value[i + 1, c]
      if (value[i + 1, 0] <= after || value[i, 0] >= before) continue
      if ((rising && a < level && b >= level) || (!rising && a > level && b <= level))
        return value[i, 0] + (level - a) / (b - a) * (value[i + 1, 0] - value[i, 0])
    }
    return -1
  }
  END {
    if (points < 10) { print "noise: the bias raw file holds " points " points" > "/dev/stderr"; exit 1 }
    n = split(nodes, list, " ")
    for (k = 1; k <= n; k++) {
      split(list[k], part, ":")
      c = 0
      for (i in name) if (name[i] == "v(" part[2] ")") c = i
      if (!c) { print "noise: no node " part[2] " in the bias raw file" > "/dev/stderr"; exit 1 }
      for (rising = 1; rising >= 0; rising--) {
        mid = crossing(c, 0.5 * vdd, rising, from + period / 2, from + 1.5 * period)
        low = crossing(c, (rising ? 0.2 : 0.8) * vdd, rising, mid - period / 2, mid)
        for (j = 0; j < 8 && low >= 0; j++) {
          again = crossing(c, (rising ? 0.2 : 0.8) * vdd, rising, low + 0.001, mid)
          if (again < 0) break
          low = again
        }
        high = crossing(c, (rising ? 0.8 : 0.2) * vdd, rising, mid, mid + period / 2)
        if (mid < 0 || low < 0 || high < 0) {
          print "noise: " part[1] " has no whole " (rising ? "rising" : "falling") " swing in the bias cycle" > "/dev/stderr"
          exit 1
        }
        printf "%s %s %s %.3f %.3f %.3f %s\n", part[1], part[2], rising ? "rise" : "fall", low, mid, high, part[3]
      }
    }
  }' "$run_dir/bias/bias.raw" > "$run_dir/swings.txt"
echo "noise: $(wc -l < "$run_dir/swings.txt") swings timed in the bias cycle"

# Write the forced bias of every swing's 20, 50 and 80 % points
# Every node of the deck that no source drives is held at its voltage in the bias run, so each device sees the
# terminal voltages of the transient at that instant, and the held node's source reads the noise current into it.
mkdir -p "$run_dir/bias_points"
rm -f "$run_dir"/bias_points/*
awk '{ for (k = 4; k <= 6; k++) printf "%s %s %s %s\n", $1, $2, $3, $k }' "$run_dir/swings.txt" > "$run_dir/bias_points.txt"
awk -v out="$run_dir/bias_points" -v scale=1e12 '
  FNR == NR { point++; label[point] = $1 "_" $3 "_" point; at[point] = $4; next }'"$raw_rules"'
  END {
    for (p = 1; p <= point; p++) {
      for (i = 1; i < points; i++) if (value[i, 0] <= at[p] && value[i + 1, 0] >= at[p]) break
      if (i >= points) { print "noise: bias point " at[p] " ps lies outside the raw file" > "/dev/stderr"; exit 1 }
      w = (at[p] - value[i, 0]) / (value[i + 1, 0] - value[i, 0])
      file = out "/" label[p] ".txt"
      for (c = 1; c < count; c++) if (kind[c] == "voltage" && name[c] !~ /#/) {
        node = name[c]; sub(/^v\(/, "", node); sub(/\)$/, "", node)
        printf "%s %.6f\n", node, value[i, c] + w * (value[i + 1, c] - value[i, c]) > file
      }
      close(file)
    }
  }' "$run_dir/bias_points.txt" "$run_dir/bias/bias.raw"

# Run .noise at each bias point on its own node
# The default sparse solver is kept, because KLU breaks .noise. The frequencies are 1 MHz, where the 1/f term is
# read, and 2 GHz, where the white term is read.
noise_deck() {
  local point=$1 node=$2 deck=$3
  {
    echo "crasurf noise bench: the stage held at one bias point"
    grep -v '^vclock\|^+\|^\.tran' "$run_dir/bias/run.inc"
    awk '$1 == "clock" { print "vclock clock 0 dc " $2 }' "$point"
    sed -n '/^\.include run.inc/,/^\.control/p' "$root/benches/stage_bench.sp" | grep -v '^\.include run.inc\|^\.control' \
      | sed 's/ klu\b//'
    awk -v node="$node" '
      $1 !~ /^(c[0-2]|f[0-4]|vclean|vstage|clock)$/ { held++; printf "vhold%d %s 0 dc %s\n", held, $1, $2; if ($1 == node) probe = held }
      END { if (!probe) exit 1; printf "hprobe probe 0 vhold%d 1\n", probe }' "$point" \
      || { echo "noise: $node is not held in $point" >&2; return 1; }
    echo "vinput input 0 dc 0 ac 1"
    echo "rinput input 0 1"
    echo ".control"
    echo "set num_threads=1"
    echo "noise v(probe) vinput lin 2 1meg 2g 1"
    echo "setplot noise1"
    echo "set filetype=ascii"
    echo "write noise.raw"
    echo ".endc"
    echo ".end"
  } > "$deck"
}

noise_point() {
  local label=$1 node=$2 folder=$run_dir/noise/$1
  mkdir -p "$folder"
  noise_deck "$run_dir/bias_points/$label.txt" "$node" "$folder/noise.sp" || return 1
  (
    cd "$folder" || exit 1
    if [ -z "${SPICE_USERINIT_DIR:-}" ] && [ -f "$run_dir/.spiceinit" ]; then export SPICE_USERINIT_DIR=$run_dir; fi
    ngspice -b noise.sp > noise.log 2>&1
  ) || { echo "noise: ngspice failed in $folder" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small' "$folder/noise.log" || [ ! -s "$folder/noise.raw" ]; then
    echo "noise: .noise failed in $folder, see noise.log" >&2
    return 1
  fi
}

rm -rf "$run_dir/noise"
echo "noise: .noise at $(wc -l < "$run_dir/bias_points.txt") bias points, $workers at a time"
point=0
pids=()
while read -r label node transition at; do
  point=$((point + 1))
  noise_point "${label}_${transition}_$point" "$node" & pids+=($!)
  if (( ${#pids[@]} >= workers )); then
    wait "${pids[0]}" || { wait; exit 1; }
    pids=("${pids[@]:1}")
  fi
done < "$run_dir/bias_points.txt"
for pid in "${pids[@]}"; do wait "$pid" || { wait; exit 1; }; done

# Keep each device's white and 1/f current into the held node
# Each device's total is read at 2 GHz less its 1/f part there, and the 1/f coefficient from its 1/f part at 1 MHz.
point=0
: > "$run_dir/sources.txt"
while read -r label node transition at; do
  point=$((point + 1))
  awk -v node="$label" -v transition="$transition" -v at="$at" -v scale=1 "$raw_rules"'
    END {
      if (points != 2 || value[1, 0] != 1e6 || value[2, 0] != 2e9) { print "noise: unexpected frequencies in " FILENAME > "/dev/stderr"; exit 1 }
      for (c in name) flicker_of[name[c]] = c
      for (c in name) {
        device = name[c]
        if (device !~ /^onoise_[^_]+$/ || device == "onoise_spectrum") continue
        sub(/^onoise_/, "", device)
        total = value[2, c] ^ 2
        if (total <= 0) continue
        f = "onoise_" device "_1overf"
        flicker = (f in flicker_of) ? value[1, flicker_of[f]] ^ 2 * 1e6 : 0
        white = total - ((f in flicker_of) ? value[2, flicker_of[f]] ^ 2 : 0)
        group = device ~ /xs1\.xinv\./ ? "surf_inv" : device ~ /xs1\.xline\..*nswitch/ ? "line_loads" \
          : device ~ /xs1\.xline\./ ? "delay_line" : device ~ /xs1\.xpd\./ ? "detector" \
          : device ~ /xs1\.xdiv\./ ? "divider" : device ~ /xs1\.xbuf\./ ? "buffer" : device ~ /xhop1\./ ? "hop_wire" : "other"
        printf "%s %s %.3f %s %s %.6e %.6e\n", node, transition, at, device, group, white < 0 ? 0 : white, flicker
        sum += total
      }
      spectrum = value[2, flicker_of["onoise_spectrum"]] ^ 2
      if (!(spectrum > 0) || sum < 0.99 * spectrum || sum > 1.01 * spectrum) {
        print "noise: the devices of " FILENAME " add to " sum " against a total of " spectrum " A^2/Hz" > "/dev/stderr"
        exit 1
      }
    }' "$run_dir/noise/${label}_${transition}_$point/noise.raw" >> "$run_dir/sources.txt"
done < "$run_dir/bias_points.txt"
rm -f "$run_dir"/noise/*/noise.raw
echo "noise: $(wc -l < "$run_dir/sources.txt") device contributions read"

# Place the kicks, one swing point at a time
# Each kick lands at a 20 % or 80 % point of its node's swing in a later cycle, so that the first sout edge after it
# comes three edges after the last kick's, and two quiet edges between them show the decay. The kick at the 20 % point
# of sout's rise is repeated at twice and minus once its charge, to check that the kicks are linear.
for signal in 'v(xs1.sout)' 'v(next)'; do
  "$meas" edges --table "$run_dir/bias/stage.dat" --vdd "$vdd" --signal "$signal" \
    | awk -v from="$bias_from" -v period="$period" -v name="$signal" '
        $2 * 1e12 > from + period / 2 && $2 * 1e12 <= from + 1.5 * period { print name, $1, $2 * 1e12 }'
done > "$run_dir/reference_edges.txt"
[ "$(wc -l < "$run_dir/reference_edges.txt")" = 4 ] \
  || { echo "noise: the bias run's middle cycle does not hold one rise and one fall of sout and of next" >&2; exit 1; }
kick_from=$((100 + (settle + 1) * period))
awk -v period="$period" -v start="$kick_from" -v run="$run_dir" '
  FNR == NR { edge[$1 " " $2] = $3; next }
  function first_after(t, rise, fall,   a, b) {
    a = rise + period * (int((t - rise) / period + 100) - 99)
    b = fall + period * (int((t - fall) / period + 100) - 99)
    while (a <= t) a += period
    while (b <= t) b += period
    while (a - period > t) a -= period
    while (b - period > t) b -= period
    return a < b ? a : b
  }
  function earliest(at,   t) {
    t = at + period * (int((cursor - at) / period) + 1)
    while (first_after(t, edge["v(xs1.sout) rising"], edge["v(xs1.sout) falling"]) < last_sout + 1.25 * period \
           || first_after(t, edge["v(next) rising"], edge["v(next) falling"]) < last_next + period / 4)
      t += period
    return t
  }
  function add(label, node, transition, point, at, charge, scale) {
    pending++
    row[pending] = label " " transition " " point " " at " " charge * scale " " scale
    where[label] = node; name[pending] = label; when[pending] = at; done[pending] = 0
  }
  {
    add($1, $2, $3, "low", $4, $7, 1)
    add($1, $2, $3, "high", $6, $7, 1)
    if ($1 == "sout" && $3 == "rise") { add($1, $2, $3, "low", $4, $7, 2); add($1, $2, $3, "low", $4, $7, -1) }
  }
  END {
    cursor = start
    last_sout = -1e9
    last_next = -1e9
    for (kicks = 1; kicks <= pending; kicks++) {
      best = 0
      for (k = 1; k <= pending; k++) if (!done[k]) {
        t = earliest(when[k])
        if (!best || t < best_time) { best = k; best_time = t }
      }
      done[best] = 1
      t = best_time
      last_sout = first_after(t, edge["v(xs1.sout) rising"], edge["v(xs1.sout) falling"])
      last_next = first_after(t, edge["v(next) rising"], edge["v(next) falling"])
      cursor = t
      split(row[best], field, " ")
      printf "%d %s %s %s %.3f %.3f %.4f %g\n", kicks, field[1], field[2], field[3], field[4], t, field[5], field[6] > (run "/kicks.txt")
      times[name[best]] = times[name[best]] sprintf("\n+ %.3fp 0 %.3fp %.6fm %.3fp 0", t - 1, t, field[5], t + 1)
    }
    for (label in times) print "ikick_" label " 0 " where[label] " pwl(0 0" times[label] ")" > (run "/kick_sources.inc")
    printf "%d\n", t
  }' "$run_dir/reference_edges.txt" "$run_dir/swings.txt" > "$run_dir/kick_last.txt"
kick_count=$(wc -l < "$run_dir/kicks.txt")
kick_stop=$(( $(cat "$run_dir/kick_last.txt") + 3 * period ))
echo "noise: $kick_count kicks from $kick_from to $(cat "$run_dir/kick_last.txt") ps, run to $kick_stop ps"

# Run the stage with the kicks
stage_source $(( (kick_stop - 100) / period + 2 )) "$period" > "$run_dir/kick_source.inc"
cat "$run_dir/kick_sources.inc" >> "$run_dir/kick_source.inc"
stage_run kick "$kick_stop" "$run_dir/kick_source.inc" band="$null_band" fine="$null_fine"

# Read each kick's shift of the output edges
"$meas" kicks --table "$run_dir/kick/stage.dat" --reference "$run_dir/bias/stage.dat" --vdd "$vdd" --period-ps "$period" \
  --from-ps $((100 + (settle - 2) * period)) --reference-from-ps $((bias_from + period / 2)) --kicks "$run_dir/kicks.txt" \
  --out "$run_dir/sensitivities.txt" > "$run_dir/kicks_readout.txt"
gprime=$(sed -n 's/^gprime = //p' "$run_dir/kicks_readout.txt")
[ -n "$gprime" ] || { echo "noise: the kick read-out gave no g'" >&2; exit 1; }

# Combine the sources, the sensitivities and the later stages
"$meas" rj --sensitivities "$run_dir/sensitivities.txt" --sources "$run_dir/sources.txt" --period-ps "$period" \
  --gprime "$gprime" --stages "$stages" --psd-out "$run_dir/psd.txt" > "$run_dir/rj.txt"
grep -q '^rj_rms_ps = ' "$run_dir/rj.txt" || { echo "noise: the combination printed no rj_rms_ps" >&2; exit 1; }

# Print the figure with its breakdown
echo "# estimate from .noise at the cycle's bias points and simulated charge-kick sensitivities (schematic), not a measured jitter"
echo "# code band $null_band fine $null_fine, $(wc -l < "$run_dir/bias_points.txt") bias points at the 20, 50 and 80 % points of every timing node's swings"
awk '{ printf "# bias points of %s %s at %.1f, %.1f and %.1f ps of the bias run\n", $1, $3, $4, $5, $6 }' "$run_dir/swings.txt"
grep -v '^# kick \|^kicks = \|^gprime = ' "$run_dir/kicks_readout.txt"
echo "# kicks = $kick_count"
echo "# gprime = $gprime, from the decay of the kicked edges, taken for every stage"
grep -v '^rj_rms_ps' "$run_dir/rj.txt"
grep '^rj_rms_ps = ' "$run_dir/rj.txt"
echo "# cpu_seconds $(cpu_seconds)"
