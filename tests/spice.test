# Tests of the netlists written from the tilers' parameters (lib/spice.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib place.tcl]
source [file join $here .. lib spice.tcl]

proc devices {text} {
    set out {}
    foreach line [split $text \n] { if {[string match X* $line]} { lappend out $line } }
    return $out
}

test netlist-mirror "a 1:4 mirror lists 5 units and 2 dummies, input diode-connected" -body {
    set t [tiles::plan_netlist m [tiles::mirror_plan n ml {1 4}]]
    set d [devices $t]
    list [llength $d] [lindex $d 0] [lindex $d 3] [lindex $d 1] \
        [string match "*.subckt m in out vss*" $t]
} -result {7 {XD0_0 vss vss vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1} {XM0_3 in in vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1} {XM0_1 out in vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1} 1}

test netlist-pair "a pair ties its dummies to the body" -body {
    set d [devices [tiles::plan_netlist pr [tiles::ccpair_plan p wi 2 1]]]
    list [llength $d] [lindex $d 0] [lindex $d 1] [lindex $d 2]
} -result {6 {XD0_0 b b b b sg13_lv_pmos w=16u l=5u ng=1 m=1} {XM0_1 da ga s b sg13_lv_pmos w=16u l=5u ng=1 m=1} {XM0_2 db gb s b sg13_lv_pmos w=16u l=5u ng=1 m=1}}

test netlist-plan "a plan netlists row by row, each device with its own nets" -body {
    set t [tiles::plan_netlist pout [tiles::plan p ml {{D 1 0 0 1 D} {D 2 3 D}} \
        {{pc pc vdd vdd} {pe pc vdd vdd} {x x pc vdd} {out x pe vdd}} vdd {x out vdd}]]
    set d [devices $t]
    list [llength $d] [lindex [split $t \n] 2] [lindex $d 1] [lindex $d 2] [lindex $d 6] [lindex $d 7] [lindex $d 8] [lindex $d 9]
} -result {10 {.subckt pout x out vdd} {XM0_1 pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1} {XM0_2 pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1} {XD1_0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1} {XM1_1 x x pc vdd sg13_lv_pmos w=4u l=20u ng=1 m=1} {XM1_2 out x pe vdd sg13_lv_pmos w=4u l=20u ng=1 m=1} {XD1_3 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1}}

test netlist-leaf "a leaf has ports d g s b in that order" -body {
    lindex [split [tiles::leaf_netlist nmos_u_ml n ml] \n] 1
} -result {.subckt nmos_u_ml d g s b}

# .subckt and .ends lines of a netlist text, as {subckt-name ends-name} pairs
proc blocks_of {text} {
    set out {}
    set open {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $w 0]] {
            .subckt { set open [lindex $w 1] }
            .ends { lappend out [list $open [lindex $w 1]]; set open {} }
        }
    }
    return $out
}

test netlist-ends-leaf "a leaf's .ends names its .subckt" -body {
    blocks_of [tiles::leaf_netlist pmos_u_wi p wi]
} -result {{pmos_u_wi pmos_u_wi}}

test netlist-ends-plan "a tiling's .ends names its .subckt" -body {
    blocks_of [tiles::plan_netlist nmir14_x2 [tiles::mirror_plan n ml {2 8} 2]]
} -result {{nmir14_x2 nmir14_x2}}

test netlist-ends-reader "the reader sees a .ends that names another cell" -body {
    blocks_of ".subckt a x y\nR1 x y 1k\n.ends ab\n"
} -result {{a ab}}

# capacitors
test netlist-cmim "the unit is one cap_cmim of 10 x 10 um, top plate first" -body {
    devices [tiles::cap_leaf_netlist cmim_u]
} -result {{XC1 top bot cap_cmim w=10u l=10u m=1}}

test netlist-caparray "1:4 array: 28 units, 18 dummies on vss, top plate first on every unit" -body {
    set t [tiles::caparray_netlist c14 [tiles::caparray_plan {a b} {2 8}]]
    set d [devices $t]
    set bottoms {}
    foreach line $d { dict incr bottoms [lindex $line 2] }
    list [llength $d] [lsort -stride 2 $bottoms] [llength [lsearch -all -glob $d {XD* vss vss *}]] \
        [llength [lsearch -all -glob $d {XC* top *}]] [string match "*.subckt c14 top a b vss\n*" $t] \
        [blocks_of $t]
} -result {28 {a 2 b 8 vss 18} 18 10 1 {{c14 c14}}}

test netlist-caparray-nets "-top and -dummy reach the device lines" -body {
    set d [devices [tiles::caparray_netlist c [tiles::caparray_plan {a} {1} -top x -dummy a]]]
    list [lindex $d 0] [lindex $d 4]
} -result {{XD0_0 a a cap_cmim w=10u l=10u m=1} {XC1_1 x a cap_cmim w=10u l=10u m=1}}

test netlist-type "an unknown type stops" -body { tiles::leaf_netlist x nokit ml } \
    -returnCodes error -match glob -result {*type must be n or p*}
test netlist-unit "an unknown unit stops" -body { tiles::leaf_netlist x n big } \
    -returnCodes error -match glob -result {*unknown unit 'big'*}

cleanupTests
