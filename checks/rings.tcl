# checks/rings.tcl: guard rings of drawn cells, read from their .mag files (Magic Tcl)
#   magic -dnull -noconsole -rcfile <kit rc> checks/rings.tcl [-dir DIR] CELL|PATH.mag...

namespace eval rings {
    variable pitch 0.50        ;# most distance between neighbouring contacts along a ring (um)
    variable cut 0.16          ;# contact cut (Cnt.a) and the space between cuts (Cnt.b), um
    variable cut_space 0.18
    variable dir build/mag
    variable cells 0
    variable rings 0
    variable failures 0

    # tap diffusion, each family with its contact; families do not connect to each other
    variable families {
        ptap {psubstratepdiff psubstratepcontact}
        ptap {ptapdiff ptapdiffcont}
        ptap {hvpsubstratepdiff hvpsubstratepcontact}
        ptap {hvptapdiff hvptapdiffcont}
        ntap {nsubstratendiff nsubstratencontact}
        ntap {ntapdiff ntapdiffcont}
        ntap {hvnsubstratendiff hvnsubstratencontact}
        ntap {hvntapdiff hvntapdiffcont}
    }
    # types that hold Metal1
    variable metal1 {
        metal1 m2contact pcontact ndcontact pdcontact hvndcontact hvpdcontact
        psubstratepcontact ptapdiffcont hvpsubstratepcontact hvptapdiffcont
        nsubstratencontact ntapdiffcont hvnsubstratencontact hvntapdiffcont
    }
    # transistor channels
    variable devices {
        ntransistor ptransistor hvntransistor hvptransistor hvntransistoresd hvptransistoresd
    }
    variable sections {checkpaint labels properties end error_p error_s error_ps}
}

proc rings::say {text} {
    puts "rings: $text"
}

proc rings::fail {cell text} {
    variable failures
    incr failures
    say "FAIL $cell: $text"
}

# Internal units (0.005 um) to um, and a point or rectangle as text.
proc rings::um {v} {
    variable unit
    return [format %.3f [expr {$v * $unit}]]
}
proc rings::point {x y} {
    return "([um $x], [um $y])"
}
proc rings::box_text {r} {
    lassign $r x0 y0 x1 y1
    return "[point $x0 $y0]-[point $x1 $y1]"
}

