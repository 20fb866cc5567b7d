# Tests of the CI cost budget (sizing/budget/ci.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]

# one line of 1000 periods at 1 ms an instance: INSTANCES core-seconds, INSTANCES/120 minutes
set one_line {line 1 1 1000 1}

proc minutes_rounded {value} { format %.4f $value }

test budget-ci-commands "the commands are registered with the front end" -body {
    set names [dict keys $size::commands]
    lmap name {budget-ci budget-ci-check budget-ci-search budget-ci-otas} { expr {$name in $names} }
} -result {1 1 1 1}

# the table
test budget-ci-table-periods "the table holds the architecture's 17 500 periods or so" -body {
    set periods [budget::ci::periods]
    list [dict size $periods] [tcl::mathop::+ {*}[dict values $periods]]
} -result {14 17478.0}

test budget-ci-detect-line "detect's line by hand at 230 instances and 3.0 ms" -body {
    # 36 runs x 20 periods = 720 periods; 720 x 0.003 s x 230 = 496.8 core-s;
    # over 2 cores 248.4 s = 4.14 min
    minutes_rounded [dict get [budget::ci::budget 230 0.003] minutes detect]
} -result 4.1400

test budget-ci-search-lever "one period a step shortens the offset search to 1 200 periods" -body {
    set result [budget::ci::budget 230 0.003 "" 1]
    list [dict get [budget::ci::periods "" 1] offset] [dict get $result periods]
} -result {1200 12678.0}

# the limit
test budget-ci-over "a total 1 minute over the limit fails" -body {
    # 4320 instances: 4320 core-s, 36 min on 2 cores, 61 min with the fixed 25
    budget::ci::check 4320 1e-3 $one_line
} -returnCodes error -result {CI budget does not close: 61.0 min against the specification's 60 min, largest line line at 36.0 min, 4200 instances fit}

test budget-ci-under "a total 1 minute under the limit passes" -body {
    set result [budget::ci::check 4080 1e-3 $one_line]
    list [minutes_rounded [dict get $result total_min]] [minutes_rounded [dict get $result margin_min]]
} -result {59.0000 1.0000}

test budget-ci-at-limit "a total exactly at the limit passes and is the count that fits" -body {
    set result [budget::ci::check 4200 1e-3 $one_line]
    list [minutes_rounded [dict get $result margin_min]] [dict get $result instances_fit]
} -result {0.0000 4200}

# the largest line
test budget-ci-largest-second "the larger line last is picked" -body {
    set result [budget::ci::budget 120 1e-3 {small 1 1 100 1 large 1 1 200 1}]
    lindex [dict get $result largest] 0
} -result large

test budget-ci-largest-first "the larger line first is picked" -body {
    set result [budget::ci::budget 120 1e-3 {large 1 1 200 1 small 1 1 100 1}]
    lindex [dict get $result largest] 0
} -result large

test budget-ci-largest-share "a line's share of the instances counts before it is compared" -body {
    set result [budget::ci::budget 120 1e-3 {comparator 10 1 100 0.05 row 1 1 100 1}]
    list [lindex [dict get $result largest] 0] [minutes_rounded [dict get $result minutes comparator]]
} -result {row 0.0500}

test budget-ci-largest-real "the offset search is the largest line of the table" -body {
    lindex [dict get [budget::ci::budget 230 0.003] largest] 0
} -result offset

# instance counts
test budget-ci-instances-zero "an instance count of zero fails" -body {
    budget::ci::budget 0 0.003
} -returnCodes error -result {INSTANCES must be a whole number of at least 1, got 0}

test budget-ci-instances-negative "a negative instance count fails" -body {
    size::run {budget-ci -37}
} -returnCodes error -result {INSTANCES must be a whole number of at least 1, got -37.0}

test budget-ci-instances-fraction "a fraction of an instance fails" -body {
    budget::ci::budget 36.5 0.003
} -returnCodes error -result {INSTANCES must be a whole number of at least 1, got 36.5}

test budget-ci-seconds-zero "a cost of zero fails" -body {
    budget::ci::budget 230 0
} -returnCodes error -result {seconds per period per instance must be above 0, got 0}

test budget-ci-otas "the six OTAs counted in their cells' netlist" -body {
    budget::ci::ota_instances
} -result {ota_wr_s1 21 total 126}

test budget-ci-otas-netlist "the count follows the netlist: a second pair unit on side B" -body {
    budget::ci::ota_instances [file join $cases offset_unequal.spice]
} -result {ota_wr_s1 24 total 144}

test budget-ci-otas-nocell "an instance whose cell the netlist does not hold fails" -setup {
    set saved $budget::design::otas
    dict set budget::design::otas gm1 cell ota_wr_x
} -body {
    budget::ci::ota_instances
} -cleanup {
    set budget::design::otas $saved
} -returnCodes error -match glob -result {*: no PSP instance in subcircuit ota_wr_x}

# the fixture
test budget-ci-fixture "the committed fixture holds five runs of the 23-instance ota_wr_s1" -body {
    set fixture [budget::ci::read_fixture]
    list [dict get $fixture netlist] [dict get $fixture instances] [dict get $fixture periods] \
        [llength [dict get $fixture figures]] \
        [lsort -unique [lmap figure [dict get $fixture figures] { expr {$figure > 1e-4 && $figure < 1e-2} }]]
} -result {build/extracted/ota_wr_s1.spice 23 30 5 1}

test budget-ci-fixture-median "the middle run is taken, whatever the order" -body {
    list [format %.4e [budget::ci::seconds [file join $cases ci_cost_runs.fixture]]] \
        [budget::ci::median {3 1 2}] [budget::ci::median {1 3 2}] [budget::ci::median {4 1}]
} -result {4.4773e-03 2 2 2.5}

test budget-ci-fixture-missing "a missing fixture fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_absent.fixture]
} -returnCodes error -match glob -result {no fixture at */ci_cost_absent.fixture}

