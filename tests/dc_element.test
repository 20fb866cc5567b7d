# Tests of the DC element's generator (sizing/fit/dc_element.tcl), its fixture's reader in the
# swing budget and the k that budget takes, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit dc_element.tcl]

proc log {name} {
    return [file join $::cases dc_element_$name.txt]
}

proc fixture {name} {
    return [file join $::cases budget_dc_element_$name.fixture]
}

# peak_rise and peak_fall of the committed fixture at G and RAMP_MS, read apart from the
# budget's reader: corner -> {peak_rise peak_fall}
proc committed {gain ramp} {
    set f [open [file join $::here .. sizing dc_element.fixture]]
    set out {}
    foreach line [split [read $f] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 9 && [lindex $fields 1] == $gain && [lindex $fields 2] == $ramp} {
            dict set out [lindex $fields 0] [lrange $fields 5 6]
        }
    }
    close $f
    return $out
}

# generator's reader
test dc-element-log-base "a whole log gives its figures" -body {
    set values [fit_dc_element::read_log [log base] 1 1]
    list [dict get $values k_rise] [dict get $values fc_hz] [dict get $values train_mean_mv]
} -result {0.935573 0.759348 14.5023}

test dc-element-log-k-one "k of exactly 1 passes" -body {
    dict get [fit_dc_element::read_log [log k_one] 1] k_rise
} -result 1

test dc-element-log-k-over "k just over 1 fails" -body {
    fit_dc_element::read_log [log k_over] 1
} -returnCodes error -match glob -result {*dc_element_k_over.txt: k_rise = 1.0001 is outside 0 to 1}

test dc-element-log-k-least "k just over 0 passes" -body {
    dict get [fit_dc_element::read_log [log k_least] 1] k_fall
} -result 0.0001

test dc-element-log-k-zero "k of 0 fails" -body {
    fit_dc_element::read_log [log k_zero] 1
} -returnCodes error -match glob -result {*dc_element_k_zero.txt: k_fall = 0 is outside 0 to 1}

test dc-element-log-peak-over "a peak just over 1 fails" -body {
    fit_dc_element::read_log [log peak_over] 1
} -returnCodes error -match glob -result {*: peak_rise = 1.0001 is outside 0 to 1}

test dc-element-log-hold-over "a hold just over 1 fails" -body {
    fit_dc_element::read_log [log hold_over] 1
} -returnCodes error -match glob -result {*: hold_fall = 1.0001 is outside 0 to 1}

test dc-element-log-fc-zero "a corner of 0 Hz fails" -body {
    fit_dc_element::read_log [log fc_zero] 1
} -returnCodes error -match glob -result {*: fc_hz = 0 is not above 0}

test dc-element-log-gain-edge "a mid-band gain just inside 5 % of G passes" -body {
    dict get [fit_dc_element::read_log [log gain_edge] 1] gain_mid
} -result 0.9501

test dc-element-log-gain-low "a mid-band gain just under 95 % of G fails" -body {
    fit_dc_element::read_log [log gain_low] 1
} -returnCodes error -match glob -result {*: gain_mid = 0.9499 is more than 5 % off G = 1}

test dc-element-log-gain-high "a mid-band gain just over 105 % of G fails" -body {
    fit_dc_element::read_log [log gain_high] 1
} -returnCodes error -match glob -result {*: gain_mid = 1.0501 is more than 5 % off G = 1}

test dc-element-log-gain-two "a run at G = 1 read as G = 2 fails" -body {
    fit_dc_element::read_log [log base] 2
} -returnCodes error -match glob -result {*: gain_mid = 0.978554 is more than 5 % off G = 2}

test dc-element-log-missing "a missing log fails" -body {
    fit_dc_element::read_log [log absent] 1
} -returnCodes error -match glob -result {no log at *dc_element_absent.txt}

