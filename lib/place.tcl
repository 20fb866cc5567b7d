# mudlark-tiles: placement logic of the tilers (pure Tcl: runs in tclsh and in Magic).
#
# A placement is a list of rows; a row is a list of slots; a slot is a device index
# (0, 1, ...) or "D" for an end dummy. Every row starts and ends with "D".
# The unit table is in units.tcl; drawing is in draw.tcl; netlists in spice.tcl.

namespace eval tiles {
    variable lib_dir [file dirname [file normalize [info script]]]
}
source [file join $tiles::lib_dir units.tcl]

# Stop with a clear error unless $v is a whole number >= $min.
proc tiles::need_count {what v {min 1}} {
    if {![string is integer -strict $v]} {
        error "tiles: $what must be a whole number, got '$v'"
    }
    if {$v < $min} {
        error "tiles: $what must be at least $min, got $v"
    }
    return $v
}

# The unit's sizes; with TYPE, the unit must be drawn in that type (a unit with
# types {n} has no P device).
proc tiles::need_unit {unit {type {}}} {
    variable units
    if {![dict exists $units $unit]} {
        error "tiles: unknown unit '$unit' (known: [join [dict keys $units] {, }])"
    }
    set u [dict get $units $unit]
    if {$type ne {} && [dict exists $u types] && $type ni [dict get $u types]} {
        error "tiles: unit '$unit' has no $type device (types: [dict get $u types])"
    }
    return $u
}

proc tiles::need_type {type} {
    if {$type ni {n p}} {
        error "tiles: device type must be n or p, got '$type'"
    }
    return $type
}

proc tiles::need_rows {rows} {
    need_count rows $rows
    if {$rows > 2} {
        error "tiles: rows must be 1 or 2, got $rows"
    }
    return $rows
}

# Spread counts over a sequence: the device with the fewest units is placed at
# evenly spaced slots first, so that no device bunches at one end.
proc tiles::interleave {counts} {
    set total 0
    foreach c $counts { incr total $c }
    set seq [lrepeat $total {}]
    # fewest units first; ties by index, so the result is fixed
    set order {}
    set i 0
    foreach c $counts { lappend order [list $c $i]; incr i }
    set order [lsort -integer -index 0 [lsort -integer -index 1 $order]]
    set last [lindex $order end 1]
    foreach pair [lrange $order 0 end-1] {
        lassign $pair c dev
        set free {}
        set k 0
        foreach s $seq { if {$s eq {}} { lappend free $k }; incr k }
        set nfree [llength $free]
        for {set j 0} {$j < $c} {incr j} {
            set at [expr {int(floor(($j + 0.5) * $nfree / double($c)))}]
            lset seq [lindex $free $at] $dev
        }
    }
    set k 0
    foreach s $seq {
        if {$s eq {}} { lset seq $k $last }
        incr k
    }
    return $seq
}

# Common-centroid arrangement of unit counts (one count a device) in 1 or 2 rows.
# rows 1: a palindrome (at most one count may be odd; it takes the centre);
# rows 2: each row holds half of every count, the second row is the first reversed.
# Returns the placement with one dummy at each end of every row.
proc tiles::arrange {counts rows} {
    need_rows $rows
    if {[llength $counts] < 2} {
        error "tiles: a tiling needs at least two devices, got [llength $counts]"
    }
    set i 0
    foreach c $counts { need_count "unit count of device $i" $c; incr i }
    if {$rows == 1} {
        set odd {}
        set half {}
        set i 0
        foreach c $counts {
            if {$c % 2} { lappend odd $i }
            lappend half [expr {$c / 2}]
            incr i
        }
        if {[llength $odd] > 1} {
            error "tiles: counts {$counts} have no common centroid in one row\
                   (more than one odd count); double them or use rows 2 with even counts"
        }
        set left {}
        set hsum 0
        foreach h $half { incr hsum $h }
        if {$hsum > 0} {
            # devices with no unit in the half drop out of the interleave
            set hc {}; set map {}
            set i 0
            foreach h $half { if {$h > 0} { lappend hc $h; lappend map $i }; incr i }
            if {[llength $hc] == 1} {
                set left [lrepeat [lindex $hc 0] [lindex $map 0]]
            } else {
                foreach s [interleave $hc] { lappend left [lindex $map $s] }
            }
        }
        set row $left
        if {[llength $odd] == 1} { lappend row [lindex $odd 0] }
        set row [concat $row [lreverse $left]]
        return [list [concat D $row D]]
    }
    set half {}
    set i 0
    foreach c $counts {
        if {$c % 2} {
            error "tiles: rows 2 needs an even unit count for every device; device $i has $c"
        }
        lappend half [expr {$c / 2}]
        incr i
    }
    set row0 [interleave $half]
    return [list [concat D $row0 D] [concat D [lreverse $row0] D]]
}

