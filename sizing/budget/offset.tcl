# Offset budget: |mean| + 3 sigma of the decision point d = pf_out - lp_out, referred to vph

# this part reads budget::swings's procs
if {![namespace exists ::budget::swings]} {
    source [file join [file dirname [file normalize [info script]]] swings.tcl]
}

# the instances' cells and currents come from the design file
if {![namespace exists ::budget::design]} {
    source [file join [file dirname [file normalize [info script]]] design.tcl]
}

namespace eval budget::offset {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Row 3 is measured at tt_0 and tt_85 (architecture, section 2); the fixture holds six corners.
    variable corners {tt_0 tt_85}
    variable all_corners {tt_0 tt_85 ff_0 ff_85 ss_0 ss_85}

    # Row 3's 5 mV (architecture, section 2) and the design's 3 mV (architecture, section 3.2,
    # Hysteresis width), both for |mean| + 3 sigma at vph.
    variable bounds {spec 5.0 target 3.0}

    # Gm2/Gm1 of 20 to 30 (architecture, section 3.3); the smaller |alpha| is kept.
    variable ratios {20 30}

    # G = 1, the baseline of architecture section 3.1 and the only G the swing budget admits.
    variable gain 1.0

    # Each filter instance's gain from its input to d at DC. Gm1 is a follower, so pf_out
    # carries its offset (architecture, section 3.1, table: pf_out at vref + offset of Gm1).
    # Gm2 drives C_pf's other plate, and C_pf blocks its DC (architecture, section 3: vn's DC
    # does not reach pf_out). The integrators are followers in cascade, so lp_out carries both
    # offsets and d takes them with the minus sign. Each instance's cell and currents are the
    # design file's.
    variable instances {
        gm1  {gain 1}
        gm2  {gain 0}
        int1 {gain -1}
        int2 {gain -1}
    }

    # The sigma row runs the offset bench at its own I_B = I_S = 20 nA (benches/ota_wr_offset.spice).
    variable check_bias 20e-9
    variable check_sink 20e-9
}

source [file join $budget::offset::root lib units.tcl]

# The drawn cell of an instance
proc budget::offset::cell_of {name} {
    dict get $budget::design::otas $name cell
}

