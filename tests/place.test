# Tests of the tilers' placement logic (lib/place.tcl), run by tests/all.tcl in tclsh.
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib place.tcl]

# Every device's centroid equals the whole array's, and counts equal the request.
proc check_plan {placement counts} {
    set all [tiles::centroid $placement *]
    set out {}
    for {set d 0} {$d < [llength $counts]} {incr d} {
        lassign [tiles::centroid $placement $d] x y
        lassign $all ax ay
        if {abs($x - $ax) > 1e-9 || abs($y - $ay) > 1e-9} {
            lappend out "device $d centroid {$x $y} != array {$ax $ay}"
        }
    }
    if {[tiles::counts_of $placement [llength $counts]] ne $counts} {
        lappend out "counts [tiles::counts_of $placement [llength $counts]] != $counts"
    }
    foreach row $placement {
        if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {
            lappend out "row without an end dummy: $row"
        }
        if {[llength [lsearch -all $row D]] != 2} {
            lappend out "row with a dummy inside: $row"
        }
    }
    return [join $out \n]
}

foreach {name counts rows} {
    n14      {1 4} 1
    n41      {4 1} 1
    n28r1    {2 8} 1
    n28r2    {2 8} 2
    p12      {1 2} 1
    p21      {2 1} 1
    p24      {2 4} 1
    c11r2    {2 2} 2
    three    {1 2 4} 1
    three_b  {4 2 1} 1
    three_r2 {2 4 8} 2
    big      {4 16} 1
} {
    test place-centroid-$name "common centroid, counts and end dummies: $counts in $rows row(s)" \
        -body { check_plan [tiles::arrange $counts $rows] $counts } -result {}
}

foreach {n rows} {2 1 4 1 6 1 2 2 4 2} {
    test ccpair-$n-$rows "pair of $n units a side in $rows row(s)" -body {
        set p [dict get [tiles::ccpair_plan p wi $n $rows] placement]
        check_plan $p [list $n $n]
    } -result {}
}

test ccpair-abba "one row is ABBA" -body {
    dict get [tiles::ccpair_plan n wi 2 1] placement
} -result {{D 0 1 1 0 D}}

test ccpair-cross "two rows are ABBA over BAAB" -body {
    dict get [tiles::ccpair_plan p wi 4 2] placement
} -result {{D 0 1 1 0 D} {D 1 0 0 1 D}}

test mirror-14 "1:4 puts the input in the centre" -body {
    dict get [tiles::mirror_plan n ml {1 4}] placement
} -result {{D 1 1 0 1 1 D}}

test mirror-ports "mirror ports and rail follow the type" -body {
    list [dict get [tiles::mirror_plan n ml {1 4}] ports] \
         [dict get [tiles::mirror_plan p ml {1 2}] ports] \
         [dict get [tiles::mirror_plan n ml {1 2 2}] ports]
} -result {{in out vss} {in out vdd} {in out1 out2 vss}}

test interleave-order "the fewer units spread out, whichever comes first" -body {
    list [tiles::interleave {1 4}] [tiles::interleave {4 1}] [tiles::interleave {2 6}]
} -result {{1 1 0 1 1} {0 0 1 0 0} {1 1 0 1 1 1 0 1}}

# Limits: just inside passes, just past fails.
test rows-2-ok "rows 2 is the largest" -body { llength [tiles::arrange {2 2} 2] } -result 2
test rows-3 "rows 3 is refused" -body { tiles::arrange {2 2} 3 } \
    -returnCodes error -match glob -result {*rows must be 1 or 2, got 3*}
test rows-0 "rows 0 is refused" -body { tiles::arrange {2 2} 0 } \
    -returnCodes error -match glob -result {*rows must be at least 1, got 0*}
test count-1-ok "a count of 1 is the least" -body { tiles::counts_of [tiles::arrange {1 2} 1] 2 } -result {1 2}
test ratio-zero "a ratio with 0 stops" -body { tiles::mirror_plan n ml {0 4} } \
    -returnCodes error -match glob -result {*unit count of device 0 must be at least 1, got 0*}
test ratio-negative "a negative ratio stops" -body { tiles::mirror_plan n ml {1 -4} } \
    -returnCodes error -match glob -result {*unit count of device 1 must be at least 1, got -4*}
