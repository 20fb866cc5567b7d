# mudlark-tiles: the unit MIM capacitor and the capacitor array (sourced by draw.tcl).
#
# A unit, its origin at the lower-left corner of its MIM (um):
#
#   mimcap 10 x 10, the cap_cmim itself; Metal5 0.6 around it (MIM.c) is the bottom plate
#   mimcc 1.2 inside the MIM edge: the Vmim cuts, under a TopMetal1 pad 1.1 inside it
#   a Metal5 tab from the plate's lower edge, x 1.5 to 2.5, down to y = -2.0: the bottom
#   plate's strap, with a Via4 at (2.0, -1.65) in an array
#
# In an array the units sit on a square grid of CAP_PITCH, so the MIMs are 3.0 apart: room
# for a 1.8 um TopMetal1 strap 0.6 from either MIM (MIM.e) and for the tabs under a row.

namespace eval tiles {
    variable CAP_PITCH 13.0
    variable CAP_MARGIN 0.6    ;# Metal5 around the MIM (MIM.c)
    variable CAP_CUT 1.2       ;# mimcc inside the MIM
    variable CAP_PAD 1.1       ;# TopMetal1 pad inside the MIM
    variable CAP_STRAP 1.8     ;# TopMetal1 straps; TM1.a is 1.64
    variable CAP_TAB {1.5 2.5 -2.0}   ;# tab x0 x1, bottom y
}

# Paint one unit at (x, y): plate, MIM, Vmim, top-plate pad and bottom-plate tab. SIDE draws a
# capacitor of another size the same way, for one that matches nothing.
proc tiles::draw_cap_unit {x y {side ""}} {
    variable CAP_SIDE
    variable CAP_MARGIN
    variable CAP_CUT
    variable CAP_PAD
    variable CAP_TAB
    set s [expr {$side eq "" ? $CAP_SIDE : $side}]
    lassign $CAP_TAB tx0 tx1 ty
    # bottom plate and strap
    rect m5 [expr {$x - $CAP_MARGIN}] [expr {$y - $CAP_MARGIN}] [expr {$x + $s + $CAP_MARGIN}] [expr {$y + $s + $CAP_MARGIN}]
    rect m5 [expr {$x + $tx0}] [expr {$y + $ty}] [expr {$x + $tx1}] [expr {$y - $CAP_MARGIN}]
    # top plate
    rect m6 [expr {$x + $CAP_PAD}] [expr {$y + $CAP_PAD}] [expr {$x + $s - $CAP_PAD}] [expr {$y + $s - $CAP_PAD}]
    rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    rect mimcc [expr {$x + $CAP_CUT}] [expr {$y + $CAP_CUT}] [expr {$x + $s - $CAP_CUT}] [expr {$y + $s - $CAP_CUT}]
}

# Tie a unit's top plate to its own bottom plate: a TopVia1 on the tab under a TopMetal1
# tongue from the pad. This is what makes a unit a dummy.
proc tiles::tie_cap_dummy {x y} {
    variable CAP_PAD
    variable CAP_STRAP
    lassign [cap_tab_centre] cx
    rect m6 [expr {$x + $CAP_PAD}] [expr {$y - 1.67}] [expr {$x + $CAP_PAD + $CAP_STRAP}] [expr {$y + $CAP_PAD + 0.5}]
    rect v5 [expr {$x + $cx - 0.31}] [expr {$y - 1.35}] [expr {$x + $cx + 0.31}] [expr {$y - 0.73}]
}

# Centre of the tab's Via4, relative to the unit's origin.
proc tiles::cap_tab_centre {} {
    variable CAP_TAB
    lassign $CAP_TAB tx0 tx1
    return [list [expr {($tx0 + $tx1) / 2.0}] -1.65]
}

# The leaf: one unit, top plate port on TopMetal1, bottom plate port on its Metal5 tab.
proc tiles::cap_leaf {} {
    variable build_dir
    variable CAP_SIDE
    variable CAP_TAB
    set cell cmim_u
    new_cell $cell
    draw_cap_unit 0 0
    set c [expr {$CAP_SIDE / 2}]
    lassign $CAP_TAB tx0 tx1 ty
    port_label top m6 [expr {$c - 0.5}] [expr {$c - 0.5}] [expr {$c + 0.5}] [expr {$c + 0.5}] 1
    port_label bot m5 $tx0 $ty $tx1 [expr {$ty + 0.5}] 2
    set bb [save_cell $cell]
    write_text [file join $build_dir spice $cell.spice] [cap_leaf_netlist $cell]
    return [dict create cell $cell bbox $bb ports {top bot}]
}

