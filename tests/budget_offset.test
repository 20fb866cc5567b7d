# Tests of the offset budget (sizing/budget/offset.tcl) and of its fixture's generator, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit ota_offsets.tcl]

source [file join $here s1_design.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# |alpha| at Gm2/Gm1 = 20, (20 - 1)/(20 + 1)
set alpha [expr {19.0 / 21}]

# A comparator whose terms vanish, so that the servo's pair alone sets the figure.
set ideal [budget::offset::comparator 1e12 1e12 5 4]

# the one row of ITEM at CORNER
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

# servo area for 3 sigma of FIGURE_MV at vph
proc servo_area {figure_mv} {
    expr {(3 * 3.11 / ($::alpha * $figure_mv))**2}
}

# Gm1 drawn as the made-up cell ota_wr_x of the case fixtures, apart from the integrators
proc gm1_apart {} {
    set ::saved_otas $budget::design::otas
    dict set budget::design::otas gm1 cell ota_wr_x
}

proc gm1_back {} {
    set budget::design::otas $::saved_otas
}

test offset-command "budget-offset and budget-offset-check are registered" -body {
    list [dict get $size::commands budget-offset arguments] [dict get $size::commands budget-offset-check arguments]
} -result {{A_CMP_PAIR_UM2 A_TRIP_UNIT_UM2 RISE_OUT RISE_DIODE A_SERVO_UM2} {}}

test offset-vph-gain "vph to d is G |alpha| at Gm2/Gm1 = 20, the smaller of 20 and 30" -body {
    format %.6f [budget::offset::vph_gain]
} -result [format %.6f $alpha]

# just past the 3 mV target
test offset-target-over "3 sigma 1 uV over 3 mV misses the target and meets the specification" -body {
    set rows [budget::offset::rows $ideal [servo_area 3.001] [case offsets_zero.fixture]]
    list [margin [row $rows {servo target} tt_0]] [margin [row $rows {servo spec} tt_0]]
} -result {-0.0010 1.9990}

test offset-target-under "3 sigma 1 uV under 3 mV meets the target" -body {
    set rows [budget::offset::rows $ideal [servo_area 2.999] [case offsets_zero.fixture]]
    margin [row $rows {servo target} tt_0]
} -result 0.0010

test offset-needed "the servo area that budget::offset::needed gives lands on 3 mV" -body {
    set area [budget::offset::needed servo tt_0 0.0 $ideal 3.0]
    list [format %.1f $area] [format %.1f [servo_area 3.0]]
} -result [list [format %.1f [servo_area 3.0]] [format %.1f [servo_area 3.0]]]

test offset-needed-none "no servo area reaches 3 mV when the comparator alone is past it" -body {
    budget::offset::needed servo tt_0 0.0 [budget::offset::comparator 1 1e12 5 4] 3.0
} -result none

# worst instance and corner, unequal values in both orders
test offset-largest-first "the larger term is picked when it comes first" -body {
    budget::offset::largest {gm1 1.5 int1 0.7}
} -result {gm1 1.5}

test offset-largest-last "the larger term is picked when it comes last" -body {
    budget::offset::largest {int1 0.7 gm1 1.5}
} -result {gm1 1.5}

test offset-largest-instance "the integrators, at 5 nA against sinks of 10 nA, are the largest filter terms" -body {
    set terms [budget::offset::terms none tt_0 [budget::offset::comparator 1e12 1e12 5 4] 1.0]
    lindex [budget::offset::largest [dict remove $terms comparator_pair trip_rise]] 0
} -result int1

test offset-worst-tt0 "a larger systematic offset at tt_0 makes tt_0 the worst corner" -body {
    set rows [lsearch -all -inline -exact -index 1 \
        [budget::offset::rows $ideal 1e12 [case offsets_tt0_worst.fixture]] {none spec}]
    lindex [budget::offset::worst $rows] 2
} -result tt_0

test offset-worst-tt85 "a larger systematic offset at tt_85 makes tt_85 the worst corner" -body {
    set rows [lsearch -all -inline -exact -index 1 \
        [budget::offset::rows $ideal 1e12 [case offsets_tt85_worst.fixture]] {none spec}]
    lindex [budget::offset::worst $rows] 2
} -result tt_85

# signs of the gains to d
test offset-mean-gm1 "Gm1's offset reaches d with a plus sign" -setup gm1_apart -body {
    budget::offset::mean [budget::offset::read_offsets [case offsets_gm1_plus.fixture]] tt_0
} -cleanup gm1_back -result {1.0 {gm1 5n int1 5n int2 5n}}

test offset-mean-integrators "the two integrators' offsets reach d with a minus sign" -setup gm1_apart -body {
    lindex [budget::offset::mean [budget::offset::read_offsets [case offsets_int_plus.fixture]] tt_0] 0
} -cleanup gm1_back -result -2.0

test offset-mean-bias "the bias choice of largest |mean| is kept" -body {
    lassign [budget::offset::mean [budget::offset::read_offsets [case offsets_base.fixture]] tt_85] mean biases
    list [format %.4f $mean] $biases
} -result {0.2087 {gm1 100n int1 5n int2 5n}}

test offset-mean-nocell "an instance whose cell the fixture does not hold fails" -setup gm1_apart -body {
    budget::offset::mean [budget::offset::read_offsets [case offsets_base.fixture]] tt_0
} -cleanup gm1_back -returnCodes error -result {no offsets of ota_wr_x, the cell of gm1}

# drawn areas
test offset-areas "the folded cell's matched devices from the netlist" -body {
    budget::offset::cell_areas ota_wr_s1
} -result {pair {area 80.0 type p unit ml} sink {area 25.0 type n unit nl} mirror {area 80.0 type p unit ml}}

test offset-areas-unequal "a pair drawn unequal fails" -body {
    budget::offset::cell_areas ota_wr_s1 [case offset_unequal.spice]
} -returnCodes error -result {ota_wr_s1: pair_a is 80.0 um2 of p ml but pair_b 160.0 um2 of p ml}

test offset-areas-nounit "a device that is no unit fails" -body {
    budget::offset::cell_areas ota_wr_s1 [case offset_nounit.spice]
} -returnCodes error -result {ota_wr_s1: XSB is 0.6/50 um, no unit of lib/units.tcl}

test offset-areas-nocell "a cell the netlist does not hold fails" -body {
    budget::offset::cell_areas ota_wr_x [case offset_unequal.spice]
} -returnCodes error -match glob -result {*no subckt ota_wr_x}

test offset-areas-nonetlist "a missing netlist fails" -body {
    budget::offset::cell_areas ota_wr_s1 [case offset_absent.spice]
} -returnCodes error -match glob -result {no netlist at *offset_absent.spice}

# the 30-seed check at I_B = I_S = 20 nA
test offset-check-s1 "ota_wr_s1's computed sigma against the 30-seed signoff figure" -body {
    lassign [budget::offset::check ota_wr_s1 [case offsets_base.fixture]] computed simulated ratio
    list [format %.3f $computed] [format %.4f $simulated] [format %.3f $ratio] [budget::offset::check_band $ratio]
} -result {1.528 1.3018 0.852 1}

test offset-check-low "a ratio just under 0.7 fails" -body {
    budget::offset::check_band 0.699
} -returnCodes error -result {simulated/computed 0.699 is outside 0.70 to 1.40}

test offset-check-high "a ratio just over 1.4 fails" -body {
    budget::offset::check_band 1.401
} -returnCodes error -result {simulated/computed 1.401 is outside 0.70 to 1.40}

test offset-check-half "a computed sigma off by a factor of 2 fails" -body {
    budget::offset::check_band [expr {1.3018 / (2 * 1.3173)}]
} -returnCodes error -match glob -result {simulated/computed 0.494 is outside*}

test offset-check-double "a computed sigma half the true one fails" -body {
    budget::offset::check_band [expr {1.3018 / (0.5 * 1.3173)}]
} -returnCodes error -match glob -result {simulated/computed 1.976 is outside*}

# fixtures that must fail
test offset-fixture-missing "a missing fixture fails" -body {
    budget::offset::read_offsets [case offsets_absent.fixture]
} -returnCodes error -match glob -result {no fixture at *}

test offset-fixture-garbled "a garbled number fails" -body {
    budget::offset::read_offsets [case offsets_garbled.fixture]
} -returnCodes error -match glob -result {*not CELL CORNER IBIAS VOS_MV*}

test offset-fixture-nocorner "a corner missing fails" -body {
    budget::offset::read_offsets [case offsets_nocorner.fixture]
} -returnCodes error -match glob -result {*no offset of ota_wr_s1 at ss_85 5n}

test offset-fixture-nogenerator "a fixture that does not name its generator fails" -body {
    budget::offset::read_offsets [case offsets_nogenerator.fixture]
} -returnCodes error -match glob -result {*:1: does not name its generator sizing/fit/ota_offsets.tcl}

test offset-fixture-twice "a line given twice fails" -body {
    budget::offset::read_offsets [case offsets_twice.fixture]
} -returnCodes error -match glob -result {*ota_wr_s1 tt_0 5n twice}

test offset-fixture-nosigma "a fixture without a sigma row fails" -body {
    budget::offset::read_offsets [case offsets_nosigma.fixture]
} -returnCodes error -match glob -result {*no sigma of ota_wr_s1}

test offset-fixture-badsigma "a sigma row without its sample count fails" -body {
    budget::offset::read_offsets [case offsets_badsigma.fixture]
} -returnCodes error -match glob -result {*not CELL sigma CORNER IBIAS SAMPLES SIGMA_MV*}

# cells at their own biases
test offset-fixture-cells "each cell is read at its own biases, lowest first" -body {
    set table [budget::offset::read_offsets [case offsets_cells.fixture]]
    list [budget::offset::biases_of $table ota_wr_x] [dict get $table sigma ota_wr_x]
} -result {{10n 50n} {tt_0 5n 30 4.7327}}

test offset-fixture-cells-nobias "a cell without one of its biases at a corner fails" -body {
    budget::offset::read_offsets [case offsets_cells_nobias.fixture]
} -returnCodes error -match glob -result {*: no offset of ota_wr_x at ff_85 50n}

test offset-mean-own-last "Gm1 on a cell of other biases: the larger offset is kept when its bias comes last" -setup gm1_apart -body {
    budget::offset::mean [budget::offset::read_offsets [case offsets_cells.fixture]] tt_0
} -cleanup gm1_back -result {2.0 {gm1 50n int1 5n int2 5n}}

test offset-mean-own-first "Gm1 on a cell of other biases: the larger offset is kept when its bias comes first" -setup gm1_apart -body {
    budget::offset::mean [budget::offset::read_offsets [case offsets_cells.fixture]] tt_85
} -cleanup gm1_back -result {2.0 {gm1 10n int1 5n int2 5n}}

test offset-check-bias "a sigma row at another I_B than the check's fails" -body {
    budget::offset::check ota_wr_x [case offsets_cells.fixture]
} -returnCodes error -result {sigma of ota_wr_x is at I_B = 5n, the check's is 20 nA}

# generator
test offset-generator "the generator reads the offset rows of a values.csv" -setup {
    set dir [makeDirectory offsets_spec]
    set f [open [file join $dir values.csv] w]
    puts $f "row,where,value,unit,netlist"
    puts $f {ota_wr_s1_offset_sigma,"tt_0, sigma of 30 samples",0.5,mV,layout}
    puts $f "ota_wr_s1_offset,tt_85 ibias=5n,-3.54068,mV,layout"
    close $f
} -body {
    set values [fit_ota_offsets::read_values [file join $dir values.csv]]
    list [dict get $values systematic {ota_wr_s1 tt_85 5n}] [dict get $values sigma ota_wr_s1]
} -cleanup {
    removeDirectory offsets_spec
} -result {-3.54068 {tt_0 {} 30 0.5}}

test offset-generator-sigma-bias "a sigma row's where may name its I_B" -setup {
    set dir [makeDirectory offsets_spec]
    set f [open [file join $dir values.csv] w]
    puts $f "row,where,value,unit,netlist"
    puts $f {ota_wr_plain_offset_sigma,"tt_0 ibias=5n, sigma of 30 samples",4.7327003965719,mV,layout}
    close $f
} -body {
    dict get [fit_ota_offsets::read_values [file join $dir values.csv]] sigma ota_wr_plain
} -cleanup {
    removeDirectory offsets_spec
} -result {tt_0 5n 30 4.7327003965719}

# values.csv with every offset row of the three cells, the plain cell's sigma at BIAS
proc offset_values {dir bias} {
    set f [open [file join $dir values.csv] w]
    puts $f "row,where,value,unit,netlist"
    dict for {cell spec} $fit_ota_offsets::cells {
        foreach corner $fit_ota_offsets::corners {
            foreach b [dict get $spec biases] {
                puts $f "${cell}_offset,$corner ibias=$b,0.125,mV,layout"
            }
        }
    }
    puts $f {ota_wr_s1_offset_sigma,"tt_0, sigma of 30 samples",1.1318,mV,layout}
    puts $f {ota_wr_wide_offset_sigma,"tt_0, sigma of 30 samples",7.4853,mV,layout}
    puts $f "ota_wr_plain_offset_sigma,\"tt_0 ibias=$bias, sigma of 30 samples\",4.7327,mV,layout"
    close $f
}

test offset-generator-cells "the generator writes the three cells at their biases, and the reader takes them" -setup {
    set dir [makeDirectory offsets_spec]
    offset_values $dir 5n
} -body {
    fit_ota_offsets::main $dir [file join $dir ota_offsets.fixture]
    set table [budget::offset::read_offsets [file join $dir ota_offsets.fixture]]
    list [lmap cell {ota_wr_s1 ota_wr_wide ota_wr_plain} { budget::offset::biases_of $table $cell }] \
        [dict get $table sigma ota_wr_wide] [dict get $table sigma ota_wr_plain]
} -cleanup {
    removeDirectory offsets_spec
} -result {{{5n 20n 100n} {10n 20n 50n} {5n 10n}} {tt_0 20n 30 7.4853} {tt_0 5n 30 4.7327}}

test offset-generator-other-bias "a sigma row at another I_B than its cell's row fails" -setup {
    set dir [makeDirectory offsets_spec]
    offset_values $dir 10n
} -body {
    fit_ota_offsets::main $dir [file join $dir ota_offsets.fixture]
} -cleanup {
    removeDirectory offsets_spec
} -returnCodes error -result {ota_wr_plain_offset_sigma at 10n, not at 5n}

test offset-generator-missing "the generator fails without a values.csv" -body {
    fit_ota_offsets::read_values [case absent_values.csv]
} -returnCodes error -match glob -result {no values at *}

cleanupTests
