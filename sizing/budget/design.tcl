# The receiver's baseline choice that every budget part is run for

if {[info procs ::fixture::read] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] fixture.tcl]
}

namespace eval budget::design {
    # vref from the swing window: the vref of the largest least margin over every swing row,
    # `tclsh sizing/size.tcl budget-swings-scan 0.30 0.70 0.01 1` (Budgets, section Swings; the
    # architecture's section 3.1 put it near 0.4 V). G = 1, the baseline: G = 2 doubles every
    # swing and scans worse.
    variable vref 0.58
    variable gain 1

    # vref's own spread over corners, either way, that the swing budget allows. vref's generator
    # is not drawn yet: this is its bound (architecture, section 3.2, The swing window).
    variable vref_spread 0.015

    # Filter corner: architecture, section 3.3 (Blocks), f0 between 5 and 8 kHz. The capacitors
    # are sized for 5 kHz at ff_85, where UT is largest and gm least for a given I_B, so f0 rises
    # toward 0 C by the ratio of UT (about 1.3) and stays inside 5 to 8 kHz.
    variable f0 5e3
    variable gm_corner ff_85

    # Phase filter: architecture, section 3.3, Gm1 about 100 nS and Gm2/Gm1 about 20 to 30 (the
    # low end is taken, because Gm2 sets most of the phase filter's current).
    variable gm1 100e-9
    variable gm_ratio 20

    # OTA instances: architecture, section 3.3, with the D each asks, on the drawn cells
    # (blocks/ota_wr/ota_wr.spice; ota_wr: folded wide-range OTA). Gm1 and the first integrator
    # take the well-input ota_wr_wide for its linear range (section 3.2, The swing window), and the
    # second integrator too, so that the three f0-setting transconductors share one gm law over
    # process and temperature (section 3.3, The filter corner). The splitter's two gainamps take
    # the uncascoded ota_wr_plain for their output range; Gm2 the plain folded ota_wr_s1.
    variable otas {
        gainamp_g {block gainamp_g    cell ota_wr_plain d_asked 1}
        gainamp_1 {block gainamp_1    cell ota_wr_plain d_asked 1}
        gm1       {block phase_filter cell ota_wr_wide  d_asked 1.2}
        gm2       {block phase_filter cell ota_wr_s1    d_asked 1}
        int1      {block lowpass      cell ota_wr_wide  d_asked 0.6}
        int2      {block lowpass      cell ota_wr_wide  d_asked 1}
    }

    # Drawn cells: D, each part's TYPE UNIT, how gm is found and how the sinks and the output
    # sink are fed. The pair's unit sets the floor of I_B, and the sinks' unit that of I_S.
    # gm model: the pair's gm/I from the unit fixture (weakinv::gm_over_i); gm fixture: the
    # cell's simulated gm (sizing/ota_gm.fixture), because the well's slope factor is no unit
    # fit's. sinks max: I_S = max(I_B, sink_least); sinks twice: I_S = 2 I_B. output: I_O over
    # I_B into the output sink's diode, 0 for none.
    variable cells {
        ota_wr_s1    {d 1 pair {p ml} sink {n nl} mirror {p ml} gm model   sinks max   output 0}
        ota_wr_wide  {d 1 pair {p ml} sink {n nl} mirror {p ml} gm fixture sinks max   output 0}
        ota_wr_plain {d 1 pair {p cp} sink {n nl} mirror {p cp} gm model   sinks twice output 8}
    }
    variable gm_fixture [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing ota_gm.fixture]

    # The bias block's unit: I_ref at ff_85 (bias: MOS-only nA reference), in which its outputs
    # are counted as p/s strings of units (blocks/bias/bias.tcl).
    variable bias_unit 13.25e-9

    # I_B of each instance at ff_85, where the supply is held (architecture, section 3.3).
    # Gm1 and Gm2 take the current that gives their gm at 85 C (bias_for_gm below). Each
    # gainamp takes 2/3 of a unit, 8.83 nA, so that its cell's 3 I_S + 2 I_O = 22 I_B stays
    # within the gainamp's 200 nA share. The integrators take 10 nA, the least bias of
    # ota_wr_wide's rows: each integrator's capacitor grows with its gm at a fixed f0.
    variable fixed_bias {gainamp_g 8.833e-9 gainamp_1 8.833e-9 int1 10e-9 int2 10e-9}

