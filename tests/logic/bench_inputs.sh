#!/usr/bin/env bash
# Logic bench input tests
set -uo pipefail
bench=${1:?usage: bench_inputs.sh LOGIC_BENCH TABLES}
tables=${2:?usage: bench_inputs.sh LOGIC_BENCH TABLES}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Expect the bench to stop with an error and no summary
expect_error() {
  local name=$1
  shift
  if "$bench" "$@" > "$work/out.txt" 2>&1; then
    echo "logic bench inputs: $name FAIL, the bench exited 0"
    failed=$((failed + 1))
  elif grep -q '^failures = ' "$work/out.txt"; then
    echo "logic bench inputs: $name FAIL, the bench printed a summary"
    failed=$((failed + 1))
  else
    echo "logic bench inputs: $name pass, $(tail -n 1 "$work/out.txt")"
  fi
}

expect_error "no arguments"
expect_error "missing folder" "$work/none" "$work"

# Copy the tables with one corner garbled
garble() {
  rm -rf "$work/tables"
  cp -r "$tables" "$work/tables"
  sed -i "$1" "$work/tables/$2"
}
garble 's/^offset_ps = .*/offset_ps = fast/' ss/stage.txt
expect_error "unparsed offset" "$work/tables" "$work"
garble '/^corner = /d' ff/stage.txt
expect_error "no corner name" "$work/tables" "$work"
garble '/^3 31 /d' tt/line_25.dat
expect_error "missing band end" "$work/tables" "$work"
rm -rf "$work/tables"
cp -r "$tables" "$work/tables"
rm "$work/tables/ss/gs_125.dat"
expect_error "missing g(s)" "$work/tables" "$work"

echo "logic bench inputs: $failed failed"
[ "$failed" -eq 0 ]
