# Tests of the step-limit study's measurements and choice (sizing/fit/step_limit.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing fit step_limit.tcl]

set stimulus [step_limit::stimulus]

# OUT of PERIODS cycles from t_start: a pulse from RISE to FALL us after each leading edge,
# edges of 0.1 us, low before and after. EXTRA adds {time value} samples.
proc train {periods rise fall {extra {}}} {
    global stimulus
    set period [expr {1e6 / [dict get $stimulus fpulse]}]
    set samples [list {0 0} [list [expr {[dict get $stimulus t_start] * 1e6 - 1}] 0]]
    for {set k 0} {$k < $periods} {incr k} {
        set lead [expr {[dict get $stimulus t_start] * 1e6 + $k * $period}]
        lappend samples [list [expr {$lead + $rise}] 0] [list [expr {$lead + $rise + 0.1}] 1.2] \
            [list [expr {$lead + $fall}] 1.2] [list [expr {$lead + $fall + 0.1}] 0]
    }
    set samples [lsort -real -index 0 [concat $samples $extra]]
    return [list [lmap s $samples {expr {[lindex $s 0] * 1e-6}}] [lmap s $samples {lindex $s 1}]]
}

proc good {periods rise fall {extra {}}} {
    global stimulus
    lassign [train $periods $rise $fall $extra] times out
    step_limit::cycles_ok $times $out $stimulus $periods
}

# stimulus
test step-stimulus "the locked stimulus's parameters, in SI units" -body {
    lmap name {fpulse duty ncycles t_start t_dmax out_hi out_lo fsaw} { format %g [dict get $stimulus $name] }
} -result {35000 0.25 16 0.0001 7e-06 0.9 0.1 200}

test step-stimulus-missing "a file without the stimulus's parameters fails" -body {
    step_limit::stimulus [file join $cases step_limits_base.spice]
} -returnCodes error -match glob -result {*step_limits_base.spice: no .param fpulse}

# crossings
test step-crossings "each crossing interpolated between its samples, with its direction" -body {
    lmap c [step_limit::crossings {0 1 2 3} {0 1 1 0} 0.6] { list [format %.2f [lindex $c 0]] [lindex $c 1] }
} -result {{0.60 rise} {2.40 fall}}

test step-crossings-from "crossings before FROM are left out" -body {
    llength [step_limit::crossings {0 1 2 3} {0 1 1 0} 0.6 1.0]
} -result 1

test step-crossings-touch "a sample exactly at the level counts once" -body {
    step_limit::crossings {0 1 2} {0 0.6 1.2} 0.6
} -result {{1.0 rise}}

# cycles
test step-cycles-good "a pulse 7 us after each leading edge, gone by 20 us: every cycle good" -body {
    good 16 7 20
} -result 16

test step-cycles-late "a rise just past the trailing edge plus t_dmax fails its cycle" -body {
    # deadline 7.143 + 7 = 14.143 us; OUT reaches 1.08 V at rise + 0.09
    list [good 3 14.04 20] [good 3 14.06 20]
} -result {3 0}

test step-cycles-no-fall "a fall after the next leading edge fails both cycles" -body {
    good 2 7 28.6
} -result 0

test step-cycles-extra "a second pulse inside a cycle fails that cycle only" -body {
    good 3 7 20 {{125 0} {125.1 1.2} {126 1.2} {126.1 0}}
} -result 2

test step-cycles-high-at-lead "OUT at 0.3 V, above out_lo * vdd, at a leading edge fails that cycle" -body {
    good 2 7 20 {{124 0.3} {135 0.3}}
} -result 1

test step-cycles-not-low "a fall through vdd/2 that stops at 0.3 V fails the cycle" -body {
    set times [lmap t {0 99 107 107.1 120 120.1 128.4} {expr {$t * 1e-6}}]
    list [step_limit::cycles_ok $times {0 0 0 1.2 1.2 0.3 0.3} $stimulus 1] \
        [step_limit::cycles_ok $times {0 0 0 1.2 1.2 0.1 0.1} $stimulus 1]
} -result {0 1}

