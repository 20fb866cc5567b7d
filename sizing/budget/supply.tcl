# Supply budget: each block's current at ff_85 against its share, and the sum against row 5

namespace eval budget::supply {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable fixture [file join $root sizing ota_supply.fixture]
    variable generator sizing/fit/ota_supply.tcl
    variable corner ff_85

    # Supply shares at ff_85 in nA: architecture, section 3.3 (Blocks). The photoreceptor
    # carries the photocurrent, which row 5 excludes.
    variable shares {
        bias         300
        gainamp_g    200
        gainamp_1    200
        phase_filter 450
        lowpass      150
        comparator   350
        servo        100
    }
    # the architecture's sum at ff_85 and the specification's row 5, in nA
    variable sum_bound 2700
    variable spec_bound 3000

    # Blocks whose current is not simulated yet and that the budget takes at their share.
    variable not_drawn {comparator servo}

    # The bias block's own supply from its rows (sizing/blocks.fixture). The currents it feeds
    # the OTAs are counted at the OTAs; the photoreceptor's gate bias I_b, which an nl output of
    # the bias block draws through the photoreceptor's P diode (photorec: N-MOS log receptor),
    # is counted here, in units of the bias block's I_ref.
    variable blocks_fixture [file join $root sizing blocks.fixture]
    variable photorec_units 1
}

source [file join $budget::supply::root sizing fixture.tcl]
source [file join $budget::supply::here design.tcl]

# sizing/ota_supply.fixture as cell -> list of {I_B I_S I_O idd} in amps, sorted by I_B. A
# missing file, a first line that does not name the generator, another kit or corner, a garbled
# line, a bias given twice or a ratio that is not idd over 3 I_S + 2 I_O fails.
proc budget::supply::read_fixture {{path ""}} {
    variable fixture
    variable generator
    variable corner
    if {$path eq ""} { set path $fixture }
    set data [fixture::read $path $generator]

    set table {}
    set kit [dict get $data kit]
    foreach {number fields line} [dict get $data lines] {
        lassign $fields cell at ib sink io idd ratio
        if {[llength $fields] != 7 || ![regexp {^[a-z][a-z0-9_]*$} $cell]
                || 0 in [lmap value [list $ib $sink $io $idd $ratio] { string is double -strict $value }]
                || !($ib > 0) || !($sink > 0) || $io < 0 || !($idd > 0)} {
            error "$path:$number: not CELL CORNER IB_NA IS_NA IO_NA IDD_NA RATIO: '[string trim $line]'"
        }
        if {$at ne $corner} {
            error "$path:$number: corner $at, not $corner"
        }
        if {abs($idd / (3 * $sink + 2 * $io) / $ratio - 1) > 1e-3} {
            error "$path:$number: ratio $ratio is not $idd nA over 3 x $sink nA + 2 x $io nA"
        }
        # the table holds amps, the line nA
        if {[dict exists $table $cell]} {
            foreach point [dict get $table $cell] {
                if {abs([lindex $point 0] * 1e9 - $ib) <= 1e-6 * $ib} {
                    error "$path:$number: $cell at $ib nA twice"
                }
            }
        }
        dict lappend table $cell [lmap value [list $ib $sink $io $idd] { expr {$value * 1e-9} }]
    }
    if {$kit ne "ihp-sg13g2"} {
        error "$path: no kit line of ihp-sg13g2"
    }
    dict for {cell points} $table {
        if {[llength $points] < 2} {
            error "$path: fewer than two biases of $cell"
        }
        dict set table $cell [lsort -real -index 0 $points]
    }
    return $table
}

# Supply current of CELL at I_B, I_S and I_O (amps): idd and the fixture's I_S and I_O linear in
# I_B between the two simulated biases around it. The fixture holds one I_S and one I_O at each
# I_B, so an instance whose I_S or I_O, where given, is not the fixture's there fails, as does a
# bias outside the simulated range, because the OTA's leakage at ff_85 makes the current over
# I_B grow below the least bias.
proc budget::supply::idd {table cell ib {sink ""} {io ""}} {
    if {![string is double -strict $ib] || !($ib > 0)} {
        error "I_B of $cell must be above 0, got $ib"
    }
    if {![dict exists $table $cell]} {
        error "no supply of $cell in the supply fixture"
    }
    set points [dict get $table $cell]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$ib < $low * (1 - 1e-9) || $ib > $high * (1 + 1e-9)} {
        error [format "I_B %.4g nA of %s is outside the simulated %.4g to %.4g nA" \
            [expr {$ib * 1e9}] $cell [expr {$low * 1e9}] [expr {$high * 1e9}]]
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 s0 o0 y0
        lassign $b x1 s1 o1 y1
        if {$ib <= $x1 * (1 + 1e-9)} {
            set fraction [expr {($ib - $x0) / ($x1 - $x0)}]
            foreach label {I_S I_O} given [list $sink $io] first [list $s0 $o0] last [list $s1 $o1] {
                set simulated [expr {$first + ($last - $first) * $fraction}]
                if {$given ne "" && abs($given - $simulated) > 1e-3 * max(abs($simulated), 1e-12)} {
                    error [format "%s %.4g nA of %s at I_B %.4g nA is not the simulated %.4g nA" \
                        $label [expr {$given * 1e9}] $cell [expr {$ib * 1e9}] [expr {$simulated * 1e9}]]
                }
            }
            return [expr {$y0 + ($y1 - $y0) * $fraction}]
        }
    }
}

