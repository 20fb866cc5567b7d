# Tests of the drawn tilings, read back from the layout that Magic extracts (not from the
# generator's plan): unit counts per net, an end dummy tied off at both ends of every row,
# and each device's centroid at the array's. Runs inside Magic via tests/draw.tcl.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib draw.tcl]
set tiles::build_dir [file join [pwd] build tests]

# Draw a tiling into build/tests, extract it, and return its devices as a list of
# {x y gate terminals} read from the .ext file (coordinates in Magic's internal units).
proc drawn_devices {cell body} {
    uplevel #0 $body
    set dir [file join $tiles::build_dir mag]
    set top [pwd]
    cd $dir
    load $cell -silent
    extract no all
    extract all
    cd $top
    set f [open [file join $dir $cell.ext]]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {![string match "device msubckt *" $line]} { continue }
        set w [regexp -all -inline {"[^"]*"|\S+} $line]
        set x [lindex $w 3]; set y [lindex $w 4]
        set nets {}
        foreach t $w { if {[string match {"*"} $t]} { lappend nets [string trim $t \"] } }
        # nets: substrate, gate, then each diffusion terminal
        lappend out [list $x $y [lindex $nets 1] [lsort -unique [lrange $nets 2 end]]]
    }
    if {$out eq {}} { error "no device in $cell.ext" }
    return $out
}

# Group devices into rows by y, each row sorted by x.
proc rows_of {devs} {
    set rows {}
    foreach d $devs { dict lappend rows [lindex $d 1] $d }
    set out {}
    foreach y [lsort -integer [dict keys $rows]] {
        lappend out [lsort -integer -index 0 [dict get $rows $y]]
    }
    return $out
}

# Problems with a drawn tiling: rail = dummy net; classes = dict net -> expected count,
# keyed by the drain net (for a pair) or the diffusion net that is not the rail.
proc check_drawn {devs rail expect} {
    set bad {}
    set sx 0.0; set sy 0.0
    foreach d $devs { set sx [expr {$sx + [lindex $d 0]}]; set sy [expr {$sy + [lindex $d 1]}] }
    set cx [expr {$sx / [llength $devs]}]; set cy [expr {$sy / [llength $devs]}]
    foreach row [rows_of $devs] {
        foreach end [list [lindex $row 0] [lindex $row end]] {
            if {[lindex $end 2] ne $rail || [lindex $end 3] ne [list $rail]} {
                lappend bad "row end at x=[lindex $end 0] y=[lindex $end 1] is not a dummy tied to $rail: $end"
            }
        }
    }
    dict for {net n} $expect {
        set mine {}
        foreach d $devs { if {$net in [lindex $d 3]} { lappend mine $d } }
        if {[llength $mine] != $n} { lappend bad "$net has [llength $mine] units, expected $n" ; continue }
        set mx 0.0; set my 0.0
        foreach d $mine { set mx [expr {$mx + [lindex $d 0]}]; set my [expr {$my + [lindex $d 1]}] }
        set mx [expr {$mx / $n}]; set my [expr {$my / $n}]
        # within one internal unit (0.005 um) of the array's centroid
        if {abs($mx - $cx) > 1 || abs($my - $cy) > 1} {
            lappend bad "$net centroid ($mx, $my) is not the array's ($cx, $cy)"
        }
    }
    return [join $bad \n]
}

# The checker itself, on made-up device lists {x y gate terminals}: each fault it must name.
set good {{0 0 vss vss} {10 0 in {in vss}} {20 0 in {out vss}} {30 0 in {in vss}} {40 0 vss vss}}
test checker-good "a clean made-up row passes" -body { check_drawn $good vss {in 2 out 1} } -result {}
test checker-right-dummy "a row missing only its right-hand dummy fails" -body {
    check_drawn [lrange $good 0 end-1] vss {in 2 out 1}
} -match glob -result {*row end at x=30 y=0 is not a dummy*}
test checker-left-dummy "a row missing only its left-hand dummy fails" -body {
    check_drawn [lrange $good 1 end] vss {in 2 out 1}
} -match glob -result {*row end at x=10 y=0 is not a dummy*}
test checker-untied "a dummy whose gate is not tied to the rail fails" -body {
    check_drawn [lreplace $good 0 0 {0 0 in vss}] vss {in 2 out 1}
} -match glob -result {*row end at x=0 y=0*}
test checker-count "a unit count one short fails" -body {
    check_drawn $good vss {in 2 out 2}
} -match glob -result {*out has 1 units, expected 2*}
test checker-centroid "an off-centre device fails, whichever side it lies" -body {
    set l [check_drawn {{0 0 vss vss} {10 0 in {in vss}} {20 0 in {in vss}} {30 0 in {out vss}} {40 0 vss vss}} vss {in 2 out 1}]
    set r [check_drawn {{0 0 vss vss} {10 0 in {out vss}} {20 0 in {in vss}} {30 0 in {in vss}} {40 0 vss vss}} vss {in 2 out 1}]
    list [string match "*out centroid (30.0, 0.0)*" $l] [string match "*out centroid (10.0, 0.0)*" $r]
} -result {1 1}

# A leaf: one device of the table's size, body on its own port b (the P unit's n-well tie).
proc leaf_device {type unit} {
    set cell [dict get [tiles::leaf $type $unit] cell]
    set dir [file join $tiles::build_dir mag]
    set top [pwd]
    cd $dir
    load $cell -silent
    extract all
    cd $top
    set f [open [file join $dir $cell.ext]]; set text [read $f]; close $f
    set devs [regexp -all -inline -line {^device msubckt (\S+) .* l=(\d+) w=(\d+) "([^"]*)" "([^"]*)"} $text]
    set ports [lmap {- name} [regexp -all -inline -line {^port "([^"]*)"} $text] {set name}]
    return [list [expr {[llength $devs] / 6}] {*}[lrange $devs 1 5] [lsort $ports]]
}
# Magic's internal unit is 0.005 um: l and w in the .ext are 200 a micron.
test leaf-nmos-ml "nmos_u_ml: one sg13_lv_nmos, W 4 um, L 20 um, body b" -body {
    leaf_device n ml
} -result {1 sg13_lv_nmos 4000 800 b g {b d g s}}
test leaf-pmos-wi "pmos_u_wi: one sg13_lv_pmos, W 16 um, L 5 um, body b (n-well)" -body {
    leaf_device p wi
} -result {1 sg13_lv_pmos 1000 3200 b g {b d g s}}
test leaf-nmos-nl "nmos_u_nl: one sg13_lv_nmos, W 0.5 um, L 50 um, body b" -body {
    leaf_device n nl
} -result {1 sg13_lv_nmos 10000 100 b g {b d g s}}
test leaf-pmos-nl "the narrow long unit has no P leaf" -body {
    tiles::leaf p nl
} -returnCodes error -match glob -result {*unit 'nl' has no p device*}
test leaf-nmos-lg "nmos_u_lg: one sg13_lv_nmos, W 20 um, L 1 um, body b" -body {
    leaf_device n lg
} -result {1 sg13_lv_nmos 200 4000 b g {b d g s}}
# The lg unit's bottom tap, there for LU.b (checks/latchup.py measures the distances): the
# net that Magic traces from a point of its strip, by the port labels that net reaches.
proc net_labels {cell x y} {
    load $cell -silent
    box ${x}um ${y}um ${x}um ${y}um
    select net
    set labels [lsort -unique [lmap t [lindex [what -list] 1] {lindex $t 0}]]
    select clear
    return $labels
}
test leaf-nmos-lg-bottom-tap "nmos_u_lg: the strap of its bottom tap reaches b and nothing else" -body {
    tiles::leaf n lg
    net_labels nmos_u_lg 1.0 -0.50
} -result b
test drawn-lg-bottom-tap "a row of lg units: the bottom tap strip reaches the body net vss only" -body {
    tiles::draw_plan nlg_row [tiles::plan n lg {{D 0 D}} {{vdd ib ph vss}} vss {ph ib vdd vss}]
    # the row stands 2.10 um up (three tracks below it), its strip 0.35 to 0.65 um below
    # that; (3.34, 1.70) is under the middle unit's gate, clear of metal
    net_labels nlg_row 3.34 1.70
} -result vss
test leaf-pmos-lg "the log element's unit has no P leaf" -body {
    tiles::leaf p lg
} -returnCodes error -match glob -result {*unit 'lg' has no p device*}
test leaf-pmos-pl "pmos_u_pl: one sg13_lv_pmos, W 0.4 um, L 40 um, body b (n-well)" -body {
    leaf_device p pl
} -result {1 sg13_lv_pmos 8000 80 b g {b d g s}}
test leaf-nmos-pl "the narrow long P unit has no N leaf" -body {
    tiles::leaf n pl
} -returnCodes error -match glob -result {*unit 'pl' has no n device*}
test leaf-nmos-vl "nmos_u_vl: one sg13_lv_nmos, W 0.5 um, L 200 um, body b" -body {
    leaf_device n vl
} -result {1 sg13_lv_nmos 40000 100 b g {b d g s}}
test leaf-pmos-vl "the very long narrow unit has no P leaf" -body {
    tiles::leaf p vl
} -returnCodes error -match glob -result {*unit 'vl' has no p device*}

test drawn-nmir14 "N mirror 1:4: 1 input, 4 outputs, dummies at the ends, common centroid" -body {
    check_drawn [drawn_devices t_nmir14 {tiles::mirror t_nmir14 n ml {1 4}}] vss {in 1 out 4}
} -result {}

test drawn-nmir28r2 "N mirror 2:8 in two rows" -body {
    check_drawn [drawn_devices t_nmir28 {tiles::mirror t_nmir28 n ml {2 8} 2}] vss {in 2 out 8}
} -result {}

test drawn-pmir24 "P mirror 2:4 in one row" -body {
    check_drawn [drawn_devices t_pmir24 {tiles::mirror t_pmir24 p ml {2 4}}] vdd {in 2 out 4}
} -result {}

test drawn-ppair4 "P pair 4 a side in two rows, ABBA over BAAB" -body {
    check_drawn [drawn_devices t_ppair4 {tiles::ccpair t_ppair4 p wi 4 2}] b {da 4 db 4}
} -result {}

test drawn-nmos-gates "each unit of a pair has its own side's gate" -body {
    set g {}
    foreach d [lindex [rows_of [drawn_devices t_npair2 {tiles::ccpair t_npair2 n wi 2}]] 0] {
        lappend g [lindex $d 2]
    }
    set g
} -result {b ga gb gb ga b}

test drawn-returns "a tiler returns its box and ports" -body {
    set r [tiles::mirror t_ret p ml {1 2}]
    list [dict get $r ports] [llength [dict get $r bbox]]
} -result {{in out vdd} 4}

# Ports as Magic extracts them: dict name -> {layer x0 y0 x1 y1} in um.
proc extracted_ports {cell} {
    set f [open [file join $tiles::build_dir mag $cell.ext]]
    set text [read $f]
    close $f
    regexp -line {^scale \S+ \S+ (\S+)} $text - lambda
    set um [expr {$lambda / 100.0}]
    set out {}
    foreach {- name x0 y0 x1 y1 layer} [regexp -all -inline -line {^port "([^"]*)" \d+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)} $text] {
        dict set out $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3f [expr {$v * $um}]}]]
    }
    return $out
}