# waveforms
test step-wave "a wrdata file by its header's names" -body {
    set wave [step_limit::read_wave [file join $cases step_wave_base.txt]]
    list [dict keys $wave] [dict get $wave v(out)]
} -result {{time v(out) d} {0.00000000e+00 1.20000000e+00 0.00000000e+00}}

test step-wave-missing "a missing waveform fails" -body {
    step_limit::read_wave [file join $cases step_wave_absent.txt]
} -returnCodes error -match glob -result {no waveform at *step_wave_absent.txt}

test step-wave-garbled "a word for a number fails, naming the line" -body {
    step_limit::read_wave [file join $cases step_wave_garbled.txt]
} -returnCodes error -match glob -result {*step_wave_garbled.txt:3: not a number: '1.2OOOOOOOe+00'}

test step-wave-short "a row with a column missing fails" -body {
    step_limit::read_wave [file join $cases step_wave_short.txt]
} -returnCodes error -match glob -result {*step_wave_short.txt:3: 2 columns, not 3}

test step-wave-leak "the leak kind's figures: edges after t_start, and d's highest value in mV" -body {
    # with t_start at 0.7 us only the fall at 1.5 us counts; d peaks at 2 mV
    set figures [step_limit::wave_figures leak [file join $cases step_wave_base.txt] \
        [dict replace $stimulus t_start 0.7e-6]]
    list [dict get $figures edge_count] [lindex [dict get $figures edges] 1] \
        [format %.3f [lindex [dict get $figures d_peak_mv] 1]]
} -result {{count 1} 1.5 2.000}

# deviations and the resolutions
set reference {edges {edges {10.0 20.0}} edge_count {count 2} trip_mv {mv 5.0} tau_us {us 34.4}}

test step-within "deviations at the resolutions hold" -body {
    set worst [step_limit::deviations {edges {edges {10.1 19.9}} edge_count {count 2} trip_mv {mv 5.1} tau_us {us 34.3}} $reference]
    list [format %.3f [dict get $worst us]] [format %.3f [dict get $worst mv]] [dict get $worst counts] [step_limit::holds $worst]
} -result {0.100 0.100 0 1}

test step-edge-past "an edge 0.1001 us off fails" -body {
    step_limit::holds [step_limit::deviations {edges {edges {10.1001 20.0}} edge_count {count 2} trip_mv {mv 5.0} tau_us {us 34.4}} $reference]
} -result 0

test step-time-past "a time constant 0.1001 us off fails" -body {
    step_limit::holds [step_limit::deviations {edges {edges {10.0 20.0}} edge_count {count 2} trip_mv {mv 5.0} tau_us {us 34.5001}} $reference]
} -result 0

test step-trip-past "a trip 0.1001 mV off fails" -body {
    step_limit::holds [step_limit::deviations {edges {edges {10.0 20.0}} edge_count {count 2} trip_mv {mv 4.8999} tau_us {us 34.4}} $reference]
} -result 0

test step-count-changed "a count one off fails" -body {
    step_limit::holds [step_limit::deviations {edges {edges {10.0 20.0}} edge_count {count 3} trip_mv {mv 5.0} tau_us {us 34.4}} $reference]
} -result 0

test step-edges-fewer "an edge list one shorter counts as a changed count" -body {
    dict get [step_limit::deviations {edges {edges {10.0}} edge_count {count 2} trip_mv {mv 5.0} tau_us {us 34.4}} $reference] counts
} -result 1

test step-figure-missing "a figure the reference has and the run has not counts as changed" -body {
    dict get [step_limit::deviations {edges {edges {10.0 20.0}} edge_count {count 2} tau_us {us 34.4}} $reference] counts
} -result 1

test step-worst-edge-last "the larger edge deviation last is the worst" -body {
    format %.2f [dict get [step_limit::deviations {edges {edges {10.05 20.08}}} {edges {edges {10.0 20.0}}}] us]
} -result 0.08

