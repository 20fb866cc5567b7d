# ota_wr: layout of the folded wide-range OTA and its two variants (Magic Tcl, after lib/draw.tcl)

namespace eval ota_wr {
    variable GAP 1.0        ;# between tilings with no n-well of another net facing
    variable WELLGAP 2.0    ;# between tilings whose n-wells differ in net (NW.b1 is 1.8)
    variable STEP 1.0       ;# least distance between block verticals of different nets
    variable KEEPOUT 0.45   ;# from a block vertical's centre to a tiling's spine
    variable CC_SIDE 14.16  ;# ota_wr_plain's C_c: 1.5 fF/um2 and 40 aF/um of edge, 303 fF

    # each cell: its ports, and its tilings in floorplan order, the long N sink row first
    variable cells {
        ota_wr_s1    {ports {inp inn out ib ibn vdd vss} tilings {nsink pml pcas ncas pair}}
        ota_wr_wide  {ports {inp inn out ib ibn vdd vss} tilings {nsink pml pcas ncas wpa wpb}}
        ota_wr_plain {ports {inp inn out ib ibn io vdd vss}
                      tilings {plain_nsink plain_p plain_ncas plain_pair plain_cc}}
    }
}

# Tilings, slot by slot as blocks/ota_wr/ota_wr.spice lists their devices.
proc ota_wr::plans {} {
    # P mirror lower devices, every cell
    dict set p pml [tiles::plan p ml {{D 0 1 D}} \
        {{pc pc vdd vdd} {pe pc vdd vdd}} vdd {pc pe vdd}]

    # P mirror cascodes
    dict set p pcas [tiles::plan p cp {{D 0 1 D}} \
        {{ya ya pc vdd} {out ya pe vdd}} vdd {ya out pc pe vdd}]

    # input pair
    dict set p pair [tiles::plan p ml {{D 0 1 D}} \
        {{fa inp ib ib} {fb inn ib ib}} ib {inp inn fa fb ib}]

    # N sinks and their diode
    dict set p nsink [tiles::plan n nl {{D 0 1 2 D}} \
        {{fa ibn vss vss} {ibn ibn vss vss} {fb ibn vss vss}} vss {ibn fa fb vss}]

    # N cascodes
    dict set p ncas [tiles::plan n cn {{D 0 1 D}} \
        {{ya ibn fa vss} {out ibn fb vss}} vss {ibn ya out fa fb vss}]

    # ota_wr_wide: each input device in the n-well of its input
    dict set p wpa [tiles::plan p ml {{D 0 D}} {{fa fa ib inp}} inp {inp fa ib}]
    dict set p wpb [tiles::plan p ml {{D 0 D}} {{fb fa ib inn}} inn {inn fb fa ib}]

    # ota_wr_plain: the P mirror, its cascodes and the output device in one row of cp units, the
    # exchanged pair of cp units, the sinks with the output sink, and the cascodes onto the first
    # stage's output o1. Small P units keep the mirror's and the fold nodes' poles above the
    # unity-gain frequency (doc/ota_wr.md, The plain-output cell).
    dict set p plain_p [tiles::plan p cp {{D 0 1 2 3 4 D}} \
        {{pc pc vdd vdd} {pe pc vdd vdd} {ya ya pc vdd} {o1 ya pe vdd} {out o1 vdd vdd}} \
        vdd {pc pe ya o1 out vdd}]
    dict set p plain_pair [tiles::plan p cp {{D 0 1 D}} \
        {{fa inn ib ib} {fb inp ib ib}} ib {inp inn fa fb ib}]
    dict set p plain_nsink [tiles::plan n nl {{D 0 1 2 3 4 D}} \
        {{fa ibn vss vss} {ibn ibn vss vss} {fb ibn vss vss} {io io vss vss} {out io vss vss}} \
        vss {ibn io fa fb out vss}]
    dict set p plain_ncas [tiles::plan n cn {{D 0 1 D}} \
        {{ya ibn fa vss} {o1 ibn fb vss}} vss {ibn ya o1 fa fb vss}]
    return $p
}

