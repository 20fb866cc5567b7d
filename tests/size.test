# Tests of the sizing front end (sizing/size.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing size.tcl]

# a command of the test's own
proc size_test_sum {a b} { return [list sum [expr {$a + $b}] diff_mv [expr {1000 * ($a - $b)}]] }
size::command test-sum {A B} size_test_sum
proc size_test_named {kind a} { return [list $kind $a] }
size::command test-named {KIND A} size_test_named {KIND}

test size-number-plain {plain and exponent forms} -body {
    list [size::number 2] [size::number -1.5e-3] [size::number .5]
} -result {2.0 -0.0015 0.5}

test size-number-suffix {SPICE suffixes, meg before m} -body {
    lmap t {20n 3meg 3m 10k 1.5p 2f 4u 1g} { format %.6g [size::number $t] }
} -result {2e-08 3e+06 0.003 10000 1.5e-12 2e-15 4e-06 1e+09}

test size-number-garbled {a garbled number fails} -body {
    size::number 20nA
} -returnCodes error -result {not a number: '20nA'}

test size-number-empty {an empty argument fails} -body {
    size::number ""
} -returnCodes error -result {not a number: ''}

test size-run-lines {name = value lines in order} -body {
    size::run {test-sum 1m 250u}
} -result {{sum = 0.00125} {diff_mv = 0.75}}

test size-run-missing {one argument short fails} -body {
    size::run {test-sum 1}
} -returnCodes error -result {test-sum takes 2 arguments (A B), got 1}

test size-run-extra {one argument over fails} -body {
    size::run {test-sum 1 2 3}
} -returnCodes error -result {test-sum takes 2 arguments (A B), got 3}

test size-run-garbled {a garbled argument names itself} -body {
    size::run {test-sum 1 x2}
} -returnCodes error -result {test-sum: B: not a number: 'x2'}

test size-run-words {an argument named as a word is passed as given, the others still as numbers} -body {
    list [size::run {test-named gm 20n}] [catch {size::run {test-named gm x}} message] $message
} -result {{{gm = 2e-08}} 1 {test-named: A: not a number: 'x'}}

test size-run-unknown {an unknown command fails} -body {
    size::run {no-such-command 1}
} -returnCodes error -match glob -result {unknown command 'no-such-command'*}

test size-run-none {no command fails} -body {
    size::run {}
} -returnCodes error -match glob -result {usage: *}

test size-cli-exit {the command line exits non-zero with one line on a bad argument} -body {
    set status [catch {exec tclsh [file join $here .. sizing size.tcl] no-such-command} out]
    list $status [llength [split [string trim $out] \n]]
} -result {1 1}

cleanupTests