test budget-ci-fixture-garbled "a garbled figure fails, naming the line" -body {
    budget::ci::read_fixture [file join $cases ci_cost_garbled.fixture]
} -returnCodes error -match glob -result {*ci_cost_garbled.fixture:13: not run NUMBER WALL_S TRANSIENT_S TIMEPOINTS FIGURE: 'run 2 3.382 3.131 8770 3.O471e-03'}

test budget-ci-fixture-generator "a fixture whose first line names no generator fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_nogenerator.fixture]
} -returnCodes error -match glob -result {*ci_cost_nogenerator.fixture:1: does not name its generator sizing/fit/ci_cost.tcl}

test budget-ci-fixture-typed "a figure that is not the run's wall time over periods and instances fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_typed.fixture]
} -returnCodes error -match glob -result {*ci_cost_typed.fixture:12: figure 0.003 is not wall 5.580 s over 30 periods and 37 instances}

test budget-ci-fixture-norun "a fixture without a run fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_norun.fixture]
} -returnCodes error -match glob -result {*ci_cost_norun.fixture: no run line}

test budget-ci-fixture-no-instances "a fixture of zero instances fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_zero.fixture]
} -returnCodes error -match glob -result {*ci_cost_zero.fixture:8: not a fixture line: 'instances 0'}

# the commands on the committed fixture
test budget-ci-check-rx "the six OTAs alone do not fit the limit" -body {
    size::run {budget-ci-check 230}
} -returnCodes error -match glob -result {CI budget does not close: * min against the specification's 60 min, largest line offset at * min, * instances fit}

test budget-ci-report "the report ends with the margin, the largest line and the count that fits" -body {
    lmap line [lrange [size::run {budget-ci 230}] end-4 end] { lindex [split $line] 0 }
} -result {total_min limit_min margin_min largest_offset_min instances_fit}

cleanupTests
