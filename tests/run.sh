#!/usr/bin/env bash
# tests/run.sh -- the project's test command (README: `make test`).
#
# Runs every test in tests/tests.tcl order, each into its own log under
# $BUILD/tests/, and prints PASS / FAIL / NOKIT per test, the unmet list, and
# a closing `N passed, N failed` line. A test whose kit is missing reports
# `nokit`: it never counts as passed (it is counted with the failures).
# MODE=ci (default) runs the short bench form; MODE=full the full form.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=${BUILD:-$ROOT/build}
MODE=${MODE:-ci}
ONLY=${ONLY:-}                 # optional: regex of test names to run
LOGS=$BUILD/tests
mkdir -p "$LOGS"
export BUILD MODE

pass=0; fail=0; nokit=0
failed_names=()

# run_test NAME CMD... : rc 0 pass, 3 nokit, anything else fail
run_test() {
    local name=$1; shift
    if [[ -n $ONLY && ! $name =~ $ONLY ]]; then return; fi
    local log=$LOGS/$name.log t0=$SECONDS rc
    ( cd "$ROOT" && "$@" ) >"$log" 2>&1
    rc=$?
    local dt=$((SECONDS - t0))
    if ((rc == 0)); then
        pass=$((pass + 1)); printf 'PASS  %-40s %4ds  %s\n' "$name" "$dt" "$(tail -n 1 "$log")"
    elif ((rc == 3)) && grep -q nokit "$log"; then
        nokit=$((nokit + 1)); fail=$((fail + 1)); failed_names+=("$name")
        printf 'NOKIT %-40s %4ds\n' "$name" "$dt"
    else
        fail=$((fail + 1)); failed_names+=("$name")
        printf 'FAIL  %-40s %4ds  (rc %d, log %s)\n' "$name" "$dt" "$rc" "${log#$ROOT/}"
        tail -n 15 "$log" | sed 's/^/      | /'
    fi
}

source "$ROOT/tests/tests.sh"

echo
tclsh "$ROOT/scripts/check_spec.tcl" -unmet-only -results "$BUILD/results" || {
    fail=$((fail + 1)); failed_names+=("unmet_list_after_release"); }
echo
if ((${#failed_names[@]})); then echo "failed: ${failed_names[*]}"; fi
((nokit)) && echo "nokit: $nokit kit tests found no kit (\$PDK_ROOT/\$PDK)"
echo "$pass passed, $fail failed"
((fail == 0))