# Slots of device $dev as {x y} pairs (x: slot index in its row, y: row index).
proc tiles::slots_of {placement dev} {
    set out {}
    set y 0
    foreach row $placement {
        set x 0
        foreach s $row {
            if {$s eq $dev} { lappend out [list $x $y] }
            incr x
        }
        incr y
    }
    return $out
}

# Centroid {x y} of a device, or of the whole array with dev = "*" (every slot).
proc tiles::centroid {placement dev} {
    set sx 0.0; set sy 0.0; set n 0
    set y 0
    foreach row $placement {
        set x 0
        foreach s $row {
            if {$dev eq "*" || $s eq $dev} {
                set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]; incr n
            }
            incr x
        }
        incr y
    }
    if {$n == 0} { error "tiles: device '$dev' has no slot" }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# Units of each device, in device order.
proc tiles::counts_of {placement ndev} {
    set out {}
    for {set d 0} {$d < $ndev} {incr d} {
        lappend out [llength [slots_of $placement $d]]
    }
    return $out
}

# A tiling given slot by slot. placement: rows as above; nets: one {d g s b} a device,
# in index order; dummy: the net of the end dummies; ports: the cell's ports in order.
# Every row's tap strap is tied to its dummies, so every body must be the dummy net.
proc tiles::plan {type unit placement nets dummy ports} {
    need_type $type
    need_unit $unit $type
    set ndev [llength $nets]
    if {$dummy eq {}} {
        error "tiles: a plan needs a dummy net"
    }
    if {[llength $placement] == 0} {
        error "tiles: a plan needs at least one row"
    }

    # rows and slots
    set used {}
    set r 0
    foreach row $placement {
        if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {
            error "tiles: row $r must start and end with D, got {$row}"
        }
        set x 0
        set devices 0
        foreach s $row {
            if {$s ne "D"} {
                if {![regexp {^(0|[1-9][0-9]*)$} $s] || $s >= $ndev} {
                    error "tiles: slot $x of row $r is '$s', neither D nor a device index\
                           (0 to [expr {$ndev - 1}])"
                }
                dict set used $s 1
                incr devices
            }
            incr x
        }
        if {$devices == 0} {
            error "tiles: row $r holds no device, got {$row}"
        }
        incr r
    }

    # devices
    set netsused [list $dummy]
    for {set i 0} {$i < $ndev} {incr i} {
        set dev [lindex $nets $i]
        if {[llength $dev] != 4} {
            error "tiles: device $i needs four nets {d g s b}, got {$dev}"
        }
        if {![dict exists $used $i]} {
            error "tiles: device $i has no unit in the placement"
        }
        set body [lindex $dev 3]
        if {$body ne $dummy} {
            error "tiles: body of device $i is '$body', not the dummy net '$dummy'\
                   (a row's tap strap is tied to its dummies)"
        }
        lappend netsused {*}$dev
    }

    # ports
    set seen {}
    foreach p $ports {
        if {$p in $seen} {
            error "tiles: port '$p' is listed twice"
        }
        lappend seen $p
        if {$p ni $netsused} {
            error "tiles: port '$p' is used by no device"
        }
    }
    return [dict create type $type unit $unit placement $placement nets $nets \
                dummy $dummy ports $ports]
}

# Output ports of a mirror, one a device after the input: out, or out1, out2, ... for more.
proc tiles::mirror_outputs {ratio} {
    set n [llength $ratio]
    if {$n == 2} {
        return {out}
    }
    set outs {}
    for {set i 1} {$i < $n} {incr i} {
        lappend outs out$i
    }
    return $outs
}

# Mirror: ratio is a list of unit counts, the first the diode-connected input.
# Returns a plan (tiles::plan).
proc tiles::mirror_plan {type unit ratio {rows 1}} {
    need_type $type
    need_unit $unit $type
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set outs [mirror_outputs $ratio]
    set nets [list [list in in $rail $rail]]
    foreach o $outs {
        lappend nets [list $o in $rail $rail]
    }
    return [plan $type $unit [arrange $ratio $rows] $nets $rail [list in {*}$outs $rail]]
}