# Read one .mag file. Returns a dict: uses (cell names), scale (internal units per file
# unit) and paint (type -> rectangles in internal units). Anything Magic would not
# write is an error naming the line, because Magic itself loads a garbled file silently
# as an empty cell.
proc rings::read_mag {path} {
    variable sections
    if {![file isfile $path]} {
        error "no layout file $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    lassign [tech lambda] num den
    set scale [expr {double($den) / $num}]
    set uses {}
    set paint {}
    set section {}
    set n 0
    set last {}
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} { continue }
        set last $line
        set w [regexp -all -inline {\S+} $line]
        set key [lindex $w 0]
        if {$n == 1} {
            if {$line ne "magic"} { error "line 1 of $path is not 'magic': not a Magic layout" }
            continue
        }
        if {$section eq "end"} { error "line $n of $path lies after '<< end >>'" }
        switch -- $key {
            tech {
                if {[lindex $w 1] ne [tech name]} {
                    error "$path is drawn for kit '[lindex $w 1]', not '[tech name]'"
                }
            }
            magscale {
                if {[llength $w] != 3 || ![whole [lrange $w 1 2] 1]} { error "line $n of $path: bad magscale" }
                set scale [expr {double($den) / $num * [lindex $w 1] / [lindex $w 2]}]
            }
            timestamp - port - string - use - box - transform - array {
                if {$key eq "use"} {
                    if {[llength $w] < 2} { error "line $n of $path: 'use' names no cell" }
                    lappend uses [lindex $w 1]
                }
                if {$key in {box transform} && ([llength $w] != ($key eq "box" ? 5 : 7) || ![whole [lrange $w 1 end]])} {
                    error "line $n of $path: bad $key"
                }
                if {$key eq "array" && ([llength $w] != 7 || ![whole [lrange $w 1 end]])} {
                    error "line $n of $path: bad array"
                }
            }
            << {
                if {[llength $w] != 3 || [lindex $w 2] ne ">>"} { error "line $n of $path: bad section line" }
                set section [lindex $w 1]
                if {$section ni $sections && [tech layers $section] eq ""} {
                    error "line $n of $path: '$section' is no layer of [tech name]"
                }
            }
            rect {
                if {$section in {"" labels properties end}} { error "line $n of $path: a rect outside a layer" }
                if {[llength $w] != 5 || ![whole [lrange $w 1 4]]} { error "line $n of $path: bad rect" }
                lassign [lrange $w 1 4] x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} { error "line $n of $path: rect with no area" }
                if {$section ne "checkpaint"} {
                    dict lappend paint [tech layers $section] [lrange $w 1 4]
                }
            }
            rlabel - flabel - label {
                set at [expr {[lindex $w 2] eq "s" ? 3 : 2}]
                if {[llength $w] < $at + 5 || ![whole [lrange $w $at [expr {$at + 3}]]]} {
                    error "line $n of $path: bad label"
                }
            }
            tri {
                error "line $n of $path: non-Manhattan shapes are not read"
            }
            default {
                error "line $n of $path: '$key' is not Magic's"
            }
        }
    }
    if {$last ne "<< end >>"} {
        error "$path does not end with '<< end >>': cut short"
    }

    # file units to internal units
    set out {}
    dict for {type rects} $paint {
        foreach r $rects {
            set ri {}
            foreach v $r {
                set s [expr {$v * $scale}]
                if {$s != round($s)} { error "$path: coordinate $v is off the internal grid" }
                lappend ri [expr {round($s)}]
            }
            dict lappend out $type $ri
        }
    }
    return [dict create uses $uses scale $scale paint $out]
}

proc rings::whole {values {least {}}} {
    foreach v $values {
        if {![string is integer -strict $v]} { return 0 }
        if {$least ne {} && $v < $least} { return 0 }
    }
    return 1
}

# Every file of a cell's hierarchy must be readable, each subcell in the same folder.
proc rings::read_tree {dir cell {seen {}}} {
    set m [read_mag [file join $dir $cell.mag]]
    lappend seen $cell
    foreach sub [lsort -unique [dict get $m uses]] {
        if {$sub in $seen} { continue }
        if {![file isfile [file join $dir $sub.mag]]} {
            error "uses unknown cell '$sub': no file [file join $dir $sub.mag]"
        }
        set seen [read_tree $dir $sub $seen]
    }
    return $seen
}

# The cell's paint, flattened by Magic (so that paint rules apply across the hierarchy as
# in the GDS), saved to a scratch folder and read back.
proc rings::flat_paint {dir cell scratch} {
    variable cells
    set flat rings_flat_$cells
    load [file join $dir $cell] -silent
    flatten -nolabels $flat
    load $flat -silent
    set top [pwd]
    cd $scratch
    set failed [catch {save $flat} err]
    cd $top
    if {$failed} { error $err }
    return [dict get [read_mag [file join $scratch $flat.mag]] paint]
}

# Connected groups of rectangles {x0 y0 x1 y1}: rectangles that overlap or share an edge
# of some length join; touching at a corner does not. Returns lists of indices.
proc rings::groups {rects} {
    set bin 400
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    set i 0
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        for {set bx [expr {$x0 / $bin}]} {$bx <= $x1 / $bin} {incr bx} {
            for {set by [expr {$y0 / $bin}]} {$by <= $y1 / $bin} {incr by} {
                lappend bins($bx,$by) $i
            }
        }
        incr i
    }
    foreach key [array names bins] {
        set members $bins($key)
        set m [llength $members]
        for {set a 0} {$a < $m} {incr a} {
            set i [lindex $members $a]
            lassign [lindex $rects $i] ax0 ay0 ax1 ay1
            for {set b [expr {$a + 1}]} {$b < $m} {incr b} {
                set j [lindex $members $b]
                lassign [lindex $rects $j] bx0 by0 bx1 by1
                set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)} {
                    set ri [root up $i]
                    set rj [root up $j]
                    if {$ri != $rj} { set up($ri) $rj }
                }
            }
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} { dict lappend out [root up $i] $i }
    return [dict values $out]
}

