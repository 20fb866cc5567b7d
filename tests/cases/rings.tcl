# Guard-ring layouts for tests/rings.test, painted by hand (Magic Tcl): rings_cases DIR
# writes each case to DIR/NAME.mag. The rings are 10.3 by 6.3 um at their outer edge,
# 0.30 um wide, with a contact on the centre line at each corner and every 0.50 um.

proc case_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc case_erase {layers x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layers
}

proc case_new {name} {
    load $name -silent
    select top cell
    catch {erase *}
    box values 0 0 0 0
    catch {delete}
}

# Saved from inside dir: a save to a path renames the cell to that path.
proc case_save {dir name} {
    set top [pwd]
    load $name -silent
    cd $dir
    save $name
    cd $top
}

# Centre-line contact positions {x y}: corners, then every 0.50 um along each side.
proc case_contacts {} {
    set out {}
    for {set i 0} {$i <= 20} {incr i} {
        foreach y {0.15 6.15} { lappend out [list [expr {0.15 + 0.5 * $i}] $y] }
    }
    for {set j 1} {$j < 12} {incr j} {
        foreach x {0.15 10.15} { lappend out [list $x [expr {0.15 + 0.5 * $j}]] }
    }
    return $out
}

# One ring; sides lists the sides to paint, contacts the cut centres.
proc case_ring {kind {sides {bottom top left right}} {contacts {}}} {
    if {$contacts eq {}} { set contacts [case_contacts] }
    set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set rects {bottom {0 0 10.3 0.3} top {0 6.0 10.3 6.3} left {0 0.3 0.3 6.0} right {10.0 0.3 10.3 6.0}}
    if {$kind eq "ntap"} {
        case_rect nwell -0.24 -0.24 10.54 0.54
        case_rect nwell -0.24 5.76 10.54 6.54
        case_rect nwell -0.24 0.54 0.54 5.76
        case_rect nwell 9.76 0.54 10.54 5.76
    }
    foreach side $sides {
        case_rect $diffusion {*}[dict get $rects $side]
        case_rect m1 {*}[dict get $rects $side]
    }
    foreach c $contacts {
        lassign $c x y
        if {($y < 0.3 && "bottom" ni $sides) || ($y > 6.0 && "top" ni $sides)} { continue }
        case_rect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    }
}

proc rings_cases {dir} {
    file mkdir $dir

    # clean rings, a row's tap bar and a transistor inside the ptap one
    case_new rc_clean_ptap
    case_ring ptap
    case_rect psd 2.0 2.0 8.0 2.3
    case_rect m1 2.0 2.07 8.0 2.23
    case_rect nmos 3.0 3.0 5.0 3.5
    case_save $dir rc_clean_ptap
    case_new rc_clean_ntap
    case_ring ntap
    case_save $dir rc_clean_ntap

    # one grid step missing across the top side, and across the left side
    case_new rc_gap_ptap
    case_ring ptap
    case_erase * 5.4 6.0 5.405 6.3
    case_save $dir rc_gap_ptap
    case_new rc_gapleft_ntap
    case_ring ntap
    case_erase nsd,m1 0.0 3.4 0.3 3.405
    case_save $dir rc_gapleft_ntap

    # the contact at (5.15, 0.15) one grid step to the right
    case_new rc_pitch_ptap
    set contacts [case_contacts]
    set k [lsearch -exact $contacts {5.15 0.15}]
    case_ring ptap {bottom top left right} [lreplace $contacts $k $k {5.155 0.15}]
    case_save $dir rc_pitch_ptap

    # a closed ntap ring where the name asks for ptap
    case_new rc_wrong_ptap
    case_ring ntap
    case_save $dir rc_wrong_ptap

    # a transistor inside the ring and one beyond its right side
    case_new rc_outside_ptap
    case_ring ptap
    case_rect nmos 3.0 3.0 5.0 3.5
    case_rect nmos 11.0 4.0 13.0 4.5
    case_save $dir rc_outside_ptap

    # Metal1 cut for 0.10 um between two contacts of the right side
    case_new rc_strap_ptap
    case_ring ptap
    case_erase m1 10.0 3.35 10.3 3.45
    case_save $dir rc_strap_ptap

    # a ring without its top side, in a cell that asks for no ring
    case_new rc_open
    case_ring ptap {bottom left right}
    case_save $dir rc_open

    # no ring: a tap bar alone, in a cell that asks for none and in one that asks for ptap
    foreach name {rc_bare rc_bare_ptap} {
        case_new $name
        case_rect psd 0 0 6.0 0.3
        case_rect m1 0 0.07 6.0 0.23
        case_save $dir $name
    }

    # the clean ptap ring as a subcell
    case_new rc_hier_ptap
    getcell rc_clean_ptap child 0 0 parent 2um 3um
    case_save $dir rc_hier_ptap
}