# Cascoded mirror: the lower devices as tiles::mirror_plan places them, the cascodes in
# rows of their own above them in the same arrangement. The input branch stacks two
# diodes (lower gate at its drain a, cascode gate at in), so each lower output device
# sits at the input's drain voltage whatever the output does.
proc tiles::cascode_plan {type unit ratio {rows 1}} {
    need_type $type
    need_unit $unit $type
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set ndev [llength $ratio]
    set outs [mirror_outputs $ratio]
    set lower [list [list a a $rail $rail]]
    set upper [list [list in in a $rail]]
    foreach o $outs {
        set mid [string map {out b} $o]
        lappend lower [list $mid a $rail $rail]
        lappend upper [list $o in $mid $rail]
    }
    set ports [list in {*}$outs $rail]
    set below [arrange $ratio $rows]
    set above {}
    foreach row $below {
        set shifted {}
        foreach s $row {
            lappend shifted [expr {$s eq "D" ? "D" : $s + $ndev}]
        }
        lappend above $shifted
    }
    return [plan $type $unit [concat $below $above] [concat $lower $upper] $rail $ports]
}

# Common-centroid pair: n units a side (A, then B). Dummies tie to the body b.
proc tiles::ccpair_plan {type unit n {rows 1}} {
    need_type $type
    need_unit $unit $type
    need_count "units a side" $n
    need_rows $rows
    if {$rows == 1 && $n % 2} {
        error "tiles: a pair in one row needs an even count a side (ABBA), got $n"
    }
    if {$rows == 2 && $n % 2} {
        error "tiles: a pair in two rows needs an even count a side, got $n"
    }
    # ABBA ABBA ... in one row (a palindrome); in two rows ABBA over BAAB
    # (the second row swaps A and B, so each side has the array's centroid).
    set k [expr {$rows == 1 ? $n : $n / 2}]
    set row0 {}
    for {set i 0} {$i < $k} {incr i} {
        lappend row0 {*}[expr {$i % 2 ? {1 0} : {0 1}}]
    }
    set placement [list [concat D $row0 D]]
    if {$rows == 2} {
        set row1 {}
        foreach s $row0 { lappend row1 [expr {1 - $s}] }
        lappend placement [concat D $row1 D]
    }
    return [plan $type $unit $placement {{da ga s b} {db gb s b}} b {ga gb da db s b}]
}

# Guard ring: a band of tap diffusion around a box, its Metal1 strap over the whole band
# and contact cuts on the band's centre line, one at each corner and every pitch between.
# ptap: p+ tap in the substrate, tied to vss. ntap: n+ tap in an n-well of its own, tied
# to vdd. space: from the box to the ring's diffusion (ptap) or to its n-well (ntap).
namespace eval tiles {
    variable ring_rules {
        width 0.30 cut 0.16 cut_space 0.18 well_enclosure 0.24 pitch 0.50
        space {ptap 0.50 ntap 1.80}
    }
}

proc tiles::need_ring_type {type} {
    if {$type ni {ptap ntap}} {
        error "tiles: ring type must be ptap or ntap, got '$type'"
    }
    return $type
}

# Whole steps of Magic's 0.005 um grid in a length in um; round is down, up or exact
# (an off-grid length is an error).
proc tiles::grid_steps {what v {round exact}} {
    if {![string is double -strict $v]} {
        error "tiles: $what must be a length in um, got '$v'"
    }
    set steps [expr {$v * 200.0}]
    switch -- $round {
        down { return [expr {int(floor($steps + 1e-6))}] }
        up { return [expr {int(ceil($steps - 1e-6))}] }
    }
    if {abs($steps - round($steps)) > 1e-6} {
        error "tiles: $what $v um is off the 0.005 um grid"
    }
    return [expr {round($steps)}]
}

# Rectangle {x0 y0 x1 y1} in um from grid steps.
proc tiles::um_rect {x0 y0 x1 y1} {
    return [lmap v [list $x0 $y0 $x1 $y1] {format %.3f [expr {$v / 200.0}]}]
}

# Four sides of a band between an outer and an inner rectangle (grid steps): bottom and
# top span the whole width, left and right lie between them.
proc tiles::band_sides {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner i0 j0 i1 j1
    return [dict create \
                bottom [um_rect $x0 $y0 $x1 $j0] top [um_rect $x0 $j1 $x1 $y1] \
                left [um_rect $x0 $j0 $i0 $j1] right [um_rect $i1 $j0 $x1 $j1]]
}