# sizing/blocks.fixture as block -> figure -> {corner value}. A missing file, another generator,
# a garbled line or a figure given twice fails.
proc budget::supply::read_blocks {{path ""}} {
    variable blocks_fixture
    if {$path eq ""} { set path $blocks_fixture }
    set data [fixture::read $path sizing/fit/blocks.tcl]
    if {[dict get $data kit] ne "ihp-sg13g2"} {
        error "$path: no kit line of ihp-sg13g2"
    }
    set table {}
    foreach {number fields line} [dict get $data lines] {
        lassign $fields block figure corner value
        if {[llength $fields] != 4 || ![regexp {^[a-z][a-z0-9_]*$} $block]
                || ![regexp {^[a-z]+_[0-9]+$} $corner] || ![string is double -strict $value]} {
            error "$path:$number: not BLOCK FIGURE CORNER VALUE: '[string trim $line]'"
        }
        if {[dict exists $table $block $figure]} {
            error "$path:$number: $block $figure twice"
        }
        dict set table $block $figure [list $corner $value]
    }
    return $table
}

# The bias block's current in nA at the supply's corner: its own supply and the photoreceptor's
# I_b. Returns {figure source}; a fixture without the bias block's supply at that corner fails.
proc budget::supply::bias_block {{path ""}} {
    variable corner
    variable photorec_units
    set table [read_blocks $path]
    if {![dict exists $table bias supply_na]} {
        error "no supply_na of bias in the blocks fixture"
    }
    lassign [dict get $table bias supply_na] at own
    if {$at ne $corner} {
        error "the bias block's supply is at $at, not $corner"
    }
    if {!($own > 0)} {
        error "the bias block's supply is not above 0: $own"
    }
    set photorec [expr {$photorec_units * $budget::design::bias_unit * 1e9}]
    list [expr {$own + $photorec}] [format "bias's own %.1f nA and the photoreceptor's I_b of %s unit, %.2f nA; blocks.fixture" \
        $own $photorec_units $photorec]
}

# Each block's current in nA: block -> {figure source}. The OTA blocks sum their instances'
# simulated currents at their I_B and I_S; the blocks not drawn are taken at their share.
proc budget::supply::blocks {{currents ""} {path ""} {blocks_path ""}} {
    variable shares
    variable not_drawn
    if {$currents eq ""} { set currents [budget::design::currents] }
    set table [read_fixture $path]
    set otas $budget::design::otas

    set out {}
    foreach block [dict keys $shares] {
        if {$block in $not_drawn} {
            dict set out $block [list [dict get $shares $block] \
                "not drawn: at its share (architecture, section 3.3)"]
            continue
        }
        if {$block eq "bias"} {
            dict set out bias [bias_block $blocks_path]
            continue
        }
        set total 0.0
        set parts {}
        dict for {name wiring} $otas {
            if {[dict get $wiring block] ne $block} {
                continue
            }
            set cell [dict get $wiring cell]
            set ib [dict get $currents $name ib]
            set sink [dict get $currents $name is]
            set io [expr {[dict exists $currents $name io] ? [dict get $currents $name io] : ""}]
            set current [idd $table $cell $ib $sink $io]
            set total [expr {$total + $current}]
            lappend parts [format "%s %s at %.3g/%.3g nA" $name $cell [expr {$ib * 1e9}] [expr {$sink * 1e9}]]
        }
        if {$parts eq ""} {
            error "no OTA instance of block $block"
        }
        dict set out $block [list [expr {$total * 1e9}] "[join $parts {, }]; ota_supply.fixture, units.fixture"]
    }
    return $out
}

# Rows {budget item corner figure bound margin unit source} of BLOCKS (block -> {figure
# source}, nA): one a block against its share, then the sum against the architecture's 2.7 uA
# and the specification's 3 uA. A block not drawn has margin 0, so it is never met.
proc budget::supply::rows_of {blocks} {
    variable shares
    variable sum_bound
    variable spec_bound
    variable corner
    variable not_drawn
    set out {}
    set sum 0.0
    dict for {block value} $blocks {
        lassign $value figure source
        if {![string is double -strict $figure] || $figure < 0} {
            error "supply of $block is not a current: '$figure'"
        }
        if {![dict exists $shares $block]} {
            error "no supply share for block '$block'"
        }
        set bound [dict get $shares $block]
        set margin [expr {$block in $not_drawn ? 0.0 : $bound - $figure}]
        lappend out [list supply [list $block share] $corner $figure $bound $margin nA $source]
        set sum [expr {$sum + $figure}]
    }
    lappend out [list supply {sum architecture} $corner $sum $sum_bound [expr {$sum_bound - $sum}] nA \
        "architecture, section 3.3"]
    lappend out [list supply {sum specification} $corner $sum $spec_bound [expr {$spec_bound - $sum}] nA \
        "specification row 5"]
    return $out
}

proc budget::supply::rows {{currents ""} {path ""}} {
    rows_of [blocks $currents $path]
}

# The sum's rows alone, failing with the figure reached when it is above 2.7 uA.
proc budget::supply::check {blocks} {
    set rows [rows_of $blocks]
    set sum [lindex $rows end-1]
    if {[lindex $sum 5] < 0} {
        error [format "supply budget does not close: %.1f nA at ff_85 against %.0f nA" \
            [lindex $sum 3] [lindex $sum 4]]
    }
    return $rows
}
