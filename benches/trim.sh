#!/bin/bash
# Trim bench
set -uo pipefail
source "$(dirname "$0")/lib/env.sh"
set -e

blocks="surf_inv delay_line bbpd div8 hop_buffer"
period=${PERIOD_PS:-250}
cold=${COLD:-0}
cell_units=${CELL_UNITS:-24}
release_ps=500
step_ps=2
decision_budget=${DECISIONS:-30}
meas=${CRASURF_MEAS:-$root/build/bin/crasurf-meas}

[[ "$period" =~ ^[0-9]+$ ]] || { echo "trim: PERIOD_PS must be a whole number of ps" >&2; exit 2; }
echo "trim: corner $corner, period $period ps, run folder $run_dir$( ((cold)) && echo ', cold start from all loads off')"

# Check the leaf blocks and the stage
for name in $blocks; do
  grep -Eiq "^\.subckt +$name " "$SIGNOFF_NETLIST" || { echo "trim: $name is missing from the netlist" >&2; exit 1; }
done
stage=$root/spice/surf_stage.sp
[ -f "$stage" ] || { echo "trim: spice/surf_stage.sp is missing" >&2; exit 1; }

# Compile the logic with its start code
# Usage: compile_logic NAME BAND FINE WARM HOLD
compile_logic() {
  iverilog -g2012 -o "$run_dir/$1.vvp" \
    -Psurf_ctrl_cosim.PRESET_BAND="$2" -Psurf_ctrl_cosim.PRESET_FINE="$3" \
    -Psurf_ctrl_cosim.CELL_UNITS="$cell_units" -Psurf_ctrl_cosim.WARM="$4" -Psurf_ctrl_cosim.HOLD="$5" \
    "$root/rtl/surf_ctrl.sv" "$root/tests/rtl/surf_ctrl_cosim.sv"
}

# Write a deck that runs the stage with one compiled logic
# Usage: write_deck NAME STOP_PS
write_deck() {
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@HOP_WIRE@|$root/spice/hop_wire.sp|" \
      -e "s|@STAGE@|$stage|" -e "s|@VVP@|$run_dir/$1.vvp|" -e "s|@TABLE@|$1.dat|" -e "s|@PERIOD@|$period|" \
      -e "s|@HIGH@|$((period / 2 - 20))|" -e "s|@RELEASE@|$release_ps|" -e "s|@RELEASE_END@|$((release_ps + 10))|" \
      -e "s|@HALF_VDD@|$(awk -v v="$vdd" 'BEGIN { print v / 2 }')|" -e "s|@STOP@|$2|" -e "s|@STEP@|$step_ps|g" \
      "$root/benches/trim_deck.sp" > "$run_dir/$1.sp"
}

# Find the first code that reads early
# The logic steps up on late, so below the null every code reads late. The null search keeps the probed code nearest
# e = 0. Where that code's error is 1 ps or more, its sign tells on which side of the code the logic's null lies.
# Inside 1 ps the detector's own flip decides, so the stage is run with that code held and the detector is read
# there. A code given in null_code.txt or in NULL_BAND and NULL_FINE names the first early code itself.
if [ -f "$run_dir/null_code.txt" ]; then
  read -r null_band null_fine < "$run_dir/null_code.txt" || true
  early_band=$null_band
  early_fine=$null_fine
  echo "trim: first early code from $run_dir/null_code.txt"
elif [ -n "${NULL_BAND:-}" ]; then
  null_band=$NULL_BAND
  null_fine=${NULL_FINE:-16}
  early_band=$null_band
  early_fine=$null_fine
else
  source "$root/benches/lib/stage.sh"
  source "$root/benches/lib/null.sh"
  find_null "$period"
  echo "trim: null search took $(cpu_seconds) CPU s"
  [[ "$null_e_ps" =~ ^-?[0-9.]+$ ]] || { echo "trim: the null search gave no error at its code" >&2; exit 1; }
  if awk -v e="$null_e_ps" 'BEGIN { exit !(e * e < 1) }'; then
    # Read the decision that ends the second whole logic cycle, because the first comes before the stage settles
    compile_logic held "$null_band" "$null_fine" 1 1
    write_deck held $((2 * 8 * period + 400))
    run_deck held.sp
    read -r reading_ps reading < <(grep -ao 'cosim: .* held late [01] .*' "$run_dir/held.log" | tail -n 1 \
      | sed -E 's/^cosim: ([0-9]+) ps held late ([01]) .*/\1 \2/') || true
    [[ "${reading_ps:-0}" -ge $((12 * period)) && "$reading" =~ ^[01]$ ]] \
      || { echo "trim: the held run at band $null_band fine $null_fine gave no decision after $((12 * period)) ps" >&2; exit 1; }
    echo "trim: band $null_band fine $null_fine held reads late $reading at e = $null_e_ps ps, $(cpu_seconds) CPU s so far"
    above=$reading
  else
    above=$(awk -v e="$null_e_ps" 'BEGIN { print e < 0 ? 0 : 1 }')
  fi
  read -r early_band early_fine < <(null_code $((null_units + above)))
fi
for code in "$null_band $null_fine" "$early_band $early_fine"; do
  read -r band fine <<< "$code"
  [[ "$band" =~ ^[0-7]$ && "$fine" =~ ^[0-9]+$ ]] && (( fine <= 31 )) \
    || { echo "trim: code '$code' is not a band 0..7 and a fine code 0..31" >&2; exit 2; }
done

