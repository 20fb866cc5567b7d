# Tests of the decision window (sizing/budget/window.tcl) and of its fixture's generator, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit window.tcl]

proc case {name} {
    return [file join $::cases window_$name.fixture]
}

# rows of the window on a case fixture
proc window {name vplus vminus {offset 3.0}} {
    budget::window::rows $vplus $vminus $offset [case $name]
}

# the margin of CHECK at CORNER, to 1 uV
proc margin {rows check corner} {
    set found [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 $rows "$check *"] $corner]
    if {[llength $found] != 1} {
        error "[llength $found] rows of $check at $corner"
    }
    return [format %.3f [lindex $found 0 5]]
}

test window-commands "the window's commands are registered with the front end" -body {
    lmap name {budget-window budget-window-plan budget-window-check} {
        dict get $size::commands $name arguments
    }
} -result {{VPLUS_MV VMINUS_MV OFFSET_MV} {} {}}

test window-base "trips inside the window close the base case" -body {
    budget::window::closes [window base 6 3.5]
} -result 1

test window-plan "the plan's trips close on the simulated fixture" -body {
    lindex [budget::window::command_plan] end
} -result 1

# each bound, 1 uV past and 1 uV inside
test window-leak-past "V+ 1 uV below the leak peak plus the offset fails" -body {
    set rows [window base 4.999 3.5]
    list [margin $rows vplus_leak tt_0] [budget::window::closes $rows]
} -result {-0.001 0}

test window-leak-inside "V+ 1 uV above the leak peak plus the offset passes" -body {
    set rows [window base 5.001 3.5]
    list [margin $rows vplus_leak tt_0] [budget::window::closes $rows]
} -result {0.001 1}

test window-weakest-past "V+ 1 uV above the weakest peak less the offset fails" -body {
    set rows [window base 7.001 3.5]
    list [margin $rows vplus_weakest ss_85] [budget::window::closes $rows]
} -result {-0.001 0}

test window-weakest-inside "V+ 1 uV below the weakest peak less the offset passes" -body {
    set rows [window base 6.999 3.5]
    list [margin $rows vplus_weakest ss_85] [budget::window::closes $rows]
} -result {0.001 1}

test window-offset-past "V- 1 uV below the offset fails" -body {
    set rows [window base 6 2.999]
    list [margin $rows vminus_offset ff_0] [budget::window::closes $rows]
} -result {-0.001 0}

test window-offset-inside "V- 1 uV above the offset passes" -body {
    set rows [window base 6 3.001]
    list [margin $rows vminus_offset ff_0] [budget::window::closes $rows]
} -result {0.001 1}

test window-between-past "V- 1 uV below the between-pulse level plus the offset fails" -body {
    set rows [window between 6 5.499]
    list [margin $rows vminus_between ff_85] [budget::window::closes $rows]
} -result {-0.001 0}

test window-between-inside "V- 1 uV above the between-pulse level plus the offset passes" -body {
    set rows [window between 6 5.501]
    list [margin $rows vminus_between ff_85] [budget::window::closes $rows]
} -result {0.001 1}

test window-offset-negative "a negative offset bound fails" -body {
    window base 7.5 4.5 -1
} -returnCodes error -result {OFFSET must not be negative, got -1}

# worst corner, unequal values in both orders
test window-worst-tt0 "tt_0, first, sets every worst margin" -body {
    set out {}
    dict for {check row} [budget::window::worst [window tt0_worst 7.5 4.5]] {
        lappend out $check [lindex $row 2] [format %.3f [lindex $row 5]]
    }
    set out
} -result {vplus_leak tt_0 2.000 vplus_weakest tt_0 -1.500 vminus_offset tt_0 1.500 vminus_between tt_0 5.500}

test window-worst-ss85 "ss_85, last, sets the worst margins that depend on the fixture" -body {
    set out {}
    dict for {check row} [budget::window::worst [window ss85_worst 7.5 4.5]] {
        lappend out $check [lindex $row 2] [format %.3f [lindex $row 5]]
    }
    set out
} -result {vplus_leak ss_85 2.000 vplus_weakest ss_85 -1.500 vminus_offset tt_0 1.500 vminus_between ss_85 5.500}

