# Tests of tests/count.tcl, which turns a tcltest log into passed, failed and missed counts.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here count.tcl]
set tmp [makeDirectory count_tmp]
proc put {name text} { set p [file join $::tmp $name]; set f [open $p w]; puts -nonewline $f $text; close $f; return $p }
set misses [put misses "# comment\nb-case  it fails for a known reason\n"]

test count-clean "a clean log" -body {
    count_log [put a "x\nall.tcl:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0\n"] $misses
} -result {counted 3 0 0}
test count-fail "an unlisted failure counts as failed" -body {
    count_log [put b "==== a-case FAILED\nall.tcl:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1\n"] $misses
} -result "FAIL a-case\ncounted 2 1 0"
test count-miss "a listed failure is a miss" -body {
    count_log [put c "==== b-case FAILED\nall.tcl:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1\n"] $misses
} -result "MISS b-case\ncounted 2 0 1"
test count-both-orders "a miss and a failure, in either order" -body {
    list [count_log [put d1 "==== a-case FAILED\n==== b-case FAILED\nTotal 4 Passed 2 Skipped 0 Failed 2\n"] $misses] \
         [count_log [put d2 "==== b-case FAILED\n==== a-case FAILED\nTotal 4 Passed 2 Skipped 0 Failed 2\n"] $misses]
} -result [list "FAIL a-case\nMISS b-case\ncounted 2 1 1" "MISS b-case\nFAIL a-case\ncounted 2 1 1"]
test count-no-summary "a log without a summary fails" -body {
    count_log [put e "==== a-case FAILED\ncrash\n"] $misses
} -returnCodes error -match glob -result {0 tcltest summary lines*}
test count-two-summaries "two summaries fail" -body {
    count_log [put f "Total 1 Passed 1 Skipped 0 Failed 0\nTotal 1 Passed 1 Skipped 0 Failed 0\n"] $misses
} -returnCodes error -match glob -result {2 tcltest summary lines*}
test count-disagree "one failure line fewer than the summary's count fails" -body {
    count_log [put g "==== a-case FAILED\nTotal 3 Passed 1 Skipped 0 Failed 2\n"] $misses
} -returnCodes error -match glob -result {summary says 2 failed, 1 failure lines*}
test count-sum "a summary that does not add up fails" -body {
    count_log [put h "Total 4 Passed 3 Skipped 0 Failed 0\n"] $misses
} -returnCodes error -match glob -result {*does not add up*}
test count-missing "a missing log fails" -body {
    count_log [file join $tmp nothing.log] $misses
} -returnCodes error -match glob -result {no log *}
test count-no-misses-file "no misses file: every failure fails" -body {
    count_log [put i "==== b-case FAILED\nTotal 1 Passed 0 Skipped 0 Failed 1\n"] [file join $tmp none]
} -result "FAIL b-case\ncounted 0 1 0"

test stale-none "a listed case that missed is not stale" -body {
    stale_misses $misses {b-case}
} -result {}
test stale-one "a listed case that did not miss is stale" -body {
    stale_misses $misses {a-case}
} -result {b-case}
test stale-both-orders "two listed cases, one missed: the other is stale, in either order" -body {
    set m2 [put m2 "x-case one\ny-case two\n"]
    list [stale_misses $m2 {x-case}] [stale_misses $m2 {y-case}]
} -result {y-case x-case}
test stale-no-file "no misses file: nothing is stale" -body {
    stale_misses [file join $tmp none] {a-case}
} -result {}

removeDirectory count_tmp
cleanupTests