test dc-element-log-garbled "a garbled number fails" -body {
    fit_dc_element::read_log [log garbled] 1
} -returnCodes error -match glob -result {*: k_rise is not a number: '0.93.5'}

test dc-element-log-nan "nan fails" -body {
    fit_dc_element::read_log [log nan] 1
} -returnCodes error -match glob -result {*: k_fall is not a number: 'nan'}

test dc-element-log-short "a failed measure, printed without a value, fails" -body {
    fit_dc_element::read_log [log short] 1
} -returnCodes error -match glob -result {*dc_element_short.txt: no tau_fall_ms}

test dc-element-log-notrain "a log without the train fails where the train was asked" -body {
    list [dict size [fit_dc_element::read_log [log notrain] 1 0]] \
        [catch {fit_dc_element::read_log [log notrain] 1 1} message] [file tail $message]
} -result {11 1 {dc_element_notrain.txt: no train_first_mv}}

test dc-element-seconds "ramps and limits as SPICE numbers" -body {
    list [fit_dc_element::seconds 10m] [format %g [fit_dc_element::seconds 100n]] \
        [catch {fit_dc_element::seconds 10ms}]
} -result {0.01 1e-07 1}

test dc-element-corner-unknown "an unknown corner fails before any run" -body {
    fit_dc_element::main [file join [temporaryDirectory] none.fixture] \
        {element 1 tmax 1u train 0 corners tt_27 gains 1 ramps 10m} test
} -returnCodes error -result {unknown corner 'tt_27'}

# the fixture's reader in the swing budget
test dc-element-fixture-base "the 10 ms lines of every corner at G = 2" -body {
    dict get [budget::swings::passed [fixture base] 2] ss_85
} -result {k_rise 0.9690 k_fall 0.9690 peak_rise 0.9690 peak_fall 0.9690 fc_hz 1 dc_mv -10.00}

test dc-element-fixture-generator "a fixture without its generator line fails" -body {
    budget::swings::passed [fixture nogenerator] 1
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/dc_element.tcl}

test dc-element-fixture-missing "a missing fixture fails" -body {
    budget::swings::passed [fixture absent] 1
} -returnCodes error -match glob -result {no fixture at *budget_dc_element_absent.fixture}

test dc-element-fixture-nocorner "a G without a corner fails" -body {
    budget::swings::passed [fixture nocorner] 1
} -returnCodes error -match glob -result {*: no ss_85 at G = 2 and a 10 ms ramp}

test dc-element-fixture-garbled "a word for a number fails" -body {
    budget::swings::passed [fixture garbled] 1
} -returnCodes error -match glob -result {*budget_dc_element_garbled.fixture:8: k_fall is not a number: 'high'}

test dc-element-fixture-short "a short line fails" -body {
    budget::swings::passed [fixture short] 1
} -returnCodes error -match glob -result {*budget_dc_element_short.fixture:7: 8 fields, not 9}

test dc-element-fixture-twice "a corner twice at one G and ramp fails" -body {
    budget::swings::passed [fixture twice] 1
} -returnCodes error -match glob -result {*:17: tt_0 at G = 1 and 10 ms twice}

test dc-element-fixture-peak-one "a peak of exactly 1 passes" -body {
    dict get [budget::swings::passed [fixture peak_one] 1] tt_85 peak_rise
} -result 1.0000

test dc-element-fixture-peak-over "a peak just over 1 fails" -body {
    budget::swings::passed [fixture peak_over] 1
} -returnCodes error -match glob -result {*:6: peak_rise = 1.0010 is outside 0 to 1}

test dc-element-fixture-k-zero "k of 0 fails" -body {
    budget::swings::passed [fixture k_zero] 1
} -returnCodes error -match glob -result {*:9: k_fall = 0.0000 is outside 0 to 1}

test dc-element-fixture-gain "a G the fixture does not hold fails" -body {
    budget::swings::passed [fixture base] 1.5
} -returnCodes error -match glob -result {*: no k at G = 1.5 for a 10 ms ramp}

