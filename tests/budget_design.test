# Tests of the design file the budgets are run for (sizing/budget/design.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing budget design.tcl]

proc nanoamps {amps} { format %.3f [expr {$amps * 1e9}] }

# the floors of the drawn cell: 20 times the V_GS = 0 current at ff_85 of a P ml pair side and
# of an N nl sink
set pair_floor [expr {2 * [dict get [weakinv::unit_floor p ml] floor_20x]}]
set sink_floor [dict get [weakinv::unit_floor n nl] floor_20x]

test design-otas "committed: each instance on its drawn cell" -body {
    dict map {name wiring} $budget::design::otas { dict get $wiring cell }
} -result {gainamp_g ota_wr_plain gainamp_1 ota_wr_plain gm1 ota_wr_wide gm2 ota_wr_s1 int1 ota_wr_wide int2 ota_wr_wide}

test design-unknown-cell "an instance on a cell that is not drawn fails" -body {
    budget::design::gm_at ota_wr_x 20e-9
} -returnCodes error -result {no drawn OTA cell 'ota_wr_x'}

# sinks' current by each cell's rule, unequal values in both orders
test design-sinks-least "rule max: below 10 nA the sinks take 10 nA (the integrators, ota_wr_wide)" -body {
    lmap {name value} [budget::design::sinks {int1 5e-9 int2 20e-9}] { nanoamps $value }
} -result {10.000 20.000}

test design-sinks-tail "rule max: above 10 nA the sinks take I_B, in the other order" -body {
    lmap {name value} [budget::design::sinks {int1 20e-9 int2 5e-9}] { nanoamps $value }
} -result {20.000 10.000}

test design-sinks-twice "rule twice: the gainamps' sinks take 2 I_B, below 10 nA too" -body {
    lmap {name value} [budget::design::sinks {gainamp_g 4e-9 gainamp_1 20e-9}] { nanoamps $value }
} -result {8.000 40.000}

test design-sinks-unknown "a cell of an unknown sink rule fails" -setup {
    set saved $budget::design::cells
    dict set budget::design::cells ota_wr_wide sinks thrice
} -body {
    budget::design::sinks {int1 5e-9}
} -cleanup {
    set budget::design::cells $saved
} -returnCodes error -result {unknown sink rule 'thrice'}

test design-outputs "the output sink: 8 I_B on ota_wr_plain, none on the other cells" -body {
    lmap {name value} [budget::design::outputs {gainamp_g 8.833e-9 int1 10e-9 gm2 200e-9}] { nanoamps $value }
} -result {70.664 0.000 0.000}

# floors, just past each: each cell's pair unit sets its own floor
test design-floors-values "the floors are 1.709 nA of I_B on a P ml pair and 7.597 nA of I_S" -body {
    list [nanoamps $pair_floor] [nanoamps $sink_floor]
} -result {1.709 7.597}

# every instance at its own pair's floor, with sinks and output sinks well above theirs
proc at_pair_floor {offset} {
    dict map {name wiring} $budget::design::otas {
        set pair [dict get [budget::design::cell [dict get $wiring cell]] pair]
        expr {2 * [dict get [weakinv::unit_floor {*}$pair] floor_20x] + $offset}
    }
}
set high [dict map {name wiring} $budget::design::otas { expr {40e-9} }]

test design-floor-ib-under "an I_B 1 pA under its pair's floor fails, naming the first instance" -body {
    budget::design::floors [at_pair_floor -1e-12] $high $high
} -returnCodes error -match glob -result [format {I_B of gainamp_g is %.4g nA, below its floor of %.4g nA*} \
    [expr {2e9 * [dict get [weakinv::unit_floor p cp] floor_20x] - 1e-3}] [expr {2e9 * [dict get [weakinv::unit_floor p cp] floor_20x]}]]

test design-floor-ib-over "an I_B 1 pA over its pair's floor passes" -body {
    dict size [budget::design::floors [at_pair_floor 1e-12] $high $high]
} -result 6

