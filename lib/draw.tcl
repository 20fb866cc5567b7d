# mudlark-tiles: drawing in Magic (load with the kit's ihp-sg13g2.magicrc).
# Leaf cells are painted by hand with box, paint and label; tilers paint units flat
# and route them; no kit PCell or device generator is used.
#
# A unit, its origin at the lower-left corner of its diffusion (um):
#
#   b   m1 strap over the tap (psd for n, nsd in the n-well for p), full cell width
#   g   m1 over the poly contact, above the diffusion
#   s | gate (l wide, w high) | d     m1 columns over the contacts
#   (t)  a second psd tap below the diffusion, full cell width, in an N unit whose
#        diffusion would otherwise reach farther than LU.b's 20 um from a tap (lg)
#
# The cell spans x from -MARGIN to 2*COL + l + MARGIN, so units abut at pitch
# 2*COL + l + 2*MARGIN with their straps and n-wells merged.

source [file join [file dirname [file normalize [info script]]] place.tcl]
source [file join $tiles::lib_dir spice.tcl]
source [file join $tiles::lib_dir cap.tcl]

namespace eval tiles {
    variable COL 0.38      ;# S/D column: 0.11 gate gap (Cnt.f), 0.16 contact, 0.11
    variable MARGIN 0.35   ;# half the space between units; n-well encloses pdiff by 0.35 (NW.c 0.31)
    variable TPITCH 0.60   ;# routing track pitch; tracks are 0.26 wide
    variable LU_B 20.0     ;# LU.b: most space from any part of N+Activ to a substrate tie
    variable build_dir build
}

# Snap to Magic's 0.005 um grid and paint one rectangle.
proc tiles::snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}
proc tiles::rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}
proc tiles::port_label {name layer x0 y0 x1 y1 index} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make $index
}

proc tiles::layers {type} {
    need_type $type
    if {$type eq "n"} {
        return {diff ndiff dc ndc tap psd tapc psc}
    }
    return {diff pdiff dc pdc tap nsd tapc nsc}
}

# Geometry of a unit, relative to its origin.
proc tiles::unit_geom {unit} {
    variable COL
    variable MARGIN
    set u [need_unit $unit]
    set w [dict get $u w]
    set l [dict get $u l]
    set wx [expr {2 * $COL + $l}]
    return [dict create w $w l $l wx $wx pitch [expr {$wx + 2 * $MARGIN}] \
                sx [expr {0.19}] dx [expr {$COL + $l + 0.19}] gx [expr {$COL + $l / 2.0}] \
                gy [expr {$w + 0.28}] top [expr {$w + 1.12}]]
}

# Whether an N unit needs the tap below its diffusion: the top tap lies 0.58 um above the
# diffusion, so its far edge is w + 0.58 from that tap.
proc tiles::bottom_tap {type unit} {
    variable LU_B
    set w [dict get [need_unit $unit] w]
    return [expr {$type eq "n" && $w + 0.58 > $LU_B}]
}

# Contact from a unit's bottom tap up into the m1 column at x, for a column on the body net.
proc tiles::bottom_tap_contact {x y} {
    rect psc [expr {$x - 0.08}] [expr {$y - 0.58}] [expr {$x + 0.08}] [expr {$y - 0.42}]
}

