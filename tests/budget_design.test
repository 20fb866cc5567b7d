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

test design-otas "every instance is drawn as ota_wr_s1 for now" -body {
    lsort -unique [lmap {name wiring} $budget::design::otas { dict get $wiring cell }]
} -result ota_wr_s1

test design-unknown-cell "an instance on a cell that is not drawn fails" -body {
    budget::design::gm_at ota_wr_x 20e-9
} -returnCodes error -result {no drawn OTA cell 'ota_wr_x'}

# sinks' current: max(I_B, 10 nA), unequal values in both orders
test design-sinks-least "below 10 nA the sinks take 10 nA" -body {
    lmap {name value} [budget::design::sinks {a 5e-9 b 20e-9}] { nanoamps $value }
} -result {10.000 20.000}

test design-sinks-tail "above 10 nA the sinks take I_B" -body {
    lmap {name value} [budget::design::sinks {a 20e-9 b 5e-9}] { nanoamps $value }
} -result {20.000 10.000}

# floors, just past each
test design-floors-values "the floors are 1.709 nA of I_B and 7.597 nA of I_S" -body {
    list [nanoamps $pair_floor] [nanoamps $sink_floor]
} -result {1.709 7.597}

test design-floor-ib-under "an I_B 1 pA under the pair's floor fails" -body {
    set biases [dict map {name value} [budget::design::biases] { expr {$pair_floor - 1e-12} }]
    budget::design::floors $biases [budget::design::sinks $biases]
} -returnCodes error -match glob -result {I_B of gainamp_g is 1.708 nA, below its floor of 1.709 nA*}

test design-floor-ib-over "an I_B 1 pA over the pair's floor passes" -body {
    set biases [dict map {name value} [budget::design::biases] { expr {$pair_floor + 1e-12} }]
    dict size [budget::design::floors $biases [budget::design::sinks $biases]]
} -result 6

test design-floor-is-under "an I_S 1 pA under the sinks' floor fails" -body {
    set biases [budget::design::biases]
    set sinks [dict map {name value} $biases { expr {$sink_floor - 1e-12} }]
    dict set sinks gainamp_g 20e-9
    budget::design::floors $biases $sinks
} -returnCodes error -match glob -result {I_S of gainamp_1 is 7.596 nA, below its floor of 7.597 nA*}

test design-floor-is-over "an I_S 1 pA over the sinks' floor passes" -body {
    set biases [budget::design::biases]
    set sinks [dict map {name value} $biases { expr {$sink_floor + 1e-12} }]
    dict size [budget::design::floors $biases $sinks]
} -result 6

test design-currents "the design's currents meet their floors" -body {
    set currents [budget::design::currents]
    list [nanoamps [dict get $currents int1 ib]] [nanoamps [dict get $currents int1 is]] \
        [nanoamps [dict get $currents gainamp_g is]]
} -result {5.000 10.000 20.000}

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
