# Tests of the area budget (sizing/budget/area.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit areas.tcl]

source [file join $here s1_design.tcl]

proc base {} { budget::area::read_fixture [file join $::cases areas_base.fixture] }

# blocks of the architecture's shares, with the lowpass moved to make a sum
proc shares_with {lowpass} {
    set blocks {}
    dict for {block share} $budget::area::shares {
        dict set blocks $block [list $share case]
    }
    dict set blocks lowpass [list $lowpass case]
    return $blocks
}

test budget-area-commands "the commands are registered with the front end" -body {
    lmap name {budget-area budget-area-check} { expr {$name in [dict keys $size::commands]} }
} -result {1 1}

# the fixture
test budget-area-fixture "the fixture holds the measured cells" -body {
    set table [base]
    list [dict size $table] [dict get $table ota_wr_s1 area_um2] [dict get $table cmim_u area_um2]
} -result {13 9002.85 141.12}

test budget-area-missing "a missing fixture fails" -body {
    budget::area::read_fixture [file join $cases areas_absent.fixture]
} -returnCodes error -match glob -result {no fixture at *areas_absent.fixture}

test budget-area-nogenerator "a fixture that does not name its generator fails" -body {
    budget::area::read_fixture [file join $cases areas_nogenerator.fixture]
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/areas.tcl}

test budget-area-garbled "a line without its height fails" -body {
    budget::area::read_fixture [file join $cases areas_garbled.fixture]
} -returnCodes error -match glob -result {*:7: not CELL AREA_UM2 WIDTH_UM HEIGHT_UM: 'caparray_14     4744.62   91.950'}

test budget-area-notbox "an area that is not the cell's width times height fails" -body {
    budget::area::read_fixture [file join $cases areas_notbox.fixture]
} -returnCodes error -match glob -result {*:14: area 4501.43 um2 of ota_wr_s1 is not 220.550 x 40.820 um}

test budget-area-twice "a cell given twice fails" -body {
    budget::area::read_fixture [file join $cases areas_twice.fixture]
} -returnCodes error -match glob -result {*areas_twice.fixture:17: ota_wr_x twice}

# the capacitor model and its check
test budget-area-pitch "caparray_11 and caparray_14 give the tiler's 13 um pitch both ways" -body {
    set model [budget::area::cap_model [base]]
    lmap key {pitch_x pitch_y over_x over_y} { format %.2f [dict get $model $key] }
} -result {13.00 13.00 0.95 -0.40}

test budget-area-slots "the tiler's arrangement with its ring: 21 units in 5 x 9 slots" -body {
    budget::area::slots 21
} -result {5 9}

test budget-area-model-samples "the model gives both samples' measured areas" -body {
    set model [budget::area::cap_model [base]]
    lmap counts {{8 8} {2 8}} { format %.2f [budget::area::cap_area $model $counts] }
} -result {6126.52 4744.62}

test budget-area-check "caparray_11 from the tiler's pitch and caparray_14's overhead" -body {
    set result [budget::area::check_sample [base]]
    format %.4f [dict get $result ratio]
} -result 1.0000