# Paint one unit at (x, y). No labels: the caller labels what is a port.
proc tiles::draw_unit {type unit x y} {
    variable COL
    variable MARGIN
    set L [layers $type]
    set g [unit_geom $unit]
    dict with g {}
    # diffusion and gate
    rect [dict get $L diff] $x $y [expr {$x + $wx}] [expr {$y + $w}]
    rect poly [expr {$x + $COL}] [expr {$y - 0.18}] [expr {$x + $COL + $l}] [expr {$y + $w + 0.43}]
    # source and drain columns, at least 0.60 long for M1.d (a narrow unit's reach below it)
    set ybottom [expr {min(0.02, $w - 0.62)}]
    foreach cx [list 0.0 [expr {$COL + $l}]] {
        rect m1 [expr {$x + $cx + 0.11}] [expr {$y + $ybottom}] [expr {$x + $cx + 0.27}] [expr {$y + $w - 0.02}]
        rect [dict get $L dc] [expr {$x + $cx + 0.11}] [expr {$y + 0.07}] [expr {$x + $cx + 0.27}] [expr {$y + $w - 0.07}]
    }
    # gate contact above the diffusion (Cnt.e: 0.20 from it)
    rect m1 [expr {$x + $COL + 0.02}] [expr {$y + $w + 0.20}] [expr {$x + $COL + $l - 0.02}] [expr {$y + $w + 0.36}]
    rect pc [expr {$x + $COL + 0.07}] [expr {$y + $w + 0.20}] [expr {$x + $COL + $l - 0.07}] [expr {$y + $w + 0.36}]
    # body tap and its strap (pSD.i/j: 0.58 from the channel)
    rect [dict get $L tap] [expr {$x - $MARGIN + 0.24}] [expr {$y + $w + 0.58}] [expr {$x + $wx + $MARGIN - 0.24}] [expr {$y + $w + 0.88}]
    rect m1 [expr {$x - $MARGIN}] [expr {$y + $w + 0.65}] [expr {$x + $wx + $MARGIN}] [expr {$y + $w + 0.81}]
    rect [dict get $L tapc] [expr {$x - $MARGIN + 0.31}] [expr {$y + $w + 0.65}] [expr {$x + $wx + $MARGIN - 0.31}] [expr {$y + $w + 0.81}]
    # bottom tap 0.35 below the diffusion, where the pSD that Magic writes 0.03 around it
    # stays 0.32 from the gate (pSD.j: 0.30); full width, so that the taps of a row join
    # into one strip; the caller contacts it
    if {[bottom_tap $type $unit]} {
        rect psd [expr {$x - $MARGIN}] [expr {$y - 0.65}] [expr {$x + $wx + $MARGIN}] [expr {$y - 0.35}]
    }
    if {$type eq "p"} {
        rect nwell [expr {$x - $MARGIN}] [expr {$y - 0.31}] [expr {$x + $wx + $MARGIN}] [expr {$y + $w + 1.12}]
    }
    return $g
}

# Tie a unit off as a dummy: gate, source and body strap joined in m1 (the drain
# is tied by the caller's routing, like the source).
proc tiles::tie_dummy {unit x y} {
    variable COL
    set g [unit_geom $unit]
    set w [dict get $g w]
    rect m1 [expr {$x + 0.11}] [expr {$y + $w - 0.10}] [expr {$x + 0.27}] [expr {$y + $w + 0.81}]
    rect m1 [expr {$x + 0.11}] [expr {$y + $w + 0.20}] [expr {$x + $COL + 0.10}] [expr {$y + $w + 0.36}]
}

proc tiles::new_cell {cell} {
    load $cell -silent
    select top cell
    catch {erase *}
    box values 0 0 0 0
    catch {delete}
}

proc tiles::save_cell {cell} {
    variable build_dir
    set top [pwd]
    set mag [file normalize [file join $build_dir mag]]
    set gds [file normalize [file join $build_dir gds]]
    file mkdir $mag $gds
    select top cell
    set bb [box values]
    cd $mag
    save $cell
    gds write [file join $gds $cell.gds]
    cd $top
    return $bb
}

# A leaf cell: one unit with its four ports on metal1. Writes its netlist.
proc tiles::leaf {type unit} {
    variable build_dir
    need_unit $unit $type
    set cell [expr {$type eq "n" ? "nmos_u_$unit" : "pmos_u_$unit"}]
    new_cell $cell
    set g [draw_unit $type $unit 0 0]
    dict with g {}
    # the bottom tap's strap, joined to the body strap by m1 along the left side
    if {[bottom_tap $type $unit]} {
        variable MARGIN
        rect m1 [expr {-$MARGIN}] -0.58 [expr {$wx + $MARGIN}] -0.42
        rect psc [expr {-$MARGIN + 0.07}] -0.58 [expr {$wx + $MARGIN - 0.07}] -0.42
        rect m1 [expr {-$MARGIN}] -0.58 [expr {-$MARGIN + 0.16}] [expr {$w + 0.81}]
    }
    port_label s m1 0.11 0.02 0.27 [expr {$w - 0.02}] 1
    port_label d m1 [expr {$dx - 0.08}] 0.02 [expr {$dx + 0.08}] [expr {$w - 0.02}] 2
    port_label g m1 [expr {$gx - 0.08}] [expr {$w + 0.20}] [expr {$gx + 0.08}] [expr {$w + 0.36}] 3
    port_label b m1 [expr {$gx - 0.08}] [expr {$w + 0.65}] [expr {$gx + 0.08}] [expr {$w + 0.81}] 4
    set bb [save_cell $cell]
    write_text [file join $build_dir spice $cell.spice] [leaf_netlist $cell $type $unit]
    return [dict create cell $cell bbox $bb ports {d g s b}]
}

