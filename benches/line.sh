#!/usr/bin/env bash
# Delay line bench

source "$(dirname "$0")/lib/env.sh"
set -euo pipefail

jobs=${JOBS:-2}
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}
[ -x "$meas" ] || { echo "line.sh: $meas is missing, build it with make first" >&2; exit 1; }

# Write one deck for a code and a clock period in ps
write_deck() {
  local band=$1 fine=$2 period=$3 name=line_b${1}_f${2}_p${3}
  local -a level
  local bit
  for bit in 0 1 2; do level[bit]=$(( (band >> bit) & 1 )); done
  for bit in 0 1 2 3 4; do level[3 + bit]=$(( (fine >> bit) & 1 )); done
  cat > "$run_dir/$name.sp" <<DECK
delay line band $band fine $fine period ${period}p
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/hop_wire.sp
* 1 Gohm on every node, because the operating point with the stage neighbours fails at ff, -40 C with 1 Tohm and at
* ss, -40 C with 10 Gohm. A start from zero instead would hold the off cap nodes near 0 V for the whole run.
.options method=trap rshunt=1e9

vline vline 0 {vdd}
vdrive vdrive 0 {vdd}

* Drive the line from a surfing inverter with its stage load
* Its window input follows its own input, so the strong path makes every edge and in has the slope of sout.
vclk clk 0 pulse(0 {vdd} 50p 20p 20p $(( period / 2 - 20 ))p ${period}p)
Nclkp drive clk vdrive vdrive pmos_lvt l=20n nfin=2
Nclkn drive clk 0 0 nmos_lvt l=20n nfin=2
xsource drive drive in vdrive 0 surf_inv
xbuffer in hop vdrive 0 hop_buffer
xhop hop hopend hop_wire

xdut in win winc c0 c1 c2 f0 f1 f2 f3 f4 vline 0 delay_line

* Load win with the surfing inverter's window gates and winc with the detector, as in the stage
xwindow drive win windowout vdrive 0 surf_inv
Cwindowout windowout 0 1f
xdetector in winc vdrive late vdrive 0 bbpd

vc0 c0 0 {${level[0]}*vdd}
vc1 c1 0 {${level[1]}*vdd}
vc2 c2 0 {${level[2]}*vdd}
vf0 f0 0 {${level[3]}*vdd}
vf1 f1 0 {${level[4]}*vdd}
vf2 f2 0 {${level[5]}*vdd}
vf3 f3 0 {${level[6]}*vdd}
vf4 f4 0 {${level[7]}*vdd}

.tran 1p $(( period * 38 / 10 ))p 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.wave v(in) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(win) v(winc) i(vline)
.endc
.end
DECK
  echo "$name"
}

# Measure one run, printing nothing when the line loses an edge or has not settled
measure_wave() {
  local result
  result=$("$meas" linewave --table "$1" --vdd "$vdd" --period-ps "$2") || return 1
  grep -qx 'settled = 1' <<< "$result" || return 0
  sed -n 's/^\(d_rise_ps\|d_fall_ps\|tauc_ps\|power_uw\) = //p' <<< "$result" | paste -sd ' '
}

# Run a list of decks, a few at a time
run_all() {
  local pids=() name pid
  for name in "$@"; do
    run_deck "$name.sp" &
    pids+=($!)
    if [ ${#pids[@]} -ge "$jobs" ]; then
      wait "${pids[0]}" || return 1
      pids=("${pids[@]:1}")
    fi
  done
  for pid in "${pids[@]}"; do wait "$pid" || return 1; done
}

# List the codes
# LINE_CODES=ends keeps the band ends and mid steps, and a list of BAND:FINE words measures those codes alone.
codes=()
case ${LINE_CODES:-all} in
  all|ends)
    for band in 0 1 2 3 4 5 6 7; do codes+=("$band 0" "$band 31"); done
    if [ "${LINE_CODES:-all}" = all ]; then
      for fine in $(seq 1 30); do codes+=("0 $fine"); done
    fi
    codes+=("3 15" "3 16" "7 15" "7 16")
    ;;
  *)
    for word in $LINE_CODES; do
      [[ $word =~ ^[0-7]:([0-9]|[12][0-9]|3[01])$ ]] || { echo "line.sh: code '$word' is not BAND:FINE" >&2; exit 2; }
      codes+=("${word%%:*} ${word#*:}")
    done
    ;;
esac

echo "line.sh: corner $corner, ${#codes[@]} codes, run folder $run_dir"

# Measure at 4 GHz, and at 2 or 1 GHz the codes whose delay the line can't carry at 4 GHz
table=$run_dir/line_codes.dat
echo "# band fine d_rise_ps d_fall_ps tauc_ps power_uw clock_ps" > "$table"
pending=("${codes[@]}")
for period in 250 500 1000; do
  names=()
  for code in "${pending[@]}"; do names+=("$(write_deck $code $period)"); done
  echo "line.sh: ${#names[@]} codes at ${period} ps"
  run_all "${names[@]}" || { echo "line.sh: a run failed at ${period} ps" >&2; exit 1; }
  retry=()
  for code in "${pending[@]}"; do
    set -- $code
    figures=$(measure_wave "$run_dir/line_b${1}_f${2}_p${period}.wave" "$period") || {
      echo "line.sh: band $1 fine $2 could not be measured at ${period} ps" >&2
      exit 1
    }
    if [ -n "$figures" ]; then
      echo "$1 $2 $figures $period" >> "$table"
    else
      retry+=("$code")
    fi
  done
  [ ${#retry[@]} -eq 0 ] && break
  echo "line.sh: ${#retry[@]} codes lose or smear edges at ${period} ps"
  pending=("${retry[@]}")
done
if [ ${#retry[@]} -gt 0 ]; then
  echo "line.sh: ${#retry[@]} codes fail even at 1000 ps" >&2
  exit 1
fi
sort -n -k1,1 -k2,2 -o "$table" "$table"
echo "line.sh: table written to $table"

# Print the figures of the whole line, which a code list leaves to its caller
case ${LINE_CODES:-all} in
  all|ends) "$meas" line --table "$table" ;;
esac