test dc-element-fixture-ramp "a fixture of a 1 ms ramp alone fails for the 10 ms ramp" -body {
    budget::swings::passed [fixture ramp_1ms] 1
} -returnCodes error -match glob -result {*: no k at G = 1 for a 10 ms ramp}

test dc-element-fixture-order "the 10 ms lines are taken when the 1 ms lines come first" -body {
    dict get [budget::swings::passed [fixture order] 1] tt_0
} -result {k_rise 0.9500 k_fall 0.9870 peak_rise 0.9500 peak_fall 0.9870 fc_hz 1 dc_mv -10.00}

test dc-element-rows-missing "the swing budget fails without the fixture" -body {
    budget::swings::rows 0.4 1 "" "" [fixture absent]
} -returnCodes error -match glob -result {no fixture at *}

# k of the 10 ms ramp in the swing budget, which takes the largest fraction passed
# The falling peak is left out, because at ss_0 and G = 2 out reaches the OTA's floor on both
# ramps and so clips to the same peak.
test dc-element-k-ramp "the committed fixture's 1 ms rise passes more than its 10 ms rise, at every corner and G" -body {
    set out {}
    foreach gain {1 2} {
        set long [committed $gain 10]
        set short [committed $gain 1]
        foreach corner $budget::swings::corners {
            lappend out [expr {[lindex [dict get $short $corner] 0] > [lindex [dict get $long $corner] 0]}]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {12 1}

test dc-element-k-pinned "the background cases take the peaks of the fixture's 10 ms ramp at every corner and G" -body {
    set receptor [budget::swings::read_photorec [file join $here .. sizing photorec.fixture]]
    set out {}
    foreach gain {1 2} {
        set long [committed $gain 10]
        set passed [budget::swings::passed [file join $here .. sizing dc_element.fixture] $gain]
        foreach corner $budget::swings::corners {
            set figures [dict get $receptor $corner]
            set move [expr {1e-3 * [dict get $figures dv_bg_mv]}]
            set cases [budget::swings::cases $figures [dict get $passed $corner]]
            lassign [dict get $long $corner] rise fall
            lappend out [expr {abs([lindex [dict get $cases bg_rise] 0] - $rise * $move) < 1e-12}] \
                [expr {abs([lindex [dict get $cases bg_fall] 0] + $fall * $move) < 1e-12}] \
                [expr {abs([lindex [dict get $cases bg_rise] 2] - $move / 10e-3) < 1e-9}]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {36 1}

test dc-element-k-rows "vn's background rise at tt_0 and G = 1 is the 10 ms ramp's peak times dv_bg, on vn's level at rest" -setup {
    set saved $budget::design::vref_spread
    set budget::design::vref_spread 0.0
} -body {
    # offsets of 1e-6 mV (3e-6 mV at 3 sigma) and no spread of vref: the swing and the rest level
    set receptor [budget::swings::read_photorec [file join $here .. sizing photorec.fixture]]
    set rows [budget::swings::rows 0.4 1 "" "" "" [file join $here cases budget_offsets_tiny.fixture]]
    set row [lsearch -inline -all -exact -index 1 $rows {vn bg_rise hi gm2}]
    set row [lsearch -inline -exact -index 2 $row tt_0]
    set pulse [dict get $receptor tt_0 p4_3u_mv]
    set move [dict get $receptor tt_0 dv_bg_mv]
    set k [lindex [dict get [committed 1 10] tt_0] 0]
    set rest ""
    set f [open [file join $here .. sizing dc_element.fixture]]
    foreach line [split [read $f] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 2] eq {tt_0 1 10}} { set rest [lindex $fields end] }
    }
    close $f
    list [expr {abs([lindex $row 3] - ($k * $move + $pulse + $rest)) < 1e-4}] [expr {$rest < -50}]
} -cleanup {
    set budget::design::vref_spread $saved
} -result {1 1}

cleanupTests