# Via pads. v1 on an m1 column at (x, yt) onto an m2 track; v2 from an m2 stub onto
# an m3 track; v3 from an m3 track onto an m4 spine.
proc tiles::via1_down {x ytop yt} {
    rect m1 [expr {$x - 0.08}] [expr {$yt}] [expr {$x + 0.08}] $ytop
    rect m1 [expr {$x - 0.12}] [expr {$yt - 0.16}] [expr {$x + 0.12}] [expr {$yt + 0.16}]
    rect v1 [expr {$x - 0.10}] [expr {$yt - 0.10}] [expr {$x + 0.10}] [expr {$yt + 0.10}]
}

# Metal4 spines: one a net at x from spined, over the y of its tracks in spine_y.
# Returns each spine as {net x0 y0 x1 y1}.
proc tiles::draw_spines {spined spine_y} {
    set spines {}
    dict for {n xs} $spined {
        set ys [lsort -real [dict get $spine_y $n]]
        set y0 [expr {[lindex $ys 0] - 0.15}]
        set y1 [expr {[lindex $ys end] + 0.15}]
        rect m4 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
        lappend spines [list $n [snap [expr {$xs - 0.13}]] [snap $y0] [snap [expr {$xs + 0.13}]] [snap $y1]]
    }
    return $spines
}