    # I_S where the sinks follow the rule max: at least 10 nA, 1.3 times the nl sinks' floor of
    # 7.6 nA, at which the rows of ota_wr_s1 and ota_wr_wide characterise them.
    variable sink_least 10e-9

    # Gainamp capacitors in units: C1/C2 = G. Two units a side is the least 1:1 array of the
    # tiler, which allows at most one odd count (lib/place.tcl, tiles::cap_arrange).
    variable gainamp_c2_units 2

    # Servo: architecture, section 3.2 and 3.3, large-area P-input pair, crossover at most 1 Hz.
    # Four wi units a side (320 um2) give a pair sigma of 3.11/sqrt(320) = 0.17 mV from the
    # P-MOS pair A_VT of 3.11 mV um (architecture, section 3.2), a third of the servo's
    # residual sigma of 0.5 mV at vph.
    variable servo_pair_units 4
    variable servo_crossover 1.0

    # Trips: the tail-imbalance plan of the trip-plan study (doc/studies/trip_plan.md), which
    # alone keeps its width at ff_85 and switches within t_dmax. The comparator is a folded stage
    # with a 1:1 mirror of single P ml units and no latch; 10 nA into the + input's drain and
    # 2.5 nA steered by OUT set V+ and V- (weakinv::trips_imbalance: 7.13 and 4.26 mV at d, tt_0).
    # Each current is one P ml unit (80 um2) of the bias block's P mirror, no series stack.
    # A ratio plan is {r10 {OUT DIODE} r11 {OUT DIODE}} with trip_plan ratio, in N ml units.
    variable trip_plan imbalance
    variable trips {fixed 10e-9 steered 2.5e-9}
    variable trip_unit_um2 80

    # Trips at vph and the decision offset bound |mean| + 3 sigma that the window is run for: the
    # chosen plan's trips at tt_0 over the gain from vph to d, 0.905
    # (`tclsh sizing/size.tcl trips-imbalance tt_0 100n 10n 2.5n` at 7cb79f6: 7.13 and 4.26 mV at d), and the
    # design's 3 sigma of 3 mV (architecture, section 3.2). At 85 C both trips rise with UT to
    # 10.68 and 6.39 mV at vph, as do the pulses' peaks (sizing/window.fixture), so the window is
    # run at the cold end, where it is narrowest.
    variable vplus 7.88

    # The comparator, not drawn yet: a P-input pair of two wi units a side (160 um2, as the
    # library's ppair_x2 sample) at a 100 nA tail, its sinks at I_S = I_B, so the stage draws
    # 2 I_B plus the imbalance, 212.5 nA of the comparator's 350 nA at ff_85.
    variable comparator_pair_um2 160
    variable comparator_tail 100e-9
    variable trip_series 1
    variable vminus 4.71
    variable offset 3.0

    # The library's capacitor unit: one cap_cmim of 10 x 10 um, 151.6 fF (README, Library).
    variable cap_unit 151.6e-15
}

# A drawn cell's entry of the cells table
proc budget::design::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no drawn OTA cell '$name'"
    }
    dict get $cells $name
}

# D of a drawn cell
proc budget::design::d_drawn {cell} {
    dict get [cell $cell] d
}

# sizing/ota_gm.fixture as cell -> corner -> list of {I_B gm} in amps and siemens, sorted by
# I_B. A missing file, another generator, a garbled line, a value that is not positive or a bias
# given twice fails.
proc budget::design::read_gm {{path ""}} {
    variable gm_fixture
    if {$path eq ""} { set path $gm_fixture }
    set data [::fixture::read $path sizing/fit/ota_gm.tcl]
    if {[dict get $data kit] ne "ihp-sg13g2"} {
        error "$path: no kit line of ihp-sg13g2"
    }
    set table {}
    foreach {number fields line} [dict get $data lines] {
        lassign $fields cell corner bias gm
        if {[llength $fields] != 4 || ![regexp {^[a-z][a-z0-9_]*$} $cell]
                || ![regexp {^[a-z]+_[0-9]+$} $corner]
                || ![regexp {^([0-9.]+)n$} $bias -> nano] || ![string is double -strict $nano]
                || ![string is double -strict $gm] || !($gm > 0) || !($nano > 0)} {
            error "$path:$number: not CELL CORNER IBIAS GM_NS: '[string trim $line]'"
        }
        set points [expr {[dict exists $table $cell $corner] ? [dict get $table $cell $corner] : {}}]
        foreach point $points {
            if {abs([lindex $point 0] - $nano * 1e-9) < 1e-15} {
                error "$path:$number: $cell $corner $bias twice"
            }
        }
        lappend points [list [expr {$nano * 1e-9}] [expr {$gm * 1e-9}]]
        dict set table $cell $corner [lsort -real -index 0 $points]
    }
    return $table
}