test design-floor-is-under "an I_S 1 pA under the sinks' floor fails" -body {
    set biases [budget::design::biases]
    set sinks [dict map {name value} $biases { expr {$sink_floor - 1e-12} }]
    dict set sinks gainamp_g 20e-9
    budget::design::floors $biases $sinks $high
} -returnCodes error -match glob -result {I_S of gainamp_1 is 7.596 nA, below its floor of 7.597 nA*}

test design-floor-is-over "an I_S 1 pA over the sinks' floor passes" -body {
    set biases [budget::design::biases]
    set sinks [dict map {name value} $biases { expr {$sink_floor + 1e-12} }]
    dict size [budget::design::floors $biases $sinks $high]
} -result 6

test design-floor-io-under "an output sink 1 pA under the nl floor fails" -body {
    set outputs [dict map {name value} $high { expr {$sink_floor - 1e-12} }]
    budget::design::floors [budget::design::biases] $high $outputs
} -returnCodes error -match glob -result {I_O of gainamp_g is 7.596 nA, below its floor of 7.597 nA*}

test design-floor-io-over "an output sink 1 pA over the nl floor passes; a cell without one is not checked" -body {
    set outputs [dict map {name value} $high { expr {$sink_floor + 1e-12} }]
    dict set outputs gm2 0
    dict size [budget::design::floors [budget::design::biases] $high $outputs]
} -result 6

test design-currents "committed: the design's currents meet their floors" -body {
    set currents [budget::design::currents]
    list [nanoamps [dict get $currents int1 ib]] [nanoamps [dict get $currents int1 is]] \
        [nanoamps [dict get $currents gainamp_g is]] [nanoamps [dict get $currents gainamp_g io]] \
        [nanoamps [dict get $currents gm1 io]]
} -result {10.000 10.000 17.666 70.664 0.000}

# the gm fixture of the well-input cell
proc gm_case {name} { file join $::here cases ota_gm_$name.fixture }

test design-gm-read "the gm fixture reads as cell, corner and biases in order" -body {
    lmap point [dict get [budget::design::read_gm [gm_case base]] ota_wr_wide ff_85] {
        lmap value $point { format %.4g $value }
    }
} -result {{1e-08 2e-08} {4e-08 6e-08}}

test design-gm-law "between two biases gm follows their power law: 20 nS x 2^(ln 3/ln 4) at 20 nA, by hand 34.641 nS" -body {
    format %.3f [expr {[budget::design::gm_simulated ota_wr_wide 20e-9 ff_85 [gm_case base]] * 1e9}]
} -result 34.641

test design-gm-ends "at the simulated ends gm is the simulated figure" -body {
    lmap tail {10e-9 40e-9} { format %.3f [expr {[budget::design::gm_simulated ota_wr_wide $tail ff_85 [gm_case base]] * 1e9}] }
} -result {20.000 60.000}

test design-gm-outside "a bias 1 % past either simulated end fails" -body {
    lmap tail {9.9e-9 40.4e-9} {
        catch {budget::design::gm_simulated ota_wr_wide $tail ff_85 [gm_case base]} message
        set message
    }
} -result {{I_B 9.9 nA of ota_wr_wide is outside its simulated gm, 10 to 40 nA} {I_B 40.4 nA of ota_wr_wide is outside its simulated gm, 10 to 40 nA}}

test design-gm-one "a corner of one simulated bias fails" -body {
    budget::design::gm_simulated ota_wr_wide 10e-9 ff_85 [gm_case one]
} -returnCodes error -result {fewer than two biases of ota_wr_wide at ff_85 in the gm fixture}

test design-gm-nocorner "a corner that the fixture does not hold fails" -body {
    budget::design::gm_simulated ota_wr_wide 20e-9 ss_85 [gm_case base]
} -returnCodes error -result {no gm of ota_wr_wide at ss_85 in the gm fixture}

