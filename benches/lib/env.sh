# Bench environment for runs by hand and under signoff
#
# Source this from a bench script. Under signoff, SIGNOFF_HEADER and SIGNOFF_NETLIST are given and are used as
# they are. By hand, a header for CORNER and a netlist of the leaf blocks are written into the run folder. tt, ss and
# ff (default tt) take the same values as the locked limits. ss_cold, ff_hot_low, ss_rc_low and ff_rc_high are the
# crossings that are run by hand outside CI, each with the process, supply, temperature and passives given below.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${CORNER:-tt}}
wire_scale=${SIGNOFF_WIRE_SCALE:-${WIRE_SCALE:-1}}
run_dir=${SIGNOFF_DIR:-${RUN_DIR:-$root/build/run/$(basename "$0" .sh)/$corner}}
mkdir -p "$run_dir"

# Write the header and netlist for a run by hand
if [ -z "${SIGNOFF_HEADER:-}" ]; then
  case $corner in
    tt) process=TT; vdd=0.70;  temp=25;  rscale=1.0;  cscale=1.0;  hopscale=1.0 ;;
    ss) process=SS; vdd=0.665; temp=125; rscale=1.15; cscale=1.15; hopscale=1.2 ;;
    ff) process=FF; vdd=0.735; temp=-40; rscale=0.85; cscale=0.85; hopscale=0.8 ;;
    ss_cold)    process=SS; vdd=0.665; temp=-40; rscale=1.15; cscale=1.15; hopscale=1.2 ;;
    ff_hot_low) process=FF; vdd=0.665; temp=125; rscale=0.85; cscale=0.85; hopscale=0.8 ;;
    ss_rc_low)  process=SS; vdd=0.665; temp=125; rscale=0.85; cscale=0.85; hopscale=0.85 ;;
    ff_rc_high) process=FF; vdd=0.735; temp=-40; rscale=1.15; cscale=1.15; hopscale=1.2 ;;
    *) echo "env.sh: unknown corner $corner" >&2; exit 2 ;;
  esac
  SIGNOFF_HEADER=$run_dir/header.spice
  {
    echo ".include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_${process}.pm"
    echo ".option seed=${SEED:-1} method=trap rshunt=1e10"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param rscale=$rscale cscale=$cscale hopscale=$hopscale wire_scale=$wire_scale"
  } > "$SIGNOFF_HEADER"
  SIGNOFF_NETLIST=$run_dir/cells.spice
  cat "$root"/spice/{surf_inv,delay_line,bbpd,div8,hop_buffer}.sp > "$SIGNOFF_NETLIST"
  SIGNOFF_VDD=$vdd
  printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "${PDK_ROOT:-/opt/pdk}" > "$run_dir/.spiceinit"
  export SPICE_USERINIT_DIR=$run_dir
fi
vdd=${SIGNOFF_VDD:-$(sed -n 's/^\.param vdd=//p' "$SIGNOFF_HEADER")}
export SIGNOFF_HEADER SIGNOFF_NETLIST

# Print the CPU seconds of the bench and of every run it has waited for
cpu_seconds() {
  awk -v hz="$(getconf CLK_TCK)" '{ printf "%.0f", ($14 + $15 + $16 + $17) / hz }' /proc/$$/stat
}

# Run one deck in the run folder and fail unless it reached its end
run_deck() {
  local deck=$1 log=${1%.sp}.log
  (cd "$run_dir" && ngspice -b "$deck" > "$log" 2>&1) || { echo "ngspice failed on $deck, see $run_dir/$log" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small' "$run_dir/$log"; then
    echo "ngspice reported an error in $deck, see $run_dir/$log" >&2; return 1
  fi
}