# The matched devices of one folded ota_wr cell, from its netlist: the pair, the sinks and the P
# mirror's lower devices, each as {area UM2 type TYPE unit UNIT} for one side, the unit found by
# W and L in lib/units.tcl. Fails unless both sides of each part are drawn alike.
proc budget::offset::cell_areas {cell {netlist ""}} {
    variable root
    if {$netlist eq ""} { set netlist [file join $root blocks ota_wr ota_wr.spice] }
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set f [open $netlist]
    set text [read $f]
    close $f
    set body {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            incr found $inside
        } elseif {[string match .ends* $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "$netlist: no subckt $cell"
    }

    # device name pattern of each side
    set sides {pair_a {^XPA[0-9]*$} pair_b {^XPB[0-9]*$} sink_a {^XSA[0-9]*$} sink_b {^XSB[0-9]*$}
        mirror_in {^XM1$} mirror_out {^XM2$}}
    set area [dict map {side pattern} $sides { expr 0.0 }]
    set kind [dict map {side pattern} $sides { list }]
    foreach line $body {
        if {![regexp {^(X\S+)\s.*\ssg13_lv_([np])mos\M.*\mw=([0-9.]+)u\s+l=([0-9.]+)u} $line -> name type width length]} {
            continue
        }
        dict for {side pattern} $sides {
            if {![regexp $pattern $name]} {
                continue
            }
            set unit ""
            dict for {candidate spec} $tiles::units {
                if {[dict get $spec w] == $width && [dict get $spec l] == $length} {
                    set unit $candidate
                }
            }
            if {$unit eq ""} {
                error "$cell: $name is $width/$length um, no unit of lib/units.tcl"
            }
            if {[dict get $kind $side] ne "" && [dict get $kind $side] ne [list $type $unit]} {
                error "$cell: $side mixes units"
            }
            dict set kind $side [list $type $unit]
            dict set area $side [expr {[dict get $area $side] + $width * $length}]
        }
    }
    foreach side [dict keys $sides] {
        if {[dict get $area $side] <= 0} {
            error "$cell: no $side devices"
        }
    }
    foreach {a b} {pair_a pair_b sink_a sink_b mirror_in mirror_out} {
        if {[dict get $area $a] != [dict get $area $b] || [dict get $kind $a] ne [dict get $kind $b]} {
            error "$cell: $a is [dict get $area $a] um2 of [dict get $kind $a] but $b [dict get $area $b] um2 of [dict get $kind $b]"
        }
    }
    set out {}
    foreach {part side} {pair pair_a sink sink_a mirror mirror_in} {
        lassign [dict get $kind $side] type unit
        dict set out $part [dict create area [dict get $area $side] type $type unit $unit]
    }
    return $out
}

# sizing/ota_offsets.fixture: {systematic cell -> corner -> bias -> mV, sigma cell -> {corner
# bias samples mV}}. Every cell it names must hold a sigma and every corner, each at the same
# biases.
proc budget::offset::read_offsets {path} {
    variable all_corners

    set systematic {}
    set sigma {}
    foreach {number fields} [budget::swings::fixture_lines $path sizing/fit/ota_offsets.tcl] {
        set cell [lindex $fields 0]
        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            error "$path:$number: not a cell name: '$cell'"
        }
        if {[lindex $fields 1] eq "sigma"} {
            lassign $fields cell - corner bias samples value
            if {[llength $fields] != 6 || $corner ni $all_corners || [catch {amps $bias}]
                    || ![string is integer -strict $samples] || !($samples > 1)
                    || ![string is double -strict $value] || !($value > 0)} {
                error "$path:$number: not CELL sigma CORNER IBIAS SAMPLES SIGMA_MV: '[join $fields]'"
            }
            if {[dict exists $sigma $cell]} {
                error "$path:$number: sigma of $cell twice"
            }
            dict set sigma $cell [list $corner $bias $samples $value]
            continue
        }
        lassign $fields cell corner bias value
        if {[llength $fields] != 4 || $corner ni $all_corners || [catch {amps $bias}]
                || ![string is double -strict $value]} {
            error "$path:$number: not CELL CORNER IBIAS VOS_MV: '[join $fields]'"
        }
        if {[dict exists $systematic $cell $corner $bias]} {
            error "$path:$number: $cell $corner $bias twice"
        }
        dict set systematic $cell $corner $bias $value
    }
    foreach cell [lsort -unique [concat [dict keys $systematic] [dict keys $sigma]]] {
        if {![dict exists $systematic $cell]} {
            error "$path: no offset of $cell"
        }
        set biases {}
        dict for {corner values} [dict get $systematic $cell] {
            foreach bias [dict keys $values] {
                if {$bias ni $biases} { lappend biases $bias }
            }
        }
        set biases [lmap pair [lsort -real -index 0 [lmap bias $biases { list [amps $bias] $bias }]] {
            lindex $pair 1
        }]
        foreach corner $all_corners {
            foreach bias $biases {
                if {![dict exists $systematic $cell $corner $bias]} {
                    error "$path: no offset of $cell at $corner $bias"
                }
            }
        }
        if {![dict exists $sigma $cell]} {
            error "$path: no sigma of $cell"
        }
    }
    dict create systematic $systematic sigma $sigma
}

# A bias of the fixture, such as 20n, in amps
proc budget::offset::amps {bias} {
    if {![regexp {^([0-9.]+)([nu])$} $bias -> mantissa suffix] || ![string is double -strict $mantissa]} {
        error "bias '$bias' is not a current in n or u"
    }
    expr {$mantissa * ($suffix eq "n" ? 1e-9 : 1e-6)}
}

# The biases at which the fixture's table holds CELL's systematic offset, lowest first.
proc budget::offset::biases_of {offsets cell} {
    set biases [lmap bias [dict keys [dict get $offsets systematic $cell tt_0]] {
        list [amps $bias] $bias
    }]
    lmap pair [lsort -real -index 0 $biases] { lindex $pair 1 }
}

# Offset sigma of a drawn cell at a corner and its I_B and I_S, mV at its input: weakinv's
# folded-OTA sigma with each part's gm/I from the unit fixture (PATH, by default sizing/units.fixture).
# Every error moves the same branch currents whichever terminal takes the input, so a cell whose
# gm is simulated (the well-input ota_wr_wide) divides by its own gm, not the pair's gate gm: its
# sigma is the gate-input sigma times gm_gate/gm_cell (benches/ota_wr_wide_offset.spice's hand value).
proc budget::offset::cell_sigma {cell corner tail sink {path ""} {netlist ""}} {
    set area [cell_areas $cell $netlist]
    set units [dict map {part spec} $area { list [dict get $spec type] [dict get $spec unit] }]
    set terms [weakinv::offset_ota_folded_at $corner $tail $sink [dict get $area pair area] \
        [dict get $area sink area] [dict get $area mirror area] $units $path]
    set sigma [dict get $terms sigma_mv]
    if {[dict get [budget::design::cell $cell] gm] eq "fixture"} {
        set sigma [expr {$sigma * [dict get $terms gm_pair] \
            / [budget::design::gm_simulated $cell $tail $corner]}]
    }
    return $sigma
}