# Draw a tiling plan (place.tcl) as cell $cell; write its netlist. Returns the cell's
# bbox and ports, and for a router its pins (port -> {layer x0 y0 x1 y1}, the labelled
# rectangle), tracks ({net layer x0 y0 x1 y1}) and spines ({net x0 y0 x1 y1}), in um.
proc tiles::draw_plan {cell plan} {
    variable MARGIN
    variable TPITCH
    variable build_dir
    set type [dict get $plan type]
    set unit [dict get $plan unit]
    set nets [dict get $plan nets]
    set dn [dict get $plan dummy]
    set g [unit_geom $unit]
    dict with g {}
    new_cell $cell

    # tracks: a list of {net layer y x0 x1}; spines join a net's tracks
    set tracks {}
    set y 0.0
    set nslots 0
    foreach row [dict get $plan placement] {
        set nslots [llength $row]
        # nets below (m2: sources and drains) and above (m3: gates) this row
        set below {}
        set above {}
        foreach s $row {
            if {$s eq "D"} {
                set d $dn; set sn $dn; set gn {}
            } else {
                lassign [lindex $nets $s] d gn sn
            }
            foreach n [list $d $sn] { if {$n ni $below} { lappend below $n } }
            if {$gn ne {} && $gn ni $above} { lappend above $gn }
        }
        set y [expr {$y + $TPITCH * [llength $below] + 0.30}]
        set x1 [expr {$nslots * $pitch - $MARGIN}]
        set k 0
        foreach n $below {
            set ytr($n,b) [expr {$y - $TPITCH * ($k + 1)}]
            lappend tracks [list $n m2 $ytr($n,b) [expr {-$MARGIN}] $x1]
            incr k
        }
        set k 0
        foreach n $above {
            set ytr($n,a) [expr {$y + $w + 1.50 + $TPITCH * $k}]
            lappend tracks [list $n m3 $ytr($n,a) [expr {-$MARGIN}] $x1]
            incr k
        }
        set i 0
        foreach s $row {
            set x [expr {$i * $pitch}]
            draw_unit $type $unit $x $y
            if {$s eq "D"} {
                tie_dummy $unit $x $y
                set d $dn; set sn $dn; set gn {}
            } else {
                lassign [lindex $nets $s] d gn sn
            }
            via1_down [expr {$x + $sx}] [expr {$y + 0.02}] $ytr($sn,b)
            via1_down [expr {$x + $dx}] [expr {$y + 0.02}] $ytr($d,b)
            # the row's bottom tap strip is contacted where a column is on the body net
            if {[bottom_tap $type $unit]} {
                if {$sn eq $dn} { bottom_tap_contact [expr {$x + $sx}] $y }
                if {$d eq $dn} { bottom_tap_contact [expr {$x + $dx}] $y }
            }
            if {$gn ne {}} {
                set xg [expr {$x + $gx}]
                set yg [expr {$y + $gy}]
                set ya $ytr($gn,a)
                rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.12}] [expr {$xg + 0.15}] [expr {$yg + 0.12}]
                rect m2 [expr {$xg - 0.13}] [expr {$yg - 0.15}] [expr {$xg + 0.13}] [expr {$ya + 0.15}]
                rect v1 [expr {$xg - 0.10}] [expr {$yg - 0.10}] [expr {$xg + 0.10}] [expr {$yg + 0.10}]
                rect v2 [expr {$xg - 0.10}] [expr {$ya - 0.10}] [expr {$xg + 0.10}] [expr {$ya + 0.10}]
            }
            incr i
        }
        set y [expr {$y + $w + 1.50 + $TPITCH * [llength $above] + 0.50}]
    }

    # a spine (m4, left of the rows) for every net with more than one track
    set spined {}
    set spine_y {}
    foreach t $tracks {
        set n [lindex $t 0]
        dict incr count $n
    }
    set k 0
    foreach n [dict keys $count] {
        if {[dict get $count $n] > 1} {
            dict set spined $n [expr {-$MARGIN - 1.0 - 0.8 * $k}]
            incr k
        }
    }
    set drawn {}
    foreach t $tracks {
        lassign $t n layer yt tx0 tx1
        if {[dict exists $spined $n]} {
            set xs [dict get $spined $n]
            if {$layer eq "m2"} {
                set tx0 [expr {$xs + 0.30}]
                rect m3 [expr {$xs - 0.15}] [expr {$yt - 0.13}] [expr {$xs + 0.65}] [expr {$yt + 0.13}]
                rect v2 [expr {$xs + 0.40}] [expr {$yt - 0.10}] [expr {$xs + 0.60}] [expr {$yt + 0.10}]
            } else {
                set tx0 [expr {$xs - 0.15}]
            }
            rect v3 [expr {$xs - 0.10}] [expr {$yt - 0.10}] [expr {$xs + 0.10}] [expr {$yt + 0.10}]
            dict lappend spine_y $n $yt
        }
        rect $layer $tx0 [expr {$yt - 0.13}] $tx1 [expr {$yt + 0.13}]
        lappend drawn [list $n $layer [snap $tx0] [snap [expr {$yt - 0.13}]] [snap $tx1] [snap [expr {$yt + 0.13}]]]
    }
    set spines [draw_spines $spined $spine_y]

    # port labels on the rightmost stretch of each port's first track
    set pins {}
    set index 1
    foreach p [dict get $plan ports] {
        foreach t $tracks {
            lassign $t n layer yt tx0 tx1
            if {$n eq $p} {
                set r [list [expr {$tx1 - 0.40}] [expr {$yt - 0.13}] $tx1 [expr {$yt + 0.13}]]
                port_label $p $layer {*}$r $index
                dict set pins $p [list $layer {*}[lmap v $r {snap $v}]]
                break
            }
        }
        incr index
    }
    set bb [save_cell $cell]
    write_text [file join $build_dir spice $cell.spice] [plan_netlist $cell $plan]
    return [dict create cell $cell bbox $bb ports [dict get $plan ports] pins $pins \
                tracks $drawn spines $spines]
}

