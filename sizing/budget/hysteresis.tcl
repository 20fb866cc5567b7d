# Hysteresis budget: the comparator's width and falling trip against 8 times the rms noise at d

# this part reads budget::offset's procs
if {![namespace exists ::budget::offset]} {
    source [file join [file dirname [file normalize [info script]]] offset.tcl]
}

namespace eval budget::hysteresis {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # hysteresis_width is measured at tt_0, tt_85 and ff_85, idle_margin at tt_0 and tt_85
    # (architecture, section 2)
    variable width_corners {tt_0 tt_85 ff_85}
    variable margin_corners {tt_0 tt_85}

    # The noise fixture holds tt_0 and tt_85. ff_85 takes tt_85's figure: the same temperature
    # and capacitors, and the fixture's deck run at ff_85 gave 1.003 times its tt_85 figure
    # (doc/studies/trip_plan.md).
    variable noise_corners {tt_0 tt_85}
    variable noise_of {tt_0 tt_0 tt_85 tt_85 ff_85 tt_85}

    # Both rows ask 8 times the rms noise at the decision point (architecture, section 2).
    variable noise_factor 8

    # The imbalance plan's stage (benches/study_trip_plan.spice, cb): a folded stage with sinks of
    # four nl units at I_S = I_B and a 1:1 mirror of single P ml units, and each imbalance current
    # from a P ml unit whose reference is a unit of the same size.
    variable stage {sink {n nl} sink_area 100.0 mirror {p ml} mirror_area 80.0}
    variable source_unit {p ml}
}

# sizing/decision_noise.fixture as corner -> rms noise at d in mV, ff_85 included as noise_of
# gives it
proc budget::hysteresis::read_noise {path} {
    variable noise_corners
    variable noise_of
    set table {}
    foreach {number fields} [budget::swings::fixture_lines $path sizing/fit/decision_noise.tcl] {
        lassign $fields corner pf lp d
        if {[llength $fields] != 4 || $corner ni $noise_corners} {
            error "$path:$number: not CORNER NOISE_PF_UV NOISE_LP_UV NOISE_D_UV: '[join $fields]'"
        }
        foreach value [list $pf $lp $d] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "$path:$number: not a positive number: '$value'"
            }
        }
        if {[dict exists $table $corner]} {
            error "$path:$number: $corner twice"
        }
        dict set table $corner [expr {1e-3 * $d}]
    }
    foreach corner $noise_corners {
        if {![dict exists $table $corner]} {
            error "$path: no $corner"
        }
    }
    dict map {corner from} $noise_of { dict get $table $from }
}

# A ratio plan: the two trip mirrors of a latch as unit counts (output over diode), each unit
# SERIES units of TYPE UNIT in series, and the tail current of the comparator's pair in A. A
# P unit's latch is folded onto P loads with its sinks at I_S = I_B (weakinv::trips_units).
proc budget::hysteresis::plan {tail rise_out rise_diode fall_out fall_diode series {type n} {unit ml}} {
    foreach {name value} [list IB $tail RISE_OUT $rise_out RISE_DIODE $rise_diode FALL_OUT $fall_out \
            FALL_DIODE $fall_diode SERIES $series] {
        if {![string is double -strict $value]} {
            error "$name is not a number: '$value'"
        }
    }
    weakinv::require -above 0 IB $tail
    weakinv::require -atleast 1 RISE_OUT $rise_out RISE_DIODE $rise_diode FALL_OUT $fall_out \
        FALL_DIODE $fall_diode SERIES $series
    foreach {name value} [list RISE_OUT $rise_out RISE_DIODE $rise_diode FALL_OUT $fall_out \
            FALL_DIODE $fall_diode SERIES $series] {
        if {$value != round($value)} {
            error "$name must be a whole number of units, got $value"
        }
    }
    if {![dict exists $weakinv::unit_types $unit] || $type ni [dict get $weakinv::unit_types $unit]} {
        error "no $type $unit unit"
    }
    lassign [dict get $weakinv::unit_sizes $unit] w l
    dict create kind ratio tail $tail rise_out $rise_out rise_diode $rise_diode fall_out $fall_out \
        fall_diode $fall_diode series $series type $type unit $unit unit_area [expr {$series * $w * $l}]
}