proc rings::root {name i} {
    upvar 1 $name up
    while {$up($i) != $i} {
        set up($i) $up($up($i))
        set i $up($i)
    }
    return $i
}

proc rings::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Cover a compressed grid (the rectangles' own edges) of box with rectangles. Sets in the
# caller xs, ys and cover(i,j) for the cells that some rectangle covers.
proc rings::grid {box rects} {
    upvar 1 xs xs ys ys cover cover
    lassign $box bx0 by0 bx1 by1
    set xs [list $bx0 $bx1]
    set ys [list $by0 $by1]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lappend xs [expr {max($x0, $bx0)}] [expr {min($x1, $bx1)}]
        lappend ys [expr {max($y0, $by0)}] [expr {min($y1, $by1)}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set i 0
    foreach x $xs { set xi($x) $i; incr i }
    set j 0
    foreach y $ys { set yi($y) $j; incr j }
    array unset cover
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set x0 [expr {max($x0, $bx0)}]; set x1 [expr {min($x1, $bx1)}]
        set y0 [expr {max($y0, $by0)}]; set y1 [expr {min($y1, $by1)}]
        if {$x1 <= $x0 || $y1 <= $y0} { continue }
        for {set i $xi($x0)} {$i < $xi($x1)} {incr i} {
            for {set j $yi($y0)} {$j < $yi($y1)} {incr j} { set cover($i,$j) 1 }
        }
    }
}

# Uncovered cells of the grid in groups, each as {cells touches_border i0 j0 i1 j1}.
proc rings::open_cells {nx ny} {
    upvar 1 cover cover
    set out {}
    for {set i0 0} {$i0 < $nx} {incr i0} {
        for {set j0 0} {$j0 < $ny} {incr j0} {
            if {[info exists cover($i0,$j0)] || [info exists seen($i0,$j0)]} { continue }
            set seen($i0,$j0) 1
            set queue [list $i0 $j0]
            set count 0
            set border 0
            lassign [list $i0 $j0 $i0 $j0] a0 b0 a1 b1
            for {set k 0} {$k < [llength $queue]} {incr k 2} {
                set i [lindex $queue $k]
                set j [lindex $queue [expr {$k + 1}]]
                incr count
                if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} { set border 1 }
                set a0 [expr {min($a0, $i)}]; set a1 [expr {max($a1, $i)}]
                set b0 [expr {min($b0, $j)}]; set b1 [expr {max($b1, $j)}]
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set p [expr {$i + $di}]
                    set q [expr {$j + $dj}]
                    if {$p < 0 || $q < 0 || $p >= $nx || $q >= $ny} { continue }
                    if {[info exists cover($p,$q)] || [info exists seen($p,$q)]} { continue }
                    set seen($p,$q) 1
                    lappend queue $p $q
                }
            }
            lappend out [list $count $border $a0 $b0 $a1 $b1]
        }
    }
    return $out
}

# Stretches of a box's outline that no rectangle reaches, as {x0 y0 x1 y1} segments.
proc rings::bare_outline {box rects} {
    lassign $box X0 Y0 X1 Y1
    set out {}
    foreach {edge coord lo hi} [list y0 $Y0 $X0 $X1 y1 $Y1 $X0 $X1 x0 $X0 $Y0 $Y1 x1 $X1 $Y0 $Y1] {
        set spans {}
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            switch -- $edge {
                y0 { if {$y0 == $coord} { lappend spans [list $x0 $x1] } }
                y1 { if {$y1 == $coord} { lappend spans [list $x0 $x1] } }
                x0 { if {$x0 == $coord} { lappend spans [list $y0 $y1] } }
                x1 { if {$x1 == $coord} { lappend spans [list $y0 $y1] } }
            }
        }
        set at $lo
        foreach s [lsort -integer -index 0 $spans] {
            lassign $s a b
            if {$a > $at} { lappend out [segment $edge $coord $at $a] }
            set at [expr {max($at, $b)}]
        }
        if {$at < $hi} { lappend out [segment $edge $coord $at $hi] }
    }
    return $out
}

