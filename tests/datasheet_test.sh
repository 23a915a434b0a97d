#!/usr/bin/env bash
# Datasheet table tests
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/datasheet
generator=$root/doc/datasheet_table.py
failed=0
passed=0

# Report one case
check() {
  if "$2"; then echo "datasheet table: $1 pass"; passed=$((passed + 1)); else echo "datasheet table: $1 FAIL"; failed=$((failed + 1)); fi
}

# Known table, in both orders of the rows
known() { diff -u "$cases/expected.md" <(python3 "$generator" "$cases/values.csv" "test run" "$cases/limits.toml" -); }
reversed() { diff -u "$cases/expected.md" <(python3 "$generator" "$cases/reversed.csv" "test run" "$cases/limits.toml" -); }
check "known table" known
check "rows in reverse order" reversed

# Worst of two figures at one corner, and a missed row's negative margin
worst() { python3 "$generator" "$cases/values.csv" "test run" "$cases/limits.toml" - | grep -q '^| static_error | -4 to 4 | ps | -3.5 | 1 | 0.5 | 0.5 |'; }
missed() { python3 "$generator" "$cases/values.csv" "test run" "$cases/limits.toml" - | grep -q '^| window_margin | at least 10 | % of D | 8.5 | 12 | 9.5 | -1.5 | ff 7.25 |'; }
check "worst of two at ff" worst
check "missed row" missed

# Large figures keep every digit
large() { python3 "$generator" "$cases/values.csv" "test run" "$cases/limits.toml" - | grep -q "^| relock | at most 200 | logic cycles | 4748 | 438 |  | -4548 |"; }
check "large figure" large

# A figure of another run in place of one corner's, marked and named, with the margin taken from it
cell_args=(--cell "jitter_transfer:ff=3.3:test bench of 500 seeds" "$cases/values.csv" "test run" "$cases/limits.toml" -)
replaced() { python3 "$generator" "${cell_args[@]}" | grep -q '^| jitter_transfer | at most 3.2 | ps pk-pk | 2.5 | 2.9 | 3.3\* | -0.1 |'; }
named() { python3 "$generator" "${cell_args[@]}" | grep -qx '\\\* jitter_transfer at ff: test bench of 500 seeds, in place of the figure of the sign-off run.'; }
others() { diff <(python3 "$generator" "${cell_args[@]}" | grep -v jitter_transfer | sed '/^$/d') \
  <(python3 "$generator" "$cases/values.csv" "test run" "$cases/limits.toml" - | grep -v jitter_transfer | sed '/^$/d'); }
check "replaced cell" replaced
check "replaced cell named under the table" named
check "other rows unchanged" others
bad_cell() { ! python3 "$generator" --cell "$1" "$cases/values.csv" "test run" "$cases/limits.toml" - > /dev/null 2>&1; }
garbled_cell() { bad_cell "jitter_transfer:ff=abc:test"; }
unknown_row() { bad_cell "no_such_row:ff=1:test"; }
unknown_corner() { bad_cell "jitter_transfer:xx=1:test"; }
no_source() { bad_cell "jitter_transfer:ff=1:"; }
check "garbled cell fails" garbled_cell
check "cell of an unknown row fails" unknown_row
check "cell of an unknown corner fails" unknown_corner
check "cell without a source fails" no_source

# Garbled, foreign and missing inputs must fail
garbled() { ! python3 "$generator" "$cases/garbled.csv" "test run" "$cases/limits.toml" - > /dev/null 2>&1; }
header() { ! python3 "$generator" "$cases/wrong_header.csv" "test run" "$cases/limits.toml" - > /dev/null 2>&1; }
missing() { ! python3 "$generator" "$cases/no_such.csv" "test run" "$cases/limits.toml" - > /dev/null 2>&1; }
check "garbled value fails" garbled
check "foreign header fails" header
check "missing table fails" missing

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
