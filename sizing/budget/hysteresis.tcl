# Hysteresis budget: the comparator's width and falling trip against 8 times the rms noise at d

# this part reads budget::offset's procs
if {![namespace exists ::budget::offset]} {
    source [file join [file dirname [file normalize [info script]]] offset.tcl]
}

namespace eval budget::hysteresis {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # hysteresis_width and idle_margin are measured at tt_0 and tt_85 (architecture, section 2)
    variable corners {tt_0 tt_85}
    variable temperatures {tt_0 0 tt_85 85}

    # Both rows ask 8 times the rms noise at the decision point (architecture, section 2).
    variable noise_factor 8

    # An ml unit is 4 x 20 um (ota_wr: wide-range OTA with cascode mirrors, section Circuit).
    variable unit_area 80.0
}

# sizing/decision_noise.fixture as corner -> rms noise at d in mV
proc budget::hysteresis::read_noise {path} {
    variable corners
    set table {}
    foreach {number fields} [budget::swings::fixture_lines $path sizing/fit/decision_noise.tcl] {
        lassign $fields corner pf lp d
        if {[llength $fields] != 4 || $corner ni $corners} {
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
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "$path: no $corner"
        }
    }
    return $table
}

# A trip plan: the two trip mirrors as unit counts (output over diode), each unit SERIES ml
# units in series, and the tail current of the comparator's pair in A.
proc budget::hysteresis::plan {tail rise_out rise_diode fall_out fall_diode series} {
    variable unit_area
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
    dict create tail $tail rise_out $rise_out rise_diode $rise_diode fall_out $fall_out \
        fall_diode $fall_diode series $series unit [expr {$series * $unit_area}]
}

# Trips at d in mV at a corner, by trips-loads with the loads' I0: each diode's I0 is the N ml
# unit's times its units in parallel over its units in series. Where trips-loads finds no
# hysteresis, the budget reports the figure instead of stopping: ratios whose product is not
# above 1, or no fold, give zeros.
proc budget::hysteresis::trips {plan corner {units ""}} {
    variable temperatures
    set pair [weakinv::unit_fit $corner p wi $units]
    set load [weakinv::unit_fit $corner n ml $units]
    set n [dict get $pair n]
    set ut [weakinv::ut [dict get $temperatures $corner]]
    set rise [expr {double([dict get $plan rise_out]) / [dict get $plan rise_diode]}]
    set fall [expr {double([dict get $plan fall_out]) / [dict get $plan fall_diode]}]
    set i0 [expr {[dict get $load i0] / [dict get $plan series]}]
    set i0_rise [expr {[dict get $plan rise_diode] * $i0}]
    set i0_fall [expr {[dict get $plan fall_diode] * $i0}]
    set tail [dict get $plan tail]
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

# sigma at d of each trip from its mirror's areas, and of the width from both, mV
proc budget::hysteresis::sigmas {plan} {
    set unit [dict get $plan unit]
    set rise [budget::offset::mirror_sigma n [expr {[dict get $plan rise_diode] * $unit}] \
        [expr {[dict get $plan rise_out] * $unit}]]
    set fall [budget::offset::mirror_sigma n [expr {[dict get $plan fall_diode] * $unit}] \
        [expr {[dict get $plan fall_out] * $unit}]]
    dict create rise_mv $rise fall_mv $fall width_mv [expr {sqrt($rise**2 + $fall**2)}]
}

# Rows {budget item corner figure bound margin unit source}, all referred to vph. item
# {width} holds mean - 3 sigma of the width; item {falling OPTION} the falling trip's
# mean - 3 sigma above the idle level of d, which is zero by design (both paths have unit gain
# at DC, architecture section 3.2), with the decision offset of the option (none or servo) and
# the falling mirror in its sigma and the offset's mean taken against it.
proc budget::hysteresis::rows {plan comparator servo_area {noise ""} {offsets ""} {units ""} {netlist ""}} {
    variable root
    variable corners
    variable noise_factor
    if {$noise eq ""} { set noise [file join $root sizing decision_noise.fixture] }
    if {$offsets eq ""} { set offsets [file join $root sizing ota_offsets.fixture] }
    set noises [read_noise $noise]
    set table [budget::offset::read_offsets $offsets]
    set scale [budget::offset::vph_gain]
    set spread [sigmas $plan]
    set source "[file tail $noise], units.fixture, [file tail $offsets]"

    set out {}
    foreach corner $corners {
        set bound [expr {$noise_factor * [dict get $noises $corner] / $scale}]
        set trip [trips $plan $corner $units]

        # width
        set figure [expr {([dict get $trip width_mv] - 3 * [dict get $spread width_mv]) / $scale}]
        lappend out [list hysteresis width $corner $figure $bound [expr {$figure - $bound}] mV $source]

        # falling trip above the idle level
        foreach option {none servo} {
            set terms [budget::offset::terms $option $corner $comparator $servo_area $units $netlist]
            dict set terms trip_rise [dict get $spread fall_mv]
            set sigma [budget::offset::quadrature $terms]
            set mean [expr {$option eq "none" ? [lindex [budget::offset::mean $table $corner] 0] : 0.0}]
            set figure [expr {([dict get $trip fall_mv] - abs($mean) - 3 * $sigma) / $scale}]
            lappend out [list hysteresis [list falling $option] $corner $figure $bound \
                [expr {$figure - $bound}] mV $source]
        }
    }
    return $out
}
