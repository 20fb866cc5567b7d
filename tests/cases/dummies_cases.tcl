# Layouts for tests/dummies.test (Magic Tcl, after lib/draw.tcl), saved into $tiles::build_dir/mag.

namespace eval cases {
    variable CAP 10.0      ;# MIM unit side
    variable CPITCH 15.0   ;# MIM unit pitch: the tie's TopMetal1 tab and the TM1.b space fit between units
}

# A tiling drawn from a placement that need not start and end with D (tiles::plan
# would refuse it). Devices: 0 input diode, 1 output, 2 an end device with its
# diffusions on the rail and its gate on in.
proc cases::row {cell placement} {
    tiles::draw_plan $cell [dict create type n unit ml placement $placement \
        nets {{in in vss vss} {out in vss vss} {vss in vss vss}} dummy vss ports {in out vss}]
}

# One N unit at x on a row at y = 0: a dummy (gate, diffusions and strap joined in
# metal1) or a live unit with its gate and diffusions left open.
proc cases::unit {x dummy} {
    set g [tiles::draw_unit n ml $x 0]
    if {$dummy} {
        tiles::tie_dummy ml $x 0
        set w [dict get $g w]
        set dx [dict get $g dx]
        tiles::rect m1 [expr {$x + $dx - 0.08}] [expr {$w - 0.10}] [expr {$x + $dx + 0.08}] [expr {$w + 0.81}]
    }
}

# A row of three live units between two dummies, the dummy on $side set $gap um from
# its live neighbour (one pitch in a tiling).
proc cases::gapped_row {cell side gap} {
    tiles::new_cell $cell
    set pitch [dict get [tiles::unit_geom ml] pitch]
    set steps [expr {$side eq "left" ? [list $gap $pitch $pitch $pitch] : [list $pitch $pitch $pitch $gap]}]
    set x 0.0
    unit $x 1
    foreach step $steps dummy {0 0 0 1} {
        set x [expr {$x + $step}]
        unit $x $dummy
    }
    tiles::save_cell $cell
}

# One MIM unit with its lower-left corner at (x, y): Metal5 bottom plate, mimcap with
# its contact, TopMetal1 top plate. A tied unit's plates meet through a TopVia1 on tabs
# to its right.
proc cases::cap_unit {x y tied} {
    variable CAP
    tiles::rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $CAP + 0.6}] [expr {$y + $CAP + 0.6}]
    tiles::rect mimcap $x $y [expr {$x + $CAP}] [expr {$y + $CAP}]
    tiles::rect m6 $x $y [expr {$x + $CAP}] [expr {$y + $CAP}]
    tiles::rect mimcc [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + $CAP - 0.6}] [expr {$y + $CAP - 0.6}]
    if {$tied ne "open"} {
        set ym [expr {$y + $CAP / 2.0}]
        tiles::rect m5 [expr {$x + $CAP + 0.6}] [expr {$ym - 1.0}] [expr {$x + $CAP + 2.6}] [expr {$ym + 1.0}]
        tiles::rect m6 [expr {$x + $CAP}] [expr {$ym - 1.0}] [expr {$x + $CAP + 2.6}] [expr {$ym + 1.0}]
        if {$tied} {
            tiles::rect via5 [expr {$x + $CAP + 1.6}] [expr {$ym - 0.4}] [expr {$x + $CAP + 2.4}] [expr {$ym + 0.4}]
        }
    }
}

# An array of ncol x nrow units: tied units on the border, live units inside.
# changes: "col,row" -> missing, live (tabs without their via) or {dx dy} (moved, um).
proc cases::cap_array {cell ncol nrow {changes {}}} {
    variable CPITCH
    tiles::new_cell $cell
    for {set row 0} {$row < $nrow} {incr row} {
        for {set col 0} {$col < $ncol} {incr col} {
            set border [expr {$row == 0 || $row == $nrow - 1 || $col == 0 || $col == $ncol - 1}]
            set tied [expr {$border ? 1 : "open"}]
            set x [expr {$col * $CPITCH}]
            set y [expr {$row * $CPITCH}]
            set change [expr {[dict exists $changes $col,$row] ? [dict get $changes $col,$row] : {}}]
            switch -- $change {
                missing { continue }
                live { set tied 0 }
                {} {}
                default {
                    set x [expr {$x + [lindex $change 0]}]
                    set y [expr {$y + [lindex $change 1]}]
                }
            }
            cap_unit $x $y $tied
        }
    }
    tiles::save_cell $cell
}

# A cell that places $child with its origin at (x, y) um.
proc cases::parent {cell child x y} {
    tiles::new_cell $cell
    getcell $child child 0 0 parent [tiles::snap $x] [tiles::snap $y]
    tiles::save_cell $cell
}

# Every case; returns the cell names.
proc cases::draw_all {} {
    variable CPITCH
    set pitch [dict get [tiles::unit_geom ml] pitch]
    set cases {}

    # rows
    tiles::mirror dm_clean n ml {1 4}
    row dm_noright {{D 1 1 0 1 1}}
    row dm_noleft {{1 1 0 1 1 D}}
    row dm_liveend {{D 1 1 0 1 1 2}}
    row dm_tworows {{D 1 0 1 D} {D 1 0 1}}
    # the right-hand dummy at 1.5 pitches from its neighbour, 0.005 um inside and past the break
    gapped_row dm_gap_inside right [expr {1.5 * $pitch - 0.005}]
    gapped_row dm_gap_past right [expr {1.5 * $pitch + 0.005}]
    gapped_row dm_gap_left_inside left [expr {1.5 * $pitch - 0.005}]
    gapped_row dm_gap_left_past left [expr {1.5 * $pitch + 0.005}]
    parent dm_parent dm_noright 10.0 20.0
    lappend cases dm_clean dm_noright dm_noleft dm_liveend dm_tworows dm_parent \
        dm_gap_inside dm_gap_past dm_gap_left_inside dm_gap_left_past

    # capacitor arrays, 4 x 4: a ring of 12 tied units round 4 live ones
    cap_array dm_cap_clean 4 4
    cap_array dm_cap_missing 4 4 {3,1 missing}
    cap_array dm_cap_live 4 4 {0,2 live}
    cap_array dm_cap_corner 4 4 {0,0 missing}
    # a border unit off the grid by one internal unit (0.005 um) and by two
    cap_array dm_cap_ongrid 4 4 {3,2 {0.005 0}}
    cap_array dm_cap_offgrid 4 4 {3,2 {0.010 0}}
    # the right-hand column moved out just past the break (1.5 pitches from its neighbour)
    set away [list [expr {0.5 * $CPITCH + 0.005}] 0]
    cap_array dm_cap_away 4 4 [list 3,0 $away 3,1 $away 3,2 $away 3,3 $away]
    lappend cases dm_cap_clean dm_cap_missing dm_cap_live dm_cap_corner dm_cap_ongrid \
        dm_cap_offgrid dm_cap_away
    return $cases
}