proc tiles::mirror {cell type unit ratio {rows 1}} {
    return [draw_plan $cell [mirror_plan $type $unit $ratio $rows]]
}

proc tiles::cascode {cell type unit ratio {rows 1}} {
    return [draw_plan $cell [cascode_plan $type $unit $ratio $rows]]
}

proc tiles::ccpair {cell type unit n {rows 1}} {
    return [draw_plan $cell [ccpair_plan $type $unit $n $rows]]
}

# Paint a ring plan (place.tcl) into the edit cell and label its strap as a port.
proc tiles::draw_ring {plan index} {
    set type [dict get $plan type]
    set diffusion [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set half [expr {[dict get $plan cut] / 2.0}]
    dict for {side r} [dict get $plan well] {
        rect nwell {*}$r
    }
    dict for {side r} [dict get $plan sides] {
        rect $diffusion {*}$r
        rect m1 {*}$r
    }
    foreach c [dict get $plan contacts] {
        lassign $c x y
        rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # port label on the middle of the bottom side
    lassign [dict get $plan sides bottom] x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    set pin [list [expr {$xm - 0.20}] $y0 [expr {$xm + 0.20}] $y1]
    port_label [dict get $plan net] m1 {*}$pin $index
    return [list m1 {*}[lmap v $pin {snap $v}]]
}

# A guard ring alone around box {x0 y0 x1 y1} (um): TYPE ptap or ntap, options -pitch and
# -space (tiles::ring_plan). Its netlist holds only the port: the ring is a tie.
proc tiles::ring {cell type box args} {
    variable build_dir
    set plan [ring_plan $type $box {*}$args]
    set net [dict get $plan net]
    new_cell $cell
    set pin [draw_ring $plan 1]
    set bb [save_cell $cell]
    write_text [file join $build_dir spice $cell.spice] [ring_netlist $cell $plan {}]
    return [dict create cell $cell bbox $bb ports [list $net] pins [dict create $net $pin] ring $plan]
}

# Join the ring to a tiling's pin of its net on metal2: the pin's track goes on to the
# ring's right side and drops onto its strap. A ptap ring would also reach the tiling's
# vss through the substrate, but an n-well ring reaches nothing without it.
proc tiles::ring_tie {plan pin} {
    lassign $pin layer x0 y0 x1 y1
    if {$layer ne "m2"} {
        error "tiles: a ring joins a port on m2 only; its pin is on $layer"
    }
    lassign [dict get $plan sides right] rx0 - rx1
    set xc [expr {($rx0 + $rx1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    rect m2 $x0 $y0 $rx1 $y1
    rect v1 [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
}

# A tiling (what a tiler returns) placed as instance core, with a guard ring around its
# bbox. Its ports are labelled again in this cell on the same rectangles; the ring's net
# is the last port unless the tiling has it already, and then the ring is joined to it.
proc tiles::ring_around {cell type tiling args} {
    variable build_dir
    set plan [ring_plan $type [dict get $tiling bbox] {*}$args]
    set net [dict get $plan net]
    set inner [dict get $tiling cell]
    new_cell $cell

    # enclosed tiling
    getcell $inner child 0 0 parent 0 0
    identify core
    set ports [dict get $tiling ports]
    set pins {}
    set index 1
    foreach p $ports {
        lassign [dict get $tiling pins $p] layer x0 y0 x1 y1
        port_label $p $layer $x0 $y0 $x1 $y1 $index
        dict set pins $p [dict get $tiling pins $p]
        incr index
    }

    # guard ring
    set ring_index [expr {$net in $ports ? [lsearch $ports $net] + 1 : $index}]
    set pin [draw_ring $plan $ring_index]
    if {$net in $ports} {
        ring_tie $plan [dict get $pins $net]
    } else {
        lappend ports $net
        dict set pins $net $pin
    }
    set bb [save_cell $cell]
    set sub [read_text [file join $build_dir spice $inner.spice]]
    write_text [file join $build_dir spice $cell.spice] \
        [ring_netlist $cell $plan [list $inner [dict get $tiling ports] $sub]]
    return [dict create cell $cell bbox $bb ports $ports pins $pins ring $plan]
}