test step-worst-edge-first "the larger edge deviation first is the worst" -body {
    format %.2f [dict get [step_limit::deviations {edges {edges {10.08 20.05}}} {edges {edges {10.0 20.0}}}] us]
} -result 0.08

test step-worst-mv-orders "the larger voltage deviation is the worst in both orders" -body {
    list [format %.2f [dict get [step_limit::deviations {a {mv 1.03} b {mv 2.07}} {a {mv 1.0} b {mv 2.0}}] mv]] \
        [format %.2f [dict get [step_limit::deviations {a {mv 1.07} b {mv 2.03}} {a {mv 1.0} b {mv 2.0}}] mv]]
} -result {0.07 0.07}

test step-class-unknown "a figure of no known class fails" -body {
    step_limit::deviations {a {ohm 1}} {a {ohm 1}}
} -returnCodes error -result {figure a: unknown class 'ohm'}

# the choice
test step-choose-largest "the largest limit at which every case holds" -body {
    step_limit::choose {{a 100n 1e-4 1} {a 1u 1e-4 1} {a 2u 1e-4 1} {b 100n 1e-4 1} {b 1u 1e-4 1} {b 2u 1e-4 0}}
} -result {1u 1e-4}

test step-choose-case-order "a case that fails first or last stops the choice alike" -body {
    list [step_limit::choose {{a 100n 1e-4 1} {a 1u 1e-4 0} {b 100n 1e-4 1} {b 1u 1e-4 1}}] \
        [step_limit::choose {{a 100n 1e-4 1} {a 1u 1e-4 1} {b 100n 1e-4 1} {b 1u 1e-4 0}}]
} -result {{100n 1e-4} {100n 1e-4}}

test step-choose-gap "a limit that holds above one that fails is not taken" -body {
    step_limit::choose {{a 100n 1e-4 1} {a 200n 1e-4 1} {a 500n 1e-4 0} {a 1u 1e-4 1}}
} -result {200n 1e-4}

test step-choose-reltol "reltol 1e-3 is taken where every case holds with it at the chosen limit" -body {
    list [step_limit::choose {{a 100n 1e-4 1} {a 1u 1e-4 1} {a 1u 1e-3 1} {b 100n 1e-4 1} {b 1u 1e-4 1} {b 1u 1e-3 1}}] \
        [step_limit::choose {{a 100n 1e-4 1} {a 1u 1e-4 1} {a 1u 1e-3 1} {b 100n 1e-4 1} {b 1u 1e-4 1} {b 1u 1e-3 0}}] \
        [step_limit::choose {{a 100n 1e-4 1} {a 100n 1e-3 1} {a 1u 1e-4 1} {a 1u 1e-3 0}}]
} -result {{1u 1e-3} {1u 1e-4} {1u 1e-4}}

test step-choose-none "a kind whose reference does not hold has no choice" -body {
    step_limit::choose {{a 100n 1e-4 0}}
} -returnCodes error -result {no limit holds, not even the reference}

# the limits file
test step-limits-text "the limits text reads back as written" -body {
    set path [file join [tcltest::temporaryDirectory] step_limits_written.spice]
    step_limit::write_text $path [step_limit::limits_text {ota {2u 1e-3} pulse {500n 1e-4}} \
        [list "* generated by sizing/fit/step_limit.tcl in a test"]]
    step_limit::read_limits $path
} -cleanup {
    file delete $path
} -result {ota {2u 1e-3} pulse {500n 1e-4}}

test step-limits-committed "the committed limits are the committed fixture's choices, for every kind" -body {
    set choices [dict get [step_limit::read_fixture] choices]
    set limits [step_limit::read_limits]
    list [expr {$choices eq $limits}] [lsort [dict keys $limits]]
} -result {1 {leak offset ota pulse sawtooth}}

test step-limits-missing "a missing limits file fails" -body {
    step_limit::read_limits [file join $cases step_limits_absent.spice]
} -returnCodes error -match glob -result {no step limits at *step_limits_absent.spice}

