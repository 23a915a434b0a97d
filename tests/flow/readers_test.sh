#!/usr/bin/env bash
# Flow script readers on known report excerpts
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/flow
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Expect one reader to print exactly the given answer
expect() {
  local answer=$1 output
  shift
  if output=$(bash "$root/flow/run.sh" --parse "$@" 2> /dev/null) && [ "$output" = "$answer" ]; then
    echo "flow readers: $1 ${2##*/} pass, $output"
  else
    echo "flow readers: $1 ${2##*/} FAIL, expected '$answer', got '$output'"
    failed=$((failed + 1))
  fi
}

# Expect one reader to refuse its input with a message
refuse() {
  local output message
  if output=$(bash "$root/flow/run.sh" --parse "$@" 2> "$work/err.txt"); then
    echo "flow readers: $1 ${2##*/} FAIL, accepted and printed '$output'"
    failed=$((failed + 1))
  elif message=$(cat "$work/err.txt") && [ -n "$message" ] && [ -z "$output" ]; then
    echo "flow readers: $1 ${2##*/} pass, refused: $message"
  else
    echo "flow readers: $1 ${2##*/} FAIL, no message or a figure printed"
    failed=$((failed + 1))
  fi
}

# Take the router's last count, and only where its report lists as many
expect 2 route_violations "$cases/route_two.txt" "$cases/route_two.rpt"
expect 0 route_violations "$cases/route_clean.txt" "$cases/route_clean.rpt"
refuse route_violations "$cases/route_clean.txt" "$cases/route_two.rpt"
refuse route_violations "$cases/route_two.txt" "$cases/route_clean.rpt"
refuse route_violations "$cases/route_garbled.txt" "$cases/route_clean.rpt"
refuse route_violations "$cases/route_missing.txt" "$cases/route_clean.rpt"
refuse route_violations "$cases/route_two.txt" "$cases/none.rpt"

# Read each check's slack with its sign, and refuse a garbled, unconstrained, repeated or missing one
expect "199.96 retry_count[3]\$_DFFE_PN0P_/D" worst_path "$cases/timing.txt" setup
expect "-12.50 preset[6]\$_DFFE_PN0P_/D" worst_path "$cases/timing.txt" hold
refuse worst_path "$cases/timing_garbled.txt" setup
refuse worst_path "$cases/timing_garbled.txt" hold
refuse worst_path "$cases/timing_unconstrained.txt" setup
refuse worst_path "$cases/timing_twice.txt" setup
refuse worst_path "$cases/timing_missing.txt" setup
refuse worst_path "$cases/none.txt" hold

# Take the smaller derate whichever side it is on
expect 5.00 derate_pct "$cases/derate.sdc"
expect 3.00 derate_pct "$cases/derate_late_less.sdc"
expect 3.00 derate_pct "$cases/derate_early_less.sdc"
refuse derate_pct "$cases/derate_missing.sdc"
refuse derate_pct "$cases/derate_garbled.sdc"
refuse derate_pct "$cases/derate_split.sdc"
refuse derate_pct "$cases/none.sdc"

if [ "$failed" -ne 0 ]; then
  echo "flow readers: $failed failed"
  exit 1
fi
echo "flow readers: all passed"