test budget-area-check-double "a caparray_11 measured at twice its area fails the check" -body {
    budget::area::check_sample [budget::area::read_fixture [file join $cases areas_double.fixture]]
} -returnCodes error -result {caparray_11 computed 6126.5 um2 from the tiler's pitch 13.00 um, measured 12253.0 um2: ratio 0.500 outside 1 +- 0.10}

test budget-area-check-past "a measured area just past the tolerance fails" -body {
    budget::area::check_sample [budget::area::read_fixture [file join $cases areas_past.fixture]]
} -returnCodes error -result {caparray_11 computed 6126.5 um2 from the tiler's pitch 13.00 um, measured 6861.7 um2: ratio 0.893 outside 1 +- 0.10}

test budget-area-check-inside "a measured area just inside the tolerance passes" -body {
    set result [budget::area::check_sample [budget::area::read_fixture [file join $cases areas_inside.fixture]]]
    format %.3f [dict get $result ratio]
} -result 0.909

# the sum against 60 000 um2
test budget-area-sum-over "a sum 1 um2 over 60 000 um2 fails" -body {
    # shares sum to 45 500 um2; a lowpass of 26 501 um2 adds 14 501
    budget::area::check [shares_with 26501]
} -returnCodes error -result {area budget does not close: 60001 um2 against the specification's 60000 um2, largest block lowpass}

test budget-area-sum-under "a sum 1 um2 under 60 000 um2 passes with a margin of 1 um2" -body {
    set row [budget::area::check [shares_with 26499]]
    format "%.1f %.1f" [lindex $row 3] [lindex $row 5]
} -result {59999.0 1.0}

test budget-area-not-drawn "a block not drawn is never met, even below its share" -body {
    set blocks [shares_with 100]
    dict set blocks servo {10 case}
    lmap row [budget::area::rows_of $blocks] { expr {[lindex $row 5] > 0} }
} -result {0 0 0 0 0 1 0 0 1}

# the largest block
test budget-area-largest-last "the larger block last is picked" -body {
    budget::area::largest {small {100 a} large {200 b}}
} -result {large 200}

test budget-area-largest-first "the larger block first is picked" -body {
    budget::area::largest {large {200 b} small {100 a}}
} -result {large 200}

# the design's figures
test budget-area-lowpass "the lowpass: two ota_wr_s1 and a 14:14 array in 6 x 9 slots" -body {
    # 2 x 9002.85 + (9 x 13 + 0.95) x (6 x 13 - 0.40) = 18005.70 + 117.95 x 77.60 = 27158.62 um2
    set blocks [budget::area::blocks [base]]
    format %.2f [lindex [dict get $blocks lowpass] 0]
} -result 27158.62

test budget-area-cells "one row for each OTA cell of the design file" -setup {
    set saved [list $budget::design::otas $budget::design::cells]
    dict set budget::design::otas gm1 cell ota_wr_x
    dict set budget::design::cells ota_wr_x [dict get $budget::design::cells ota_wr_s1]
} -body {
    set table [base]
    set rows [budget::area::rows_of [budget::area::blocks $table] $table]
    lmap row [lsearch -all -inline -index 1 $rows {* ota_wr}] { lindex $row 1 0 }
} -cleanup {
    lassign $saved budget::design::otas budget::design::cells
} -result {ota_wr_s1 ota_wr_x}

test budget-area-real "committed: the committed fixture and design give a row a block, one for each of the three OTA cells and the sum" -body {
    with_committed {
        set rows [budget::area::rows]
        list [llength $rows] [lmap row [lsearch -all -inline -index 1 $rows {* ota_wr}] { lindex $row 1 0 }] \
            [lindex $rows end 1] [lindex $rows end 4]
    }
} -result {12 {ota_wr_plain ota_wr_s1 ota_wr_wide} {sum specification} 60000}

# the generator's report
test budget-area-report "the generator reads the three OTA cells, the photoreceptor and the bias block from a report" -body {
    set areas [fit_areas::read_report [file join $cases areas_report.json] $fit_areas::cells]
    lmap cell {ota_wr_s1 ota_wr_wide ota_wr_plain photorec_ntap bias} { dict get $areas $cell }
} -result {4861.4445 5148.8613 9220.8482 1173.6484 7246.6}

test budget-area-report-nocell "a report without one of the cells fails" -body {
    fit_areas::read_report [file join $cases areas_report_noplain.json] $fit_areas::cells
} -returnCodes error -match glob -result {*areas_report_noplain.json: no figure ota_wr_plain.area_um2}

test budget-area-report-missing "a missing report fails" -body {
    fit_areas::read_report [file join $cases areas_report_absent.json] $fit_areas::cells
} -returnCodes error -match glob -result {no signoff report at *areas_report_absent.json*}

test budget-area-real-cells "the committed fixture holds every OTA cell, the photoreceptor and the bias block" -body {
    set table [budget::area::read_fixture]
    lmap cell {ota_wr_s1 ota_wr_wide ota_wr_plain photorec_ntap bias} { dict exists $table $cell }
} -result {1 1 1 1 1}

cleanupTests