test design-gm-bad "a missing, garbled, negative, repeated or foreign fixture fails" -body {
    lmap name {absent garbled negative twice othergen} {
        catch {budget::design::read_gm [gm_case $name]} message
        regsub -all {(^| )/\S*/} $message {\1}
    }
} -result {{no fixture at ota_gm_absent.fixture} {ota_gm_garbled.fixture:5: not CELL CORNER IBIAS GM_NS: 'ota_wr_wide  ff_85 40n      6O.000'} {ota_gm_negative.fixture:5: not CELL CORNER IBIAS GM_NS: 'ota_wr_wide  ff_85 40n      -60.000'} {ota_gm_twice.fixture:6: ota_wr_wide ff_85 40.0n twice} {ota_gm_othergen.fixture:1: does not name its generator sizing/fit/ota_gm.tcl}}

test design-gm-bias-outside "committed: a gm below or above ota_wr_wide's simulated gm at ff_85 fails" -body {
    lmap gm {24e-9 110e-9} {
        catch {budget::design::bias_for_gm $gm ota_wr_wide} message
        set message
    }
} -result {{gm 24 nS of ota_wr_wide is outside its simulated 24.91 to 105.4 nS} {gm 110 nS of ota_wr_wide is outside its simulated 24.91 to 105.4 nS}}

test design-gm-bias-simulated "committed: the bias for the simulated gm at 20 nA is 20 nA" -body {
    nanoamps [budget::design::bias_for_gm 47.233e-9 ota_wr_wide]
} -result 20.000

# the generator's log reader
test design-gm-log "the generator reads a gm from a bench log; a garbled, negative, failed or absent one fails" -body {
    source [file join $here .. sizing fit ota_gm.tcl]
    set out [fit_ota_gm::read_gm [file join $here cases gm_log good.txt] gm_w_ns]
    foreach name {garbled negative failed none absent} {
        catch {fit_ota_gm::read_gm [file join $here cases gm_log $name.txt] gm_w_ns} message
        lappend out [regsub -all {(^| )/\S*/} $message {\1}]
    }
    set out
} -result {47.233 {garbled.txt: gm_w_ns is not a positive number: '4O.2'} {negative.txt: gm_w_ns is not a positive number: '-3.1'} {failed.txt: gm_w_ns is not a positive number: ''} {none.txt: neither a value nor a failed measure for gm_w_ns} {no bench log at absent.txt}}

# bias for a gm
test design-bias-gm-weak "at a few nA the bias is the weak-inversion 2 n UT gm within 1 %" -body {
    set ib [budget::design::bias_for_gm 100e-9 ota_wr_s1]
    set weak [expr {100e-9 * 2 * [dict get [weakinv::unit_fit ff_85 p ml] n] * [weakinv::ut 85]}]
    expr {abs($ib / $weak - 1) < 0.01}
} -result 1

test design-bias-gm-round-trip "gm_at of the bias for a gm gives that gm" -body {
    lmap gm {100e-9 2e-6} {
        format %.4f [expr {[budget::design::gm_at ota_wr_s1 [budget::design::bias_for_gm $gm ota_wr_s1]] / $gm}]
    }
} -result {1.0000 1.0000}

test design-bias-gm-moderate "at 2 uS the ml pair's moderate inversion asks more than the weak law" -body {
    set ib [budget::design::bias_for_gm 2e-6 ota_wr_s1]
    set weak [expr {2e-6 * 2 * [dict get [weakinv::unit_fit ff_85 p ml] n] * [weakinv::ut 85]}]
    expr {$ib > 1.2 * $weak}
} -result 1

# the trip plan
test design-trip-plan "the design's trip entries are the tail-imbalance plan of the trip-plan study" -body {
    list $budget::design::trip_plan $budget::design::trips $budget::design::trip_unit_um2 \
        $budget::design::trip_series [nanoamps $budget::design::comparator_tail]
} -result {imbalance {fixed 10e-9 steered 2.5e-9} 80 1 100.000}

test design-trip-sinks "the comparator's sinks, four nl units at I_S = I_B, carry above their floor" -body {
    set unit [expr {$budget::design::comparator_tail / 4}]
    list [expr {$unit >= $sink_floor}] [format %.1f [dict get [weakinv::unit_floor_check n nl $unit] ratio_ff85]]
} -result {1 65.8}

cleanupTests