test ratio-fraction "a ratio that is not whole stops" -body { tiles::mirror_plan n ml {1 2.5} } \
    -returnCodes error -match glob -result {*unit count of device 1 must be a whole number, got '2.5'*}
test ratio-word "a ratio that is not a number stops" -body { tiles::mirror_plan n ml {one 4} } \
    -returnCodes error -match glob -result {*must be a whole number, got 'one'*}
test ratio-single "a mirror needs two devices" -body { tiles::mirror_plan n ml {4} } \
    -returnCodes error -match glob -result {*needs at least two devices*}
test ratio-empty "an empty ratio stops" -body { tiles::mirror_plan n ml {} } \
    -returnCodes error -match glob -result {*needs at least two devices*}
test unit-unknown "an unknown unit stops" -body { tiles::mirror_plan n xx {1 4} } \
    -returnCodes error -match glob -result {*unknown unit 'xx'*}
test unit-type "a P tiling of the N-only narrow unit stops" -body { tiles::mirror_plan p nl {1 4} } \
    -returnCodes error -match glob -result {*unit 'nl' has no p device*}
test unit-type-plan "a P plan of the N-only narrow unit stops" -body {
    tiles::plan p nl {{D 0 1 D}} {{a a vdd vdd} {b a vdd vdd}} vdd {a b vdd}
} -returnCodes error -match glob -result {*unit 'nl' has no p device*}
test unit-type-n "an N tiling of the narrow unit is planned" -body {
    dict get [tiles::mirror_plan n nl {1 2}] placement
} -result {{D 1 0 1 D}}
test type-unknown "an unknown device type stops" -body { tiles::ccpair_plan q wi 2 } \
    -returnCodes error -match glob -result {*type must be n or p, got 'q'*}
test odd-one-row "two odd counts have no centroid in one row" -body { tiles::arrange {1 3} 1 } \
    -returnCodes error -match glob -result {*no common centroid in one row*}
test odd-two-rows "rows 2 needs even counts" -body { tiles::arrange {1 4} 2 } \
    -returnCodes error -match glob -result {*device 0 has 1*}
test pair-odd "a pair in one row needs an even count" -body { tiles::ccpair_plan p wi 3 1 } \
    -returnCodes error -match glob -result {*even count a side (ABBA), got 3*}
test pair-odd-r2 "a pair in two rows needs an even count" -body { tiles::ccpair_plan p wi 1 2 } \
    -returnCodes error -match glob -result {*even count a side, got 1*}
test pair-zero "a pair of 0 units stops" -body { tiles::ccpair_plan p wi 0 } \
    -returnCodes error -match glob -result {*units a side must be at least 1, got 0*}
# Plans given slot by slot: the P output mirror of ota_wr, rows of 6 and 4 slots.
set pout_rows {{D 1 0 0 1 D} {D 2 3 D}}
set pout_nets {{pc pc vdd vdd} {pe pc vdd vdd} {x x pc vdd} {out x pe vdd}}

test plan-good "a plan keeps its rows, nets, dummy net and ports" -body {
    set p [tiles::plan p ml $pout_rows $pout_nets vdd {x out vdd}]
    list [dict get $p placement] [dict get $p nets] [dict get $p dummy] [dict get $p ports] \
        [tiles::counts_of [dict get $p placement] 4]
} -result [list $pout_rows $pout_nets vdd {x out vdd} {2 2 1 1}]
test plan-inner-dummy "a dummy inside a row is allowed" -body {
    dict get [tiles::plan n ml {{D 0 D 1 D}} {{a a v v} {b a v v}} v {a b}] placement
} -result {{D 0 D 1 D}}
test plan-wrappers "mirror and ccpair plans are checked plans" -body {
    list [dict keys [tiles::mirror_plan n ml {1 4}]] [dict get [tiles::ccpair_plan p wi 2] dummy]
} -result {{type unit placement nets dummy ports} b}

test plan-row-end "a row without its right-hand D stops" -body {
    tiles::plan p ml {{D 1 0 0 1 D} {D 2 3}} $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*row 1 must start and end with D, got {D 2 3}*}
