# The receiver's baseline choice that every budget part is run for

namespace eval budget::design {
    # Architecture, section 3.1 (Signs and DC plan): vref about 0.4 V, G = 1 the baseline.
    variable vref 0.4
    variable gain 1

    # Filter corner: architecture, section 3.3 (Blocks), f0 between 5 and 8 kHz. The capacitors
    # are sized for 5 kHz at ff_85, where UT is largest and gm least for a given I_B, so f0 rises
    # toward 0 C by the ratio of UT (about 1.3) and stays inside 5 to 8 kHz.
    variable f0 5e3
    variable gm_corner ff_85

    # Phase filter: architecture, section 3.3, Gm1 about 100 nS and Gm2/Gm1 about 20 to 30 (the
    # low end is taken, because Gm2 sets most of the phase filter's current).
    variable gm1 100e-9
    variable gm_ratio 20

    # OTA instances: architecture, section 3.3, with the D each asks. Every instance is drawn as
    # the folded ota_wr_s1 (D = 1) for now. Gm1 (D about 1.2 G) and the first integrator (D about
    # 0.6 G) take the wide-linear-range cell ota_wr_wide once it is drawn, and the splitter's two
    # gainamps the uncascoded-output ota_wr_plain. The gainamp's OTA has no D in the architecture.
    variable otas {
        gainamp_g {block gainamp_g    cell ota_wr_s1 d_asked 1}
        gainamp_1 {block gainamp_1    cell ota_wr_s1 d_asked 1}
        gm1       {block phase_filter cell ota_wr_s1 d_asked 1.2}
        gm2       {block phase_filter cell ota_wr_s1 d_asked 1}
        int1      {block lowpass      cell ota_wr_s1 d_asked 0.6}
        int2      {block lowpass      cell ota_wr_s1 d_asked 1}
    }

    # Drawn cells: D, and each part's TYPE UNIT (blocks/ota_wr/ota_wr.spice). The pair's unit sets
    # gm, and the sinks' unit the least I_S.
    variable cells {
        ota_wr_s1 {d 1 pair {p ml} sink {n nl} mirror {p ml}}
    }

    # I_B of each instance at ff_85, where the supply is held (architecture, section 3.3).
    # Gm1 and Gm2 take the current that gives their gm at 85 C (bias_for_gm below). The
    # gainamps take 20 nA, the middle bias of the OTA's rows (signoff/ota.toml). The
    # integrators take 5 nA, the least bias of those rows, because each integrator's capacitor
    # grows with its I_B at a fixed f0 and the lowpass's area share is the tighter budget.
    variable fixed_bias {gainamp_g 20e-9 gainamp_1 20e-9 int1 5e-9 int2 5e-9}

    # I_S of each instance: max(I_B, 10 nA), at which the OTA's rows and benches characterise the
    # cell (signoff/ota.toml), 1.3 times the nl sinks' floor of 7.6 nA.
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

    # Trips at vph and the decision offset bound |mean| + 3 sigma that the window is run for:
    # architecture, section 3.2 (V+ about 7.5 mV, V- about 4.5 mV, 3 sigma of 3 mV), until the
    # hysteresis and offset parts supply them.
    variable vplus 7.5

    # The comparator, not drawn yet: a P-input pair of two wi units a side (160 um2, as the
    # library's ppair_x2 sample) at a 100 nA tail, its sinks at I_S = I_B, so the stage draws
    # 2 I_B plus the imbalance, 212.5 nA of the comparator's 350 nA at ff_85.
    variable comparator_pair_um2 160
    variable comparator_tail 100e-9
    variable trip_series 1
    variable vminus 4.5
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

# Transconductance of CELL at I_B and ff_85: one pair side's gm at I_B/2 over D, with the side's
# gm/I from weakinv::gm_over_i, so that the ml pair's moderate inversion at tens of nA is counted.
# In weak inversion it is I_B/(2 n UT D) (Mead).
proc budget::design::gm_at {cell tail} {
    variable gm_corner
    lassign [dict get [cell $cell] pair] type unit
    set side [expr {$tail / 2.0}]
    expr {$side * [dict get [::weakinv::gm_over_i $gm_corner $type $unit $side] gm_over_i] \
        / [d_drawn $cell]}
}

# I_B for transconductance GM of CELL at ff_85, by bisection on gm_at
proc budget::design::bias_for_gm {gm cell} {
    set lower 1e-12
    set upper 1e-4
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

# I_S of every instance, as name -> amps
proc budget::design::sinks {{biases ""}} {
    variable sink_least
    if {$biases eq ""} { set biases [biases] }
    dict map {name tail} $biases { expr {max($tail, $sink_least)} }
}

# Each instance's floors by the 20-times rule at ff_85 (weakinv::unit_floor): a pair side carries
# I_B/2 and a sink I_S, each at least 20 times its unit's current at V_GS = 0. Returns name ->
# {ib_floor IB_FLOOR is_floor IS_FLOOR}; an instance below either floor fails.
proc budget::design::floors {{biases ""} {sinks ""}} {
    variable otas
    if {$biases eq ""} { set biases [biases] }
    if {$sinks eq ""} { set sinks [sinks $biases] }
    set out {}
    dict for {name wiring} $otas {
        set parts [cell [dict get $wiring cell]]
        set pair [expr {2 * [dict get [::weakinv::unit_floor {*}[dict get $parts pair]] floor_20x]}]
        set sink [dict get [::weakinv::unit_floor {*}[dict get $parts sink]] floor_20x]
        foreach {label current floor} [list I_B [dict get $biases $name] $pair I_S [dict get $sinks $name] $sink] {
            if {$current < $floor} {
                error [format "%s of %s is %.4g nA, below its floor of %.4g nA (20 times the V_GS = 0 current at ff_85)" \
                    $label $name [expr {$current * 1e9}] [expr {$floor * 1e9}]]
            }
        }
        dict set out $name [list ib_floor $pair is_floor $sink]
    }
    return $out
}

# I_B and I_S of every instance, checked against the floors: name -> {ib IB is IS}
proc budget::design::currents {} {
    set biases [biases]
    set sinks [sinks $biases]
    floors $biases $sinks
    dict map {name tail} $biases { list ib $tail is [dict get $sinks $name] }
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
