# bias: layout of the current reference and its outputs (Magic Tcl, after lib/draw.tcl)

namespace eval bias {
    variable GAP 2.0        ;# between tilings (NW.b1 is 1.8, and every P tiling's well is at vdd)
    variable REACH 8.0      ;# the capacitor's tracks right of its plate
    variable ports {ib ibn io iph vdd vss}

    # I_ref at ff_85 (bias_dc on the extracted cell), the unit in which the outputs are counted,
    # because the budget gives its currents at ff_85
    variable unit_current 13.25e-9

    # Every consumer's output in units of I_ref: a count of ml units on x (P, into the port) or
    # of nl units on y (N, out of it), and p/s for p strings of s units in series. The OTAs'
    # currents are named as in sizing/choice.tcl (its ib_, is_ and io_ entries); the
    # photoreceptor's, the comparator's tail and the servo's are stated here. The third column is
    # the drawn port that carries the output, "-" where it waits for the receiver.
    variable outputs {
        ib_gainamp_g 2/3  -
        ib_gainamp_1 2/3  -
        ib_int1      3/4  -
        ib_int2      3/4  -
        ib_gm1       7/2  -
        ib_gm2       16   -
        is_gainamp_g 4/3  -
        is_gainamp_1 4/3  -
        is_int1      3/4  -
        is_int2      3/4  -
        is_gm1       7/2  -
        is_gm2       16   -
        io_gainamp_g 5    -
        io_gainamp_1 5    -
        photorec     1    iph
        comparator   8    -
        servo        1    -
    }

    # the drawn samples of the other kinds, each one unit: ml units into ib, ibn and io
    variable samples {ib 1 ibn 1 io 1}

    # the consumers whose current is stated here, not in the choice
    variable stated {photorec comparator servo}

    # an output must lie within this fraction of the current the budget chose
    variable tolerance 0.1
}

# The units of an output, p or p/s, as a number; anything else fails.
proc bias::units {text} {
    if {![regexp {^([1-9][0-9]*)(?:/([1-9][0-9]*))?$} $text -> strings series]} {
        error "units '$text' are not p or p/s with whole p and s"
    }
    if {$series eq ""} { set series 1 }
    return [expr {double($strings) / $series}]
}

# The bias currents of a choice file (sizing/choice.tcl): its ib_, is_ and io_ entries as
# name -> amps. A missing file, one without the entries list, or a current that is no
# positive number in amps fails.
proc bias::choice_currents {path} {
    if {![file readable $path]} {
        error "no choice at $path"
    }
    namespace eval ::bias::read {}
    namespace eval ::bias::read [list source $path]
    if {![info exists ::bias::read::budget::choice::entries]} {
        namespace delete ::bias::read
        error "$path: no budget::choice entries"
    }
    set entries $::bias::read::budget::choice::entries
    namespace delete ::bias::read
    set out {}
    foreach {name value unit constraint} $entries {
        if {![regexp {^(ib|is|io)_} $name]} { continue }
        if {$unit ne "A" || ![string is double -strict $value] || !($value > 0)} {
            error "$path: $name is not a positive current in A: '$value $unit'"
        }
        dict set out $name $value
    }
    return $out
}

# Each choice current against the table: a line for each one the table lacks, each table line
# of an OTA that the choice lacks, and each output further than the tolerance from its choice.
proc bias::check_choice {path {outputs ""}} {
    variable unit_current
    variable tolerance
    variable stated
    if {$outputs eq ""} { set outputs $bias::outputs }
    set currents [choice_currents $path]
    set table {}
    set texts {}
    foreach {name units port} $outputs {
        dict set table $name [units $units]
        dict set texts $name $units
    }
    set out {}
    dict for {name amps} $currents {
        if {![dict exists $table $name]} {
            lappend out "$name: [format %.4g [expr {$amps * 1e9}]] nA in the choice, no output"
            continue
        }
        set drawn [expr {[dict get $table $name] * $unit_current}]
        if {abs($drawn / $amps - 1) > $tolerance} {
            lappend out [format "%s: %.4g nA in the choice, %.4g nA from %s units" $name \
                             [expr {$amps * 1e9}] [expr {$drawn * 1e9}] [dict get $texts $name]]
        }
    }
    dict for {name value} $table {
        if {$name ni $stated && ![dict exists $currents $name]} {
            lappend out "$name: an output, not in the choice"
        }
    }
    return $out
}

