# Tests of the hysteresis budget (sizing/budget/hysteresis.tcl) and of its noise fixture's generator, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit decision_noise.tcl]

source [file join $here s1_design.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# the architecture's plan (section 3.2), the alternative of 4:3 rising, 1:1 falling, units of
# four ml units in series at 200 nA, the P ml latch and the chosen tail imbalance (10 and 2.5 nA
# on 100 nA; doc/studies/trip_plan.md)
set drawn [budget::hysteresis::plan 100e-9 5 4 7 8 1]
set series [budget::hysteresis::plan 200e-9 4 3 1 1 4]
set latch [budget::hysteresis::plan 100e-9 5 4 7 8 1 p ml]
set chosen [budget::hysteresis::plan_imbalance 100e-9 10e-9 2.5e-9]
set comparator [budget::offset::comparator 160 320 4 3]

proc rows {plan noise} {
    set comparator [budget::hysteresis::comparator $plan 160]
    budget::hysteresis::rows $plan $comparator 320 [case noise_$noise.fixture] [case offsets_base.fixture]
}

proc row {rows item corner} {
    set found [lsearch -all -inline -exact -index 2 [lsearch -all -inline -exact -index 1 $rows $item] $corner]
    if {[llength $found] != 1} {
        error "[llength $found] rows of $item at $corner"
    }
    return [lindex $found 0]
}

proc margin {row} {
    return [format %.4f [lindex $row 5]]
}

proc mv {value} {
    return [format %.2f $value]
}

test hysteresis-command "budget-hysteresis is registered" -body {
    dict get $size::commands budget-hysteresis arguments
} -result {IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2}

test hysteresis-command-imbalance "budget-hysteresis-imbalance and -units are registered" -body {
    list [dict get $size::commands budget-hysteresis-imbalance arguments] \
        [dict get $size::commands budget-hysteresis-units arguments]
} -result {{IB I_FIXED I_STEERED A_CMP_PAIR_UM2 A_SERVO_UM2} {TYPE UNIT IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2}}

# just past the bound: the case fixtures put 8 times the noise 1 uV either side of the chosen
# plan's width at tt_0
test hysteresis-width-over "a width 1 uV short of 8 times the noise fails" -body {
    margin [row [rows $chosen width_over] width tt_0]
} -result -0.0010

test hysteresis-width-under "a width 1 uV past 8 times the noise passes" -body {
    margin [row [rows $chosen width_under] width tt_0]
} -result 0.0010

# corners: the width at three, the falling trip at two, ff_85 with tt_85's noise
test hysteresis-corners "width rows at tt_0, tt_85 and ff_85, falling rows at tt_0 and tt_85" -body {
    set rows [rows $chosen base]
    list [lmap row [lsearch -all -inline -exact -index 1 $rows width] { lindex $row 2 }] \
        [lmap row [lsearch -all -inline -exact -index 1 $rows {falling servo}] { lindex $row 2 }]
} -result {{tt_0 tt_85 ff_85} {tt_0 tt_85}}

test hysteresis-noise-ff85 "ff_85 takes tt_85's noise" -body {
    set noises [budget::hysteresis::read_noise [case noise_base.fixture]]
    list [dict keys $noises] [expr {[dict get $noises ff_85] == [dict get $noises tt_85]}]
} -result {{tt_0 tt_85 ff_85} 1}

# worst corner, unequal values in both orders
test hysteresis-worst-tt0 "more noise at tt_0 makes tt_0 the worst corner" -body {
    lindex [budget::offset::worst [lsearch -all -inline -exact -index 1 [rows $chosen tt0_worst] width]] 2
} -result tt_0

test hysteresis-worst-tt85 "more noise at tt_85 makes tt_85 the worst corner, ahead of ff_85's wider width" -body {
    lindex [budget::offset::worst [lsearch -all -inline -exact -index 1 [rows $chosen tt85_worst] width]] 2
} -result tt_85

test hysteresis-worst-ff85 "the P latch's leakage makes ff_85 its worst corner at the same noise" -body {
    lindex [budget::offset::worst [lsearch -all -inline -exact -index 1 [rows $latch base] width]] 2
} -result ff_85

# the chosen plan
test hysteresis-imbalance-trips "the chosen plan's trips are trips-imbalance's" -body {
    set trips [budget::hysteresis::trips $chosen ff_85]
    set hand [weakinv::trips_imbalance ff_85 100e-9 10e-9 2.5e-9]
    expr {$trips eq [dict filter $hand key *_mv]}
} -result 1

test hysteresis-imbalance-sigma "the steered current's error sets the width's sigma, the fixed one cancels to first order" -body {
    set spread [budget::hysteresis::sigmas $chosen tt_0]
    set none [budget::hysteresis::sigmas [budget::hysteresis::plan_imbalance 100e-9 0 2.5e-9] tt_0]
    list [format %.4f [dict get $spread width_mv]] [format %.4f [dict get $spread rise_mv]] \
        [format %.4f [dict get $none width_mv]] [expr {[dict get $spread stage_mv] > 0.4}]
} -result {0.0333 0.0616 0.0330 1}

test hysteresis-imbalance-closes "committed: the chosen plan's width closes at all three corners on the committed fixtures" -body {
    with_committed {
        set rows [budget::hysteresis::rows $chosen [budget::hysteresis::comparator $chosen 160] 320]
    }
    lmap row [lsearch -all -inline -exact -index 1 $rows width] { expr {[lindex $row 5] > 0} }
} -result {1 1 1}

test hysteresis-imbalance-limit "an imbalance reaching the tail, a steered current of 0 and a garbled one fail" -body {
    list [catch {budget::hysteresis::plan_imbalance 100e-9 97.5e-9 2.5e-9} a] $a \
        [catch {budget::hysteresis::plan_imbalance 100e-9 10e-9 0} b] $b \
        [catch {budget::hysteresis::plan_imbalance 100e-9 10e-9 2.5x} c] $c
} -result {1 {I_FIXED + I_STEERED must be below IB} 1 {I_STEERED must be above 0, got 0} 1 {I_STEERED is not a number: '2.5x'}}

test hysteresis-plan-type "a ratio plan of a P nl unit fails" -body {
    budget::hysteresis::plan 100e-9 5 4 7 8 1 p nl
} -returnCodes error -result {no p nl unit}

test hysteresis-p-sigma "a P ratio plan's sigmas take the P pair A_VT" -body {
    set spread [budget::hysteresis::sigmas [budget::hysteresis::plan 100e-9 1 1 1 1 1 p ml]]
    format %.4f [dict get $spread rise_mv]
} -result [format %.4f [expr {3.11 / sqrt(80)}]]

# signs of the trips
test hysteresis-sign-rise "a rising ratio above 1 puts the rising trip above zero" -body {
    expr {[dict get [budget::hysteresis::trips [budget::hysteresis::plan 300e-9 3 2 7 8 8] tt_0] rise_mv] > 0}
} -result 1

test hysteresis-sign-fall-below "a falling ratio below 1 puts the falling trip above zero" -body {
    mv [dict get [budget::hysteresis::trips [budget::hysteresis::plan 300e-9 3 2 7 8 8] tt_0] fall_mv]
} -result 4.04

test hysteresis-sign-fall-above "a falling ratio above 1 puts the falling trip below zero" -body {
    mv [dict get [budget::hysteresis::trips [budget::hysteresis::plan 300e-9 3 2 8 7 8] tt_0] fall_mv]
} -result -3.41

test hysteresis-law "with loads of negligible I0 the trips approach n UT ln r" -body {
    set weak [weakinv::trips_weak 1.2047 [weakinv::ut 0] 1.5 0.875]
    set loads [weakinv::trips_loads 1.2047 [weakinv::ut 0] 1.5 0.875 300e-9 1e-15 1e-15 1.2383]
    list [mv [dict get $weak rise_mv]] [mv [dict get $loads rise_mv]]
} -result {11.50 11.50}

# the architecture's plan with ml loads
test hysteresis-drawn-tt85 "the 5:4 and 7:8 plan of ml units at 100 nA has no hysteresis at tt_85" -body {
    set row [row [rows $drawn base] width tt_85]
    list [expr {[lindex $row 3] < 0}] [expr {[lindex $row 5] < 0}]
} -result {1 1}

test hysteresis-no-product "ratios whose product is not above 1 give no width" -body {
    budget::hysteresis::trips [budget::hysteresis::plan 100e-9 5 4 3 4 1] tt_0
} -result {rise_mv 0.0 fall_mv 0.0 width_mv 0.0}

test hysteresis-sigma "a 1:1 mirror of one 80 um2 unit a side has the N pair A_VT over sqrt(80)" -body {
    set spread [budget::hysteresis::sigmas [budget::hysteresis::plan 100e-9 1 1 1 1 1]]
    list [format %.4f [dict get $spread rise_mv]] [format %.4f [dict get $spread width_mv]]
} -result [list [format %.4f [expr {5.52 / sqrt(80)}]] [format %.4f [expr {sqrt(2) * 5.52 / sqrt(80)}]]]

test hysteresis-plan-units "a ratio of part units fails" -body {
    budget::hysteresis::plan 100e-9 4.5 4 7 8 1
} -returnCodes error -result {RISE_OUT must be a whole number of units, got 4.5}

# fixtures that must fail
test hysteresis-noise-missing "a missing noise fixture fails" -body {
    rows $series absent
} -returnCodes error -match glob -result {no fixture at *}

test hysteresis-noise-garbled "a garbled noise figure fails" -body {
    rows $series garbled
} -returnCodes error -match glob -result {*not a positive number: '2x5.38'}

test hysteresis-noise-nocorner "a noise fixture without tt_85 fails" -body {
    rows $series nocorner
} -returnCodes error -match glob -result {*no tt_85}

test hysteresis-noise-nogenerator "a noise fixture that does not name its generator fails" -body {
    rows $series nogenerator
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/decision_noise.tcl}

# generator's log reader
test hysteresis-generator "the generator reads the three figures of a run's log" -setup {
    set dir [makeDirectory noise_log]
    set f [open [file join $dir noise.log] w]
    puts $f "noise_pf_v = 0.000108559\nnoise_lp_v = 0.000141981\nnoise_d_v = 0.000178728"
    close $f
} -body {
    dict get [fit_decision_noise::read_log [file join $dir noise.log]] noise_d_v
} -cleanup {
    removeDirectory noise_log
} -result 0.000178728

test hysteresis-generator-garbled "the generator fails on a log without noise_d_v" -setup {
    set dir [makeDirectory noise_log]
    set f [open [file join $dir noise.log] w]
    puts $f "noise_pf_v = 0.000108559\nnoise_lp_v = 0.000141981"
    close $f
} -body {
    fit_decision_noise::read_log [file join $dir noise.log]
} -cleanup {
    removeDirectory noise_log
} -returnCodes error -match glob -result {*no noise_d_v}

cleanupTests
