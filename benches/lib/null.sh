# Detector null of the stage under test
#
# Source after env.sh and stage.sh. find_null PERIOD_PS sets null_band, null_fine and null_units, and prints the code
# with null_e_ps. The probe at the null keeps its table in null_u<units>/stage.dat.

null_cycles=6
null_first_cycles=5
null_measured=3
null_probes=8
null_step_ps=2
null_cell_units=${CELL_UNITS:-24}
null_e_per_d=1.19
null_unit_share=0.029

# Split units of load into a band and a fine code
# The band changes at fine 28 going up, so every code keeps some fine range on both sides.
null_code() {
  local units=$1 band
  band=$(( units < 4 ? 0 : (units - 4) / null_cell_units ))
  (( band > 7 )) && band=7
  echo "$band $((units - band * null_cell_units))"
}

# Run one probe of CYCLES cycles and print "kept e d_fall tauc"
# A probe takes 2 ps steps, which read e within 0.1 ps of 1.25 ps steps at tt in half the CPU, well inside a unit.
# A kept probe that reads probe_settled = 0 fails, because its e is then only the mean of cycles still moving.
null_probe() {
  local period=$1 units=$2 cycles=$3 band fine stop figures
  read -r band fine < <(null_code "$units")
  stop=$((100 + cycles * period))
  stage_run "null_u$units" "$stop" "$run_dir/null_source.inc" band="$band" fine="$fine" step="$null_step_ps" || return 1
  figures=$("$meas" probe --table "$run_dir/null_u$units/stage.dat" --vdd "$vdd" --period-ps "$period" \
    --sout 'v(xs1.sout)' --win 'v(xs1.win)' --winc 'v(xs1.winc)' --stop-ps "$stop" --cycles "$null_measured") || return 1
  awk -v units="$units" '
    /^probe_kept/ { kept = $3 } /^probe_settled/ { settled = $3 } /^probe_ratio/ { ratio = $3 }
    /^probe_e_ps/ { e = $3 } /^probe_d_fall_ps/ { d = $3 } /^probe_tauc_ps/ { c = $3 }
    END {
      if (kept == "") exit 1
      if (kept && settled != 1) {
        print "find_null: e at " units " units does not settle (step ratio " ratio ", plain mean " e " ps)" > "/dev/stderr"
        exit 1
      }
      print kept, (kept ? e " " d " " c : "- - -")
    }' <<< "$figures"
}

# Probe one code and keep its error, or mark it lost when the stage dropped or gained an edge there
null_try() {
  local period=$1 units=$2 cycles=${3:-$null_cycles} kept e d tauc
  read -r kept e d tauc < <(null_probe "$period" "$units" "$cycles") || { echo "find_null: probe at $units units failed" >&2; return 1; }
  count=$((count + 1))
  echo "null: $units units ($(null_code "$units")): kept $kept, e $e ps, D $d ps, tau_c $tauc ps"
  if [ "$kept" = 1 ]; then
    error[$units]=$e
    delay[$units]=$d
  elif [ -z "$lost" ] || (( units < lost )); then
    lost=$units
  fi
}

# Step the code toward e = 0 by secants through the last two probes
# A code past the null by more than the window drops edges, so the search halves its way back below such a code.
find_null() {
  local period=$1 count=0 low=0 high=$null_cell_units lost="" next best units
  local -A error=() delay=()
  stage_check || return 1
  stage_source $((null_cycles + 1)) "$period" > "$run_dir/null_source.inc" || return 1

  # Start from all loads off
  # With all loads off the window closes before sout, so the stage does not surf and e settles from the first
  # edges. Five cycles read e and D within 0.001 ps of ten, so this probe stops there. The probes near the null
  # run six cycles, because e there halves its distance to the final value every cycle and the probe extrapolates
  # it from the last three.
  null_try "$period" "$low" "$null_first_cycles" || return 1
  [ -n "${error[$low]:-}" ] || { echo "find_null: the stage lost an edge with all loads off" >&2; return 1; }

  # Aim the second probe at the null that the first probe implies
  # e falls about 1.19 ps for every ps of D, and one unit adds about 0.029 of the all-off D at every corner and wire
  # load (0.026 to 0.032 at the nulls found), so the aim lands within a few units of the null (9 short at ff) and the
  # secant from 0 lands within a unit of it.
  high=$(awk -v e="${error[$low]}" -v d="${delay[$low]}" -v k="$null_e_per_d" -v share="$null_unit_share" 'BEGIN {
    if (d + 0 <= 0) exit 1
    u = int(e / (k * share * d) + 0.5)
    print u < 1 ? 1 : (u > 199 ? 199 : u)
  }') || { echo "find_null: no line delay in the probe at all loads off (D = ${delay[$low]} ps)" >&2; return 1; }
  while null_try "$period" "$high" && [ -z "${error[$high]:-}" ]; do
    high=$(( (low + high) / 2 ))
    (( high > low && count < null_probes )) || { echo "find_null: no code above all loads off keeps every edge" >&2; return 1; }
  done
  [ -n "${error[$high]:-}" ] || return 1

  while (( count < null_probes )); do
    next=$(awk -v a="$low" -v ea="${error[$low]}" -v b="$high" -v eb="${error[$high]}" -v lost="$lost" 'BEGIN {
      slope = (eb - ea) / (b - a)
      if (slope >= 0) exit 1
      u = b - eb / slope
      u = u < 0 ? 0 : (u > 199 ? 199 : u)
      u = int(u + 0.5)
      top = a > b ? a : b
      if (lost != "" && u >= lost) u = int((top + lost) / 2)
      print u
    }') || { echo "find_null: e does not fall with the code (${error[$low]} ps at $low, ${error[$high]} ps at $high units)" >&2; return 1; }
    [ -n "${error[$next]:-}" ] && break
    [ "$next" = "$lost" ] && break
    null_try "$period" "$next" || return 1
    if [ -n "${error[$next]:-}" ]; then
      low=$high
      high=$next
    fi
  done

  # Keep the probed code nearest the null, which must lie within one unit of it
  best=$(for units in "${!error[@]}"; do echo "$units ${error[$units]}"; done \
    | awk '{ m = $2 < 0 ? -$2 : $2 } NR == 1 || m < least { least = m; pick = $1 } END { print pick }')
  awk -v e="${error[$best]}" -v a="$low" -v ea="${error[$low]}" -v b="$high" -v eb="${error[$high]}" \
    'BEGIN { unit = (ea - eb) / (b - a); exit !(e * e <= unit * unit) }' \
    || { echo "find_null: after $count probes the best code, $best units, reads e = ${error[$best]} ps, more than one unit off" >&2; return 1; }
  read -r null_band null_fine < <(null_code "$best")
  null_units=$best
  null_e_ps=${error[$best]}
  echo "null: $count probes, code band $null_band fine $null_fine"
  echo "null_band = $null_band"
  echo "null_fine = $null_fine"
  echo "null_e_ps = $null_e_ps"
}
