# Tests of the supply budget (sizing/budget/supply.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]

proc nanoamps {amps} { format %.3f [expr {$amps * 1e9}] }

# blocks of the architecture's shares, with the gainamps' figures moved to make a sum
proc shares_with {gainamp} {
    set blocks {}
    dict for {block share} $budget::supply::shares {
        dict set blocks $block [list $share case]
    }
    dict set blocks gainamp_g [list $gainamp case]
    return $blocks
}

test budget-supply-command "the command is registered with the front end" -body {
    expr {"budget-supply" in [dict keys $size::commands]}
} -result 1

# the fixture
test budget-supply-fixture "the fixture holds four biases of each cell, sorted" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    list [llength [dict get $table ota_wr_s1]] [lmap point [dict get $table ota_wr_s2] { nanoamps [lindex $point 0] }]
} -result {4 {5.000 20.000 100.000 300.000}}

test budget-supply-missing "a missing fixture fails" -body {
    budget::supply::read_fixture [file join $cases supply_absent.fixture]
} -returnCodes error -match glob -result {no fixture at *supply_absent.fixture}

test budget-supply-nogenerator "a fixture that does not name its generator fails" -body {
    budget::supply::read_fixture [file join $cases supply_nogenerator.fixture]
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/ota_supply.tcl}

test budget-supply-garbled "a word for a current fails" -body {
    budget::supply::read_fixture [file join $cases supply_garbled.fixture]
} -returnCodes error -match glob -result {*:8: not CELL CORNER IB_NA IDD_NA RATIO: 'ota_wr_s1 ff_85   20    fifty 2.7599'}

test budget-supply-typed "a ratio that is not idd over I_B fails" -body {
    budget::supply::read_fixture [file join $cases supply_typed.fixture]
} -returnCodes error -match glob -result {*:8: ratio 2.5000 is not 55.198 nA over 20 nA}

test budget-supply-corner "a line of another corner fails" -body {
    budget::supply::read_fixture [file join $cases supply_corner.fixture]
} -returnCodes error -match glob -result {*:11: corner tt_0, not ff_85}

# the current of an instance
test budget-supply-idd-point "at a simulated bias the simulated current" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_s1 20e-9]
} -result 55.198

test budget-supply-idd-between "between two biases, linear: 60 nA of ota_wr_s1" -body {
    # 55.198 + (252.876 - 55.198) * 40 / 80 = 154.037 nA
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_s1 60e-9]
} -result 154.037

test budget-supply-idd-below "a bias below the simulated range fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_s2 4.9e-9
} -returnCodes error -result {I_B 4.9 nA of ota_wr_s2 is outside the simulated 5 to 300 nA}

test budget-supply-idd-above "a bias above the simulated range fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_s1 301e-9
} -returnCodes error -result {I_B 301 nA of ota_wr_s1 is outside the simulated 5 to 300 nA}

# the sum against 2.7 uA
test budget-supply-sum-over "a sum 1 nA over 2.7 uA fails" -body {
    # shares sum to 1750 nA; the first gainamp at 1151 nA adds 951
    budget::supply::check [shares_with 1151]
} -returnCodes error -result {supply budget does not close: 2701.0 nA at ff_85 against 2700 nA}

test budget-supply-sum-under "a sum 1 nA under 2.7 uA passes with a margin of 1 nA" -body {
    set rows [budget::supply::check [shares_with 1149]]
    lmap row [lrange $rows end-1 end] { format "%s %.1f %.1f" [lindex $row 1 1] [lindex $row 3] [lindex $row 5] }
} -result {{architecture 2699.0 1.0} {specification 2699.0 301.0}}

test budget-supply-not-drawn "a block not drawn is never met, even below its share" -body {
    set blocks [shares_with 100]
    dict set blocks comparator {10 case}
    set rows [budget::supply::rows_of $blocks]
    lmap row [lrange $rows 0 end-2] { expr {[lindex $row 5] > 0} }
} -result {0 1 0 0 0 0 0}

test budget-supply-over-share "a block 1 nA over its share has a margin of -1 nA" -body {
    set rows [budget::supply::rows_of [shares_with 201]]
    format %.1f [lindex $rows 1 5]
} -result -1.0

# the design's figures
test budget-supply-phase-filter "the phase filter's current by hand" -body {
    # gm1 17.408 nA on ota_wr_s2: 19.383 + 35.768 * 12.408 / 15 = 48.970 nA
    # gm2 154.586 nA on ota_wr_s1: 252.876 + 497.642 * 54.586 / 200 = 388.698 nA
    set blocks [budget::supply::blocks "" [file join $cases supply_base.fixture]]
    format %.1f [lindex [dict get $blocks phase_filter] 0]
} -result 437.7

test budget-supply-real "the committed fixture gives a row a block and two sums" -body {
    set rows [budget::supply::rows]
    list [llength $rows] [lindex $rows end 1] [lindex $rows end 4]
} -result {9 {sum specification} 3000}

cleanupTests