proc rings::segment {edge coord a b} {
    if {$edge in {y0 y1}} { return [list $a $coord $b $coord] }
    return [list $coord $a $coord $b]
}

# Parts of rectangle band that Metal1 leaves bare, merged row by row into rectangles.
proc rings::bare_strap {band metal} {
    set inside {}
    lassign $band bx0 by0 bx1 by1
    foreach r $metal {
        lassign $r x0 y0 x1 y1
        if {$x1 > $bx0 && $x0 < $bx1 && $y1 > $by0 && $y0 < $by1} { lappend inside $r }
    }
    grid $band $inside
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set rows {}
    for {set j 0} {$j < $ny} {incr j} {
        set i 0
        while {$i < $nx} {
            if {[info exists cover($i,$j)]} { incr i; continue }
            set i0 $i
            while {$i < $nx && ![info exists cover($i,$j)]} { incr i }
            lappend rows [list [lindex $xs $i0] [lindex $ys $j] [lindex $xs $i] [lindex $ys [expr {$j + 1}]]]
        }
    }
    # join runs of equal extent in neighbouring rows
    set out {}
    foreach r $rows {
        lassign $r x0 y0 x1 y1
        set k [lsearch -exact -index 4 $out "$x0 $x1 $y0"]
        if {$k >= 0} {
            lassign [lindex $out $k] a b c d
            lset out $k [list $a $b $c $y1 "$x0 $x1 $y1"]
        } else {
            lappend out [list $x0 $y0 $x1 $y1 "$x0 $x1 $y1"]
        }
    }
    return [lmap r $out {lrange $r 0 3}]
}

# Contact cuts that Magic makes of one contact area along its length: the centres of the
# first and last cut (equal for one cut), in doubled internal units; {} for an area too
# small for a cut.
proc rings::end_cuts {a b across} {
    variable cut
    variable cut_space
    variable unit
    set c [expr {round($cut / $unit)}]
    set s [expr {round($cut_space / $unit)}]
    if {$b - $a < $c || $across < $c} { return {} }
    set count [expr {($b - $a + $s) / ($c + $s)}]
    set margin [expr {($b - $a) - $count * $c - ($count - 1) * $s}]
    return [list [expr {2 * $a + $margin + $c}] [expr {2 * $b - $margin - $c}]]
}

