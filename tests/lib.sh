# tests/lib.sh: sourced by the shell tests of tests/. Counts passes and failures;
# `summary` prints `N passed, N failed` and returns 1 when any failed; `finish` exits with it.
pass=0
fail=0
ok() { pass=$((pass + 1)); echo "pass: $1"; }
bad() { fail=$((fail + 1)); echo "FAIL: $1"; }
summary() { echo "$pass passed, $fail failed"; [ "$fail" -eq 0 ]; }
# finish: summary, then exit with its status (a test that cannot go on)
finish() { summary; exit $?; }
