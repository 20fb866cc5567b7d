# photorec: layout of the log receptor photorec_ntap (Magic Tcl, after lib/draw.tcl)

namespace eval photorec {
    variable WELLGAP 2.0    ;# between the N log row and the P tilings (NW.b1 is 1.8)
    variable KEEPOUT 0.50   ;# from a via stack's centre to a tiling's own via on the same track
    variable ports {ph ib vdd vss}
}

# Tilings, slot by slot as blocks/photorec/photorec.spice lists its devices.
proc photorec::plans {} {
    # log element
    dict set p log [tiles::plan n lg {{D 0 D}} {{vdd ib ph vss}} vss {ph ib vdd vss}]

    # gate bias diode
    dict set p bias [tiles::plan p cp {{D 0 D}} {{ib ib vdd vdd}} vdd {ib vdd}]

    # gate capacitors
    dict set p cap [tiles::plan p wi {{D 0 1 D}} {{vdd ib vdd vdd} {vdd ib vdd vdd}} vdd {ib vdd}]
    return $p
}

# The first track of net n on layer in a drawn tiling, as {x0 y0 x1 y1}.
proc photorec::track {tiling n layer} {
    foreach t [dict get $tiling tracks] {
        lassign $t net l x0 y0 x1 y1
        if {$net eq $n && $l eq $layer} { return [list $x0 $y0 $x1 $y1] }
    }
    error "photorec: [dict get $tiling cell] has no $layer track of $n"
}