# An imbalance plan: the stage's tail I_B, the fixed imbalance I_F and the steered I_H in A
# (weakinv::trips_imbalance).
proc budget::hysteresis::plan_imbalance {tail fixed steered} {
    variable source_unit
    foreach {name value} [list IB $tail I_FIXED $fixed I_STEERED $steered] {
        if {![string is double -strict $value]} {
            error "$name is not a number: '$value'"
        }
    }
    weakinv::require -above 0 IB $tail I_STEERED $steered
    weakinv::require -atleast 0 I_FIXED $fixed
    if {!($fixed + $steered < $tail)} {
        error "I_FIXED + I_STEERED must be below IB"
    }
    lassign [dict get $weakinv::unit_sizes [lindex $source_unit 1]] w l
    dict create kind imbalance tail $tail fixed $fixed steered $steered series 1 unit_area [expr {$w * $l}]
}

# Trips at d in mV at a corner. A ratio plan's come from trips-loads with each diode's current at
# V_GS = 0 from the unit's fit below 1 nA (the larger of I0 and id0, over the units in series).
# Where trips-loads finds no hysteresis, the budget reports the figure instead of stopping: ratios
# whose product is not above 1, or no fold, give zeros.
proc budget::hysteresis::trips {plan corner {units ""}} {
    set tail [dict get $plan tail]
    if {[dict get $plan kind] eq "imbalance"} {
        return [dict filter [weakinv::trips_imbalance $corner $tail [dict get $plan fixed] \
            [dict get $plan steered] $units] key *_mv]
    }
    set n [dict get [weakinv::unit_fit $corner {*}$weakinv::trip_pair $units] n]
    set load [weakinv::unit_low $corner [dict get $plan type] [dict get $plan unit] $units]
    set ut [weakinv::ut [weakinv::corner_temp $corner]]
    set rise [expr {double([dict get $plan rise_out]) / [dict get $plan rise_diode]}]
    set fall [expr {double([dict get $plan fall_out]) / [dict get $plan fall_diode]}]
    set leak [expr {max([dict get $load i0], [dict get $load id0]) / [dict get $plan series]}]
    set i0_rise [expr {[dict get $plan rise_diode] * $leak}]
    set i0_fall [expr {[dict get $plan fall_diode] * $leak}]
    set n_load [dict get $load n]

    if {![catch {weakinv::trips_loads $n $ut $rise $fall $tail $i0_rise $i0_fall $n_load} result]} {
        return $result
    }
    if {![string match "no hysteresis with these loads*" $result]} {
        if {[string match "no *" $result]} {
            return {rise_mv 0.0 fall_mv 0.0 width_mv 0.0}
        }
        error $result
    }

    # No latch: the switch lies somewhere between the fold's two trips, so the lower is taken
    # as the falling trip, and the width is the figure the fold reaches.
    set up [weakinv::fold_ratio $tail $rise $fall $i0_fall $n_load]
    set down [weakinv::fold_ratio $tail $fall $rise $i0_rise $n_load]
    set rising [expr {1e3 * $n * $ut * log($up)}]
    set falling [expr {1e3 * $n * $ut * log(1.0 / $down)}]
    list rise_mv $rising fall_mv [expr {min($rising, $falling)}] width_mv [expr {$rising - $falling}]
}

# sigma at d of each trip's own parts and of the width, mV. A ratio plan's come from its mirrors'
# areas. An imbalance plan's come from each imbalance current's error, its P unit's threshold
# sigma times its gm/I: a trip at n UT ln((I_B + x)/(I_B - x)) moves by n UT 2 I_B/(I_B^2 - x^2)
# a unit of x, with x = I_F + I_H at the rising trip and I_F - I_H at the falling one, so the
# width takes the steered current's error at the sum of both slopes and the fixed one's at their
# difference. Its stage_mv is the folded stage's sinks and mirror at the input (the pair is the
# offset part's), which move both trips alike.
proc budget::hysteresis::sigmas {plan {corner tt_0} {units ""}} {
    variable stage
    variable source_unit
    set area [dict get $plan unit_area]
    if {[dict get $plan kind] eq "ratio"} {
        set type [dict get $plan type]
        set rise [budget::offset::mirror_sigma $type [expr {[dict get $plan rise_diode] * $area}] \
            [expr {[dict get $plan rise_out] * $area}]]
        set fall [budget::offset::mirror_sigma $type [expr {[dict get $plan fall_diode] * $area}] \
            [expr {[dict get $plan fall_out] * $area}]]
        return [dict create rise_mv $rise fall_mv $fall width_mv [expr {sqrt($rise**2 + $fall**2)}] stage_mv 0.0]
    }

    set tail [dict get $plan tail]
    set fixed [dict get $plan fixed]
    set steered [dict get $plan steered]
    set threshold [budget::offset::mirror_sigma [lindex $source_unit 0] $area $area]
    set errors {}
    foreach {name current} [list fixed $fixed steered $steered] {
        if {$current > 0} {
            set ratio [dict get [weakinv::gm_over_i $corner {*}$source_unit $current $units] gm_over_i]
            dict set errors $name [expr {1e-3 * $threshold * $ratio * $current}]
        } else {
            dict set errors $name 0.0
        }
    }
    set n [dict get [weakinv::unit_fit $corner {*}$weakinv::trip_pair $units] n]
    set scale [expr {1e3 * $n * [weakinv::ut [weakinv::corner_temp $corner]] * 2 * $tail}]
    set up [expr {$scale / ($tail**2 - ($fixed + $steered)**2)}]
    set down [expr {$scale / ($tail**2 - ($fixed - $steered)**2)}]
    set both [expr {sqrt([dict get $errors fixed]**2 + [dict get $errors steered]**2)}]
    set width [expr {sqrt((($up + $down) * [dict get $errors steered])**2 \
        + (($up - $down) * [dict get $errors fixed])**2)}]

    # the stage's sinks and mirror
    set parts [weakinv::offset_ota_folded_at $corner $tail $tail $budget::design::comparator_pair_um2 \
        [dict get $stage sink_area] [dict get $stage mirror_area] \
        [list pair $weakinv::trip_pair sink [dict get $stage sink] mirror [dict get $stage mirror]] $units]
    set stage_mv [expr {sqrt([dict get $parts sink_mv]**2 + [dict get $parts mirror_mv]**2 \
        + [dict get $parts current_mv]**2)}]
    dict create rise_mv [expr {$up * $both}] fall_mv [expr {$down * $both}] width_mv $width stage_mv $stage_mv
}