# Check one ring: the tap group's rectangles and its contacts' rectangles (internal units).
# Returns the ring's inside {x0 y0 x1 y1} where it is one rectangular loop.
proc rings::check_ring {cell kind rects contacts metal} {
    variable pitch
    variable unit
    set box [bbox $rects]
    set name "$kind ring [box_text $box]"

    # closure
    grid $box $rects
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set holes {}
    set outside 0
    foreach g [open_cells $nx $ny] {
        if {[lindex $g 1]} { incr outside } else { lappend holes $g }
    }
    if {[llength $holes] == 0} {
        set gaps [bare_outline $box $rects]
        if {$gaps eq {}} {
            fail $cell "$kind ring [box_text $box] is open"
        }
        foreach s $gaps {
            lassign $s x0 y0 x1 y1
            fail $cell "$kind ring is open, no diffusion from [point $x0 $y0] to [point $x1 $y1]"
        }
        return {}
    }
    lassign [lindex $holes 0] count - i0 j0 i1 j1
    if {[llength $holes] > 1 || $outside || $count != ($i1 - $i0 + 1) * ($j1 - $j0 + 1)} {
        fail $cell "$name is not one rectangular loop: its strap and contacts are not measured"
        return {}
    }
    set hole [list [lindex $xs $i0] [lindex $ys $j0] [lindex $xs [expr {$i1 + 1}]] [lindex $ys [expr {$j1 + 1}]]]

    # strap over each side
    lassign $box X0 Y0 X1 Y1
    lassign $hole H0 K0 H1 K1
    set bands [list [list $X0 $Y0 $X1 $K0] [list $X0 $K1 $X1 $Y1] [list $X0 $K0 $H0 $K1] [list $H1 $K0 $X1 $K1]]
    set strap_ok 1
    foreach band $bands {
        foreach r [bare_strap $band $metal] {
            fail $cell "$name: no Metal1 strap over [box_text $r]"
            set strap_ok 0
        }
    }

    # contacts along the centre line, in doubled units from its lower-left corner
    set xl [expr {$X0 + $H0}]; set xr [expr {$H1 + $X1}]
    set yb [expr {$Y0 + $K0}]; set yt [expr {$K1 + $Y1}]
    set lx [expr {$xr - $xl}]; set ly [expr {$yt - $yb}]
    set around [expr {2 * ($lx + $ly)}]
    set at {}
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        set cx [expr {$x0 + $x1}]; set cy [expr {$y0 + $y1}]
        if {$cy < 2 * $K0 || $cy > 2 * $K1} {
            set ends [end_cuts $x0 $x1 [expr {$y1 - $y0}]]
            if {$ends eq {}} { continue }
            set ends [lmap e $ends {expr {min(max($e, $xl), $xr)}}]
            if {$cy < 2 * $K0} {
                set s [lmap e $ends {expr {$e - $xl}}]
            } else {
                set s [lreverse [lmap e $ends {expr {$lx + $ly + $xr - $e}}]]
            }
        } else {
            set ends [end_cuts $y0 $y1 [expr {$x1 - $x0}]]
            if {$ends eq {}} { continue }
            set ends [lmap e $ends {expr {min(max($e, $yb), $yt)}}]
            if {$cx > 2 * $H1} {
                set s [lmap e $ends {expr {$lx + $e - $yb}}]
            } else {
                set s [lreverse [lmap e $ends {expr {2 * $lx + $ly + $yt - $e}}]]
            }
        }
        lappend at [list {*}$s [list $cx $cy]]
    }
    set limit [expr {2 * round($pitch / $unit)}]
    set pitch_ok 1
    set at [lsort -integer -index 0 $at]
    if {[llength $at] == 0} {
        fail $cell "$name has no contact"
        return $hole
    }
    set prev [lindex $at end]
    set wrap $around
    foreach c $at {
        set gap [expr {[lindex $c 0] - [lindex $prev 1] + $wrap}]
        set wrap 0
        if {$gap > $limit} {
            lassign [lindex $prev 2] px py
            lassign [lindex $c 2] qx qy
            fail $cell "$name: contacts at [point [expr {$px / 2.0}] [expr {$py / 2.0}]] and\
                [point [expr {$qx / 2.0}] [expr {$qy / 2.0}]] lie [format %.3f [expr {$gap / 2.0 * $unit}]] um\
                apart along it, over [format %.3f $pitch]"
            set pitch_ok 0
        }
        set prev $c
    }
    if {$strap_ok && $pitch_ok} {
        say "ok $cell: $name closed, strap whole, [llength $at] contacts at most [format %.3f $pitch] um apart"
    }
    return $hole
}