# Array of units from tiles::caparray_plan, drawn as cell $cell; writes its netlist.
#
# Routing: every unit's tab drops a Via4 and a Metal4 stub to a Metal3 track of its net
# under its own row of plates, where the plates shield the tracks from the top plates.
# Rows are numbered from the bottom. A net with tracks in more than one row is joined by
# a Metal4 spine left of the array. The top plates of the capacitor units are one
# TopMetal1 mesh, which drops through a TopVia1 and a Via4 in the channel under the top
# dummy row to a track of its own under that row. Ports are labelled on the right-hand end
# of each net's lowest track.
proc tiles::draw_caparray {cell plan} {
    variable build_dir
    variable CAP_SIDE
    variable CAP_PITCH
    variable CAP_MARGIN
    variable CAP_PAD
    variable CAP_STRAP
    variable TPITCH
    set names [dict get $plan names]
    set top [dict get $plan top]
    set dn [dict get $plan dummy]
    set placement [dict get $plan placement]
    set P $CAP_PITCH
    set s $CAP_SIDE
    set nrows [llength $placement]
    set ncols [llength [lindex $placement 0]]
    set xright [expr {($ncols - 1) * $P + $s + $CAP_MARGIN}]
    set half [expr {$CAP_STRAP / 2}]
    set mid [expr {$s / 2}]
    lassign [cap_tab_centre] tx ty
    new_cell $cell

    # nets of each row: the dummy net first, then in slot order; the top net under the top row
    set rownets {}
    foreach row $placement {
        set nets [list $dn]
        foreach slot $row {
            set n [expr {$slot eq "D" ? $dn : [lindex $names $slot]}]
            if {$n ni $nets} { lappend nets $n }
        }
        lappend rownets $nets
    }
    lset rownets end [concat [lindex $rownets end] [list $top]]
    set r 0
    foreach nets $rownets {
        set k 0
        foreach n $nets {
            set ytr($r,$n) [expr {$r * $P + 0.6 + $TPITCH * $k}]
            dict lappend rows_of $n $r
            incr k
        }
        incr r
    }

    # units, their stubs and the dummies' ties
    set r 0
    foreach row $placement {
        set i 0
        foreach slot $row {
            set x [expr {$i * $P}]
            set y [expr {$r * $P}]
            draw_cap_unit $x $y
            if {$slot eq "D"} {
                tie_cap_dummy $x $y
                set n $dn
            } else {
                set n [lindex $names $slot]
            }
            cap_stub [expr {$x + $tx}] [expr {$y + $ty}] $ytr($r,$n)
            incr i
        }
        incr r
    }

    # top-plate mesh: every capacitor unit has a strap on each side, to its neighbour or,
    # beside a dummy, to the middle of the channel, so every unit has the same TopMetal1
    # over its own bottom plate's margin. The vertical straps sit 1 um right of centre, so
    # that they keep TM1.b (1.64 um) from the tongues of the dummies over the top row.
    set sx [expr {$mid + 1.0}]
    set reach [expr {($P - $s) / 2}]
    for {set r 1} {$r < $nrows - 1} {incr r} {
        for {set i 1} {$i < $ncols - 1} {incr i} {
            set x [expr {$i * $P}]
            set y [expr {$r * $P}]
            set x1 [expr {$i < $ncols - 2 ? $x + $P + $CAP_PAD : $x + $s + $reach}]
            rect m6 [expr {$x + $s - $CAP_PAD}] [expr {$y + $mid - $half}] $x1 [expr {$y + $mid + $half}]
            if {$i == 1} {
                rect m6 [expr {$x - $reach}] [expr {$y + $mid - $half}] [expr {$x + $CAP_PAD}] [expr {$y + $mid + $half}]
            }
            set y1 [expr {$r < $nrows - 2 ? $y + $P + $CAP_PAD : $y + $s + $reach}]
            rect m6 [expr {$x + $sx - $half}] [expr {$y + $s - $CAP_PAD}] [expr {$x + $sx + $half}] $y1
            if {$r == 1} {
                rect m6 [expr {$x + $sx - $half}] [expr {$y - $reach}] [expr {$x + $sx + $half}] [expr {$y + $CAP_PAD}]
            }
        }
    }

    # top-plate drop: one top strap reaches on into the channel under the top dummy row and
    # lands on a TopVia1. Its extra fringe goes to the unit under it, so that unit belongs
    # to the capacitor with the most units, nearest the middle column.
    set counts [dict get $plan counts]
    set most [lindex [lsort -integer -decreasing $counts] 0]
    set best {}
    set i 0
    foreach slot [lindex $placement end-1] {
        if {$slot ne "D" && [lindex $counts $slot] == $most} {
            set d [expr {abs(2 * $i - ($ncols - 1))}]
            if {$best eq {} || $d < [lindex $best 1]} { set best [list $i $d] }
        }
        incr i
    }
    set x [expr {[lindex $best 0] * $P}]
    set yt [expr {($nrows - 1) * $P}]
    set cx [expr {$x + $sx}]
    rect m6 [expr {$cx - $half}] [expr {$yt - $P + $s}] [expr {$cx + $half}] [expr {$yt - 0.65}]
    rect m5 [expr {$cx - 0.31}] [expr {$yt - 1.59}] [expr {$cx + 0.9}] [expr {$yt - 0.97}]
    rect v5 [expr {$cx - 0.31}] [expr {$yt - 1.59}] [expr {$cx + 0.31}] [expr {$yt - 0.97}]
    cap_stub [expr {$cx + 0.6}] [expr {$yt - 1.28}] $ytr([expr {$nrows - 1}],$top)

    # spines left of the array for nets with tracks in more than one row
    set spined {}
    set spine_y {}
    set k 0
    dict for {n rs} $rows_of {
        if {[llength $rs] > 1} {
            dict set spined $n [expr {-$CAP_MARGIN - 1.0 - 0.8 * $k}]
            incr k
        }
    }
    set drawn {}
    foreach key [lsort -dictionary [array names ytr]] {
        lassign [split $key ,] r n
        set y $ytr($key)
        set x0 [expr {-$CAP_MARGIN}]
        if {[dict exists $spined $n]} {
            set xs [dict get $spined $n]
            set x0 [expr {$xs - 0.15}]
            rect v3 [expr {$xs - 0.10}] [expr {$y - 0.10}] [expr {$xs + 0.10}] [expr {$y + 0.10}]
            dict lappend spine_y $n $y
        }
        rect m3 $x0 [expr {$y - 0.13}] $xright [expr {$y + 0.13}]
        lappend drawn [list $n m3 [snap $x0] [snap [expr {$y - 0.13}]] [snap $xright] [snap [expr {$y + 0.13}]]]
    }
    set spines [draw_spines $spined $spine_y]

    # port labels on the right-hand end of each port's lowest track
    set pins {}
    set index 1
    foreach p [dict get $plan ports] {
        set r [lindex [lsort -integer [dict get $rows_of $p]] 0]
        set y $ytr($r,$p)
        set box [list [expr {$xright - 0.40}] [expr {$y - 0.13}] $xright [expr {$y + 0.13}]]
        port_label $p m3 {*}$box $index
        dict set pins $p [list m3 {*}[lmap v $box {snap $v}]]
        incr index
    }
    set bb [save_cell $cell]
    write_text [file join $build_dir spice $cell.spice] [caparray_netlist $cell $plan]
    return [dict create cell $cell bbox $bb ports [dict get $plan ports] pins $pins \
                tracks $drawn spines $spines]
}