# The comparator's offset parts for the offset part (budget::offset::terms): its pair a side in
# um2 and, for a ratio plan, the rising trip mirror's areas; for an imbalance plan, the rising
# trip's own sigma at each corner with the stage's.
proc budget::hysteresis::comparator {plan pair {units ""}} {
    variable width_corners
    if {[dict get $plan kind] eq "ratio"} {
        return [budget::offset::comparator $pair [dict get $plan unit_area] [dict get $plan rise_out] \
            [dict get $plan rise_diode] [dict get $plan type]]
    }
    weakinv::require -above 0 A_CMP_PAIR $pair
    set by_corner {}
    foreach corner $width_corners {
        set spread [sigmas $plan $corner $units]
        dict set by_corner $corner [expr {sqrt([dict get $spread rise_mv]**2 + [dict get $spread stage_mv]**2)}]
    }
    dict create pair $pair trip_rise_mv $by_corner
}

# Rows {budget item corner figure bound margin unit source}, all referred to vph. item
# {width} holds mean - 3 sigma of the width at width_corners; item {falling OPTION} the falling
# trip's mean - 3 sigma above the idle level of d, which is zero by design (both paths have unit
# gain at DC, architecture section 3.2), at margin_corners, with the decision offset of the
# option (none or servo) and the falling trip's own parts in its sigma and the offset's mean
# taken against it.
proc budget::hysteresis::rows {plan comparator servo_area {noise ""} {offsets ""} {units ""} {netlist ""}} {
    variable root
    variable width_corners
    variable margin_corners
    variable noise_factor
    if {$noise eq ""} { set noise [file join $root sizing decision_noise.fixture] }
    if {$offsets eq ""} { set offsets [file join $root sizing ota_offsets.fixture] }
    set noises [read_noise $noise]
    set table [budget::offset::read_offsets $offsets]
    set scale [budget::offset::vph_gain]
    set source "[file tail $noise], units.fixture, [file tail $offsets]"

    set out {}
    foreach corner $width_corners {
        set bound [expr {$noise_factor * [dict get $noises $corner] / $scale}]
        set trip [trips $plan $corner $units]
        set spread [sigmas $plan $corner $units]

        # width
        set figure [expr {([dict get $trip width_mv] - 3 * [dict get $spread width_mv]) / $scale}]
        lappend out [list hysteresis width $corner $figure $bound [expr {$figure - $bound}] mV $source]
        if {$corner ni $margin_corners} {
            continue
        }

        # falling trip above the idle level
        foreach option {none servo} {
            set terms [budget::offset::terms $option $corner $comparator $servo_area $units $netlist]
            dict set terms trip_rise [expr {sqrt([dict get $spread fall_mv]**2 + [dict get $spread stage_mv]**2)}]
            set sigma [budget::offset::quadrature $terms]
            set mean [expr {$option eq "none" ? [lindex [budget::offset::mean $table $corner] 0] : 0.0}]
            set figure [expr {([dict get $trip fall_mv] - abs($mean) - 3 * $sigma) / $scale}]
            lappend out [list hysteresis [list falling $option] $corner $figure $bound \
                [expr {$figure - $bound}] mV $source]
        }
    }
    return $out
}