# gm of CELL at I_B and CORNER from the gm fixture: a power law between the two simulated biases
# around I_B. A bias outside the simulated range fails, because the law bends there.
proc budget::design::gm_simulated {cell tail corner {path ""}} {
    set table [read_gm $path]
    if {![dict exists $table $cell $corner]} {
        error "no gm of $cell at $corner in the gm fixture"
    }
    set points [dict get $table $cell $corner]
    if {[llength $points] < 2} {
        error "fewer than two biases of $cell at $corner in the gm fixture"
    }
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$tail < $low * (1 - 1e-9) || $tail > $high * (1 + 1e-9)} {
        error [format "I_B %.4g nA of %s is outside its simulated gm, %.4g to %.4g nA" \
            [expr {$tail * 1e9}] $cell [expr {$low * 1e9}] [expr {$high * 1e9}]]
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 y0
        lassign $b x1 y1
        if {$tail <= $x1 * (1 + 1e-9)} {
            set slope [expr {log($y1 / $y0) / log($x1 / $x0)}]
            return [expr {$y0 * ($tail / $x0) ** $slope}]
        }
    }
}

# Transconductance of CELL at I_B and ff_85. A gate-input cell: one pair side's gm at I_B/2 over
# D, with the side's gm/I from weakinv::gm_over_i, so that the ml pair's moderate inversion at
# tens of nA is counted; in weak inversion it is I_B/(2 n UT D) (Mead). A well-input cell: its
# simulated gm.
proc budget::design::gm_at {cell tail} {
    variable gm_corner
    set parts [cell $cell]
    if {[dict get $parts gm] eq "fixture"} {
        return [gm_simulated $cell $tail $gm_corner]
    }
    lassign [dict get $parts pair] type unit
    set side [expr {$tail / 2.0}]
    expr {$side * [dict get [::weakinv::gm_over_i $gm_corner $type $unit $side] gm_over_i] \
        / [d_drawn $cell]}
}

# I_B for transconductance GM of CELL at ff_85, by bisection on gm_at; for a cell whose gm is
# simulated, within its simulated biases, and a gm outside them fails.
proc budget::design::bias_for_gm {gm cell} {
    variable gm_corner
    set lower 1e-12
    set upper 1e-4
    if {[dict get [cell $cell] gm] eq "fixture"} {
        set points [dict get [read_gm] $cell $gm_corner]
        set lower [lindex $points 0 0]
        set upper [lindex $points end 0]
        foreach {end bias} [list least $lower most $upper] {
            set reach [gm_at $cell $bias]
            if {($end eq "least" && $gm < $reach) || ($end eq "most" && $gm > $reach)} {
                error [format "gm %.4g nS of %s is outside its simulated %.4g to %.4g nS" [expr {$gm * 1e9}] \
                    $cell [expr {[gm_at $cell $lower] * 1e9}] [expr {[gm_at $cell $upper] * 1e9}]]
            }
        }
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        if {[gm_at $cell $middle] < $gm} { set lower $middle } else { set upper $middle }
    }
    return $middle
}

# I_B of every instance at ff_85, as name -> amps
proc budget::design::biases {} {
    variable fixed_bias
    variable otas
    variable gm1
    variable gm_ratio
    set out $fixed_bias
    dict set out gm1 [bias_for_gm $gm1 [dict get $otas gm1 cell]]
    dict set out gm2 [bias_for_gm [expr {$gm1 * $gm_ratio}] [dict get $otas gm2 cell]]
    return $out
}