# The plates of one cap_cmim drawn at the origin, each dropped onto a Metal3 track under the
# plate: the bottom plate from its tab to the track at Y_BOT, the top plate from a TopMetal1
# tongue past the plate's edge onto a Metal5 island (TV1.d: 0.42) to the track at Y_TOP. Returns
# the two stubs' via regions {x0 y0 x1 y1}, which a block's vertical must not land on.
proc tiles::cap_single_plates {y_bot y_top} {
    lassign [cap_tab_centre] tx ty
    cap_stub $tx $ty $y_bot
    set cx 6.9
    set yi -2.6
    rect m6 [expr {$cx - 0.9}] [expr {$yi - 0.45}] [expr {$cx + 0.9}] 1.6
    rect m5 [expr {$cx - 0.31}] $yi [expr {$cx + 0.9}] [expr {$yi + 0.62}]
    rect v5 [expr {$cx - 0.31}] $yi [expr {$cx + 0.31}] [expr {$yi + 0.62}]
    cap_stub [expr {$cx + 0.6}] [expr {$yi + 0.31}] $y_top
    list [list [expr {$tx - 0.45}] $ty [expr {$tx + 0.45}] $y_bot] \
        [list [expr {$cx + 0.15}] $yi [expr {$cx + 1.05}] $y_top]
}

# Via4 at (x, y) on a Metal5 tab, Metal4 stub up to a Metal3 track at yt, Via3.
proc tiles::cap_stub {x y yt} {
    rect m4 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$yt + 0.23}]
    rect v4 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect v3 [expr {$x - 0.10}] [expr {$yt - 0.10}] [expr {$x + 0.10}] [expr {$yt + 0.10}]
}

proc tiles::caparray {cell names ratios args} {
    return [draw_caparray $cell [caparray_plan $names $ratios {*}$args]]
}