# The netlist line of ota_wr_plain's C_c
proc ota_wr::cc_line {} {
    variable CC_SIDE
    return [format "XC1 out fb cap_cmim w=%gu l=%gu m=1" $CC_SIDE $CC_SIDE]
}

# The compensation capacitor of ota_wr_plain as a tiling of its own: one cap_cmim of CC_SIDE,
# twice a unit's area (303 fF), whose plates drop onto Metal3 tracks under the plate, as in a
# capacitor array: the bottom plate (fb) from its tab, the top plate (out) from a TopMetal1 tongue
# onto a Metal5 island below the plate. It matches nothing, so it is one capacitor rather than
# two units, which would need a dummy ring. The block's router reaches the tracks like a tiling's.
proc ota_wr::draw_cc {cell} {
    variable CC_SIDE
    variable ::tiles::CAP_MARGIN
    tiles::new_cell $cell
    tiles::draw_cap_unit 0 0 $CC_SIDE
    set right [expr {$CC_SIDE + $CAP_MARGIN}]
    set y_bot 0.6
    set y_top 1.2

    # the plates onto their tracks
    set vias [tiles::cap_single_plates $y_bot $y_top]

    # tracks under the plate, and their labels
    set tracks {}
    set index 1
    foreach n {fb out} y [list $y_bot $y_top] {
        tiles::rect m3 -0.6 [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        lappend tracks [list $n m3 -0.600 [tiles::snap [expr {$y - 0.13}]] [tiles::snap $right] [tiles::snap [expr {$y + 0.13}]]]
        tiles::port_label $n m3 [expr {$right - 0.4}] [expr {$y - 0.13}] $right [expr {$y + 0.13}] $index
        incr index
    }
    set bb [tiles::save_cell $cell]
    tiles::write_text [file join $tiles::build_dir spice $cell.spice] [join [list \
        "* $cell: written by blocks/ota_wr/ota_wr.tcl" ".subckt $cell fb out" \
        [cc_line] ".ends $cell"] \n]\n

    # the stubs' vias (cap_single_plates), which a block vertical must not land on
    return [dict create cell $cell bbox $bb ports {fb out} tracks $tracks spines {} vias $vias]
}

# Place a tiling as instance $name with its origin at (x, y) in the edit cell.
proc ota_wr::place {name tiling x y} {
    getcell [dict get $tiling cell] child 0 0 parent [tiles::snap $x] [tiles::snap $y]
    identify $name
    set r [dict create name $name tiling $tiling dx [tiles::snap $x] dy [tiles::snap $y]]
    lassign [dict get $tiling bbox] x0 y0 x1 y1
    dict set r bbox [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
    return $r
}

# Origin that puts a tiling's lower-left bbox corner at (x, y).
proc ota_wr::origin {tiling x y} {
    lassign [dict get $tiling bbox] x0 y0
    return [list [expr {$x - $x0}] [expr {$y - $y0}]]
}

# The tilings placed: the first, the long N sink row, at the bottom, and the others over it
# from the left, WELLGAP apart, so that wells of different nets (the pair's at the tail node,
# a wide cell's input wells) keep NW.b1.
proc ota_wr::floorplan {tiles names} {
    variable GAP
    variable WELLGAP
    set x 0
    set placed {}
    set first [lindex $names 0]
    foreach name $names {
        set tiling [dict get $tiles $name]
        if {$name eq $first} {
            set at [place $name $tiling {*}[origin $tiling 0 0]]
            set y [expr {[lindex [dict get $at bbox] 3] + $GAP}]
        } else {
            set at [place $name $tiling {*}[origin $tiling $x $y]]
            set x [expr {[lindex [dict get $at bbox] 2] + $WELLGAP}]
        }
        lappend placed $at
    }
    return $placed
}

# A placed tiling's tracks {net layer x0 y0 x1 y1} in the block's coordinates.
proc ota_wr::tracks_of {placed} {
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set out {}
    foreach t [dict get $placed tiling tracks] {
        lassign $t n layer x0 y0 x1 y1
        lappend out [list $n $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $out
}

# Keep-outs {x0 y0 x1 y1} of a placed tiling's spines for block verticals.
proc ota_wr::spine_blocks {placed} {
    variable KEEPOUT
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set out {}
    foreach s [dict get $placed tiling spines] {
        lassign $s n x0 y0 x1 y1
        lappend out [list [expr {$x0 + $dx - $KEEPOUT}] [expr {$y0 + $dy}] [expr {$x1 + $dx + $KEEPOUT}] [expr {$y1 + $dy}]]
    }
    return $out
}

# Keep-outs of the tiling's own vias on a track: source and drain vias on an m2 track,
# gate vias on an m3 track. A tap there would stack on them.
proc ota_wr::via_blocks {placed track} {
    lassign $track n layer x0 y0 x1 y1
    if {![dict exists $placed tiling unit]} {
        set dx [dict get $placed dx]
        set dy [dict get $placed dy]
        return [lmap v [dict get $placed tiling vias] {
            lassign $v vx0 vy0 vx1 vy1
            list [expr {$vx0 + $dx}] [expr {$vy0 + $dy}] [expr {$vx1 + $dx}] [expr {$vy1 + $dy}]
        }]
    }
    set g [tiles::unit_geom [dict get $placed tiling unit]]
    set columns [expr {$layer eq "m2" ? [list [dict get $g sx] [dict get $g dx]] : [list [dict get $g gx]]}]
    set out {}
    for {set i 0} {$i < [dict get $placed tiling slots]} {incr i} {
        foreach c $columns {
            set x [expr {[dict get $placed dx] + $i * [dict get $g pitch] + $c}]
            lappend out [list [expr {$x - 0.45}] $y0 [expr {$x + 0.45}] $y1]
        }
    }
    return $out
}

# The x range a tap may use on a track: clear of the spines and of both ends.
proc ota_wr::tap_range {placed track} {
    lassign $track n layer x0 y0 x1 y1
    return [list [expr {max($x0, [dict get $placed dx] - 0.35) + 0.50}] [expr {$x1 - 0.50}]]
}

# One track of net n in each placed tiling that has it, as {placed track} pairs. Of all
# choices, those whose ranges share an x come first, then the shortest in y.
proc ota_wr::taps_of {n placed} {
    set choices {{}}
    foreach inst $placed {
        if {$n ni [dict get $inst tiling ports]} { continue }
        set tracks [lmap t [tracks_of $inst] {expr {[lindex $t 0] eq $n ? $t : [continue]}}]
        set next {}
        foreach choice $choices {
            foreach t $tracks { lappend next [concat $choice [list [list $inst $t]]] }
        }
        set choices $next
    }
    set best {}
    foreach choice $choices {
        set ranges [lmap tap $choice {tap_range {*}$tap}]
        set lo [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 0}]]
        set hi [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 1}]]
        set ys [lmap tap $choice {lindex $tap 1 3}]
        set score [expr {($lo <= $hi ? 0 : 1000) + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        if {$best eq {} || $score < $best_score} {
            set best $choice
            set best_score $score
        }
    }
    return $best
}

# Nearest free x to target in [lo, hi] for a vertical from y0 to y1, or {} if none.
proc ota_wr::free_x {target lo hi y0 y1 blocked} {
    set best {}
    for {set x [expr {ceil($lo * 20) / 20.0}]} {$x <= $hi} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach b $blocked {
            lassign $b bx0 by0 bx1 by1
            if {$x > $bx0 && $x < $bx1 && $y1 >= $by0 && $y0 <= $by1} { set ok 0; break }
        }
        if {$ok && ($best eq {} || abs($x - $target) < abs($best - $target))} { set best $x }
    }
    return $best
}

# Via stack from a tiling's track up to an m4 pad at (x, y). The pads are 0.6 um
# long to give the 0.144 um2 of M3.d and M4.d.
proc ota_wr::via_stack {layer x y} {
    if {$layer eq "m2"} {
        tiles::rect v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
        tiles::rect m3 [expr {$x - 0.30}] [expr {$y - 0.15}] [expr {$x + 0.30}] [expr {$y + 0.15}]
    } else {
        tiles::rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    tiles::rect v3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    tiles::rect m4 [expr {$x - 0.15}] [expr {$y - 0.30}] [expr {$x + 0.15}] [expr {$y + 0.30}]
}

# A bus height near y, at least 1 um from every bus drawn so far.
proc ota_wr::bus_y {y buses} {
    for {set k 0} {1} {incr k} {
        foreach candidate [list [expr {$y + $k * 0.5}] [expr {$y - $k * 0.5}]] {
            set ok 1
            foreach b $buses { if {abs($candidate - $b) < 1.0} { set ok 0 } }
            if {$ok} { return [tiles::snap $candidate] }
        }
    }
}

# Route every net between the placed tilings: an m4 vertical from each tap and, where
# the taps share no x, an m5 bus joining the verticals. Labels the block's ports.
proc ota_wr::route {placed ports} {
    variable STEP
    set blocked {}
    foreach inst $placed { lappend blocked {*}[spine_blocks $inst] }
    set nets $ports
    foreach inst $placed {
        foreach p [dict get $inst tiling ports] { if {$p ni $nets} { lappend nets $p } }
    }

    set buses {}
    foreach n $nets {
        set taps [taps_of $n $placed]
        set ranges [lmap tap $taps {tap_range {*}$tap}]
        set ys [lmap tap $taps {expr {([lindex $tap 1 3] + [lindex $tap 1 5]) / 2.0}}]
        set lo [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 0}]]
        set hi [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 1}]]
        set target [expr {($lo + $hi) / 2.0}]
        set vias {}
        foreach tap $taps { lappend vias {*}[via_blocks {*}$tap] }

        # one vertical through every tap where their ranges overlap
        set columns {}
        if {$lo <= $hi} {
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            set x [free_x $target $lo $hi $y0 $y1 [concat $blocked $vias]]
            if {$x ne {}} {
                foreach y $ys { lappend columns [list $x $y $y0 $y1] }
            }
        }

        # otherwise a vertical for each tap, joined by an m5 bus at the taps' mean y
        if {$columns eq {}} {
            set ybus [bus_y [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}] $buses]
            foreach range $ranges y $ys {
                set y0 [expr {min($y, $ybus)}]
                set y1 [expr {max($y, $ybus)}]
                set x [free_x $target {*}$range $y0 $y1 [concat $blocked $vias]]
                if {$x eq {}} { error "ota_wr: no free column for net $n" }
                lappend columns [list $x $y $y0 $y1]
            }
            set xs [lmap c $columns {lindex $c 0}]
            tiles::rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ybus - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ybus + 0.15}]
            foreach x $xs {
                tiles::rect v4 [expr {$x - 0.10}] [expr {$ybus - 0.10}] [expr {$x + 0.10}] [expr {$ybus + 0.10}]
            }
            lappend buses $ybus
        }

        # taps and verticals
        foreach column $columns tap $taps {
            lassign $column x y y0 y1
            via_stack [lindex $tap 1 1] $x $y
            tiles::rect m4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
            lappend blocked [list [expr {$x - $STEP}] [expr {$y0 - 1.0}] [expr {$x + $STEP}] [expr {$y1 + 1.0}]]
        }

        # ports
        if {$n in $ports} {
            lassign [lindex $columns 0] x y
            tiles::port_label $n m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] \
                [expr {[lsearch $ports $n] + 1}]
        }
    }
}

# Draw the cells: every tiling once, then each OTA as a cell holding its own.
proc ota_wr::build {} {
    variable cells
    set tiles {}
    foreach {name plan} [plans] {
        set r [tiles::draw_plan ota_wr_$name $plan]
        dict set r unit [dict get $plan unit]
        dict set r slots [tcl::mathfunc::max {*}[lmap row [dict get $plan placement] {llength $row}]]
        dict set tiles $name $r
    }
    dict set tiles plain_cc [draw_cc ota_wr_plain_cc]
    set made [lmap {name r} $tiles {dict get $r cell}]
    dict for {cell spec} $cells {
        tiles::new_cell $cell
        route [floorplan $tiles [dict get $spec tilings]] [dict get $spec ports]
        set bb [tiles::save_cell $cell]
        lassign $bb x0 y0 x1 y1
        puts [format "ota_wr: %s %.2f x %.2f um, %.0f um2" $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
                  [expr {($x1 - $x0) * ($y1 - $y0)}]]
        lappend made $cell
    }
    return $made
}
