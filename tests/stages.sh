#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0
times=()

# Runs a stage with its output kept in build/tests/NAME.out.
timed() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    "$@" 2>&1 | tee "build/tests/$name.out"
    local status=${PIPESTATUS[0]}
    times+=("$(printf '%-10s %5d s' "$name" $((SECONDS - start)))")
    return $status
}

count() {
    if [ "$1" -eq 0 ]; then
        passed=$((passed + 1))
        echo "=== $2 passed"
    else
        failed=$((failed + 1))
        echo "=== $2 FAILED"
    fi
}

# TABLES
# The unit tests read these, so a failed build leaves their tests failing too.
timed tables make tables
count $? tables

# PAPER MODEL
# grid.test reads the stability grid that this stage writes.
timed paper make paper-example stability-grid
count $? paper

# The eigenvalues of the nodal model at each corner, against numpy.
timed crosscheck make -j2 crosscheck model-crosscheck
count $? crosscheck

# SIZER CHECK
# The committed design point at every condition on the linear model
# against its stored predictions.
timed size make size-check
count $? size

# KEPT MISMATCH SEEDS
# The seeds kept in signoff/neg_inductor.toml on the design point at the
# mismatch conditions, zin and op in ngspice. The stage fails when a sample
# cannot run; the binding misses it prints are listed in doc/sizing.rst.
timed mismatch make mismatch-kept
count $? mismatch

# UNIT TESTS
# Each tcltest case counts once; a run that prints no totals counts as one failure.
timed unit tclsh tests/all.tcl
totals=$(grep -E '^all\.tcl:[[:space:]]+Total' build/tests/unit.out)
if [ -n "$totals" ]; then
    passed=$((passed + $(sed -E 's/.*Passed[[:space:]]+([0-9]+).*/\1/' <<<"$totals")))
    failed=$((failed + $(sed -E 's/.*Failed[[:space:]]+([0-9]+).*/\1/' <<<"$totals")))
else
    count 1 unit
fi

# BUILD
timed build make schematic layout
count $? build

# SIGN-OFF
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN passes this stage because
# everything that failed is on signoff/pending.
timed signoff signoff run signoff/neg_inductor.toml
status=$?
verdict=$(tail -n 1 build/tests/signoff.out)
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$status" -eq 0 ] ;;
    *) false ;;
esac
count $? signoff

echo "=== open items (signoff/pending)"
grep -v -E '^[[:space:]]*(#|$)' signoff/pending

echo "=== stage times"
printf '%s\n' "${times[@]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
