# Tests of the swing budget (sizing/budget/swings.tcl) and of its fixtures' generators, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit photorec.tcl]
source [file join $here .. sizing fit ota_ranges.tcl]

proc case {name} {
    return [file join $::cases budget_$name.fixture]
}

# rows of the budget on three case fixtures, the first gain stage passing k = 0.969
proc budget {photorec ranges {vref 0.4} {gain 1}} {
    budget::swings::rows $vref $gain [case photorec_$photorec] [case ranges_$ranges] [case dc_element_base]
}

# the one row of ITEM at CORNER
proc row {rows item corner} {
    set found [lsearch -all -inline -index 2 [lsearch -all -inline -exact -index 1 $rows $item] $corner]
    if {[llength $found] != 1} {
        error "[llength $found] rows of $item at $corner"
    }
    return [lindex $found 0]
}

proc margin {row} {
    return [format %.3f [lindex $row 5]]
}

# Gm1 drawn as CELL, apart from the other readers on ota_wr_s1
proc gm1_on {cell} {
    set ::saved_otas $budget::design::otas
    dict set budget::design::otas gm1 cell $cell
}

proc gm1_back {} {
    set budget::design::otas $::saved_otas
}

test swings-command "budget-swings is registered with the front end" -body {
    dict get $size::commands budget-swings arguments
} -result {VREF G}

test swings-base "wide ranges close the budget" -body {
    budget::swings::closes [budget base base]
} -result 1

# a swing just past each bound
test swings-ceiling-over "vn 1 mV over the ceiling fails" -body {
    set rows [budget base ceiling_over]
    list [margin [row $rows {vn bg_rise hi gm2} ss_85]] [budget::swings::closes $rows]
} -result {-1.000 0}

test swings-ceiling-under "vn 1 mV under the ceiling passes" -body {
    set rows [budget base ceiling_under]
    list [margin [row $rows {vn bg_rise hi gm2} ss_85]] [budget::swings::closes $rows]
} -result {1.000 1}

test swings-floor-over "vp 1 mV below the floor fails" -setup {gm1_on ota_wr_x} -body {
    set rows [budget base floor_over]
    list [margin [row $rows {vp bg_rise lo gm1} tt_85]] [budget::swings::closes $rows]
} -cleanup gm1_back -result {-1.000 0}

test swings-floor-under "vp 1 mV above the floor passes" -setup {gm1_on ota_wr_x} -body {
    set rows [budget base floor_under]
    list [margin [row $rows {vp bg_rise lo gm1} tt_85]] [budget::swings::closes $rows]
} -cleanup gm1_back -result {1.000 1}

test swings-linear "gm1's step is 1 + (r - 1)/(r + 1) of G P at r = 30, and G scales it" -body {
    set one [row [budget base base] {vp pulse linear gm1} tt_0]
    set two [row [budget base base 0.4 2] {vp pulse linear gm1} tt_0]
    list [format %.2f [lindex $one 3]] [format %.2f [lindex $two 3]] [format %.2f [expr {50 * 60.0 / 31}]]
} -result {96.77 193.55 96.77}

# worst corner and bias, unequal values in both orders
test swings-worst-tt0 "the larger pulse at tt_0 makes tt_0 vn's worst corner" -body {
    set row [dict get [budget::swings::worst [budget tt0_worst ceiling]] vn]
    list [lindex $row 1] [lindex $row 2] [format %.1f [lindex $row 3]]
} -result {{vn bg_rise hi gm2} tt_0 156.9}

test swings-worst-ss85 "the larger pulse at ss_85 makes ss_85 vn's worst corner" -body {
    set row [dict get [budget::swings::worst [budget ss85_worst ceiling]] vn]
    list [lindex $row 1] [lindex $row 2] [format %.1f [lindex $row 3]]
} -result {{vn bg_rise hi gm2} ss_85 156.9}

test swings-bias-first "the lower ceiling is taken when it comes first" -body {
    set row [row [budget base bias_first] {vn bg_rise hi gm2} ff_0]
    list [format %.1f [lindex $row 4]] [lindex [split [lindex $row 7] ";"] 0]
} -result {400.0 {ota_wr_s1 icmr_hi at 5n}}

test swings-bias-last "the lower ceiling is taken when it comes last" -body {
    set row [row [budget base bias_last] {vn bg_rise hi gm2} ff_0]
    list [format %.1f [lindex $row 4]] [lindex [split [lindex $row 7] ";"] 0]
} -result {400.0 {ota_wr_s1 icmr_hi at 100n}}