# Geometry of a ring around box {x0 y0 x1 y1} (um), as a dict: type, net, pitch, the
# diffusion's outer and inner edges and its four sides (the strap has the same), the
# contacts' centres, the n-well's sides (ntap) and the bbox. The centre line's sides are
# whole multiples of the pitch, so every contact lies exactly one pitch from the next.
proc tiles::ring_plan {type box args} {
    variable ring_rules
    need_ring_type $type
    dict with ring_rules {}
    set pitch_um $pitch
    set space_um [dict get $space $type]
    if {[llength $args] % 2} {
        error "tiles: ring option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -pitch { set pitch_um $value }
            -space { set space_um $value }
            default { error "tiles: unknown ring option '$option' (known: -pitch, -space)" }
        }
    }
    if {[llength $box] != 4} {
        error "tiles: a ring's box is {x0 y0 x1 y1}, got {$box}"
    }
    lassign $box bx0 by0 bx1 by1
    set bx0 [grid_steps "box corner" $bx0 down]
    set by0 [grid_steps "box corner" $by0 down]
    set bx1 [grid_steps "box corner" $bx1 up]
    set by1 [grid_steps "box corner" $by1 up]
    if {$bx1 <= $bx0 || $by1 <= $by0} {
        error "tiles: the ring's box {$box} has no area"
    }
    set p [grid_steps pitch $pitch_um]
    set least [grid_steps "contact pitch" [expr {$cut + $cut_space}]]
    if {$p < $least} {
        error "tiles: contact pitch $pitch_um um is below the contact rules\
               ([format %.2f [expr {$cut + $cut_space}]] um: a $cut um cut, $cut_space um apart)"
    }
    set s [grid_steps space $space_um up]
    if {$s < 0} {
        error "tiles: a ring's space must not be negative, got $space_um"
    }
    set w [grid_steps width $width]
    set half [expr {$w / 2}]
    set e [expr {$type eq "ntap" ? [grid_steps "well enclosure" $well_enclosure] : 0}]

    # centre line, each side grown to a whole number of pitches
    set xl [expr {$bx0 - $s - $e - $half}]
    set xr [expr {$bx1 + $s + $e + $half}]
    set yb [expr {$by0 - $s - $e - $half}]
    set yt [expr {$by1 + $s + $e + $half}]
    set nx [expr {($xr - $xl + $p - 1) / $p}]
    set ny [expr {($yt - $yb + $p - 1) / $p}]
    set grow [expr {$nx * $p - ($xr - $xl)}]
    set xl [expr {$xl - $grow / 2}]
    set xr [expr {$xl + $nx * $p}]
    set grow [expr {$ny * $p - ($yt - $yb)}]
    set yb [expr {$yb - $grow / 2}]
    set yt [expr {$yb + $ny * $p}]

    # diffusion band and strap
    set outer [list [expr {$xl - $half}] [expr {$yb - $half}] [expr {$xr + $half}] [expr {$yt + $half}]]
    set inner [list [expr {$xl + $half}] [expr {$yb + $half}] [expr {$xr - $half}] [expr {$yt - $half}]]

    # contacts: corners, then every pitch along each side
    set contacts {}
    for {set i 0} {$i <= $nx} {incr i} {
        foreach y [list $yb $yt] {
            lappend contacts [lmap v [list [expr {$xl + $i * $p}] $y] {format %.3f [expr {$v / 200.0}]}]
        }
    }
    for {set j 1} {$j < $ny} {incr j} {
        foreach x [list $xl $xr] {
            lappend contacts [lmap v [list $x [expr {$yb + $j * $p}]] {format %.3f [expr {$v / 200.0}]}]
        }
    }

    # n-well around an ntap band
    set well {}
    set bbox $outer
    if {$type eq "ntap"} {
        set wo [lmap v $outer d {-1 -1 1 1} {expr {$v + $d * $e}}]
        set wi [lmap v $inner d {1 1 -1 -1} {expr {$v + $d * $e}}]
        set well [band_sides $wo $wi]
        set bbox $wo
    }
    return [dict create type $type net [expr {$type eq "ptap" ? "vss" : "vdd"}] \
                pitch [format %.3f [expr {$p / 200.0}]] cut $cut \
                outer [um_rect {*}$outer] inner [um_rect {*}$inner] \
                sides [band_sides $outer $inner] contacts $contacts well $well \
                bbox [um_rect {*}$bbox]]
}