test plan-row-start "a row without its left-hand D stops" -body {
    tiles::plan p ml {{1 0 0 1 D} {D 2 3 D}} $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*row 0 must start and end with D, got {1 0 0 1 D}*}
test plan-row-empty "a row of dummies alone stops" -body {
    tiles::plan p ml {{D 1 0 0 1 D} {D D} {D 2 3 D}} $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*row 1 holds no device*}
test plan-no-rows "a plan with no row stops" -body {
    tiles::plan p ml {} $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*needs at least one row*}
test plan-slot-past "a slot one past the last device index stops" -body {
    tiles::plan p ml {{D 1 0 0 1 D} {D 2 4 D}} $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*slot 2 of row 1 is '4', neither D nor a device index (0 to 3)*}
foreach {name slot} {negative -1 word A lower d padded 03} {
    test plan-slot-$name "a slot '$slot' stops" -body {
        tiles::plan p ml [list {D 1 0 0 1 D} [list D 2 $slot D]] $pout_nets vdd {x out vdd}
    } -returnCodes error -match glob -result "*slot 2 of row 1 is '$slot', neither D nor a device index*"
}
test plan-no-unit "a device that no slot holds stops" -body {
    tiles::plan p ml {{D 1 0 0 1 D} {D 2 2 D}} $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*device 3 has no unit in the placement*}
test plan-body "a body net other than the dummy net stops" -body {
    tiles::plan p ml $pout_rows [lreplace $pout_nets 3 3 {out x pe pe}] vdd {x out vdd}
} -returnCodes error -match glob -result {*body of device 3 is 'pe', not the dummy net 'vdd'*}
test plan-body-case "body nets compare exactly" -body {
    tiles::plan p ml $pout_rows [lreplace $pout_nets 0 0 {pc pc vdd VDD}] vdd {x out vdd}
} -returnCodes error -match glob -result {*body of device 0 is 'VDD'*}
test plan-port-unused "a port that no device uses stops" -body {
    tiles::plan p ml $pout_rows $pout_nets vdd {x out vdd in}
} -returnCodes error -match glob -result {*port 'in' is used by no device*}
test plan-port-twice "a port listed twice stops" -body {
    tiles::plan p ml $pout_rows $pout_nets vdd {x out x}
} -returnCodes error -match glob -result {*port 'x' is listed twice*}
test plan-nets-three "a device with three nets stops" -body {
    tiles::plan p ml $pout_rows [lreplace $pout_nets 2 2 {x x pc}] vdd {x out vdd}
} -returnCodes error -match glob -result {*device 2 needs four nets {d g s b}, got {x x pc}*}
test plan-type "a plan of an unknown type stops" -body {
    tiles::plan q ml $pout_rows $pout_nets vdd {x out vdd}
} -returnCodes error -match glob -result {*type must be n or p, got 'q'*}

# cascoded mirror
test cascode-rows "the cascodes repeat the lower rows above them" -body {
    dict get [tiles::cascode_plan n ml {2 8} 2] placement
} -result {{D 1 1 0 1 1 D} {D 1 1 0 1 1 D} {D 3 3 2 3 3 D} {D 3 3 2 3 3 D}}
test cascode-nets "stacked diodes in the input branch, each cascode on its lower device" -body {
    set p [tiles::cascode_plan n ml {1 4}]
    list [dict get $p nets] [dict get $p ports] [dict get $p dummy]
} -result {{{a a vss vss} {b a vss vss} {in in a vss} {out in b vss}} {in out vss} vss}
test cascode-outputs "three outputs each get a middle node of their own" -body {
    dict get [tiles::cascode_plan p ml {2 2 2}] nets
} -result {{a a vdd vdd} {b1 a vdd vdd} {b2 a vdd vdd} {in in a vdd} {out1 in b1 vdd} {out2 in b2 vdd}}
test cascode-odd "two odd counts in one row stop" -body { tiles::cascode_plan n ml {1 3} } \
    -returnCodes error -match glob -result {*no common centroid in one row*}

test centroid-missing "the centroid of a device with no slot is an error" -body { tiles::centroid {{D 0 D}} 1 } \
    -returnCodes error -match glob -result {*has no slot*}

cleanupTests