# missing and garbled fixtures
test swings-photorec-missing "a missing photoreceptor fixture fails" -body {
    budget::swings::rows 0.4 1 [case photorec_absent] [case ranges_base]
} -returnCodes error -match glob -result {no fixture at *budget_photorec_absent.fixture}

test swings-ranges-missing "a missing range fixture fails" -body {
    budget::swings::rows 0.4 1 [case photorec_base] [case ranges_absent]
} -returnCodes error -match glob -result {no fixture at *budget_ranges_absent.fixture}

test swings-photorec-garbled "a word for a number fails" -body {
    budget garbled base
} -returnCodes error -match glob -result {*budget_photorec_garbled.fixture:7: p1_30n_mv is not a number: 'ten'}

test swings-photorec-nocorner "a missing corner fails" -body {
    budget nocorner base
} -returnCodes error -match glob -result {*budget_photorec_nocorner.fixture: no ss_0}

test swings-photorec-generator "a fixture without its generator line fails" -body {
    budget nogenerator base
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/photorec.tcl}

test swings-ranges-garbled "a short range line fails" -body {
    budget base garbled
} -returnCodes error -match glob -result {*budget_ranges_garbled.fixture:5: 5 fields, not 6}

test swings-ranges-nocorner "a cell without a corner fails" -body {
    budget base nocorner
} -returnCodes error -match glob -result {*: no ota_wr_x at ff_85}

test swings-ranges-none "a bound without a value fails rather than passing" -setup {gm1_on ota_wr_x} -body {
    budget base none
} -cleanup gm1_back -returnCodes error -result {no icmr_hi of ota_wr_x at ff_0 20n}

test swings-ranges-nocell "a reader on a cell the fixture does not hold fails" -setup {gm1_on ota_wr_y} -body {
    budget base base
} -cleanup gm1_back -returnCodes error -result {no ranges of ota_wr_y in the range fixture}

test swings-gain "G below 1 fails" -body {
    budget base base 0.4 0.99
} -returnCodes error -result {G must be at least 1, got 0.99}

# signs of the path
test swings-sign-fixture "a light pulse lowers vph in the receptor fixture" -body {
    budget rising base
} -returnCodes error -match glob -result {*: p4_3u_mv must be positive (light lowers vph), got -50.00}

test swings-sign-path "a light pulse raises vn and pf_out and lowers vp, at every corner of the simulated fixture" -body {
    set rows [budget::swings::rows 0.4 1]
    set signs {}
    foreach corner $budget::swings::corners {
        lappend signs [expr {[lindex [row $rows {vn pulse hi gm2} $corner] 3] > 0}] \
            [expr {[lindex [row $rows {vn pulse lo gm2} $corner] 3] == 0}] \
            [expr {[lindex [row $rows {vp pulse lo gm1} $corner] 3] < 0}] \
            [expr {[lindex [row $rows {vp pulse hi gm1} $corner] 3] == 0}] \
            [expr {[lindex [row $rows {pf_out pulse hi gm1} $corner] 3] > 0}]
    }
    lsort -unique $signs
} -result 1

test swings-response "pf_out rises by (r - 1)/(r + 1) at the edge and lp_out settles near the train's mean" -body {
    set response [budget::swings::pulse_response 5e3 20]
    list [format %.3f [lindex [dict get $response pf_out] 1]] \
        [expr {[lindex [dict get $response lp_out] 0] < -0.2 && [lindex [dict get $response lp_out] 0] > -0.3}]
} -result {0.905 1}

# generators
test swings-fit-photorec-short "a receptor run without its sawtooth lines fails" -body {
    set f [open [file join $cases photorec_short.txt]]
    set text [read $f]
    close $f
    fit_photorec::parse $text
} -returnCodes error -result {no saw_30n in the run's output}

test swings-fit-ranges-failed "a failed measure becomes none" -body {
    fit_ota_ranges::figure {} ota_wr_s1_icmr_hi {tt_0 ibias=5n} [file join $cases ota_ranges_dc_failed.txt] icmr_hi_s1
} -result none

test swings-fit-ranges-silent "a value neither in values.csv nor in the log fails" -body {
    fit_ota_ranges::figure {} ota_wr_s1_icmr_hi {tt_0 ibias=5n} [file join $cases ota_ranges_dc_silent.txt] icmr_hi_s1
} -returnCodes error -match glob -result {*ota_ranges_dc_silent.txt: neither a value nor a failed measure for icmr_hi_s1}

test swings-fit-ranges-missing "a missing values.csv fails" -body {
    fit_ota_ranges::read_values [file join $cases absent values.csv]
} -returnCodes error -match glob -result {no values at *}

cleanupTests
