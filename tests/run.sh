#!/usr/bin/env bash
# mudlark-tiles test runner (`make test`): the tcltest suites in tclsh and in Magic,
# `make check-layout`, then one whole `signoff run`. Prints signoff/pending and
# tests/misses, and ends with the line `N passed, N failed`.
# A failing case named in tests/misses is a miss (printed, not failed); a suite whose
# summary line is missing, or a sign-off run that does not end OPEN or PASS, fails.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
export PDK=ihp-sg13g2
MAGICRC=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

passed=0
failed=0
missed=0
seen_misses=""

# Count one tcltest log (tests/count.tcl): $1 suite name, $2 log file.
count_suite() {
    local name=$1 log=$2 out p f m
    if ! out=$(tclsh tests/count.tcl "$log" tests/misses); then
        echo "FAIL suite $name: $out"
        tail -20 "$log"
        failed=$((failed + 1))
        return
    fi
    printf '%s\n' "$out" | grep -v '^counted '
    seen_misses="$seen_misses $(printf '%s\n' "$out" | sed -n 's/^MISS //p' | tr '\n' ' ')"
    read -r p f m < <(printf '%s\n' "$out" | sed -n 's/^counted //p')
    passed=$((passed + p)); failed=$((failed + f)); missed=$((missed + m))
    echo "suite $name: $p passed, $f failed, $m missed"
}

tclsh tests/all.tcl > build/tests/tclsh.log 2>&1
count_suite tclsh build/tests/tclsh.log

magic -dnull -noconsole -rcfile "$MAGICRC" tests/draw.tcl > build/tests/magic.log 2>&1
count_suite magic build/tests/magic.log

magic -dnull -noconsole -rcfile "$MAGICRC" tests/draw.tcl dummies.test > build/tests/dummies.log 2>&1
count_suite dummies build/tests/dummies.log

magic -dnull -noconsole -rcfile "$MAGICRC" tests/draw.tcl rings.test > build/tests/rings.log 2>&1
count_suite rings build/tests/rings.log

magic -dnull -noconsole -rcfile "$MAGICRC" tests/draw.tcl latchup.test > build/tests/latchup.log 2>&1
count_suite latchup build/tests/latchup.log

# Our own layout checks on every drawn cell, counted as one item.
if make -s check-layout > build/tests/check-layout.log 2>&1; then
    passed=$((passed + 1))
    grep -E '^[a-z]+: (PASS|FAIL)' build/tests/check-layout.log
else
    failed=$((failed + 1))
    echo "FAIL make check-layout"
    cat build/tests/check-layout.log
fi

# A case listed in tests/misses that no longer fails must leave the list.
if ! stale=$(tclsh tests/count.tcl --stale tests/misses $seen_misses); then
    echo "FAIL tests/misses could not be read: $stale"; failed=$((failed + 1)); stale=""
fi
for t in $stale; do
    echo "FAIL tests/misses lists $t, which did not fail in this run: remove it"
    failed=$((failed + 1))
done

# One whole sign-off run: OPEN (all that failed is pending) or PASS.
signoff run signoff/rx.toml > build/tests/signoff.log 2>&1
rc=$?
verdict=$(tail -n 1 build/tests/signoff.log)
grep -E '^(PASS|FAIL|OPEN|N/A|ERROR) ' build/tests/signoff.log
echo "$verdict"
case "$verdict" in
    "SIGNOFF OPEN"*|"SIGNOFF PASS"*)
        if [ $rc -eq 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); fi ;;
    *) failed=$((failed + 1)) ;;
esac

echo
echo "== signoff/pending (not met or not built yet)"
grep -v '^#' signoff/pending | sed '/^$/d'
echo
echo "== tests/misses (failing cases kept in, with their reasons)"
grep -v '^#' tests/misses | sed '/^$/d'
[ "$missed" -gt 0 ] && echo "($missed listed misses failed in this run)"
echo
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
