# Tests of the supply budget (sizing/budget/supply.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here s1_design.tcl]
source [file join $here .. sizing fit ota_supply.tcl]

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
test budget-supply-fixture "the fixture holds each cell's biases, sorted, with I_S" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    list [llength [dict get $table ota_wr_s1]] [lmap point [dict get $table ota_wr_x] { nanoamps [lindex $point 0] }] \
        [lmap point [dict get $table ota_wr_x] { nanoamps [lindex $point 1] }]
} -result {6 {5.000 20.000 100.000 300.000} {10.000 20.000 100.000 300.000}}

test budget-supply-fixture-io "a cell with an output stage holds I_O at each bias" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    list [lmap point [dict get $table ota_wr_p] { nanoamps [lindex $point 2] }] \
        [lmap point [dict get $table ota_wr_s1] { nanoamps [lindex $point 2] }]
} -result {{40.000 80.000 160.000} {0.000 0.000 0.000 0.000 0.000 0.000}}

test budget-supply-missing "a missing fixture fails" -body {
    budget::supply::read_fixture [file join $cases supply_absent.fixture]
} -returnCodes error -match glob -result {no fixture at *supply_absent.fixture}

test budget-supply-nogenerator "a fixture that does not name its generator fails" -body {
    budget::supply::read_fixture [file join $cases supply_nogenerator.fixture]
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/ota_supply.tcl}

test budget-supply-garbled "a word for a current fails" -body {
    budget::supply::read_fixture [file join $cases supply_garbled.fixture]
} -returnCodes error -match glob -result {*:12: not CELL CORNER IB_NA IS_NA IO_NA IDD_NA RATIO: 'ota_wr_s1 ff_85    20  20.000   0.000     fifty 1.0015'}

test budget-supply-typed "a ratio that is not idd over 3 I_S + 2 I_O fails" -body {
    budget::supply::read_fixture [file join $cases supply_typed.fixture]
} -returnCodes error -match glob -result {*:12: ratio 1.2000 is not 80.120 nA over 3 x 20.000 nA + 2 x 0.000 nA}

test budget-supply-typed-io "a ratio over 3 I_S that leaves out 2 I_O fails" -body {
    budget::supply::read_fixture [file join $cases supply_typed_io.fixture]
} -returnCodes error -match glob -result {*:21: ratio 3.6768 is not 220.610 nA over 3 x 20.000 nA + 2 x 80.000 nA}

test budget-supply-corner "a line of another corner fails" -body {
    budget::supply::read_fixture [file join $cases supply_corner.fixture]
} -returnCodes error -match glob -result {*:16: corner tt_0, not ff_85}

test budget-supply-twice "a cell at one bias twice fails" -body {
    budget::supply::read_fixture [file join $cases supply_twice.fixture]
} -returnCodes error -match glob -result {*supply_twice.fixture:22: ota_wr_p at 10 nA twice}

# the current of an instance
test budget-supply-idd-point "at a simulated bias the simulated current" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_s1 20e-9 20e-9]
} -result 80.120

test budget-supply-idd-between "between two biases, linear: 50 nA of ota_wr_s1" -body {
    # 80.120 + (398.231 - 80.120) * 30 / 80 = 199.412 nA
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_s1 50e-9 50e-9]
} -result 199.412

test budget-supply-idd-flat "below 10 nA I_S stays at 10 nA: 8 nA of ota_wr_s1" -body {
    # 35.225 + (40.299 - 35.225) * 3 / 5 = 38.269 nA
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_s1 8e-9 10e-9]
} -result 38.269

test budget-supply-idd-below "a bias below the simulated range fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_s1 1.99e-9 10e-9
} -returnCodes error -result {I_B 1.99 nA of ota_wr_s1 is outside the simulated 2 to 300 nA}

test budget-supply-idd-above "a bias above the simulated range fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_x 301e-9 301e-9
} -returnCodes error -result {I_B 301 nA of ota_wr_x is outside the simulated 5 to 300 nA}

test budget-supply-sink-over "an I_S 0.11 % over the simulated one fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_s1 8e-9 10.011e-9
} -returnCodes error -result {I_S 10.01 nA of ota_wr_s1 at I_B 8 nA is not the simulated 10 nA}

test budget-supply-sink-under "an I_S 0.09 % under the simulated one passes" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_s1 8e-9 9.991e-9]
} -result 38.269

test budget-supply-idd-io "between two biases of a cell with an output stage, linear: 7.5 nA of ota_wr_p" -body {
    # 111.068 + (220.610 - 111.068) * 2.5 / 5 = 165.839 nA
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_p 7.5e-9 15e-9 60e-9]
} -result 165.839

test budget-supply-io-over "an I_O 0.11 % over the simulated one fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_p 7.5e-9 15e-9 60.066e-9
} -returnCodes error -result {I_O 60.07 nA of ota_wr_p at I_B 7.5 nA is not the simulated 60 nA}

test budget-supply-io-under "an I_O 0.09 % under the simulated one passes" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    nanoamps [budget::supply::idd $table ota_wr_p 7.5e-9 15e-9 59.946e-9]
} -result 165.839

test budget-supply-io-none "an I_O given to a cell without an output stage fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_s1 20e-9 20e-9 1e-9
} -returnCodes error -result {I_O 1 nA of ota_wr_s1 at I_B 20 nA is not the simulated 0 nA}