# Gain from vph to d at a pulse's edge, G |alpha|: about 0.9 of a vph step reaches the comparator
# (architecture, section 3.2), with alpha from sizing/phase.tcl at the least |alpha| of the ratios.
proc budget::offset::vph_gain {} {
    variable ratios
    variable gain
    set least {}
    foreach ratio $ratios {
        set value [expr {abs([phase::alpha [expr {1.0 / $ratio}]])}]
        if {$least eq "" || $value < $least} { set least $value }
    }
    return [expr {$gain * $least}]
}

# sigma of a pair (P or N) and of a mirror, mV, from the pair A_VT
proc budget::offset::pair_sigma {type area} {
    weakinv::require -above 0 AREA $area
    expr {1e3 * [set weakinv::avt_$type] / sqrt($area)}
}

proc budget::offset::mirror_sigma {type area_in area_out} {
    weakinv::require -above 0 AREA_IN $area_in AREA_OUT $area_out
    expr {1e3 * [set weakinv::avt_$type] * sqrt((1.0/$area_in + 1.0/$area_out) / 2)}
}

# The mean of d at a corner: Gm1's systematic offset less the two integrators', with each
# instance at one of the biases of its cell's row. The fixture holds the rows' biases, not the
# design's (Gm1's is between them), so the largest |mean| over every choice is kept. Returns
# {mean_mv biases}.
proc budget::offset::mean {offsets corner} {
    variable instances
    set choices {{}}
    dict for {name instance} $instances {
        set cell [cell_of $name]
        if {![dict exists $offsets systematic $cell]} {
            error "no offsets of $cell, the cell of $name"
        }
        set next {}
        foreach choice $choices {
            foreach bias [biases_of $offsets $cell] {
                lappend next [concat $choice [list $name $bias]]
            }
        }
        set choices $next
    }
    set worst {}
    foreach choice $choices {
        set sum 0.0
        dict for {name bias} $choice {
            set cell [cell_of $name]
            set sum [expr {$sum + [dict get $instances $name gain] \
                * [dict get $offsets systematic $cell $corner $bias]}]
        }
        if {$worst eq "" || abs($sum) > abs([lindex $worst 0])} {
            set worst [list $sum [dict filter $choice script {name bias} {
                expr {[dict get $instances $name gain] != 0}
            }]]
        }
    }
    return $worst
}