# Capacitor array: NAMES are the capacitors, RATIOS their unit counts. The units fill a
# rectangle of rows x columns, point-symmetric about its centre, so every capacitor's
# centroid is the centre: half of each count goes to half of the slots, taken in a snake
# from the bottom row up, and each slot's mirror through the centre takes the same
# capacitor. An odd count takes the centre slot, so at most one count may be odd and only
# when both sides are odd. A ring of dummy slots "D" encloses the rectangle.
proc tiles::cap_arrange {counts {rows {}}} {
    set total 0
    set i 0
    foreach c $counts {
        need_count "unit count of capacitor $i" $c
        incr total $c
        incr i
    }
    if {$total == 0} {
        error "tiles: a capacitor array needs at least one capacitor"
    }

    # rows x columns: the most nearly square divisor pair, unless rows is given
    if {$rows eq {}} {
        set rows 1
        for {set r 1} {$r * $r <= $total} {incr r} {
            if {$total % $r == 0} { set rows $r }
        }
    } else {
        need_count rows $rows
        if {$total % $rows} {
            error "tiles: $rows rows do not divide $total units"
        }
    }
    set cols [expr {$total / $rows}]

    # odd counts: only the centre slot can hold one
    set odd {}
    set i 0
    foreach c $counts {
        if {$c % 2} { lappend odd $i }
        incr i
    }
    if {[llength $odd] > 1 || ([llength $odd] == 1 && $total % 2 == 0)} {
        error "tiles: counts {$counts} have no common centroid in $rows x $cols\
               (an odd count needs the centre slot, which only an odd x odd array has, and\
               only one capacitor can take it)"
    }

    # half of the slots in snake order, each with its mirror through the centre
    set half {}
    for {set r 0} {$r < $rows / 2} {incr r} {
        set line {}
        for {set c 0} {$c < $cols} {incr c} { lappend line [list $r $c] }
        if {$r % 2} { set line [lreverse $line] }
        lappend half {*}$line
    }
    if {$rows % 2} {
        set r [expr {$rows / 2}]
        set line {}
        for {set c 0} {$c < $cols / 2} {incr c} { lappend line [list $r $c] }
        if {$r % 2} { set line [lreverse $line] }
        lappend half {*}$line
    }
    set grid [lrepeat $rows [lrepeat $cols {}]]
    if {[llength $half] > 0} {
        set seq [interleave [lmap c $counts {expr {$c / 2}}]]
        foreach slot $half cap $seq {
            lassign $slot r c
            lset grid $r $c $cap
            lset grid [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}] $cap
        }
    }
    if {[llength $odd] == 1} {
        lset grid [expr {$rows / 2}] [expr {$cols / 2}] [lindex $odd 0]
    }

    # dummy ring
    set ring [lrepeat [expr {$cols + 2}] D]
    set placement [list $ring]
    foreach line $grid {
        lappend placement [concat D $line D]
    }
    lappend placement $ring
    return $placement
}

# Dummy slots on the border of a placement that are not "D", as {x y} pairs (empty when
# the ring is complete).
proc tiles::ring_gaps {placement} {
    set out {}
    set last [expr {[llength $placement] - 1}]
    set y 0
    foreach row $placement {
        set end [expr {[llength $row] - 1}]
        set x 0
        foreach s $row {
            if {($y == 0 || $y == $last || $x == 0 || $x == $end) && $s ne "D"} {
                lappend out [list $x $y]
            }
            incr x
        }
        incr y
    }
    return $out
}

# A capacitor array's plan. names: one net a capacitor, its own bottom plate (Metal5);
# ratios: unit counts in the same order. Options: -top NET (the net of every top plate,
# default top), -dummy NET (both plates of every dummy, default vss; it may be one of the
# names), -rows N (rows of capacitor units inside the ring).
proc tiles::caparray_plan {names ratios args} {
    set options {-top top -dummy vss -rows {}}
    if {[llength $args] % 2} {
        error "tiles: option '[lindex $args end]' has no value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "tiles: unknown option '$key' (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    set top [dict get $options -top]
    set dummy [dict get $options -dummy]

    if {[llength $names] == 0} {
        error "tiles: a capacitor array needs at least one capacitor"
    }
    if {[llength $names] != [llength $ratios]} {
        error "tiles: [llength $names] names and [llength $ratios] unit counts differ in length"
    }
    foreach net [concat $names [list $top $dummy]] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "tiles: net name '$net' is not a plain word"
        }
    }
    set seen {}
    foreach n $names {
        if {$n in $seen} {
            error "tiles: capacitor '$n' is named twice"
        }
        lappend seen $n
    }
    if {$top in $names} {
        error "tiles: the top plate net '$top' is also a capacitor's bottom plate"
    }
    # A dummy tied to the shared top plate would load the node that the ratio is seen from.
    if {$dummy eq $top} {
        error "tiles: dummies must not be tied to the top plate net '$top'"
    }
    set i 0
    foreach c $ratios {
        need_count "unit count of capacitor $i ([lindex $names $i])" $c
        incr i
    }
    set placement [cap_arrange $ratios [dict get $options -rows]]
    set ports [concat [list $top] $names]
    if {$dummy ni $names} { lappend ports $dummy }
    return [dict create names $names counts $ratios top $top dummy $dummy \
                placement $placement ports $ports]
}