# The P output mirror of ota_wr: a plan whose rows hold 6 and 4 slots.
proc pout_plan {} {
    tiles::plan p ml {{D 1 0 0 1 D} {D 2 3 D}} \
        {{pc pc vdd vdd} {pe pc vdd vdd} {x x pc vdd} {out x pe vdd}} vdd {pc pe x out vdd}
}

test drawn-plan-rows "a plan's rows keep their own lengths, each with a dummy tied at both ends" -body {
    set rows [rows_of [drawn_devices t_pout [list tiles::draw_plan t_pout [pout_plan]]]]
    list [lmap r $rows {llength $r}] [lmap r $rows {lmap d $r {lindex $d 2}}] \
        [lmap r $rows {lmap d $r {lindex $d 3}}]
} -result {{6 4} {{vdd pc pc pc pc vdd} {vdd x x vdd}} {{vdd {pe vdd} {pc vdd} {pc vdd} {pe vdd} vdd} {vdd {pc x} {out pe} vdd}}}

test drawn-plan-pins "a tiler returns each port's labelled rectangle and layer, as extracted" -body {
    set r [tiles::draw_plan t_pins [pout_plan]]
    drawn_devices t_pins {}
    set ext [extracted_ports t_pins]
    set bad {}
    foreach p [dict get $r ports] {
        set mine [dict get $r pins $p]
        set got [dict get $ext $p]
        if {[lindex $mine 0] ne [lindex $got 0] ||
            [lmap v [lrange $mine 1 end] {format %.3f $v}] ne [lrange $got 1 end]} {
            lappend bad "$p: returned {$mine}, extracted {$got}"
        }
    }
    list [lsort [dict keys [dict get $r pins]]] $bad
} -result {{out pc pe vdd x} {}}