# A rectangle moved by (dx, dy).
proc photorec::moved {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Place a tiling as instance name with its origin at (dx, dy) in the edit cell.
proc photorec::place {name tiling dx dy} {
    getcell [dict get $tiling cell] child 0 0 parent [tiles::snap $dx] [tiles::snap $dy]
    identify $name
    return [dict merge $tiling [dict create dx [tiles::snap $dx] dy [tiles::snap $dy]]]
}

# Via stack from an m2 track up to an m4 pad at (x, y), as in the OTA's routing.
proc photorec::via_stack {x y} {
    tiles::rect v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    tiles::rect m3 [expr {$x - 0.30}] [expr {$y - 0.15}] [expr {$x + 0.30}] [expr {$y + 0.15}]
    tiles::rect v3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    tiles::rect m4 [expr {$x - 0.15}] [expr {$y - 0.30}] [expr {$x + 0.15}] [expr {$y + 0.30}]
}

# x of the source and drain vias that a placed tiling drops onto its m2 tracks.
proc photorec::via_columns {placed} {
    set g [tiles::unit_geom [dict get $placed unit]]
    set out {}
    for {set i 0} {$i < [dict get $placed slots]} {incr i} {
        set x [expr {[dict get $placed dx] + $i * [dict get $g pitch]}]
        lappend out [expr {$x + [dict get $g sx]}] [expr {$x + [dict get $g dx]}]
    }
    return $out
}

# The tilings placed and joined. The log row stands at the left; the capacitors sit right of
# it with their vdd track level with the log row's, and the bias diode over the capacitors
# with its gate track level with the log element's gate track, so that one straight piece of
# metal joins each pair. The bias diode's gate spine drops onto the capacitors' gate track,
# and one metal4 vertical joins the capacitors' vdd track to the diode's.
proc photorec::floorplan {tiles} {
    variable WELLGAP
    variable KEEPOUT
    set log [dict get $tiles log]
    set bias [dict get $tiles bias]
    set cap [dict get $tiles cap]

    # log element
    set log [place log $log 0 0]

    # gate capacitors, vdd level with the log row's vdd
    set dy [expr {[lindex [track $log vdd m2] 1] - [lindex [track $cap vdd m2] 1]}]
    set dx [expr {[lindex [dict get $log bbox] 2] + $WELLGAP - [lindex [dict get $cap bbox] 0]}]
    set cap [place cap $cap $dx $dy]

    # gate bias diode, its spine over the capacitors' gate track
    set spine [lindex [dict get $bias spines] 0]
    set cap_gate [moved [track $cap ib m3] [dict get $cap dx] [dict get $cap dy]]
    set dx [expr {[lindex $cap_gate 0] + 0.30 - [lindex $spine 1]}]
    set dy [expr {[lindex [track $log ib m3] 1] - [lindex [track $bias ib m3] 1]}]
    set bias [place bias $bias $dx $dy]
    set cap_top [expr {[lindex [dict get $cap bbox] 3] + [dict get $cap dy]}]
    if {[lindex [dict get $bias bbox] 1] + [dict get $bias dy] < $cap_top + 0.30} {
        error "photorec: the bias diode's row overlaps the capacitors"
    }

    # vdd between the log row and the capacitors
    set a [track $log vdd m2]
    set b [moved [track $cap vdd m2] [dict get $cap dx] [dict get $cap dy]]
    tiles::rect m2 [lindex $a 2] [lindex $a 1] [lindex $b 0] [lindex $a 3]

    # gate between the log element and the bias diode
    set a [track $log ib m3]
    set b [moved [track $bias ib m3] [dict get $bias dx] [dict get $bias dy]]
    tiles::rect m3 [lindex $a 2] [lindex $a 1] [lindex $b 0] [lindex $a 3]

    # gate down the diode's spine onto the capacitors' gate track
    set xs [expr {([lindex $spine 1] + [lindex $spine 3]) / 2.0 + [dict get $bias dx]}]
    set yc [expr {([lindex $cap_gate 1] + [lindex $cap_gate 3]) / 2.0}]
    set ys [expr {[lindex $spine 2] + [dict get $bias dy]}]
    tiles::rect v3 [expr {$xs - 0.10}] [expr {$yc - 0.10}] [expr {$xs + 0.10}] [expr {$yc + 0.10}]
    tiles::rect m4 [expr {$xs - 0.13}] [expr {$yc - 0.15}] [expr {$xs + 0.13}] [expr {$ys + 0.15}]

    # vdd up from the capacitors to the bias diode: a metal4 vertical over a capacitor's gate,
    # clear of both tilings' own vias and of the spine
    set low [moved [track $cap vdd m2] [dict get $cap dx] [dict get $cap dy]]
    set high [moved [track $bias vdd m2] [dict get $bias dx] [dict get $bias dy]]
    set g [tiles::unit_geom [dict get $cap unit]]
    set vias [concat [via_columns $cap] [via_columns $bias] [list $xs]]
    set column {}
    for {set i 1} {$i < [dict get $cap slots] - 1} {incr i} {
        set x [expr {[dict get $cap dx] + $i * [dict get $g pitch] + [dict get $g gx]}]
        set clear [expr {$x > [lindex $high 0] + $KEEPOUT && $x < [lindex $high 2] - $KEEPOUT}]
        foreach v $vias { if {abs($x - $v) < $KEEPOUT + 0.30} { set clear 0 } }
        if {$clear} { set column $x; break }
    }
    if {$column eq {}} { error "photorec: no free column for vdd" }
    set y0 [expr {([lindex $low 1] + [lindex $low 3]) / 2.0}]
    set y1 [expr {([lindex $high 1] + [lindex $high 3]) / 2.0}]
    via_stack $column $y0
    via_stack $column $y1
    tiles::rect m4 [expr {$column - 0.15}] [expr {$y0 - 0.30}] \
        [expr {$column + 0.15}] [expr {$y1 + 0.30}]

    return [dict create log $log bias $bias cap $cap]
}

# The block's ports on the tilings' own pins: ph, ib and vss on the log row, vdd at the right
# end of the capacitors' vdd track, where the guard ring's tie runs on to the ring.
proc photorec::pins {placed} {
    variable ports
    set where {ph log ib log vdd cap vss log}
    set pins {}
    set index 1
    foreach p $ports {
        set inst [dict get $placed [dict get $where $p]]
        lassign [dict get $inst pins $p] layer x0 y0 x1 y1
        set rect [moved [list $x0 $y0 $x1 $y1] [dict get $inst dx] [dict get $inst dy]]
        set rect [lmap v $rect {tiles::snap $v}]
        tiles::port_label $p $layer {*}$rect $index
        dict set pins $p [list $layer {*}$rect]
        incr index
    }
    return $pins
}

# Netlist of the routed tilings, for tiles::ring_around; signoff's lvs reads the schematic.
proc photorec::core_netlist {cell placed} {
    variable ports
    set lines [list "* $cell: written by blocks/photorec/photorec.tcl from its tilings"]
    dict for {name inst} $placed {
        set path [file join $tiles::build_dir spice [dict get $inst cell].spice]
        lappend lines [string trimright [tiles::read_text $path]]
    }
    lappend lines ".subckt $cell $ports"
    dict for {name inst} $placed {
        lappend lines "X$name [dict get $inst ports] [dict get $inst cell]"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# Draw the cell: its tilings, the routed core, and photorec_ntap, the core in its n-well ring.
proc photorec::build {} {
    variable ports
    set tiles {}
    foreach {name plan} [plans] {
        set r [tiles::draw_plan photorec_$name $plan]
        dict set r unit [dict get $plan unit]
        set widths [lmap row [dict get $plan placement] {llength $row}]
        dict set r slots [tcl::mathfunc::max {*}$widths]
        dict set tiles $name $r
    }
    set made [lmap {name r} $tiles {dict get $r cell}]

    # routed core
    set core photorec_core
    tiles::new_cell $core
    set placed [floorplan $tiles]
    set pins [pins $placed]
    set bb [tiles::save_cell $core]
    tiles::write_text [file join $tiles::build_dir spice $core.spice] [core_netlist $core $placed]
    lappend made $core

    # guard ring
    set core [dict create cell $core bbox $bb ports $ports pins $pins]
    lassign [dict get [tiles::ring_around photorec_ntap ntap $core] bbox] x0 y0 x1 y1
    puts [format "photorec: photorec_ntap %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] \
              [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
    lappend made photorec_ntap
    return $made
}