# missing and garbled fixtures
test window-missing "a missing fixture fails" -body {
    window absent 7.5 4.5
} -returnCodes error -match glob -result {no fixture at *window_absent.fixture}

test window-garbled "a word for a number fails" -body {
    window garbled 7.5 4.5
} -returnCodes error -match glob -result {*window_garbled.fixture:7: between_mv is not a number: 'ten'}

test window-short "a line without its leak peak fails" -body {
    window short 7.5 4.5
} -returnCodes error -match glob -result {*window_short.fixture:6: 9 fields, not 10}

test window-nocorner "a missing corner fails" -body {
    window nocorner 7.5 4.5
} -returnCodes error -match glob -result {*window_nocorner.fixture: no ss_0}

test window-twice "a corner twice at one f0 and ratio fails" -body {
    window twice 7.5 4.5
} -returnCodes error -match glob -result {*window_twice.fixture:11: tt_85 at f0 5e3 and ratio 20 twice}

test window-nogenerator "a fixture without its generator line fails" -body {
    window nogenerator 7.5 4.5
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/window.tcl}

test window-nokit "a fixture without its kit line fails" -body {
    window nokit 7.5 4.5
} -returnCodes error -match glob -result {*window_nokit.fixture: no kit line}

# signs of the path
test window-sign-leak "a leak that lowers d fails" -body {
    window leak_negative 7.5 4.5
} -returnCodes error -match glob -result {*:8: leak_peak_mv must be positive (light raises d), got -2.000}

test window-sign-peak "a weakest pulse that lowers d fails" -body {
    window peak_negative 7.5 4.5
} -returnCodes error -match glob -result {*:9: peak_mv must be positive (light raises d), got -10.500}

test window-sign-simulated "in the simulated fixture a light pulse lowers vph, raises d and leaves d below zero between pulses" -body {
    set signs {}
    foreach line [budget::window::read_fixture] {
        set figures [lindex $line 3]
        lappend signs [expr {[dict get $figures p1_mv] > 0}] [expr {[dict get $figures least_peak_mv] > 0}] \
            [expr {[dict get $figures leak_peak_mv] > 0}] [expr {[dict get $figures between_mv] < 0}]
    }
    lsort -unique $signs
} -result 1

test window-sign-train "a vph drop raises d by (r - 1)/(r + 1) of it at the first edge" -body {
    set train [budget::window::train 5e3 20 1.0]
    list [expr {[dict get $train highest_peak] > 0.9 && [dict get $train highest_peak] <= 20.0 / 21}] \
        [expr {[dict get $train between] < 0}]
} -result {1 1}

# the check against the transfer functions
test window-check-simulated "the simulated fixture agrees with the transfer functions" -body {
    set checks [budget::window::check]
    list [llength $checks] [budget::window::misfits $checks]
} -result {96 {}}

test window-check-double "figures doubled at one line are caught" -body {
    llength [budget::window::misfits [budget::window::check [case check_double]]]
} -result 4

test window-check-sign "a between-pulse level of the other sign is caught" -body {
    budget::window::misfits [budget::window::check [case check_sign] [case photorec_study]]
} -result {{between_mv at tt_85 f0 8e3 ratio 30: simulated 9.481 mV, computed -11.085 mV}}

# generator
test window-fit-short "a run without its leak line fails" -body {
    set f [open [file join $cases window_short.txt]]
    set text [read $f]
    close $f
    fit_window::parse $text
} -returnCodes error -result {no leak_p_mv in the run's output}

test window-fit-nan "a run whose leak peak is not a number fails" -body {
    set f [open [file join $cases window_nan.txt]]
    set text [read $f]
    close $f
    fit_window::parse $text
} -returnCodes error -result {leak_peak_mv is not a number: 'nan'}

test window-fit-deck "the generator sets the corner, temperature, f0 and ratio in the deck" -body {
    set f [open [file join $here .. benches study_window.spice]]
    set deck [fit_window::edit [read $f] ss 85 8e3 30]
    close $f
    list [regexp {\n\.lib cornerMOSlv\.lib mos_ss\n} $deck] [regexp {\n\.temp 85\n} $deck] \
        [regexp {\n\.param f0 = 8e3\n} $deck] [regexp {\n\.param ratio = 30\n} $deck]
} -result {1 1 1 1}

cleanupTests
