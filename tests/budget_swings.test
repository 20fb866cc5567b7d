# Tests of the swing budget (sizing/budget/swings.tcl) and of its fixtures' generators, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit photorec.tcl]
source [file join $here .. sizing fit ota_ranges.tcl]

source [file join $here s1_design.tcl]

proc case {name} {
    return [file join $::cases budget_$name.fixture]
}

# rows of the budget on three case fixtures, the first gain stage passing k = 0.969
# The nodes' DC levels are taken apart from the swings here: every output at vref at rest, offsets
# of 1e-6 mV and no spread of vref, so that each case's margin is its swing's alone. The levels
# have tests of their own below.
set budget::design::vref_spread 0.0
proc budget {photorec ranges {vref 0.4} {gain 1}} {
    budget::swings::rows $vref $gain [case photorec_$photorec] [case ranges_$ranges] \
        [case dc_element_rest0] [case offsets_tiny]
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

# Gm1 drawn as CELL, apart from the other readers on ota_wr_s1; the case cell is drawn as
# ota_wr_s1 is, so that its gm and currents follow that cell's rules
proc gm1_on {cell} {
    set ::saved_design [list $budget::design::otas $budget::design::cells]
    dict set budget::design::otas gm1 cell $cell
    dict set budget::design::cells $cell [dict get $budget::design::cells ota_wr_s1]
}

proc gm1_back {} {
    lassign $::saved_design budget::design::otas budget::design::cells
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

# Gm1's I_B of 8.03 nA lies between the rows' 5 and 100 nA, so both bound it
test swings-bias-first "the lower ceiling of the two biases around I_B is taken when it comes first" -body {
    set row [row [budget base bias_first] {vp bg_rise hi gm1} ff_0]
    list [format %.1f [lindex $row 4]] [lindex [split [lindex $row 7] ";"] 0]
} -result {400.0 {ota_wr_s1 icmr_hi at 5n}}

test swings-bias-last "the lower ceiling of the two biases around I_B is taken when it comes last" -body {
    set row [row [budget base bias_last] {vp bg_rise hi gm1} ff_0]
    list [format %.1f [lindex $row 4]] [lindex [split [lindex $row 7] ";"] 0]
} -result {400.0 {ota_wr_s1 icmr_hi at 100n}}

# Gm2's I_B of 217 nA lies above the rows' 100 nA, so the 100 nA row alone bounds it
test swings-bias-beyond "beyond the measured biases the end row is taken, even where another is lower" -body {
    set row [row [budget base bias_first] {vn bg_rise hi gm2} ff_0]
    list [format %.1f [lindex $row 4]] [lindex [split [lindex $row 7] ";"] 0]
} -result {450.0 {ota_wr_s1 icmr_hi at 100n}}

# the biases around an instance's I_B
test swings-bracket "between, at, below and above the measured biases, in both orders of the rows" -body {
    set out {}
    foreach name {bias_first bias_last} {
        set table [budget::swings::read_ranges [case ranges_$name]]
        foreach tail {8e-9 5e-9 100e-9 2e-9 217e-9} {
            lappend out [budget::swings::bracket $table ota_wr_s1 ff_0 icmr_hi $tail]
        }
    }
    set out
} -result {{100n 5n} 5n 100n 5n 100n {100n 5n} 5n 100n 5n 100n}

test swings-bracket-garbled "a bias of the rows that is no current fails" -body {
    budget::swings::bracket {c {tt_0 {20x {icmr_hi 0.9}}}} c tt_0 icmr_hi 10e-9
} -returnCodes error -result {bias '20x' is not a current in n or u}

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
} -returnCodes error -match glob -result {*budget_ranges_garbled.fixture:5: 7 fields, not 8}

test swings-ranges-nocorner "a cell without a corner fails" -body {
    budget base nocorner
} -returnCodes error -match glob -result {*: no ota_wr_x at ff_85}

test swings-ranges-none "a bound without a value fails rather than passing" -setup {gm1_on ota_wr_x} -body {
    budget base none
} -cleanup gm1_back -returnCodes error -result {no icmr_hi of ota_wr_x at ff_0 20n}

test swings-ranges-nocell "a reader on a cell the fixture does not hold fails" -setup {gm1_on ota_wr_y} -body {
    budget base base
} -cleanup gm1_back -returnCodes error -result {no ranges of ota_wr_y in the range fixture}

# the three cells' columns: output range, and figures their rows do not measure
test swings-ranges-cells "the range fixture holds each cell at its own biases, with its output range" -body {
    set table [budget::swings::read_ranges [case ranges_cells]]
    list [dict keys [dict get $table ota_wr_w tt_0]] [dict get $table ota_wr_w tt_0 100n linear_mv] \
        [dict get $table ota_wr_p ss_85 10n out_lo]
} -result {{10n 100n} unmeasured 0.0800}

test swings-ranges-twice "a cell, corner and bias given twice fails" -body {
    budget::swings::read_ranges [case ranges_twice]
} -returnCodes error -match glob -result {*budget_ranges_twice.fixture:35: ota_wr_p tt_0 10n twice}

test swings-ranges-word "a word that is neither a number, none nor unmeasured fails" -body {
    budget::swings::read_ranges [case ranges_word]
} -returnCodes error -match glob -result {*budget_ranges_word.fixture:27: not a number: 'unknown'}

test swings-ranges-nobias "a cell without one of its biases at a corner fails" -body {
    budget::swings::read_ranges [case ranges_nobias]
} -returnCodes error -match glob -result {*: no ota_wr_w at ss_0 100n}

test swings-bound-unmeasured "a cell whose rows do not measure a figure has no bound of it" -body {
    budget::swings::bound [budget::swings::read_ranges [case ranges_cells]] ota_wr_p tt_0 icmr_hi
} -returnCodes error -result {ota_wr_p has no icmr_hi at tt_0: its rows do not measure it}

test swings-bound-passed-over "a bias whose rows do not measure the figure is passed over" -body {
    set table [budget::swings::read_ranges [case ranges_cells]]
    list [budget::swings::bound $table ota_wr_w ss_85 linear_mv] [budget::swings::bound $table ota_wr_w ss_85 icmr_hi]
} -result {{200.00 10n} {0.5700 100n}}

test swings-bound-out-lo-last "the higher out_lo is taken when it comes last" -body {
    budget::swings::bound [budget::swings::read_ranges [case ranges_cells]] ota_wr_p tt_0 out_lo
} -result {0.0800 10n}

test swings-bound-out-lo-first "the higher out_lo is taken when it comes first" -body {
    budget::swings::bound [budget::swings::read_ranges [case ranges_cells]] ota_wr_p tt_85 out_lo
} -result {0.0800 5n}

test swings-bound-out-hi-first "the lower out_hi is taken when it comes first" -body {
    budget::swings::bound [budget::swings::read_ranges [case ranges_cells]] ota_wr_p tt_0 out_hi
} -result {1.0000 5n}

test swings-bound-out-hi-last "the lower out_hi is taken when it comes last" -body {
    budget::swings::bound [budget::swings::read_ranges [case ranges_cells]] ota_wr_p tt_85 out_hi
} -result {1.0000 10n}

test swings-reader-unmeasured "a reader drawn as a cell without an input range fails the budget" -setup {gm1_on ota_wr_p} -body {
    budget base cells
} -cleanup gm1_back -returnCodes error -result {ota_wr_p has no icmr_lo at tt_0: its rows do not measure it}

# the output range of each node's driver, a swing just past each end
# the one row of ITEM at CORNER on the base case at VREF
proc out_row {item corner vref} {
    row [budget base base $vref] $item $corner
}
# vn's pulse top at tt_0 and vp's pulse bottom there do not move with vref; vref is set so that the
# margin against out_hi (0.8 V) or out_lo (0.1 V) of the base ranges is MARGIN mV
proc vref_for {side figure margin} {
    expr {$side eq "out_hi" ? 0.8 - ($figure + $margin) / 1e3 : 0.1 - ($figure - $margin) / 1e3}
}

test swings-out-hi "vn 1 mV over its gainamp's out_hi fails, 1 mV under passes" -body {
    set top [lindex [out_row {vn pulse out_hi gainamp_g} tt_0 0.4] 3]
    lmap margin {-1 1} {
        margin [out_row {vn pulse out_hi gainamp_g} tt_0 [vref_for out_hi $top $margin]]
    }
} -result {-1.000 1.000}

test swings-out-lo "vp 1 mV under its gainamp's out_lo fails, 1 mV over passes" -body {
    set low [lindex [out_row {vp pulse out_lo gainamp_1} tt_0 0.4] 3]
    lmap margin {-1 1} {
        margin [out_row {vp pulse out_lo gainamp_1} tt_0 [vref_for out_lo $low $margin]]
    }
} -result {-1.000 1.000}

test swings-out-drivers "each node's output range row names its driver" -body {
    set rows [budget base base]
    lsort -unique [lmap row [lsearch -all -inline -regexp -index 1 $rows {out_(hi|lo)}] {
        lassign [lindex $row 1] node case side driver
        list $node $driver
    }]
} -result {{lp_mid int1} {lp_out int2} {pf_out gm1} {vn gainamp_g} {vp gainamp_1}}

# the DC levels: each node's rest shift and spread
test swings-levels "rest shift from its gainamp's DC element, spread from vref and the chain's sigmas, by hand" -setup {
    set saved $budget::design::vref_spread
    set budget::design::vref_spread 0.015
} -body {
    # vn: shift -40 mV (G), spread 15 + 3 x 1 mV; vp: -20 mV (G = 1), 18 mV;
    # pf_out: 15 + 3 sqrt(2) = 19.243 mV; lp_out: 15 + 3 sqrt(3) = 20.196 mV
    set levels [budget::swings::levels tt_0 {tt_0 {dc_mv -40}} {tt_0 {dc_mv -20}} {ota_wr_s1 1.0}]
    lmap node {vn vp pf_out lp_mid lp_out} {
        lmap value [dict get $levels $node] { format %.3f [expr {$value * 1e3}] }
    }
} -cleanup {
    set budget::design::vref_spread $saved
} -result {{-40.000 18.000} {-20.000 18.000} {-20.000 19.243} {-20.000 19.243} {-20.000 20.196}}

test swings-levels-nosigma "a chain's cell without an offset sigma fails" -body {
    budget::swings::levels tt_0 {tt_0 {dc_mv 0}} {tt_0 {dc_mv 0}} {ota_wr_x 1.0}
} -returnCodes error -result {no offset sigma of ota_wr_s1, the cell of gainamp_g}

test swings-levels-rows "the rest shift moves both ends of a node's swing, the spread widens them" -setup {
    set saved $budget::design::vref_spread
} -body {
    set bare [row [budget base base] {vp pulse out_lo gainamp_1} tt_0]
    set budget::design::vref_spread 0.010
    set spread [row [budget base base] {vp pulse out_lo gainamp_1} tt_0]
    format %.3f [expr {[lindex $bare 3] - [lindex $spread 3]}]
} -cleanup {
    set budget::design::vref_spread $saved
} -result 10.000

test swings-read-sigmas "the sigma lines of the offset fixture; a garbled, zero, foreign or missing one fails" -body {
    set out [list [budget::swings::read_sigmas [case offsets_tiny]]]
    foreach name {garbled zero othergen absent} {
        catch {budget::swings::read_sigmas [case offsets_$name]} message
        lappend out [regsub -all {(^| )/\S*/} $message {\1}]
    }
    set out
} -result {{ota_wr_s1 0.000001 ota_wr_wide 0.000001 ota_wr_plain 0.000001 ota_wr_x 0.000001 ota_wr_y 0.000001 ota_wr_p 0.000001} {budget_offsets_garbled.fixture:4: not CELL sigma CORNER IBIAS SAMPLES SIGMA_MV: 'ota_wr_s1 sigma tt_0 20n 30 0.0O1'} {budget_offsets_zero.fixture:4: not CELL sigma CORNER IBIAS SAMPLES SIGMA_MV: 'ota_wr_s1 sigma tt_0 20n 30 0'} {budget_offsets_othergen.fixture:1: does not name its generator sizing/fit/ota_offsets.tcl} {no fixture at budget_offsets_absent.fixture}}

# the scan for vref
test swings-scan-bad "a scan of no step, backwards or of a word fails" -body {
    lmap args {{0.3 0.7 0 1} {0.7 0.3 0.01 1} {0.3 x 0.01 1}} {
        catch {budget::swings::scan {*}$args} message
        set message
    }
} -result {{STEP must be above 0 and TO at least FROM} {STEP must be above 0 and TO at least FROM} {TO is not a number: 'x'}}

test swings-scan "committed: of 0.56, 0.58 and 0.60 V the scan takes 0.58 V, whose least row it names" -body {
    with_committed {
        set best [budget::swings::scan 0.56 0.60 0.02 1]
        set least [lindex [lsort -real -index 5 [budget::swings::rows 0.58 1]] 0]
    }
    list [format %.2f [dict get $best vref]] [expr {abs([lindex [dict get $best row] 5] - [lindex $least 5]) < 1e-6}] \
        [format %.1f [dict get $best margin_mv]]
} -result {0.58 1 -166.2}

test swings-gain "G below 1 fails" -body {
    budget base base 0.4 0.99
} -returnCodes error -result {G must be at least 1, got 0.99}

# signs of the path
test swings-sign-fixture "a light pulse lowers vph in the receptor fixture" -body {
    budget rising base
} -returnCodes error -match glob -result {*: p4_3u_mv must be positive (light lowers vph), got -50.00}

test swings-sign-path "committed: a light pulse raises vn and pf_out and lowers vp, at every corner of the simulated fixture" -body {
    # the committed receptor and ranges, the DC levels at rest (vref, no offsets) as in budget
    set rows [with_committed {
        set budget::design::vref_spread 0.0
        budget::swings::rows $budget::design::vref 1 "" "" [case dc_element_rest0] [case offsets_tiny]
    }]
    set signs {}
    foreach corner $budget::swings::corners {
        lappend signs [expr {[lindex [row $rows {vn pulse hi gm2} $corner] 3] > 0}] \
            [expr {abs([lindex [row $rows {vn pulse lo gm2} $corner] 3]) < 1e-3}] \
            [expr {[lindex [row $rows {vp pulse lo gm1} $corner] 3] < 0}] \
            [expr {abs([lindex [row $rows {vp pulse hi gm1} $corner] 3]) < 1e-3}] \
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

test swings-fit-ranges-lowgain "no output range where the gain at vref is 0.01 dB under the bound becomes none" -body {
    fit_ota_ranges::figure {} ota_wr_s1_out_lo {tt_85 ibias=5n} [file join $cases ota_ranges_dc_lowgain.txt] \
        out_lo_s1 gain_db_s1 60
} -result none

test swings-fit-ranges-nogap "no output range with the gain 0.01 dB over the bound fails" -body {
    fit_ota_ranges::figure {} ota_wr_s1_out_lo {tt_85 ibias=5n} [file join $cases ota_ranges_dc_nogap.txt] \
        out_lo_s1 gain_db_s1 60
} -returnCodes error -match glob -result {*ota_ranges_dc_nogap.txt: gain_db_s1 is 6.001000e+01, not under 60, but no out_lo_s1}

test swings-fit-ranges-narrower "the narrower of two output ranges, in both orders" -body {
    list [fit_ota_ranges::narrower {0.04 1.03} {0.08 1.00}] [fit_ota_ranges::narrower {0.08 1.00} {0.04 1.03}] \
        [fit_ota_ranges::narrower {none 1.03} {0.08 1.00}]
} -result {{0.08 1.0} {0.08 1.0} {none 1.0}}

test swings-fit-ranges-plain "the plain cell's follower range over both supplies, and no input or linear range" -setup {
    set dir [makeDirectory ranges_spec]
    set f [open [file join $dir values.csv] w]
    puts $f "row,where,value,unit,netlist"
    puts $f "ota_wr_plain_out_lo,tt_0 ibias=5n vdd=1.08,0.0415603,V,layout"
    puts $f "ota_wr_plain_out_lo,tt_0 ibias=5n vdd=1.2,0.040668,V,layout"
    puts $f "ota_wr_plain_out_hi,tt_0 ibias=5n vdd=1.08,1.03573,V,layout"
    puts $f "ota_wr_plain_out_hi,tt_0 ibias=5n vdd=1.2,1.15667,V,layout"
    close $f
} -body {
    set values [fit_ota_ranges::read_values [file join $dir values.csv]]
    fit_ota_ranges::cell_figures $dir $values ota_wr_plain [dict get $fit_ota_ranges::cells ota_wr_plain] tt_0 5n
} -cleanup {
    removeDirectory ranges_spec
} -result {unmeasured unmeasured unmeasured 0.0415603 1.03573}

test swings-fit-ranges-plain-missing "a plain cell's range in neither values.csv nor a log fails" -setup {
    set dir [makeDirectory ranges_spec]
    set f [open [file join $dir values.csv] w]
    puts $f "row,where,value,unit,netlist"
    puts $f "ota_wr_plain_out_lo,tt_0 ibias=5n vdd=1.08,0.0415603,V,layout"
    close $f
} -body {
    set values [fit_ota_ranges::read_values [file join $dir values.csv]]
    fit_ota_ranges::cell_figures $dir $values ota_wr_plain [dict get $fit_ota_ranges::cells ota_wr_plain] tt_0 5n
} -cleanup {
    removeDirectory ranges_spec
} -returnCodes error -match glob -result {no bench log at *ota_wr_plain_ac/tt_0_ibias_5n_vdd_1.08/run.log}

test swings-fit-ranges-missing "a missing values.csv fails" -body {
    fit_ota_ranges::read_values [file join $cases absent values.csv]
} -returnCodes error -match glob -result {no values at *}

cleanupTests
