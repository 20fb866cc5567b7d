# Tests of the capacitor array's placement (tiles::caparray_plan in lib/place.tcl), in tclsh.
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib place.tcl]

# Problems with an array's placement: each capacitor's centroid off the array's centre, a
# unit count other than asked, a border slot that is not a dummy, or a dummy inside.
proc check_array {placement counts} {
    set out {}
    lassign [tiles::centroid $placement *] ax ay
    for {set c 0} {$c < [llength $counts]} {incr c} {
        lassign [tiles::centroid $placement $c] x y
        if {abs($x - $ax) > 1e-9 || abs($y - $ay) > 1e-9} {
            lappend out "capacitor $c centroid {$x $y} != array {$ax $ay}"
        }
    }
    set got [tiles::counts_of $placement [llength $counts]]
    if {$got ne $counts} {
        lappend out "counts $got != $counts"
    }
    foreach gap [tiles::ring_gaps $placement] {
        lappend out "border slot {$gap} is not a dummy"
    }
    foreach row [lrange $placement 1 end-1] {
        if {"D" in [lrange $row 1 end-1]} {
            lappend out "dummy inside the ring: $row"
        }
    }
    return [join $out \n]
}

# The checker itself, on made-up placements: each fault it must name.
test check-good "a clean made-up array passes" -body {
    check_array {{D D D D} {D 0 1 D} {D 1 0 D} {D D D D}} {2 2}
} -result {}
test check-ring-gap "a border slot holding a capacitor fails" -body {
    check_array {{D D D D} {D 0 1 D} {D 1 0 1} {D D D D}} {2 3}
} -match glob -result {*border slot {3 2} is not a dummy*}
test check-ring-corner "a missing corner dummy fails" -body {
    check_array {{D D D D} {D 0 1 D} {D 1 0 D} {D D D 0}} {3 2}
} -match glob -result {*border slot {3 3} is not a dummy*}
test check-off-centre "an off-centre capacitor fails" -body {
    check_array {{D D D D} {D 0 0 D} {D 1 1 D} {D D D D}} {2 2}
} -match glob -result {*capacitor 0 centroid {1.5 1.0} != array {1.5 1.5}*}
test check-count "a count other than asked fails" -body {
    check_array {{D D D D} {D 0 1 D} {D 1 0 D} {D D D D}} {2 3}
} -match glob -result {*counts 2 2 != 2 3*}

# The sample arrays and others: centroid, counts and ring.
foreach {name counts} {
    c11     {8 8}
    c14     {2 8}
    c41     {8 2}
    c14x4   {4 16}
    c1_4    {1 4}
    c4_1    {4 1}
    c3_12   {3 12}
    single  {6}
    one     {1}
    three   {2 2 4}
    four    {6 6 6 6}
} {
    test place-$name "common centroid, counts and a complete dummy ring: $counts" -body {
        check_array [tiles::cap_arrange $counts] $counts
    } -result {}
}

test checkerboard-c11 "1:1 of 8 units is a checkerboard of 4 x 4 in a ring of 20 dummies" -body {
    set p [dict get [tiles::caparray_plan {a b} {8 8}] placement]
    list $p [llength [lsearch -all [join $p] D]]
} -result {{{D D D D D D} {D 1 0 1 0 D} {D 0 1 0 1 D} {D 1 0 1 0 D} {D 0 1 0 1 D} {D D D D D D}} 20}

test column-c14 "1:4 of 2 and 8 units: the 2 units in the middle column" -body {
    dict get [tiles::caparray_plan {a b} {2 8}] placement
} -result {{D D D D D D D} {D 1 1 0 1 1 D} {D 1 1 0 1 1 D} {D D D D D D D}}

# The order of the names is the order of the counts, whichever is larger.
test order-14 "names a b with counts 1 4: a has 1 unit, in the centre" -body {
    set p [tiles::caparray_plan {a b} {1 4}]
    list [tiles::counts_of [dict get $p placement] 2] [tiles::slots_of [dict get $p placement] 0]
} -result {{1 4} {{3 1}}}
test order-41 "names a b with counts 4 1: b has 1 unit, in the centre" -body {
    set p [tiles::caparray_plan {a b} {4 1}]
    list [tiles::counts_of [dict get $p placement] 2] [tiles::slots_of [dict get $p placement] 1]
} -result {{4 1} {{3 1}}}
test order-28-82 "2:8 and 8:2 swap the capacitors, not the shape" -body {
    set p [dict get [tiles::caparray_plan {a b} {2 8}] placement]
    set q [dict get [tiles::caparray_plan {a b} {8 2}] placement]
    set swapped [lmap row $p {lmap s $row {expr {$s eq "D" ? "D" : 1 - $s}}}]
    list [expr {$swapped eq $q}] [tiles::counts_of $p 2] [tiles::counts_of $q 2]
} -result {1 {2 8} {8 2}}