# Tilings, slot by slot as blocks/bias/bias.spice lists their devices.
proc bias::plans {} {
    # P pair and outputs
    dict set p pair [tiles::plan p ml {{D 0 1 2 3 4 5 6 7 D}} \
        {{y x r vdd} {y x r vdd} {ib x vdd vdd} {x x vdd vdd} {ibn x vdd vdd} {y x r vdd} {y x r vdd}
         {io x vdd vdd}} vdd {x y r ib ibn io vdd}]

    # triode device and its gate diode
    dict set p triode [tiles::plan p pl {{D 0 1 2 D}} \
        {{r gd vdd vdd} {gd gd vdd vdd} {r gd vdd vdd}} vdd {r gd vdd}]

    # N mirror and the photoreceptor's sink
    dict set p nmir [tiles::plan n nl {{D 0 1 2 3 D}} \
        {{xa y vss vss} {yb y vss vss} {gc y vss vss} {iph y vss vss}} vss {y xa yb gc iph vss}]

    # N cascodes
    dict set p ncas [tiles::plan n cn {{D 0 1 2 D}} \
        {{x y xa vss} {y y yb vss} {gd y gc vss}} vss {y x xa yb gd gc vss}]

    # start-up
    dict set p start [tiles::plan p cp {{D 0 1 D}} {{y z vdd vdd} {z x vdd vdd}} vdd {y z x vdd}]
    return $p
}

# The start-up capacitor as a tiling of its own: one cap_cmim unit, the bottom plate (vss) from
# its tab and the top plate (z) from a TopMetal1 tongue onto a Metal5 island below the plate,
# each dropped onto a Metal3 track under the plate. The tracks run on right of the plate, and
# only that stretch is offered to the router, so that no via stack or Metal5 bus of the block
# lands under the plate.
proc bias::draw_cap {cell} {
    variable REACH
    tiles::new_cell $cell
    tiles::draw_cap_unit 0 0
    set y_bot 0.6
    set y_top 1.2
    set x1 [expr {10.6 + $REACH}]

    # the plates onto their tracks
    tiles::cap_single_plates $y_bot $y_top

    # tracks, and the stretch right of the plate that the router may tap
    set tracks {}
    set index 1
    foreach n {vss z} y [list $y_bot $y_top] {
        tiles::rect m3 -0.6 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
        lappend tracks [list $n m3 11.600 [tiles::snap [expr {$y - 0.13}]] [tiles::snap $x1] \
                            [tiles::snap [expr {$y + 0.13}]]]
        tiles::port_label $n m3 [expr {$x1 - 0.4}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}] $index
        incr index
    }
    set bb [tiles::save_cell $cell]
    tiles::write_text [file join $tiles::build_dir spice $cell.spice] [join [list \
        "* $cell: written by blocks/bias/bias.tcl" ".subckt $cell vss z" \
        [tiles::cap_line C1 z vss] ".ends $cell"] \n]\n
    return [dict create cell $cell bbox $bb ports {vss z} tracks $tracks spines {} vias {}]
}

# The tilings placed: the long nl row at the bottom; over it, from the left, the capacitor,
# the pl row with the ml row over it, the cascodes and the start-up row. The capacitor stands
# at the left end, so that the Metal5 buses, which start at its tracks' right-hand stretch,
# never cross its plate.
proc bias::floorplan {tiles} {
    variable GAP
    set nmir [dict get $tiles nmir]
    set placed [list [ota_wr::place nmir $nmir {*}[ota_wr::origin $nmir 0 0]]]
    set y [expr {[lindex [dict get [lindex $placed 0] bbox] 3] + $GAP}]

    # capacitor
    set cap [ota_wr::place cap [dict get $tiles cap] {*}[ota_wr::origin [dict get $tiles cap] 0 $y]]
    lappend placed $cap
    set x [expr {[lindex [dict get $cap bbox] 2] + $GAP}]

    # triode row, and the pair over it
    set triode [ota_wr::place triode [dict get $tiles triode] {*}[ota_wr::origin [dict get $tiles triode] $x $y]]
    set y2 [expr {[lindex [dict get $triode bbox] 3] + $GAP}]
    set pair [ota_wr::place pair [dict get $tiles pair] {*}[ota_wr::origin [dict get $tiles pair] $x $y2]]
    lappend placed $triode $pair
    set x [expr {max([lindex [dict get $pair bbox] 2], [lindex [dict get $triode bbox] 2]) + $GAP}]

    # cascodes and start-up
    foreach name {ncas start} {
        set tiling [dict get $tiles $name]
        set at [ota_wr::place $name $tiling {*}[ota_wr::origin $tiling $x $y]]
        lappend placed $at
        set x [expr {[lindex [dict get $at bbox] 2] + $GAP}]
    }
    return $placed
}

# Draw the cells: every tiling once, then bias, the tilings placed and routed.
proc bias::build {} {
    variable ports
    set tiles {}
    foreach {name plan} [plans] {
        set r [tiles::draw_plan bias_$name $plan]
        dict set r unit [dict get $plan unit]
        dict set r slots [tcl::mathfunc::max {*}[lmap row [dict get $plan placement] {llength $row}]]
        dict set tiles $name $r
    }
    dict set tiles cap [draw_cap bias_cap]
    set made [lmap {name r} $tiles {dict get $r cell}]

    # routed block
    tiles::new_cell bias
    ota_wr::route [floorplan $tiles] $ports
    lassign [tiles::save_cell bias] x0 y0 x1 y1
    puts [format "bias: bias %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
              [expr {($x1 - $x0) * ($y1 - $y0)}]]
    lappend made bias
    return $made
}