test drawn-plan-tracks "each pin lies on a returned track of its own net and layer" -body {
    set r [tiles::draw_plan t_pins2 [pout_plan]]
    set bad {}
    dict for {p pin} [dict get $r pins] {
        lassign $pin layer x0 y0 x1 y1
        set on 0
        foreach t [dict get $r tracks] {
            lassign $t n l tx0 ty0 tx1 ty1
            if {$n eq $p && $l eq $layer && $x0 >= $tx0 && $x1 <= $tx1 && $y0 >= $ty0 && $y1 <= $ty1} { set on 1 }
        }
        if {!$on} { lappend bad $p }
    }
    set bad
} -result {}

# Capacitor arrays, read back from the extracted layout: each cap_cmim as {x y top bottom}
# (its MIM's lower-left corner in Magic's internal units, its two plates' nets).
proc drawn_caps {cell body} {
    uplevel #0 $body
    set dir [file join $tiles::build_dir mag]
    set top [pwd]
    cd $dir
    load $cell -silent
    extract no all
    extract all
    cd $top
    set f [open [file join $dir $cell.ext]]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {![string match "device csubckt cap_cmim *" $line]} { continue }
        set w [regexp -all -inline {"[^"]*"|\S+} $line]
        set nets {}
        foreach t $w { if {[string match {"*"} $t]} { lappend nets [string trim $t \"] } }
        # nets: substrate, top plate (the MIM), bottom plate (Metal5)
        lappend out [list [lindex $w 3] [lindex $w 4] [lindex $nets 1] [lindex $nets 2]]
    }
    if {$out eq {}} { error "no cap_cmim in $cell.ext" }
    return $out
}

# Problems with a drawn array: units off the grid of $pitch (internal units), a border unit
# that is not tied to $dummy on both plates, an inner unit not on $top, a count other than
# $expect (bottom net -> units) or a capacitor's centroid off the array's centre.
proc check_caps {devs pitch dummy top expect} {
    set bad {}
    set xs [lmap d $devs {lindex $d 0}]
    set ys [lmap d $devs {lindex $d 1}]
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    set cx [expr {($x0 + $x1) / 2.0}]; set cy [expr {($y0 + $y1) / 2.0}]
    set slots [expr {(($x1 - $x0) / $pitch + 1) * (($y1 - $y0) / $pitch + 1)}]
    if {[llength $devs] != $slots} { lappend bad "[llength $devs] units for $slots slots" }
    set sums {}
    foreach d $devs {
        lassign $d x y t b
        if {($x - $x0) % $pitch || ($y - $y0) % $pitch} {
            lappend bad "unit at ($x, $y) is off the grid"
            continue
        }
        if {$x == $x0 || $x == $x1 || $y == $y0 || $y == $y1} {
            if {$t ne $dummy || $b ne $dummy} {
                lappend bad "border unit at ($x, $y) is not a dummy tied to $dummy: $t $b"
            }
            continue
        }
        if {$t ne $top} { lappend bad "unit at ($x, $y) has top plate $t, not $top" }
        dict incr count $b
        dict set sums $b [list {*}[expr {[dict exists $sums $b] ? [dict get $sums $b] : {0 0}}]]
        lassign [dict get $sums $b] sx sy
        dict set sums $b [list [expr {$sx + $x}] [expr {$sy + $y}]]
    }
    dict for {net n} $expect {
        if {![dict exists $count $net] || [dict get $count $net] != $n} {
            lappend bad "$net has [expr {[dict exists $count $net] ? [dict get $count $net] : 0}] units, expected $n"
            continue
        }
        lassign [dict get $sums $net] sx sy
        if {abs($sx / double($n) - $cx) > 1 || abs($sy / double($n) - $cy) > 1} {
            lappend bad "$net centroid ([expr {$sx / double($n)}], [expr {$sy / double($n)}]) is not the array's ($cx, $cy)"
        }
    }
    return [join $bad \n]
}

# The checker itself, on a made-up 4 x 3 array of pitch 10: each fault it must name.
set ring {{0 0 v v} {10 0 v v} {20 0 v v} {30 0 v v} {0 10 v v} {30 10 v v}
          {0 20 v v} {10 20 v v} {20 20 v v} {30 20 v v}}
set caps [concat $ring {{10 10 t a} {20 10 t a}}]
test cap-checker-good "a clean made-up array passes" -body {
    check_caps $caps 10 v t {a 2}
} -result {}
test cap-checker-untied "a border unit with its top plate on another net fails" -body {
    check_caps [lreplace $caps 4 4 {0 10 t v}] 10 v t {a 2}
} -match glob -result {*border unit at (0, 10) is not a dummy tied to v: t v*}
test cap-checker-missing "a missing border unit fails" -body {
    check_caps [lreplace $caps 9 9] 10 v t {a 2}
} -match glob -result {*11 units for 12 slots*}
test cap-checker-grid "a unit off the grid fails" -body {
    check_caps [lreplace $caps 10 10 {12 10 t a}] 10 v t {a 1}
} -match glob -result {*unit at (12, 10) is off the grid*}
test cap-checker-centroid "an off-centre capacitor fails" -body {
    check_caps [concat $ring {{10 10 t a} {20 10 t b}}] 10 v t {a 1 b 1}
} -match glob -result {*a centroid (10.0, 10.0) is not the array's (15.0, 10.0)*}

# Magic's internal unit is 0.005 um: 10 um is 2000, the 13 um pitch 2600.
test leaf-cmim "cmim_u: one cap_cmim of 10 x 10 um, top plate on top, bottom on bot" -body {
    set r [tiles::cap_leaf]
    set d [drawn_caps cmim_u {}]
    list [dict get $r ports] $d [lsort [dict keys [extracted_ports cmim_u]]] \
        [lmap p {top bot} {lindex [dict get [extracted_ports cmim_u] $p] 0}]
} -result {{top bot} {{0 0 top bot}} {bot top} {m6 m5}}

test drawn-cap11 "1:1 array: 8 units each on the shared top, a complete ring tied to vss" -body {
    check_caps [drawn_caps t_cap11 {tiles::caparray t_cap11 {a b} {8 8}}] 2600 vss top {a 8 b 8}
} -result {}

test drawn-cap14 "1:4 array: 2 and 8 units, common centroid, ring tied to vss" -body {
    check_caps [drawn_caps t_cap14 {tiles::caparray t_cap14 {a b} {2 8}}] 2600 vss top {a 2 b 8}
} -result {}

test drawn-cap41 "4:1 array: the order of the counts is the order of the names" -body {
    check_caps [drawn_caps t_cap41 {tiles::caparray t_cap41 {a b} {4 1}}] 2600 vss top {a 4 b 1}
} -result {}

test drawn-cap-nets "-top, -dummy and three capacitors reach the layout" -body {
    check_caps [drawn_caps t_cap3 {tiles::caparray t_cap3 {p q r} {2 2 4} -top x -dummy gnd}] \
        2600 gnd x {p 2 q 2 r 4}
} -result {}

test drawn-cap-pins "a capacitor array returns each port's labelled rectangle, as extracted" -body {
    set r [tiles::caparray t_cappins {a b} {2 8}]
    drawn_caps t_cappins {}
    set ext [extracted_ports t_cappins]
    set bad {}
    foreach p [dict get $r ports] {
        set mine [dict get $r pins $p]
        set got [dict get $ext $p]
        if {[lindex $mine 0] ne [lindex $got 0] ||
            [lmap v [lrange $mine 1 end] {format %.3f $v}] ne [lrange $got 1 end]} {
            lappend bad "$p: returned {$mine}, extracted {$got}"
        }
    }
    list [dict get $r ports] $bad
} -result {{top a b vss} {}}

test drawn-cap-bad "a bad capacitor array stops before drawing" -body {
    tiles::caparray t_capbad {a b} {8 8} -pitch 12
} -returnCodes error -match glob -result {*unknown option '-pitch'*}

test drawn-bad-plan "a bad plan stops before drawing" -body {
    tiles::draw_plan t_bad3 [tiles::plan p ml {{D 0 1}} {{a a v v} {b a v v}} v {a b}]
} -returnCodes error -match glob -result {*row 0 must start and end with D*}

test drawn-bad-ratio "a bad ratio stops before drawing" -body {
    tiles::mirror t_bad n ml {1 0}
} -returnCodes error -match glob -result {*must be at least 1, got 0*}

test drawn-bad-unit "an unknown unit stops before drawing" -body {
    tiles::ccpair t_bad2 p huge 2
} -returnCodes error -match glob -result {*unknown unit 'huge'*}

test drawn-missing-ext "reading a cell that was never drawn fails" -body {
    drawn_devices t_none {}
} -returnCodes error -match glob -result {*}

cleanupTests