# plan: ports, nets and options
test plan-ports "ports: the shared top plate, each capacitor's bottom plate, the dummy net" -body {
    dict get [tiles::caparray_plan {a b} {8 8}] ports
} -result {top a b vss}
test plan-options "-top and -dummy name the nets; a dummy net that is a capacitor's is one port" -body {
    list [dict get [tiles::caparray_plan {c1 c2} {2 8} -top x -dummy gnd] ports] \
        [dict get [tiles::caparray_plan {c1 c2} {2 8} -dummy c1] ports]
} -result {{x c1 c2 gnd} {top c1 c2}}
test plan-rows "-rows sets the rows of capacitor units inside the ring" -body {
    set p [dict get [tiles::caparray_plan {a b} {8 8} -rows 2] placement]
    list [llength $p] [llength [lindex $p 0]] [check_array $p {8 8}]
} -result {4 10 {}}
test plan-keys "a plan holds names, counts, nets, placement and ports" -body {
    lsort [dict keys [tiles::caparray_plan {a} {4}]]
} -result {counts dummy names placement ports top}

# argument errors
test arg-empty "an empty list of capacitors stops" -body {
    tiles::caparray_plan {} {}
} -returnCodes error -match glob -result {*needs at least one capacitor*}
test arg-zero "a count of 0 stops" -body {
    tiles::caparray_plan {a b} {0 4}
} -returnCodes error -match glob -result {*unit count of capacitor 0 (a) must be at least 1, got 0*}
test arg-negative "a negative count stops" -body {
    tiles::caparray_plan {a b} {2 -8}
} -returnCodes error -match glob -result {*unit count of capacitor 1 (b) must be at least 1, got -8*}
test arg-fraction "a count that is not whole stops" -body {
    tiles::caparray_plan {a b} {2 7.5}
} -returnCodes error -match glob -result {*must be a whole number, got '7.5'*}
test arg-one-count "one count short stops" -body {
    tiles::caparray_plan {a b} {8}
} -returnCodes error -match glob -result {*2 names and 1 unit counts differ in length*}
test arg-one-name "one name short stops" -body {
    tiles::caparray_plan {a} {8 8}
} -returnCodes error -match glob -result {*1 names and 2 unit counts differ in length*}
test arg-unknown-option "an unknown option stops" -body {
    tiles::caparray_plan {a b} {8 8} -pitch 12
} -returnCodes error -match glob -result {*unknown option '-pitch' (known: -top, -dummy, -rows)*}
test arg-option-no-value "an option without its value stops" -body {
    tiles::caparray_plan {a b} {8 8} -top
} -returnCodes error -match glob -result {*option '-top' has no value*}
test arg-name-twice "a capacitor named twice stops" -body {
    tiles::caparray_plan {a a} {8 8}
} -returnCodes error -match glob -result {*capacitor 'a' is named twice*}
test arg-top-is-name "a top net that is also a bottom plate stops" -body {
    tiles::caparray_plan {a b} {8 8} -top b
} -returnCodes error -match glob -result {*top plate net 'b' is also a capacitor's bottom plate*}
test arg-dummy-is-top "dummies tied to the top plate stop" -body {
    tiles::caparray_plan {a b} {8 8} -top x -dummy x
} -returnCodes error -match glob -result {*dummies must not be tied to the top plate net 'x'*}
test arg-name-word "a net name that is not a plain word stops" -body {
    tiles::caparray_plan {a {b c}} {8 8}
} -returnCodes error -match glob -result {*net name 'b c' is not a plain word*}
test arg-two-odd "two odd counts have no common centroid" -body {
    tiles::caparray_plan {a b} {1 3}
} -returnCodes error -match glob -result {*counts {1 3} have no common centroid in 2 x 2*}
test arg-odd-even-array "an odd count in an array with no centre slot stops" -body {
    tiles::caparray_plan {a b} {3 5} -rows 1
} -returnCodes error -match glob -result {*no common centroid in 1 x 8*}
test arg-rows "rows that do not divide the units stop" -body {
    tiles::caparray_plan {a b} {8 8} -rows 3
} -returnCodes error -match glob -result {*3 rows do not divide 16 units*}
test arg-rows-zero "rows 0 stop" -body {
    tiles::caparray_plan {a b} {8 8} -rows 0
} -returnCodes error -match glob -result {*rows must be at least 1, got 0*}

cleanupTests
