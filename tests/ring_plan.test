# Tests of the guard ring's geometry and netlist (tiles::ring_plan, tiles::ring_netlist), in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib place.tcl]
source [file join $here .. lib spice.tcl]

# Distance from each contact to the next along the centre line, counter-clockwise from the
# lower-left corner, in grid steps (0.005 um).
proc contact_steps {plan} {
    lassign [lmap v [dict get $plan outer] {expr {round($v * 200)}}] x0 y0 x1 y1
    set half 30
    set xl [expr {$x0 + $half}]; set xr [expr {$x1 - $half}]
    set yb [expr {$y0 + $half}]; set yt [expr {$y1 - $half}]
    set at {}
    foreach c [dict get $plan contacts] {
        lassign [lmap v $c {expr {round($v * 200)}}] x y
        if {$y == $yb} {
            lappend at [expr {$x - $xl}]
        } elseif {$x == $xr} {
            lappend at [expr {($xr - $xl) + $y - $yb}]
        } elseif {$y == $yt} {
            lappend at [expr {($xr - $xl) + ($yt - $yb) + $xr - $x}]
        } else {
            lappend at [expr {2 * ($xr - $xl) + ($yt - $yb) + $yt - $y}]
        }
    }
    set at [lsort -integer $at]
    set steps {}
    set prev [expr {[lindex $at end] - 2 * ($xr - $xl + $yt - $yb)}]
    foreach s $at { lappend steps [expr {$s - $prev}]; set prev $s }
    return [lsort -unique $steps]
}

test ring-ptap "a ptap ring: centre line sides whole pitches, 0.50 um from the box" -body {
    set r [tiles::ring_plan ptap {0 0 10 5}]
    list [dict get $r net] [dict get $r outer] [dict get $r inner] [llength [dict get $r contacts]] \
        [contact_steps $r] [dict get $r well]
} -result {vss {-0.900 -0.900 10.900 5.900} {-0.600 -0.600 10.600 5.600} 72 100 {}}

test ring-ntap "an ntap ring: its n-well 1.80 um or more from the box, enclosing the tap by 0.24 um" -body {
    set r [tiles::ring_plan ntap {0 0 10 5}]
    lassign [dict get $r outer] ox0 oy0 ox1 oy1
    lassign [dict get $r inner] ix0 iy0 ix1 iy1
    lassign [dict get $r well left] wx0 - wx1
    lassign [dict get $r well bottom] - wy0 - wy1
    lassign [dict get $r bbox] bx0 by0 bx1 by1
    list [dict get $r net] [format %.3f [expr {$ox0 - $wx0}]] [format %.3f [expr {$wx1 - $ix0}]] \
        [expr {$wx1 <= -1.8 && $wy1 <= -1.8}] [list $bx0 $by0] [contact_steps $r]
} -result {vdd 0.240 0.240 1 {-2.640 -2.640} 100}

test ring-pitch-least "a pitch of 0.34 um (cut 0.16, space 0.18) is drawn" -body {
    contact_steps [tiles::ring_plan ptap {0 0 3 2} -pitch 0.34]
} -result 68

test ring-pitch-below "a pitch one grid step below the contact rules is refused" -body {
    tiles::ring_plan ptap {0 0 3 2} -pitch 0.335
} -returnCodes error -match glob -result {*contact pitch 0.335 um is below the contact rules (0.34 um*}

test ring-pitch-off-grid "a pitch off the 0.005 um grid is refused" -body {
    tiles::ring_plan ptap {0 0 3 2} -pitch 0.5012
} -returnCodes error -match glob -result {*off the 0.005 um grid*}

test ring-box-snapped "a box off the grid is grown to it" -body {
    dict get [tiles::ring_plan ptap {0.001 0 3.004 2} -space 0] inner
} -result {-0.095 -0.100 3.105 2.100}

test ring-box-thin "a box one grid step wide has area" -body {
    llength [dict get [tiles::ring_plan ptap {0 0 0.005 2}] contacts]
} -result 20

test ring-box-empty "a box with no area is refused, flat or turned over" -body {
    list [catch {tiles::ring_plan ptap {0 0 0 2}} a] $a [catch {tiles::ring_plan ptap {3 0 0 2}} b] $b
} -result {1 {tiles: the ring's box {0 0 0 2} has no area} 1 {tiles: the ring's box {3 0 0 2} has no area}}

test ring-box-short "a box of three numbers is refused" -body {
    tiles::ring_plan ptap {0 0 3}
} -returnCodes error -result {tiles: a ring's box is {x0 y0 x1 y1}, got {0 0 3}}

test ring-box-garbled "a box corner that is no number is refused" -body {
    tiles::ring_plan ptap {0 0 3 two}
} -returnCodes error -result {tiles: box corner must be a length in um, got 'two'}

test ring-type "an unknown ring type is refused" -body {
    tiles::ring_plan nwell {0 0 3 2}
} -returnCodes error -result {tiles: ring type must be ptap or ntap, got 'nwell'}

test ring-option "an unknown option and an option without value are refused" -body {
    list [catch {tiles::ring_plan ptap {0 0 3 2} -width 1} a] $a [catch {tiles::ring_plan ptap {0 0 3 2} -space} b] $b
} -result {1 {tiles: unknown ring option '-width' (known: -pitch, -space)} 1 {tiles: ring option '-space' has no value}}

test ring-space-negative "a negative space is refused" -body {
    tiles::ring_plan ptap {0 0 3 2} -space -0.005
} -returnCodes error -result {tiles: a ring's space must not be negative, got -0.005}

test ring-netlist-alone "a ring alone netlists its net and no device" -body {
    tiles::ring_netlist r [tiles::ring_plan ptap {0 0 3 2}] {}
} -result "* r: written by lib/spice.tcl from the ring's parameters\n* ptap guard ring tied to vss, no device\n.subckt r vss\n.ends r\n"

test ring-netlist-around "a ring around a tiling adds its net as a port, once" -body {
    set sub [tiles::plan_netlist m [tiles::mirror_plan n ml {1 2}]]
    set a [tiles::ring_netlist rm [tiles::ring_plan ptap {0 0 3 2}] [list m {in out vss} $sub]]
    set b [tiles::ring_netlist rn [tiles::ring_plan ntap {0 0 3 2}] [list m {in out vss} $sub]]
    list [regexp -inline -line {^\.subckt rm .*} $a] [regexp -inline -line {^Xcore .*} $a] \
        [regexp -inline -line {^\.subckt rn .*} $b] [regexp -all -line {^X} $a] [string match "*.subckt m in out vss*" $a]
} -result {{{.subckt rm in out vss}} {{Xcore in out vss m}} {{.subckt rn in out vss vdd}} 6 1}

cleanupTests