test step-limits-garbled "a limit that is no number fails, naming the line" -body {
    step_limit::read_limits [file join $cases step_limits_garbled.spice]
} -returnCodes error -match glob -result {*step_limits_garbled.spice:4: tmax of pulse is not a positive number: '5OOn'}

test step-limits-zero "a limit of zero fails" -body {
    step_limit::read_limits [file join $cases step_limits_zero.spice]
} -returnCodes error -match glob -result {*step_limits_zero.spice:4: tmax of pulse is not a positive number: '0'}

test step-limits-half "a kind with a limit and no reltol fails" -body {
    step_limit::read_limits [file join $cases step_limits_half.spice]
} -returnCodes error -match glob -result {*step_limits_half.spice: pulse needs both tmax_pulse and reltol_pulse}

test step-limits-nogenerator "a limits file that does not name its generator fails" -body {
    step_limit::read_limits [file join $cases step_limits_nogenerator.spice]
} -returnCodes error -match glob -result {*step_limits_nogenerator.spice:1: does not name its generator sizing/fit/step_limit.tcl}

# the fixture
test step-fixture-case "the fixture's runs and choices" -body {
    set data [step_limit::read_fixture [file join $cases step_limit_base.fixture]]
    list [llength [dict get $data runs]] [lindex [dict get $data runs] 2 end] [dict get $data choices]
} -result {5 0 {ota {1u 1e-4} pulse {100n 1e-4}}}

test step-fixture-committed "the committed fixture: six limits at two reltols for every case, each kind's reference holding" -body {
    set data [step_limit::read_fixture]
    set counts {}
    foreach run [dict get $data runs] { dict incr counts [lindex $run 0]/[lindex $run 1] }
    set references [lmap run [dict get $data runs] {
        expr {[lindex $run 2] eq "100n" && [lindex $run 3] eq "1e-4" ? [lindex $run end] : [continue]}
    }]
    list [lsort -unique [dict values $counts]] [lsort -unique $references]
} -result {12 1}

test step-fixture-missing "a missing fixture fails" -body {
    step_limit::read_fixture [file join $cases step_limit_absent.fixture]
} -returnCodes error -match glob -result {no fixture at *step_limit_absent.fixture}

test step-fixture-garbled "a word for a figure fails, naming the line" -body {
    step_limit::read_fixture [file join $cases step_limit_garbled.fixture]
} -returnCodes error -match glob -result {*step_limit_garbled.fixture:8: not run KIND CASE LIMIT RELTOL POINTS TRANSIENT_S US MV COUNTS HOLDS: *}

test step-fixture-disagree "a run marked as holding with an edge 0.1001 us off fails" -body {
    step_limit::read_fixture [file join $cases step_limit_disagree.fixture]
} -returnCodes error -match glob -result {*step_limit_disagree.fixture:6: holds 'yes' disagrees with its deviations}

test step-fixture-nogenerator "a fixture that does not name its generator fails" -body {
    step_limit::read_fixture [file join $cases step_limit_nogenerator.fixture]
} -returnCodes error -match glob -result {*step_limit_nogenerator.fixture:1: does not name its generator sizing/fit/step_limit.tcl}

test step-fixture-norun "a fixture without a run fails" -body {
    step_limit::read_fixture [file join $cases step_limit_norun.fixture]
} -returnCodes error -match glob -result {*step_limit_norun.fixture: no run line}

# the cost of a log
test step-cost-sum "time points and transient seconds are summed over a search's analyses" -body {
    step_limit::cost "x\nTransient analysis time = 1.5\nTransient timepoints = 1000\ny\nTransient analysis time = 0.5\nTransient timepoints = 460\n"
} -result {points 1460 transient_s 2.0}

test step-cost-none "a log without a transient fails" -body {
    step_limit::cost "ngspice: Error\n"
} -returnCodes error -result {no transient time points in the log}

cleanupTests