# I_S of every instance by its cell's rule, as name -> amps
proc budget::design::sinks {{biases ""}} {
    variable sink_least
    variable otas
    if {$biases eq ""} { set biases [biases] }
    dict map {name tail} $biases {
        set rule [dict get [cell [dict get $otas $name cell]] sinks]
        switch -- $rule {
            max { expr {max($tail, $sink_least)} }
            twice { expr {2 * $tail} }
            default { error "unknown sink rule '$rule'" }
        }
    }
}

# I_O of every instance, 0 where its cell has no output sink, as name -> amps
proc budget::design::outputs {{biases ""}} {
    variable otas
    if {$biases eq ""} { set biases [biases] }
    dict map {name tail} $biases {
        expr {[dict get [cell [dict get $otas $name cell]] output] * $tail}
    }
}

# Each instance's floors by the 20-times rule at ff_85 (weakinv::unit_floor): a pair side carries
# I_B/2, a sink I_S and the output sink I_O, each at least 20 times its unit's current at
# V_GS = 0. Returns name -> {ib_floor IB_FLOOR is_floor IS_FLOOR}; an instance below a floor fails.
proc budget::design::floors {{biases ""} {sinks ""} {outputs ""}} {
    variable otas
    if {$biases eq ""} { set biases [biases] }
    if {$sinks eq ""} { set sinks [sinks $biases] }
    if {$outputs eq ""} { set outputs [outputs $biases] }
    set out {}
    dict for {name wiring} $otas {
        set parts [cell [dict get $wiring cell]]
        set pair [expr {2 * [dict get [::weakinv::unit_floor {*}[dict get $parts pair]] floor_20x]}]
        set sink [dict get [::weakinv::unit_floor {*}[dict get $parts sink]] floor_20x]
        set checks [list I_B [dict get $biases $name] $pair I_S [dict get $sinks $name] $sink]
        if {[dict get $outputs $name] > 0} {
            lappend checks I_O [dict get $outputs $name] $sink
        }
        foreach {label current floor} $checks {
            if {$current < $floor} {
                error [format "%s of %s is %.4g nA, below its floor of %.4g nA (20 times the V_GS = 0 current at ff_85)" \
                    $label $name [expr {$current * 1e9}] [expr {$floor * 1e9}]]
            }
        }
        dict set out $name [list ib_floor $pair is_floor $sink]
    }
    return $out
}

# I_B, I_S and I_O of every instance, checked against the floors: name -> {ib IB is IS io IO}
proc budget::design::currents {} {
    set biases [biases]
    set sinks [sinks $biases]
    set outputs [outputs $biases]
    floors $biases $sinks $outputs
    dict map {name tail} $biases {
        list ib $tail is [dict get $sinks $name] io [dict get $outputs $name]
    }
}

# Capacitor values in farads with their unit counts: name -> {farads units}. C_pf from Gm1 at
# f0, each integrator from its own gm at f0 and ff_85, the gainamp's C1 and C2 from G.
proc budget::design::capacitors {{biases ""}} {
    variable otas
    variable f0
    variable gm1
    variable gain
    variable gainamp_c2_units
    variable cap_unit
    if {$biases eq ""} { set biases [biases] }
    set out {}
    set pi [expr {acos(-1)}]

    # phase filter and integrators
    set farads [list c_pf [expr {$gm1 / (2 * $pi * $f0)}]]
    foreach name {int1 int2} {
        set gm [gm_at [dict get $otas $name cell] [dict get $biases $name]]
        lappend farads c_$name [expr {$gm / (2 * $pi * $f0)}]
    }
    foreach {name value} $farads {
        set units [expr {max(1, entier(ceil($value / $cap_unit - 1e-9)))}]
        dict set out $name [list [expr {$units * $cap_unit}] $units]
    }

    # gainamp
    set c1 [expr {entier(round($gain * $gainamp_c2_units))}]
    dict set out c1_gainamp_g [list [expr {$c1 * $cap_unit}] $c1]
    dict set out c2_gainamp_g [list [expr {$gainamp_c2_units * $cap_unit}] $gainamp_c2_units]
    dict set out c1_gainamp_1 [list [expr {$gainamp_c2_units * $cap_unit}] $gainamp_c2_units]
    dict set out c2_gainamp_1 [list [expr {$gainamp_c2_units * $cap_unit}] $gainamp_c2_units]
    return $out
}