# Check every ring of one cell. A name ending in _ptap or _ntap asks for a ring of that
# diffusion: the cell must hold one, no ring of the other, and every transistor must lie
# inside one of its rings.
proc rings::check_cell {dir cell scratch} {
    variable families
    variable metal1
    variable devices
    variable cells
    variable rings
    incr cells
    if {![regexp {^[A-Za-z0-9_.$-]+$} $cell]} {
        fail $cell "not a cell name"
        return
    }
    if {[catch {read_tree $dir $cell} err]} {
        fail $cell "cannot read its layout: $err"
        return
    }
    if {[catch {flat_paint $dir $cell $scratch} paint]} {
        fail $cell "cannot flatten its layout: $paint"
        return
    }
    set asks {}
    regexp {_(ptap|ntap)$} $cell - asks

    set metal {}
    dict for {type rects} $paint {
        if {$type in $metal1} { lappend metal {*}$rects }
    }
    set found {}
    set insides {}
    foreach {kind family} $families {
        set rects {}
        set is_contact {}
        foreach type $family {
            if {![dict exists $paint $type]} { continue }
            foreach r [dict get $paint $type] {
                lappend rects $r
                lappend is_contact [expr {$type eq [lindex $family 1]}]
            }
        }
        if {$rects eq {}} { continue }
        foreach g [groups $rects] {
            set mine [lmap i $g {lindex $rects $i}]
            # a plain rectangle is a row's tap, not a ring
            set area 0
            foreach r $mine { lassign $r x0 y0 x1 y1; incr area [expr {($x1 - $x0) * ($y1 - $y0)}] }
            lassign [bbox $mine] x0 y0 x1 y1
            if {$area == ($x1 - $x0) * ($y1 - $y0)} { continue }
            incr rings
            lappend found $kind
            set contacts {}
            foreach i $g { if {[lindex $is_contact $i]} { lappend contacts [lindex $rects $i] } }
            set joined {}
            foreach cg [groups $contacts] { lappend joined [bbox [lmap i $cg {lindex $contacts $i}]] }
            if {$asks ne {} && $kind ne $asks} {
                fail $cell "$kind ring [box_text [bbox $mine]], where the name asks for $asks"
                continue
            }
            set inside [check_ring $cell $kind $mine $joined $metal]
            if {$inside ne {}} { lappend insides $inside }
        }
    }

    # transistors outside the rings that the name asks for
    if {$asks ne {} && $insides ne {}} {
        set channels {}
        dict for {type rects} $paint {
            if {$type in $devices} { lappend channels {*}$rects }
        }
        foreach g [groups $channels] {
            lassign [bbox [lmap i $g {lindex $channels $i}]] x0 y0 x1 y1
            set in 0
            foreach r $insides {
                lassign $r a b c d
                if {$x0 >= $a && $y0 >= $b && $x1 <= $c && $y1 <= $d} { set in 1 }
            }
            if {!$in} {
                fail $cell "transistor [box_text [list $x0 $y0 $x1 $y1]] lies outside its $asks ring"
            }
        }
    }
    if {$asks ne {} && $asks ni $found} {
        set all {}
        dict for {type rects} $paint { lappend all {*}$rects }
        set where [expr {$all eq {} ? "in an empty cell" : "in [box_text [bbox $all]]"}]
        fail $cell "no $asks ring $where, where the name asks for one"
    } elseif {$found eq {}} {
        say "$cell: no guard ring"
    }
}

proc rings::main {arguments} {
    variable dir
    variable unit
    variable cells
    variable rings
    variable failures
    set unit [expr {round([cif scale out] * 1e6) / 1e6}]
    if {[lindex $arguments 0] eq "-dir"} {
        set dir [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {$arguments eq {}} {
        say "FAIL no cell given: checks/rings.tcl \[-dir DIR\] CELL|PATH.mag..."
        return 1
    }
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $tmp rings-[pid]]
    file mkdir $scratch
    foreach cell $arguments {
        set from $dir
        if {[file extension $cell] eq ".mag"} {
            set from [file dirname $cell]
            set cell [file rootname [file tail $cell]]
        }
        if {[catch {check_cell $from $cell $scratch} err]} {
            fail $cell "check stopped: $err"
        }
    }
    file delete -force $scratch
    say "[expr {$failures ? "FAIL" : "PASS"}], $cells cells, $rings rings, $failures failures"
    return [expr {$failures > 0}]
}

# arguments follow this script's name on Magic's command line
set rings::at [lsearch -exact [lmap a $argv {file normalize $a}] [file normalize [info script]]]
exit [rings::main [lrange $argv [expr {$rings::at + 1}] end]]
