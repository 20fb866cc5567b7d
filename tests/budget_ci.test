# Tests of the CI cost budget (sizing/budget/ci.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here s1_design.tcl]

# one line of 1000 periods at 1 ms an instance: INSTANCES core-seconds, INSTANCES/120 minutes
set one_line {line 1 1 1000 1 pulse}

proc minutes_rounded {value} { format %.4f $value }

test budget-ci-commands "the commands are registered with the front end" -body {
    set names [dict keys $size::commands]
    lmap name {budget-ci budget-ci-check budget-ci-search budget-ci-otas} { expr {$name in $names} }
} -result {1 1 1 1}

# the table
test budget-ci-table-periods "the table holds the architecture's 17 500 periods or so" -body {
    set periods [budget::ci::periods]
    list [dict size $periods] [tcl::mathop::+ {*}[dict values $periods]]
} -result {14 17493.0}

test budget-ci-table-kinds "every line names one of the kinds of benches/step_limits.spice" -body {
    source [file join $here .. sizing fit step_limit.tcl]
    set kinds [dict keys [step_limit::read_limits]]
    lsort -unique [lmap {line count steps per_step share kind} $budget::ci::table { expr {$kind in $kinds} }]
} -result 1

test budget-ci-detect-line "detect's line by hand at 230 instances and 3.0 ms" -body {
    # 36 runs x 20 periods = 720 periods; 720 x 0.003 s x 230 = 496.8 core-s;
    # over 2 cores 248.4 s = 4.14 min
    minutes_rounded [dict get [budget::ci::budget 230 0.003] minutes detect]
} -result 4.1400

test budget-ci-kind-cost "each line takes its kind's cost: detect the pulse train's, leak the leak count's" -body {
    # detect 720 periods x 2 ms x 100 / 120 = 1.2 min; leak 360 x 1 ms x 100 / 120 = 0.3 min
    set result [budget::ci::budget 100 {ota 1e-4 pulse 2e-3 leak 1e-3 offset 1e-3 sawtooth 1e-3}]
    list [minutes_rounded [dict get $result minutes detect]] [minutes_rounded [dict get $result minutes leak]]
} -result {1.2000 0.3000}

test budget-ci-kind-missing "a kind that the fixture does not time fails, naming the line" -body {
    budget::ci::budget 100 {ota 1e-4 pulse 2e-3} {leak 18 1 20 1 leak}
} -returnCodes error -result {no cost of the leak kind, which line leak takes}

test budget-ci-search-lever "one period a step shortens the offset search to 1 200 periods" -body {
    set result [budget::ci::budget 230 0.003 "" 1]
    list [dict get [budget::ci::periods "" 1] offset] [dict get $result periods]
} -result {1200 12693.0}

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

test budget-ci-cap-kinds "the instance cap weighs each line by its kind's cost" -body {
    # 4200 core-s over (1000 x 1 ms + 1000 x 3 ms) = 1050 instances
    dict get [budget::ci::budget 10 {pulse 1e-3 leak 3e-3} {a 1 1 1000 1 pulse b 1 1 1000 1 leak}] instances_fit
} -result 1050

# the offset search's periods a step
set search_table {offset 1 10 5 1 offset row 1 1 1000 1 pulse}

test budget-ci-search-fits "the search keeps its 5 periods a step where the total fits" -body {
    # 50 + 1000 periods at 1 ms: 1.05 core-s an instance, 4000 instances fit
    budget::ci::search_fit 4000 1e-3 $search_table
} -result 5

test budget-ci-search-shortens "one instance past the cap shortens the search to 4 periods a step" -body {
    list [budget::ci::search_fit 4001 1e-3 $search_table] [budget::ci::search_fit 4038 1e-3 $search_table]
} -result {4 4}

test budget-ci-search-none "where even 1 period a step does not fit, the search fits at 0" -body {
    # at 1 period a step: 1.01 core-s an instance, 4158 instances fit
    list [budget::ci::search_fit 4158 1e-3 $search_table] [budget::ci::search_fit 4159 1e-3 $search_table]
} -result {1 0}

# the largest line
test budget-ci-largest-second "the larger line last is picked" -body {
    set result [budget::ci::budget 120 1e-3 {small 1 1 100 1 pulse large 1 1 200 1 pulse}]
    lindex [dict get $result largest] 0
} -result large

test budget-ci-largest-first "the larger line first is picked" -body {
    set result [budget::ci::budget 120 1e-3 {large 1 1 200 1 pulse small 1 1 100 1 pulse}]
    lindex [dict get $result largest] 0
} -result large

test budget-ci-largest-cost "a line of fewer periods but a dearer kind is the larger, in both orders" -body {
    set costs {pulse 3e-3 leak 1e-3}
    list [lindex [dict get [budget::ci::budget 120 $costs {a 1 1 100 1 pulse b 1 1 200 1 leak}] largest] 0] \
        [lindex [dict get [budget::ci::budget 120 $costs {b 1 1 200 1 leak a 1 1 100 1 pulse}] largest] 0]
} -result {a a}

test budget-ci-largest-share "a line's share of the instances counts before it is compared" -body {
    set result [budget::ci::budget 120 1e-3 {comparator 10 1 100 0.05 offset row 1 1 100 1 pulse}]
    list [lindex [dict get $result largest] 0] [minutes_rounded [dict get $result minutes comparator]]
} -result {row 0.0500}

test budget-ci-largest-real "the offset search is the largest line of the table at one cost for all" -body {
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
    budget::ci::budget 230 {ota 1e-4 pulse 0 leak 1e-3 offset 1e-3 sawtooth 1e-3}
} -returnCodes error -result {seconds per period per instance must be above 0, got 0 for pulse}