test budget-supply-nocell "a cell the fixture does not hold fails" -body {
    set table [budget::supply::read_fixture [file join $cases supply_base.fixture]]
    budget::supply::idd $table ota_wr_y 20e-9 20e-9
} -returnCodes error -result {no supply of ota_wr_y in the supply fixture}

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
    # gm1 at 8.033 nA, I_S 10 nA: 35.225 + 5.074 * 3.033 / 5 = 38.303 nA
    # gm2 at 217.18 nA, I_S the same: 398.231 + 780.519 * 117.18 / 200 = 855.535 nA
    set blocks [budget::supply::blocks "" [file join $cases supply_base.fixture]]
    format %.1f [lindex [dict get $blocks phase_filter] 0]
} -result 893.8

test budget-supply-phase-filter-committed "committed: the phase filter's current by hand on the committed fixture" -body {
    # gm1 on ota_wr_wide at 47.077 nA, I_S the same: 60.076 + 238.085 x 27.077 / 80 = 140.661 nA
    # gm2 on ota_wr_s1 at 217.180 nA, I_S the same: 298.231 + 580.609 x 117.180 / 200 = 638.409 nA
    set blocks [with_committed { budget::supply::blocks }]
    format %.1f [lindex [dict get $blocks phase_filter] 0]
} -result 779.1

# the drawn blocks' fixture
proc blocks_case {name} { file join $::cases blocks_$name.fixture }

test budget-supply-bias-block "the bias block: its own supply and the photoreceptor's I_b of one unit, by hand 39.608 + 13.25 = 52.858 nA" -body {
    format %.3f [lindex [budget::supply::bias_block [blocks_case base]] 0]
} -result 52.858

test budget-supply-bias-block-bad "a fixture at another corner, without the bias block, garbled, repeated, foreign or missing fails" -body {
    lmap name {corner nobias garbled twice othergen absent} {
        catch {budget::supply::bias_block [blocks_case $name]} message
        regsub -all {(^| )/\S*/} $message {\1}
    }
} -result {{the bias block's supply is at tt_0, not ff_85} {no supply_na of bias in the blocks fixture} {blocks_garbled.fixture:3: not BLOCK FIGURE CORNER VALUE: 'bias      supply_na  ff_85     39.6O8'} {blocks_twice.fixture:4: bias supply_na twice} {blocks_othergen.fixture:1: does not name its generator sizing/fit/blocks.tcl} {no fixture at blocks_absent.fixture}}

test budget-supply-blocks-generator "the generator takes the bias supply at ff_85 from values.csv; a missing corner, a garbled value or header fails" -body {
    source [file join $here .. sizing fit blocks.tcl]
    set out [list [fit_blocks::read_figures [file join $cases blocks_values.csv]]]
    foreach name {nocorner garbled header} {
        catch {fit_blocks::read_figures [file join $cases blocks_values_$name.csv]} message
        lappend out [regsub -all {(^| )/\S*/} $message {\1}]
    }
    set out
} -result {{bias supply_na ff_85 39.608} {blocks_values_nocorner.csv: no bias_supply at ff_85} {blocks_values_garbled.csv: bias_supply at ff_85 is not a number: '3g.6'} {blocks_values_header.csv: header 'row,corner,value' is not row,where,value,unit,netlist}}

test budget-supply-real "the committed fixture gives a row a block and two sums" -body {
    set rows [budget::supply::rows]
    list [llength $rows] [lindex $rows end 1] [lindex $rows end 4]
} -result {9 {sum specification} 3000}

test budget-supply-real-cells "the committed fixture holds the three OTA cells, the plain one with its I_O" -body {
    set table [budget::supply::read_fixture]
    list [dict keys $table] [nanoamps [lindex [dict get $table ota_wr_plain] 0 2]]
} -result {{ota_wr_s1 ota_wr_wide ota_wr_plain} 40.000}

# the generator's log
test budget-supply-log "the generator reads I_S, I_O and idd of each cell at each bias of an ngspice log" -body {
    set points [fit_ota_supply::read_log [file join $cases supply_log.txt]]
    list [dict keys $points] [dict size [dict get $points ota_wr_s1]] \
        [nanoamps [dict get $points ota_wr_s1 5n is]] [nanoamps [dict get $points ota_wr_s1 20n idd]] \
        [nanoamps [dict get $points ota_wr_plain 10n io]] [nanoamps [dict get $points ota_wr_wide 10n io]]
} -result {{ota_wr_s1 ota_wr_wide ota_wr_plain} 7 10.000 60.119 80.000 0.000}

test budget-supply-log-short "a log without a bias of one cell fails" -body {
    fit_ota_supply::read_log [file join $cases supply_log_short.txt]
} -returnCodes error -match glob -result {*supply_log_short.txt: no point of ota_wr_plain at 50n}

test budget-supply-log-garbled "a point without its supply current fails" -body {
    fit_ota_supply::read_log [file join $cases supply_log_garbled.txt]
} -returnCodes error -match glob -result {*: not 'point CELL BIAS I_S I_O IDD': 'point ota_wr_wide 20n 2E-08 0'}

test budget-supply-log-zero "a sink current of zero fails" -body {
    fit_ota_supply::read_log [file join $cases supply_log_zero.txt]
} -returnCodes error -match glob -result {*: current '0' of ota_wr_s1 at 5n is not above 0}

test budget-supply-log-negative "an I_O below 0 fails" -body {
    fit_ota_supply::read_log [file join $cases supply_log_negative.txt]
} -returnCodes error -match glob -result {*: I_O '-8E-08' of ota_wr_plain at 10n is below 0}

test budget-supply-log-twice "a point given twice fails" -body {
    fit_ota_supply::read_log [file join $cases supply_log_twice.txt]
} -returnCodes error -match glob -result {*: ota_wr_s1 at 20n twice}

test budget-supply-log-missing "a missing log fails" -body {
    fit_ota_supply::read_log [file join $cases supply_log_absent.txt]
} -returnCodes error -match glob -result {no ngspice log at *}

cleanupTests
