#!/usr/bin/env bash
# mudlark-tiles test runner (`make test`): the tcltest suites in tclsh and in Magic, the
# layout-independent checks, then one whole `signoff run`. Prints signoff/pending and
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
misses=$(grep -v '^#' tests/misses 2>/dev/null | awk 'NF {print $1}')

# Count one tcltest log: $1 suite name, $2 log file.
count_suite() {
    local name=$1 log=$2 total p f
    read -r total p f < <(awk '/Total[ \t]+[0-9]+[ \t]+Passed[ \t]+[0-9]+[ \t]+Skipped[ \t]+[0-9]+[ \t]+Failed[ \t]+[0-9]+/ {
        for (i = 1; i <= NF; i++) { if ($i == "Total") t = $(i+1); if ($i == "Passed") p = $(i+1); if ($i == "Failed") f = $(i+1) }
        n++ } END { if (n == 1) print t, p, f }' "$log")
    if [ -z "${total:-}" ]; then
        echo "FAIL suite $name: no single tcltest summary line in $log"
        tail -20 "$log"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + p))
    local fails
    fails=$(sed -n 's/^==== \([^ ]*\) FAILED$/\1/p' "$log")
    local nf=0
    for t in $fails; do
        nf=$((nf + 1))
        if printf '%s\n' $misses | grep -qx -- "$t"; then
            echo "MISS $t (listed in tests/misses)"
            missed=$((missed + 1))
        else
            echo "FAIL $t"
            failed=$((failed + 1))
        fi
    done
    if [ "$nf" -ne "$f" ]; then
        echo "FAIL suite $name: summary says $f failed, $nf failure lines found"
        failed=$((failed + 1))
    fi
    echo "suite $name: $total cases, $p passed, $f failed"
}

tclsh tests/all.tcl > build/tests/tclsh.log 2>&1
count_suite tclsh build/tests/tclsh.log

magic -dnull -noconsole -rcfile "$MAGICRC" tests/draw.tcl > build/tests/magic.log 2>&1
count_suite magic build/tests/magic.log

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
