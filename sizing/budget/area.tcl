# Area budget: each block's area from measured cells against its share, and the sum against row 6

namespace eval budget::area {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable fixture [file join $root sizing areas.fixture]
    variable generator sizing/fit/areas.tcl

    # Area shares in um2: architecture, section 3.3 (Blocks); ota_wr is a share an instance.
    variable shares {
        bias         5000
        photorec     1000
        gainamp_g    4000
        gainamp_1    4000
        phase_filter 9000
        lowpass      12000
        comparator   4500
        servo        6000
    }
    variable ota_share 2500
    # the specification's row 6, in um2
    variable spec_bound 60000

    # Blocks with no parts in the design file yet, taken at their share.
    variable not_drawn {comparator servo}

    # Blocks drawn whole, each its cell's area from the fixture.
    variable whole {bias bias photorec photorec_ntap}

    # Each drawn block's capacitor arrays: the capacitors of budget::design::capacitors that
    # share one array (architecture, section 3.3: the lowpass's unit caps in one dummy ring).
    variable arrays {
        gainamp_g    {{c1_gainamp_g c2_gainamp_g}}
        gainamp_1    {{c1_gainamp_1 c2_gainamp_1}}
        phase_filter {{c_pf}}
        lowpass      {{c_int1 c_int2}}
    }

    # The check's tolerance on a sample's computed over measured area: a factor of 2 is far
    # outside it, and one row of units of caparray_11 (a sixth of its height) is too.
    variable tolerance 0.1
}

source [file join $budget::area::root sizing fixture.tcl]
source [file join $budget::area::here design.tcl]
source [file join $budget::area::root lib place.tcl]
source [file join $budget::area::root lib cap.tcl]

# sizing/areas.fixture as cell -> {area_um2 A width_um W height_um H}. A missing file, a first
# line that does not name the generator, a garbled line, a cell given twice or an area that is
# not its width times its height fails.
proc budget::area::read_fixture {{path ""}} {
    variable fixture
    variable generator
    if {$path eq ""} { set path $fixture }
    set data [fixture::read $path $generator]
    set table {}
    set kit [dict get $data kit]
    foreach {number fields line} [dict get $data lines] {
        lassign $fields cell area width height
        if {[llength $fields] != 4 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]
                || ![string is double -strict $area] || ![string is double -strict $width]
                || ![string is double -strict $height]
                || !($area > 0) || !($width > 0) || !($height > 0)} {
            error "$path:$number: not CELL AREA_UM2 WIDTH_UM HEIGHT_UM: '[string trim $line]'"
        }
        if {[dict exists $table $cell]} {
            error "$path:$number: $cell twice"
        }
        if {abs($width * $height / $area - 1) > 1e-3} {
            error "$path:$number: area $area um2 of $cell is not $width x $height um"
        }
        dict set table $cell [dict create area_um2 $area width_um $width height_um $height]
    }
    if {$kit ne "ihp-sg13g2"} {
        error "$path: no kit line of ihp-sg13g2"
    }
    return $table
}

proc budget::area::cell {table name figure} {
    if {![dict exists $table $name]} {
        error "no measured cell $name in the area fixture"
    }
    dict get $table $name $figure
}

# Slots of an array of COUNTS, dummy ring included, as {rows columns}: the tiler's own
# arrangement (lib/place.tcl, tiles::cap_arrange).
proc budget::area::slots {counts} {
    set placement [tiles::cap_arrange $counts]
    list [llength $placement] [llength [lindex $placement 0]]
}

# Pitch and overhead of a capacitor array, measured on caparray_11 and caparray_14: the two
# differ by one column and two rows of units, so the pitch is the difference of their widths
# and half that of their heights, and the overhead what is left of each.
proc budget::area::cap_model {table} {
    lassign [slots {8 8}] rows11 cols11
    lassign [slots {2 8}] rows14 cols14
    set w11 [cell $table caparray_11 width_um]
    set h11 [cell $table caparray_11 height_um]
    set w14 [cell $table caparray_14 width_um]
    set h14 [cell $table caparray_14 height_um]
    set pitch_x [expr {($w14 - $w11) / ($cols14 - $cols11)}]
    set pitch_y [expr {($h11 - $h14) / ($rows11 - $rows14)}]
    if {!($pitch_x > 0) || !($pitch_y > 0)} {
        error "caparray_11 and caparray_14 give no positive pitch ($pitch_x, $pitch_y um)"
    }
    dict create pitch_x $pitch_x pitch_y $pitch_y \
        over_x [expr {$w11 - $cols11 * $pitch_x}] over_y [expr {$h11 - $rows11 * $pitch_y}]
}

# Area of an array of COUNTS units from the model
proc budget::area::cap_area {model counts} {
    lassign [slots $counts] rows cols
    dict with model {}
    expr {($cols * $pitch_x + $over_x) * ($rows * $pitch_y + $over_y)}
}