test budget-ci-otas "committed: the six OTAs counted in their cells' netlist" -body {
    with_committed { budget::ci::ota_instances }
} -result {ota_wr_plain 22 ota_wr_wide 23 ota_wr_s1 21 total 134}

test budget-ci-drawn "committed: the OTAs, the bias block and the photoreceptor, each counted in its schematic" -body {
    with_committed { budget::ci::drawn_instances }
} -result {otas 134 bias 30 photorec 10 total 174}

test budget-ci-drawn-s1 "the count follows the design: six ota_wr_s1 and the same two blocks" -body {
    budget::ci::drawn_instances
} -result {otas 126 bias 30 photorec 10 total 166}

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
test budget-ci-fixture "the committed fixture: five runs of each kind at its committed step limit" -body {
    source [file join $here .. sizing fit step_limit.tcl]
    set limits [step_limit::read_limits]
    set fixture [budget::ci::read_fixture]
    set out {}
    dict for {kind block} $fixture {
        lappend out $kind [expr {[list [dict get $block limit] [dict get $block reltol]] eq [dict get $limits $kind]}] \
            [llength [dict get $block figures]] \
            [lsort -unique [lmap figure [dict get $block figures] { expr {$figure > 1e-5 && $figure < 1e-2} }]]
    }
    list [dict get $fixture ota instances] [dict get $fixture pulse instances] $out
} -result {21 93 {ota 1 5 1 pulse 1 5 1 leak 1 5 1 offset 1 5 1 sawtooth 1 5 1}}

test budget-ci-fixture-median "the middle run is taken, whatever the order, for each kind" -body {
    set seconds [budget::ci::seconds [file join $cases ci_cost_runs.fixture]]
    list [format %.4e [dict get $seconds ota]] [format %.4e [dict get $seconds pulse]] \
        [budget::ci::median {3 1 2}] [budget::ci::median {1 3 2}] [budget::ci::median {4 1}]
} -result {4.4773e-03 1.5163e-03 2 2 2.5}

test budget-ci-fixture-missing "a missing fixture fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_absent.fixture]
} -returnCodes error -match glob -result {no fixture at */ci_cost_absent.fixture}

test budget-ci-fixture-garbled "a garbled figure fails, naming the line" -body {
    budget::ci::read_fixture [file join $cases ci_cost_garbled.fixture]
} -returnCodes error -match glob -result {*ci_cost_garbled.fixture:10: not run NUMBER WALL_S TRANSIENT_S TIMEPOINTS FIGURE: 'run 2 3.382 3.131 8770 3.O471e-03'}

test budget-ci-fixture-generator "a fixture whose first line names no generator fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_nogenerator.fixture]
} -returnCodes error -match glob -result {*ci_cost_nogenerator.fixture:1: does not name its generator sizing/fit/ci_cost.tcl}

test budget-ci-fixture-typed "a figure that is not the run's wall time over periods and instances fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_typed.fixture]
} -returnCodes error -match glob -result {*ci_cost_typed.fixture:9: figure 0.003 is not wall 5.580 s over 30 periods and 37 instances}

test budget-ci-fixture-norun "a kind without a run fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_norun.fixture]
} -returnCodes error -match glob -result {*ci_cost_norun.fixture: no run line for pulse}

test budget-ci-fixture-no-instances "a deck of zero instances fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_zero.fixture]
} -returnCodes error -match glob -result {*ci_cost_zero.fixture:7: not a fixture line: 'instances 0'}

test budget-ci-fixture-twice "a kind given twice fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_twice.fixture]
} -returnCodes error -match glob -result {*ci_cost_twice.fixture:14: kind ota given twice}

test budget-ci-fixture-nolimit "a kind without its step limit fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_nolimit.fixture]
} -returnCodes error -match glob -result {*ci_cost_nolimit.fixture: no limit line for pulse}

test budget-ci-fixture-badlimit "a step limit that is no SPICE number fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_badlimit.fixture]
} -returnCodes error -match glob -result {*ci_cost_badlimit.fixture:15: not a fixture line: 'limit 5uu'}

test budget-ci-fixture-before "a line before the first kind fails" -body {
    budget::ci::read_fixture [file join $cases ci_cost_before.fixture]
} -returnCodes error -match glob -result {*ci_cost_before.fixture:4: 'instances 37' before the first kind line}

test budget-ci-fixture-kind-absent "a fixture that times only the OTA leaves the pulse-train lines without a cost" -body {
    budget::ci::budget 126 [budget::ci::seconds [file join $cases ci_cost_otaonly.fixture]]
} -returnCodes error -result {no cost of the pulse kind, which line detect takes}

# the commands on the committed fixture
test budget-ci-report "the report ends with the margin, the largest line, the cap and the search's periods a step" -body {
    lmap line [lrange [size::run {budget-ci 126}] end-6 end] { regsub {^largest_\w+_min$} [lindex [split $line] 0] largest_LINE_min }
} -result {total_min limit_min margin_min largest_LINE_min instances_fit instances_fit_search_1 search_periods_a_step}

test budget-ci-rows "committed: two rows, the total at the drawn instances and the cap against them" -body {
    set rows [with_committed { budget::ci::rows }]
    list [llength $rows] [lindex $rows 0 4] [lindex $rows 1 4] [lindex $rows 1 6] \
        [expr {[lindex $rows 1 3] == [dict get [budget::ci::budget 126 [budget::ci::seconds]] instances_fit]}]
} -result {2 60 174 instances 1}

cleanupTests