# Run the stage from four steps below the first early code
# Inside the detector's flip the held run and the loop can read the first early code one step apart, because the
# loop reaches the code from below. A second run then starts four steps below the loop's own first early code.
attempt=1
while :; do
  # Place the warm start four fine steps below the first early code
  preset_band=$early_band
  preset_fine=$((early_fine - 4))
  if (( preset_fine < 0 )); then
    preset_band=$((early_band - 1))
    preset_fine=$((preset_fine + cell_units))
  fi
  if (( cold )); then
    preset_band=0
    preset_fine=0
    echo "trim: null at band $null_band fine $null_fine, cold start from band 0 fine 0"
  else
    (( preset_band >= 0 )) || { echo "trim: first early code band 0 fine $early_fine leaves no room four steps below" >&2; exit 2; }
    echo "trim: null at band $null_band fine $null_fine, first early code band $early_band fine $early_fine," \
      "warm start at band $preset_band fine $preset_fine"
  fi

  # Write the run
  # The first decision comes two logic cycles after the release. The run stops at lock or after the decision budget.
  # A cold search waits about 12 logic cycles at each 4-unit position up to the null.
  compile_logic trim "$preset_band" "$preset_fine" $((1 - cold)) 0
  search_cycles=$(( cold ? (null_band * cell_units + null_fine) / 4 * 12 + 24 : 0 ))
  stop_ps=$((release_ps + (3 + search_cycles + decision_budget) * 8 * period))
  write_deck trim "$stop_ps"

  echo "trim: running $((stop_ps / 1000)) ns at $((1000000 / period)) MHz"
  start_seconds=$SECONDS
  start_cpu=$(cpu_seconds)
  run_deck trim.sp
  echo "trim: run took $((SECONDS - start_seconds)) s, $(( $(cpu_seconds) - start_cpu )) CPU s"

  # Count the decisions to lock from the logic's own log
  # ngspice prints its progress without line ends, so a logic line can start in mid-line.
  grep -o 'cosim: .*' "$run_dir/trim.log" > "$run_dir/decisions.log" || true
  decisions=$(grep -c ' decision ' "$run_dir/decisions.log" || true)
  lock_line=$(grep -m1 ' locked after ' "$run_dir/decisions.log" || true)
  last_ps=$(awk 'END { printf "%d", $1 * 1e12 }' "$run_dir/trim.dat")
  if [ -z "$lock_line" ]; then
    if (( last_ps < stop_ps - 1 )); then
      echo "trim: run stopped at $last_ps ps of $stop_ps ps without lock" >&2
    else
      echo "trim: no lock after $decisions decisions in acquisition" >&2
    fi
    exit 1
  fi
  decisions_to_lock=$(sed -E 's/.* locked after ([0-9]+) decisions.*/\1/' <<< "$lock_line")
  lock_ps=$(sed -E 's/^cosim: ([0-9]+) ps .*/\1/' <<< "$lock_line")
  (( last_ps >= lock_ps )) || { echo "trim: the table ends at $last_ps ps, before the lock at $lock_ps ps" >&2; exit 1; }
  echo "trim: ${lock_line#cosim: }"

  # Check that the start lay exactly four steps below the first code that read early
  # Every second decision acts, and a step at equal load moves the code by one unit across a band hop.
  if (( ! cold )); then
    first_early=$(awk '$4 == "decision" && $5 % 2 == 0 && $7 == 0 { print $10, $12; exit }' "$run_dir/decisions.log")
    [ -n "$first_early" ] || { echo "trim: no acting decision read early before the lock" >&2; exit 1; }
    read -r band fine <<< "$first_early"
    start_steps=$(( band * cell_units + fine - preset_band * cell_units - preset_fine ))
    echo "trim: first acting decision read early at band $band fine $fine, $start_steps steps above the start"
    # Run once more from four steps below the loop's own first early code where the held run put it elsewhere
    if (( start_steps != 4 && attempt == 1 )); then
      echo "trim: the loop's first early code is band $band fine $fine, the held run's band $early_band fine" \
        "$early_fine, so the run starts again four steps below the loop's own"
      early_band=$band
      early_fine=$fine
      attempt=2
      continue
    fi
    (( start_steps == 4 )) || { echo "trim: the start lay $start_steps steps below the first code that read early, not 4" >&2; exit 1; }
  fi
  break
done
if (( cold )); then
  read -r lock_band lock_fine < <(sed -E 's/.* at band ([0-9]+) fine ([0-9]+).*/\1 \2/' <<< "$lock_line")
  echo "cold_lock_units_from_null = $(( lock_band * cell_units + lock_fine - null_band * cell_units - null_fine ))"
fi

# Check every latched decision against the sign of the measured error
[ -x "$meas" ] || { echo "trim: $meas is missing, run make first" >&2; exit 1; }
"$meas" detector --table "$run_dir/trim.dat" --vdd "$vdd" --period-ps $period --sout "v(xs1.sout)" \
  --winc "v(xs1.winc)" --late "v(late)" --sample-en "v(xs1.sample_en)" --from-ns 1 \
  > "$run_dir/detector.txt"
sed -E 's/^([a-z_]+) = (.*)/trim: detector \1 \2/' "$run_dir/detector.txt"
wrong=$(sed -n 's/^wrong_decisions = //p' "$run_dir/detector.txt")
[ -n "$wrong" ] || { echo "trim: the detector measurement gave no wrong_decisions" >&2; exit 1; }

echo "decisions_to_lock = $decisions_to_lock"
echo "wrong_decisions = $wrong"

# Report the CPU time of the whole bench
echo "# cpu_seconds $(cpu_seconds)"