# The check: caparray_11's area from the tiler's pitch (lib/cap.tcl) and the overhead measured
# on caparray_14, over its measured area. Fails outside 1 +- tolerance.
proc budget::area::check_sample {table} {
    variable tolerance
    set pitch $tiles::CAP_PITCH
    lassign [slots {2 8}] rows14 cols14
    lassign [slots {8 8}] rows11 cols11
    set over_x [expr {[cell $table caparray_14 width_um] - $cols14 * $pitch}]
    set over_y [expr {[cell $table caparray_14 height_um] - $rows14 * $pitch}]
    set computed [expr {($cols11 * $pitch + $over_x) * ($rows11 * $pitch + $over_y)}]
    set measured [cell $table caparray_11 area_um2]
    set ratio [expr {$computed / $measured}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "caparray_11 computed %.1f um2 from the tiler's pitch %.2f um, measured %.1f um2: ratio %.3f outside 1 +- %.2f" \
            $computed $pitch $measured $ratio $tolerance]
    }
    dict create cell caparray_11 computed_um2 $computed measured_um2 $measured ratio $ratio \
        tolerance $tolerance pitch_um $pitch
}

# Each block's area in um2: block -> {figure source}. A drawn block is its OTA instances'
# measured cells and its capacitor arrays from the model; the others are taken at their share.
proc budget::area::blocks {{table ""} {capacitors ""}} {
    variable shares
    variable not_drawn
    variable whole
    variable arrays
    if {$table eq ""} { set table [read_fixture] }
    if {$capacitors eq ""} { set capacitors [budget::design::capacitors] }
    check_sample $table
    set model [cap_model $table]

    set out {}
    foreach block [dict keys $shares] {
        if {$block in $not_drawn} {
            dict set out $block [list [dict get $shares $block] \
                "no parts yet: at its share (architecture, section 3.3)"]
            continue
        }
        if {[dict exists $whole $block]} {
            set cellname [dict get $whole $block]
            dict set out $block [list [cell $table $cellname area_um2] "$cellname drawn; areas.fixture"]
            continue
        }
        set total 0.0
        set parts {}
        dict for {name wiring} $budget::design::otas {
            if {[dict get $wiring block] eq $block} {
                set cellname [dict get $wiring cell]
                set total [expr {$total + [cell $table $cellname area_um2]}]
                lappend parts "$name $cellname measured"
            }
        }
        foreach names [dict get $arrays $block] {
            set counts [lmap name $names { lindex [dict get $capacitors $name] 1 }]
            set total [expr {$total + [cap_area $model $counts]}]
            lappend parts "array of [join $counts :] units from the caparray pitch"
        }
        dict set out $block [list $total "[join $parts {, }]; areas.fixture, units.fixture"]
    }
    return $out
}

# The largest block of BLOCKS (block -> {figure source}); the first of equal areas wins.
proc budget::area::largest {blocks} {
    set best ""
    dict for {block value} $blocks {
        if {$best eq "" || [lindex $value 0] > [lindex $best 1]} {
            set best [list $block [lindex $value 0]]
        }
    }
    return $best
}

# Rows {budget item corner figure bound margin unit source}: one a block against its share
# (a block not drawn has margin 0, so it is never met), one for each OTA cell of the design
# file against the ota_wr share, and the sum against the specification's 60 000 um2.
proc budget::area::rows_of {blocks {table ""}} {
    variable shares
    variable spec_bound
    variable ota_share
    variable not_drawn
    set out {}
    set sum 0.0
    dict for {block value} $blocks {
        lassign $value figure source
        if {![string is double -strict $figure] || $figure < 0} {
            error "area of $block is not an area: '$figure'"
        }
        if {![dict exists $shares $block]} {
            error "no area share for block '$block'"
        }
        set bound [dict get $shares $block]
        set margin [expr {$block in $not_drawn ? 0.0 : $bound - $figure}]
        lappend out [list area [list $block share] - $figure $bound $margin um2 $source]
        set sum [expr {$sum + $figure}]
    }
    if {$table ne ""} {
        set cells [lsort -unique [lmap {name wiring} $budget::design::otas { dict get $wiring cell }]]
        foreach cellname $cells {
            set figure [cell $table $cellname area_um2]
            lappend out [list area [list $cellname ota_wr] - $figure $ota_share \
                [expr {$ota_share - $figure}] um2 "areas.fixture; architecture, section 3.3"]
        }
    }
    lappend out [list area {sum specification} - $sum $spec_bound [expr {$spec_bound - $sum}] um2 \
        "specification row 6, before rings and routing"]
    return $out
}

proc budget::area::rows {{path ""}} {
    set table [read_fixture $path]
    rows_of [blocks $table] $table
}

# The sum's row alone, failing with the figure reached when it is above 60 000 um2.
proc budget::area::check {blocks} {
    set sum [lindex [rows_of $blocks] end]
    if {[lindex $sum 5] < 0} {
        error [format "area budget does not close: %.0f um2 against the specification's %.0f um2, largest block %s" \
            [lindex $sum 3] [lindex $sum 4] [lindex [largest $blocks] 0]]
    }
    return $sum
}
