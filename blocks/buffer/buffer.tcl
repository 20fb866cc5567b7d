# buffer: layout of buffer_s1, two inverters (Magic Tcl, after lib/draw.tcl)

namespace eval buffer {
    variable WELLGAP 2.0    ;# from the N tiling to the P tiling's n-well (NW.b1 is 1.8)
    variable STEP 1.2       ;# least distance between verticals of different nets
    variable ports {in out vdd vss}
}

# Tilings, slot by slot as blocks/buffer/buffer.spice lists its devices.
proc buffer::plans {} {
    dict set p n [tiles::plan n cn {{D 0 1 D}} \
        {{mid in vss vss} {out mid vss vss}} vss {in mid out vss}]
    dict set p p [tiles::plan p cp {{D 0 1 D}} \
        {{mid in vdd vdd} {out mid vdd vdd}} vdd {in mid out vdd}]
    return $p
}

# x of the tiling's own vias on a track: sources and drains on m2, gates on m3.
proc buffer::via_columns {tiling layer} {
    set g [tiles::unit_geom [dict get $tiling unit]]
    set offsets [expr {$layer eq "m2" ? [list [dict get $g sx] [dict get $g dx]] : [list [dict get $g gx]]}]
    set out {}
    for {set i 0} {$i < [dict get $tiling slots]} {incr i} {
        foreach c $offsets { lappend out [expr {$i * [dict get $g pitch] + $c}] }
    }
    return $out
}

# A vertical's x on TRACK of each tiling: the first 0.05 um step from the left that keeps
# 0.45 um from every via of the tilings on those tracks and STEP from the verticals so far.
proc buffer::column {taps used} {
    variable STEP
    set lo -1e9
    set hi 1e9
    set vias {}
    foreach {tiling track} $taps {
        lassign $track n layer x0 y0 x1 y1
        set lo [expr {max($lo, max($x0, -0.35) + 0.50)}]
        set hi [expr {min($hi, $x1 - 0.50)}]
        lappend vias {*}[via_columns $tiling $layer]
    }
    for {set x [expr {ceil($lo * 20) / 20.0}]} {$x <= $hi} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach v $vias { if {abs($x - $v) < 0.45} { set free 0; break } }
        foreach u $used { if {abs($x - $u) < $STEP} { set free 0; break } }
        if {$free} { return $x }
    }
    error "buffer: no free column for net [lindex $taps 1 0]"
}

# Via stack from a track up to an m4 pad at (x, y), as ota_wr draws it.
proc buffer::via_stack {layer x y} {
    if {$layer eq "m2"} {
        tiles::rect v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
        tiles::rect m3 [expr {$x - 0.30}] [expr {$y - 0.15}] [expr {$x + 0.30}] [expr {$y + 0.15}]
    } else {
        tiles::rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    tiles::rect v3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    tiles::rect m4 [expr {$x - 0.15}] [expr {$y - 0.30}] [expr {$x + 0.15}] [expr {$y + 0.30}]
}

# The track of net n on layer in a tiling, shifted by dy.
proc buffer::track {tiling n layer dy} {
    foreach t [dict get $tiling tracks] {
        lassign $t net l x0 y0 x1 y1
        if {$net eq $n && $l eq $layer} {
            return [list $n $l $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
        }
    }
    error "buffer: no $layer track of $n in [dict get $tiling cell]"
}

# Draw the cell: the N tiling at the bottom, the P tiling over it with their left edges
# aligned, and an m4 vertical for each net they share.
proc buffer::build {} {
    variable WELLGAP
    variable ports
    set tiles {}
    foreach {name plan} [plans] {
        set r [tiles::draw_plan buffer_$name $plan]
        dict set r unit [dict get $plan unit]
        dict set r slots [llength [lindex [dict get $plan placement] 0]]
        dict set tiles $name $r
    }
    set made [lmap {name r} $tiles {dict get $r cell}]
    set cell buffer_s1
    tiles::new_cell $cell

    # placement
    set n [dict get $tiles n]
    set p [dict get $tiles p]
    lassign [dict get $n bbox] nx0 ny0 nx1 ny1
    lassign [dict get $p bbox] px0 py0
    set dy [tiles::snap [expr {$ny1 + $WELLGAP - $py0}]]
    getcell [dict get $n cell] child 0 0 parent 0 0
    identify xn
    getcell [dict get $p cell] child 0 0 parent 0 $dy
    identify xp

    # verticals
    set used {}
    foreach {net nlayer player} {in m3 m3 mid m3 m2 out m2 m2} {
        set taps [list $n [track $n $net $nlayer 0] $p [track $p $net $player $dy]]
        set x [column $taps $used]
        lappend used $x
        set ys {}
        foreach {tiling t} $taps {
            set y [expr {([lindex $t 3] + [lindex $t 5]) / 2.0}]
            via_stack [lindex $t 1] $x $y
            lappend ys $y
        }
        lassign $ys y0 y1
        tiles::rect m4 [expr {$x - 0.15}] [expr {$y0 - 0.30}] [expr {$x + 0.15}] [expr {$y1 + 0.30}]
        if {$net in $ports} {
            tiles::port_label $net m4 [expr {$x - 0.15}] [expr {$y0 - 0.30}] [expr {$x + 0.15}] [expr {$y0 + 0.30}] \
                [expr {[lsearch $ports $net] + 1}]
        }
    }

    # supplies, labelled again on the tilings' own pins
    foreach {net tiling shift} [list vss $n 0 vdd $p $dy] {
        lassign [dict get $tiling pins $net] layer x0 y0 x1 y1
        tiles::port_label $net $layer $x0 [expr {$y0 + $shift}] $x1 [expr {$y1 + $shift}] \
            [expr {[lsearch $ports $net] + 1}]
    }

    set bb [tiles::save_cell $cell]
    lassign $bb x0 y0 x1 y1
    puts [format "buffer: %s %.2f x %.2f um, %.0f um2" $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
              [expr {($x1 - $x0) * ($y1 - $y0)}]]
    lappend made $cell
    return $made
}