# The term {name value} of largest value; the first one on a tie.
proc budget::offset::largest {terms} {
    set best {}
    foreach {name value} $terms {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Terms of d's sigma at a corner, mV at d, for an option: none (the four filter instances) or
# servo (the servo's input pair). The comparator's pair and its rising trip mirror stay in both:
# row 3 measures the rising trip, which the falling mirror does not move.
proc budget::offset::terms {option corner comparator servo_area {units ""} {netlist ""}} {
    variable instances
    set out {}
    if {$option eq "none"} {
        set currents [budget::design::currents]
        dict for {name instance} $instances {
            set sigma [cell_sigma [cell_of $name] $corner [dict get $currents $name ib] \
                [dict get $currents $name is] $units $netlist]
            dict set out $name [expr {abs([dict get $instance gain]) * $sigma}]
        }
    } elseif {$option eq "servo"} {
        dict set out servo [pair_sigma p $servo_area]
    } else {
        error "unknown option '$option' (none or servo)"
    }
    dict set out comparator_pair [pair_sigma p [dict get $comparator pair]]
    if {[dict exists $comparator trip_rise_mv]} {
        dict set out trip_rise [dict get $comparator trip_rise_mv $corner]
    } else {
        dict set out trip_rise [mirror_sigma [dict get $comparator type] [dict get $comparator rise_diode] \
            [dict get $comparator rise_out]]
    }
    return $out
}

proc budget::offset::quadrature {terms} {
    set sum 0.0
    foreach {name value} $terms {
        set sum [expr {$sum + $value**2}]
    }
    return [expr {sqrt($sum)}]
}

# Rows of one option and corner: {budget item corner figure bound margin unit source} with
# item {OPTION BOUND}, the figure |mean| + 3 sigma at vph.
proc budget::offset::bound_rows {option corner mean_mv sigma_mv source} {
    variable bounds
    set scale [vph_gain]
    set figure [expr {(abs($mean_mv) + 3 * $sigma_mv) / $scale}]
    set out {}
    dict for {name bound} $bounds {
        lappend out [list offset [list $option $name] $corner $figure $bound [expr {$bound - $figure}] mV $source]
    }
    return $out
}

# The comparator's offset parts as a dict, areas in um2: pair a side, and the rising trip
# mirror's diode and output as unit counts times the unit's area, of device TYPE. A trip plan
# without mirrors gives its rising trip's sigma at each corner instead, as trip_rise_mv
# (budget::hysteresis::comparator).
proc budget::offset::comparator {pair unit rise_out rise_diode {type n}} {
    weakinv::require -above 0 A_CMP_PAIR $pair A_TRIP_UNIT $unit RISE_OUT $rise_out RISE_DIODE $rise_diode
    dict create pair $pair rise_out [expr {$rise_out * $unit}] rise_diode [expr {$rise_diode * $unit}] type $type
}

# Every row of both options at row 3's corners.
proc budget::offset::rows {comparator servo_area {offsets ""} {units ""} {netlist ""}} {
    variable root
    variable corners
    if {$offsets eq ""} { set offsets [file join $root sizing ota_offsets.fixture] }
    set table [read_offsets $offsets]
    set source "[file tail $offsets], units.fixture, ota_wr.spice areas, design.tcl currents"

    set out {}
    foreach corner $corners {
        set sigma [quadrature [terms none $corner $comparator $servo_area $units $netlist]]
        lassign [mean $table $corner] mean_mv
        lappend out {*}[bound_rows none $corner $mean_mv $sigma $source]

        # the servo nulls the filters' systematic offsets too; its own is not simulated
        set sigma [quadrature [terms servo $corner $comparator $servo_area $units $netlist]]
        lappend out {*}[bound_rows servo $corner 0.0 $sigma $source]
    }
    return $out
}

# The row of least margin; the first one on a tie.
proc budget::offset::worst {rows} {
    set best {}
    foreach row $rows {
        if {$best eq "" || [lindex $row 5] < [lindex $best 5]} {
            set best $row
        }
    }
    return $best
}

# Area that brings |mean| + 3 sigma at vph to BOUND_MV, or "none" where the rest alone reaches
# it. none: the scale of every filter device's area (sigma goes as 1/sqrt(area)); servo: the
# servo pair's area a side in um2.
proc budget::offset::needed {option corner mean_mv comparator bound_mv {units ""} {netlist ""}} {
    set room [expr {($bound_mv * [vph_gain] - abs($mean_mv)) / 3.0}]
    set fixed [terms servo $corner $comparator 1.0 $units $netlist]
    set rest [expr {[dict get $fixed comparator_pair]**2 + [dict get $fixed trip_rise]**2}]
    if {!($room > 0) || $room**2 <= $rest} {
        return none
    }
    set allowed [expr {$room**2 - $rest}]
    if {$option eq "servo"} {
        return [expr {(1e3 * $weakinv::avt_p)**2 / $allowed}]
    }
    set filters [quadrature [dict remove [terms none $corner $comparator 1.0 $units $netlist] \
        comparator_pair trip_rise]]
    return [expr {$filters**2 / $allowed}]
}

# A cell's computed sigma at the sigma row's currents against the 30-seed signoff figure in the
# fixture: {computed simulated ratio}, ratio = simulated/computed. A sigma row at another I_B than
# the check's fails.
proc budget::offset::check {cell {offsets ""} {units ""} {netlist ""}} {
    variable root
    variable check_bias
    variable check_sink
    if {$offsets eq ""} { set offsets [file join $root sizing ota_offsets.fixture] }
    set table [read_offsets $offsets]
    if {![dict exists $table sigma $cell]} {
        error "no sigma of $cell"
    }
    lassign [dict get $table sigma $cell] corner bias samples simulated
    if {abs([amps $bias] / $check_bias - 1) > 1e-6} {
        error [format "sigma of %s is at I_B = %s, the check's is %.4g nA" $cell $bias [expr {$check_bias * 1e9}]]
    }
    set computed [cell_sigma $cell $corner $check_bias $check_sink $units $netlist]
    list $computed $simulated [expr {$simulated / $computed}]
}

# Fails unless the ratio lies within LOW to HIGH.
proc budget::offset::check_band {ratio {low 0.7} {high 1.4}} {
    if {!($ratio >= $low && $ratio <= $high)} {
        error [format "simulated/computed %.3f is outside %.2f to %.2f" $ratio $low $high]
    }
    return 1
}
