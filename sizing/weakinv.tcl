# Weak-inversion sizing: gm, C from f0, linear range, OTA offset, comparator trips, unit fits
# and floors.

source [file join [file dirname [file normalize [info script]]] fixture.tcl]

namespace eval weakinv {
    variable here [file dirname [file normalize [info script]]]
    variable fixture [file join $here units.fixture]
    variable kit ihp-sg13g2
    variable types {n p}
    # each unit of lib/units.tcl, the device types it is drawn in, and its W and L in um
    variable unit_types {wi {n p} ml {n p} nl {n} cn {n} cp {p} lg {n} pl {p} vl {n}}
    variable unit_sizes {wi {16.0 5.0} ml {4.0 20.0} nl {0.5 50.0} cn {8.0 4.0} cp {1.0 5.0} lg {20.0 1.0} pl {0.4 40.0} vl {0.5 200.0}}
    variable units {wi ml nl cn cp lg pl vl}

    variable k_over_q 8.617333262e-5
    variable pi [expr {acos(-1)}]

    # Pelgrom A_VT of a pair in V*um: the kit's one-device sigma (3.9 and 2.2 mV*um) times sqrt(2)
    variable avt_n 5.52e-3
    variable avt_p 3.11e-3

    # the kit's other mismatch terms, one device's sigma: a width error of 4 nm whatever the
    # size, and a current factor error of 0.5 % um (N) and 0.33 % um (P) over sqrt(WL)
    variable dw_um 0.004
    variable factor_n 0.005
    variable factor_p 0.0033

    # the tanh's gm is 70 % of its peak at this many n UT D: 2 acosh(1/sqrt(0.7))
    variable linear_constant [expr {2 * log(1/sqrt(0.7) + sqrt(1/0.7 - 1))}]

    # every N device carries this many times its V_GS = 0 current at this corner
    variable floor_ratio 20
    variable floor_corner ff_85

    # the comparator's input pair, whose n sets the trips
    variable trip_pair {p wi}
}

# Fails, naming the argument, unless each VALUE is at least (-atleast) or above (-above) LIMIT.
proc weakinv::require {relation limit args} {
    foreach {name value} $args {
        if {$relation eq "-atleast" && !($value >= $limit)} {
            error "$name must be at least $limit, got $value"
        }
        if {$relation eq "-above" && !($value > $limit)} {
            error "$name must be above $limit, got $value"
        }
    }
}

# thermal voltage
proc weakinv::ut {temp_c} {
    variable k_over_q
    require -above -273.15 TEMP_C $temp_c
    return [expr {$k_over_q * ($temp_c + 273.15)}]
}

# transconductance
proc weakinv::gm_weak {current n ut} {
    require -above 0 I $current UT $ut
    require -atleast 1 N $n
    return [expr {$current / ($n * $ut)}]
}

proc weakinv::gm_pair {tail n ut} {
    require -above 0 IB $tail UT $ut
    require -atleast 1 N $n
    return [expr {$tail / (2 * $n * $ut)}]
}

# C from f0. The node's parasitic capacitance is part of the total, so the drawn
# capacitor is what is left of gm/(2 pi f0).
proc weakinv::cap {f0 gm cpar} {
    variable pi
    require -above 0 F0 $f0 GM $gm
    require -atleast 0 CPAR $cpar
    set total [expr {$gm / (2 * $pi * $f0)}]
    if {$cpar >= $total} {
        error [format "the parasitics alone (%.4g F) reach the total %.4g F of gm/(2 pi f0): no capacitor to draw" \
            $cpar $total]
    }
    return [list c_draw [expr {$total - $cpar}] c_total $total]
}

# Linear range of the wide-range OTA. The output current is I_B tanh(v/(2 n UT D)) (Mead,
# Analog VLSI and Neural Systems; the reference thesis, section 4.4), so its gm falls to
# 70 % of I_B/(2 n UT D) at v = 2 acosh(1/sqrt(0.7)) n UT D = 1.2302 n UT D.
proc weakinv::linear_range {tail n ut degeneration} {
    variable linear_constant
    require -above 0 IB $tail UT $ut
    require -atleast 1 N $n D $degeneration
    return [list v_lin_mv [expr {1e3 * $linear_constant * $n * $ut * $degeneration}] \
        gm [expr {$tail / (2 * $n * $ut * $degeneration)}]]
}

# Linear range of ota_wr_wide, whose inputs drive the pair's n-wells. A well moves the channel's
# barrier by 1 - 1/n of its swing, where the gate moves it by 1/n, so the pair divides its tail as
# I_B tanh(v/(2 m UT)) with m = n/(n - 1): the formula above with m for n and D = 1. n is the gate's
# slope factor; the well's own coupling at the cell's bias is stronger (benches/ota_wr_wide_gm.spice
# fits m = 6.1 to 9.0 in the run, where n = 1.21 to 1.28 gives 4.6 to 5.9), so the formula is low.
proc weakinv::linear_range_well {tail n ut} {
    variable linear_constant
    require -above 0 IB $tail UT $ut
    require -above 1 N $n
    set m [expr {$n / ($n - 1)}]
    return [list v_lin_mv [expr {1e3 * $linear_constant * $m * $ut}] \
        gm [expr {$tail / (2 * $m * $ut)}] m $m]
}

# The same at a corner, n from the P ml unit's gm/I at I_B/2 (gm_over_i), the pair's unit.
proc weakinv::linear_range_well_at {corner tail {path ""}} {
    require -above 0 IB $tail
    set n [dict get [gm_over_i $corner p ml [expr {$tail / 2}] $path] n]
    return [concat [linear_range_well $tail $n [ut [corner_temp $corner]]] [list n $n]]
}

# Offset sigma of a P-input OTA whose pair drains feed two N mirrors and a P output mirror (ota_wr
# before it was folded), in mV. Areas in um2: the pair and the degeneration diode a side (0 for
# none), and the lower devices of each N mirror and of the P mirror.
# Each mirror's threshold error is referred to the input through its gm/I over the pair's:
# (n_P/n_N) 2/(1 + sqrt(1 + 4 IC)) for an N mirror (the EKV interpolation of gm/I), 1 in weak
# inversion with n_P = n_N, as the OTA's hand values take it. Degeneration by D divides the
# pair's gm, so the mirrors weigh D times more, and a degeneration diode's threshold moves its
# input device's source, worth n times at the gate.
proc weakinv::offset_ota {pair_area diode_area degeneration n nmir_in nmir_out pmir_in pmir_out
                          {ic_n 0} {ic_p 0} {n_ratio 1}} {
    variable avt_n
    variable avt_p
    require -above 0 A_PAIR $pair_area A_NIN $nmir_in A_NOUT $nmir_out A_PIN $pmir_in \
        A_POUT $pmir_out N_RATIO $n_ratio
    require -atleast 0 A_DEG $diode_area IC_N $ic_n IC_P $ic_p
    require -atleast 1 D $degeneration N $n

    # one term a part, mV
    set pair [expr {1e3 * $avt_p / sqrt($pair_area)}]
    set diode [expr {$diode_area > 0 ? 1e3 * $n * $avt_p / sqrt($diode_area) : 0.0}]
    set weight_n [expr {$n_ratio * 2 / (1 + sqrt(1 + 4*$ic_n))}]
    set weight_p [expr {2 / (1 + sqrt(1 + 4*$ic_p))}]
    set nmir [expr {1e3 * $degeneration * $weight_n * $avt_n * sqrt((1.0/$nmir_in + 1.0/$nmir_out) / 2)}]
    set pmir [expr {1e3 * $degeneration * $weight_p * $avt_p * sqrt((1.0/$pmir_in + 1.0/$pmir_out) / 2)}]

    # the two N mirrors and the P mirror
    set sigma [expr {sqrt($pair**2 + $diode**2 + 2*$nmir**2 + $pmir**2)}]
    return [list sigma_mv $sigma pair_mv $pair diode_mv $diode nmir_mv $nmir pmir_mv $pmir]
}

proc weakinv::offset_ota_default {pair_area diode_area degeneration n nmir_in nmir_out pmir_in pmir_out} {
    return [offset_ota $pair_area $diode_area $degeneration $n $nmir_in $nmir_out $pmir_in $pmir_out]
}

# Offset sigma of the folded ota_wr, in mV at the input. Each pair drain folds into an N sink, and
# a P mirror turns one side's cascode current to the output. A device's threshold error moves its
# branch current by gm_dev dV, which the input undoes with gm_dev/gm_pair of it, so the sinks and
# the P mirror weigh in by their gm over the pair's (WEIGHT_SINK, WEIGHT_MIRROR). Areas in um2 are
# one device a side: the pair and the mirror are P, the sinks N. The cascodes' errors are divided
# by their gain and left out, and the sinks' diode and the tail are common to both sides.
# CURRENT_MV is the parts' current errors (width and current factor) at the input, which add in
# quadrature.
proc weakinv::offset_ota_folded {pair_area sink_area mirror_area weight_sink weight_mirror {current_mv 0}} {
    variable avt_n
    variable avt_p
    require -above 0 A_PAIR $pair_area A_SINK $sink_area A_MIRROR $mirror_area
    require -atleast 0 WEIGHT_SINK $weight_sink WEIGHT_MIRROR $weight_mirror CURRENT_MV $current_mv

    # one term a part, mV
    set pair [expr {1e3 * $avt_p / sqrt($pair_area)}]
    set sink [expr {1e3 * $weight_sink * $avt_n / sqrt($sink_area)}]
    set mirror [expr {1e3 * $weight_mirror * $avt_p / sqrt($mirror_area)}]
    set sigma [expr {sqrt($pair**2 + $sink**2 + $mirror**2 + $current_mv**2)}]
    return [list sigma_mv $sigma pair_mv $pair sink_mv $sink mirror_mv $mirror current_mv $current_mv]
}

# The same with each part's unit named: PAIR_UNIT and MIRROR_UNIT are P units, SINK_UNIT an N
# unit (ota_wr_plain's pair and mirror are cp units).
proc weakinv::offset_ota_folded_units {corner tail sink pair_unit pair_area sink_unit sink_area
                                       mirror_unit mirror_area {path ""}} {
    offset_ota_folded_at $corner $tail $sink $pair_area $sink_area $mirror_area \
        [list pair [list p $pair_unit] sink [list n $sink_unit] mirror [list p $mirror_unit]] $path
}

# Sigma of the relative current difference of a matched pair of AREA um2 a side made of TYPE
# UNIT units: the kit's width error over each side's width and its current factor error.
proc weakinv::current_mismatch {type unit area} {
    variable unit_sizes
    variable dw_um
    variable factor_n
    variable factor_p
    require -above 0 AREA $area
    lassign [dict get $unit_sizes $unit] w l
    set count [expr {$area / ($w * $l)}]
    set width [expr {$dw_um / ($w * sqrt($count))}]
    set factor [expr {($type eq "n" ? $factor_n : $factor_p) / sqrt($area)}]
    return [expr {sqrt(2) * sqrt($width**2 + $factor**2)}]
}

# The same at a corner and bias, with each part's gm from its unit's gm/I (gm_over_i). A pair
# side carries I_B/2, a sink I_S and a P mirror device I_S - I_B/2, so I_S must be above I_B/2.
# The current errors come from each part's unit width and area: the narrow nl sinks' width error
# (4 nm of 0.5 um) is the largest of them.
# UNITS names each part's TYPE UNIT: the drawn cell's P ml pair and mirror and N nl sinks.
proc weakinv::offset_ota_folded_at {corner tail sink pair_area sink_area mirror_area
                                    {units {pair {p ml} sink {n nl} mirror {p ml}}} {path ""}} {
    require -above 0 IB $tail
    if {!($sink > $tail / 2)} {
        error [format "IS must be above IB/2 = %.4g, got %.4g" [expr {$tail / 2}] $sink]
    }
    set gm {}
    foreach {part current} [list pair [expr {$tail / 2}] sink $sink mirror [expr {$sink - $tail / 2}]] {
        lassign [dict get $units $part] type unit
        dict set gm $part [expr {$current * [dict get [gm_over_i $corner $type $unit $current $path] gm_over_i]}]
    }
    set weight_sink [expr {[dict get $gm sink] / [dict get $gm pair]}]
    set weight_mirror [expr {[dict get $gm mirror] / [dict get $gm pair]}]

    # current errors, each part's current over the pair's gm
    set squares 0.0
    foreach {part current area} [list pair [expr {$tail / 2}] $pair_area sink $sink $sink_area \
                                     mirror [expr {$sink - $tail / 2}] $mirror_area] {
        lassign [dict get $units $part] type unit
        set error [expr {[current_mismatch $type $unit $area] * $current / [dict get $gm pair]}]
        set squares [expr {$squares + $error**2}]
    }
    set current_mv [expr {1e3 * sqrt($squares)}]
    concat [offset_ota_folded $pair_area $sink_area $mirror_area $weight_sink $weight_mirror $current_mv] \
        [list weight_sink $weight_sink weight_mirror $weight_mirror \
            gm_pair [dict get $gm pair] gm_sink [dict get $gm sink] gm_mirror [dict get $gm mirror]]
}

# Comparator trips from its two trip-mirror ratios (the reference thesis, section 5.2.1).
# v is the differential input, + minus -. As v rises, OUT switches where v crosses the rising
# trip, and as v falls, it switches back where v crosses the falling trip. Each switch comes
# where the input device that carried the smaller current carries r times the other's, r
# being the ratio of the trip mirror whose diode loads the other device. Below the rising trip
# that is the - input's device in the thesis's N-input figure 5.1 and the + input's device in
# a P-input pair. So in weak inversion
#   rising trip = +n UT ln(r_rise),  falling trip = -n UT ln(r_fall),
# a ratio of 1 puts its trip at zero and a ratio below 1 moves it across zero, and the width
# n UT ln(r_rise r_fall) is the thesis's (5.9) for equal ratios. n is the input devices'.
# The loop latches only while r_rise r_fall > 1; otherwise there is no hysteresis.
proc weakinv::check_ratios {rise fall} {
    require -above 0 R_RISE $rise R_FALL $fall
    if {!($rise * $fall > 1)} {
        error "no hysteresis: R_RISE*R_FALL = [format %.6g [expr {$rise * $fall}]] must be above 1"
    }
}

proc weakinv::trips_weak {n ut rise fall} {
    require -atleast 1 N $n
    require -above 0 UT $ut
    check_ratios $rise $fall
    set rising [expr {1e3 * $n * $ut * log($rise)}]
    set falling [expr {1e3 * $n * $ut * log(1.0 / $fall)}]
    return [list rise_mv $rising fall_mv $falling width_mv [expr {$rising - $falling}]]
}

# The same trips with weak-inversion loads whose own current is not negligible. I0_RISE and
# I0_FALL are the I0 of each trip mirror's diode (the fixture's, times the units in parallel,
# over the units in series), N_LOAD the loads' n. Below the rising trip, node a (the drain of
# the input device with the smaller current I_a) is held low by the rising mirror's output
# device in its linear region, which carries r_rise I_Db (1 - exp(-x)), x = V_a/UT, with I_Db
# the current of the diode on node b. The falling mirror's diode on node a carries
# I0_fall exp(x/n_load) (1 - exp(-x)), and its output device takes r_fall I0_fall exp(x/n_load)
# from node b. Node a's balance gives I_a at each x:
#   I_a (1 + r_rise e) = e (r_rise I_B - (r_rise r_fall - 1) I0_fall exp(x/n_load)),  e = 1 - exp(-x)
# The state folds where I_a/I_b along this curve is greatest, and the rising trip is
# n UT ln of that greatest ratio. It is below n UT ln(r_rise) and equals it for I0_fall = 0.
# The falling trip is the same with the mirrors exchanged. x is searched over 0 to 40 in
# steps of 0.005. Loads so leaky that the rising trip does not lie above the falling one
# leave no hysteresis, and the circuit then switches without a jump.
proc weakinv::fold_ratio {tail rise fall leak n_load} {
    set best 0.0
    for {set k 1} {$k <= 8000} {incr k} {
        set x [expr {0.005 * $k}]
        set e [expr {1 - exp(-$x)}]
        set low [expr {$e * ($rise*$tail - ($rise*$fall - 1) * $leak * exp($x / $n_load)) / (1 + $rise*$e)}]
        if {$low > 0 && $low < $tail} {
            set ratio [expr {$low / ($tail - $low)}]
            if {$ratio > $best} { set best $ratio }
        }
    }
    return $best
}

proc weakinv::trips_loads {n ut rise fall tail i0_rise i0_fall n_load} {
    require -atleast 1 N $n N_LOAD $n_load
    require -above 0 UT $ut IB $tail
    require -atleast 0 I0_RISE $i0_rise I0_FALL $i0_fall
    check_ratios $rise $fall
    set up [fold_ratio $tail $rise $fall $i0_fall $n_load]
    set down [fold_ratio $tail $fall $rise $i0_rise $n_load]
    if {$up <= 0 || $down <= 0} {
        error "no fold: the loads' own current reaches the trip current"
    }
    set rising [expr {1e3 * $n * $ut * log($up)}]
    set falling [expr {1e3 * $n * $ut * log(1.0 / $down)}]
    if {!($rising > $falling)} {
        error [format "no hysteresis with these loads: the rising trip %.4g mV is not above the falling trip %.4g mV" \
            $rising $falling]
    }
    return [list rise_mv $rising fall_mv $falling width_mv [expr {$rising - $falling}]]
}

# In strong inversion, with both input devices saturated and I = (beta/2) V_ov^2, the currents
# at the rising trip are I_B/(1 + r) and r I_B/(1 + r) (the thesis's 5.1 and 5.2), and the trip
# is the difference of their overdrives:
#   rising trip  = +sqrt(2 I_B/beta) (sqrt(r_rise) - 1)/sqrt(1 + r_rise)
#   falling trip = -sqrt(2 I_B/beta) (sqrt(r_fall) - 1)/sqrt(1 + r_fall)
# beta is one input device's mu Cox W/L. With equal ratios the width is twice the rising
# trip, the thesis's (5.8), whose plain-text copy prints sqrt(r - 1) where the derivation
# gives sqrt(r) - 1.
proc weakinv::trips_strong {beta tail rise fall} {
    require -above 0 BETA $beta IB $tail
    check_ratios $rise $fall
    set scale [expr {1e3 * sqrt(2 * $tail / $beta)}]
    set rising [expr {$scale * (sqrt($rise) - 1) / sqrt(1 + $rise)}]
    set falling [expr {$scale * (1 - sqrt($fall)) / sqrt(1 + $fall)}]
    return [list rise_mv $rising fall_mv $falling width_mv [expr {$rising - $falling}]]
}

# Trips of a latch whose trip mirrors are drawn from TYPE UNIT, at a corner: trips_loads with the
# pair's n (the comparator's P wi pair, fit over 1 to 10 nA) and each diode's own current from
# the unit's fit below 1 nA. The trip devices run below 1 nA on the side held low, where that fit
# is the weak-inversion one. Each unit's current at V_GS = 0 is the larger of the fitted I0 and
# the simulated id0, because a P unit's id0 also holds its drain leakage (0.40 pA against 0.08 pA
# for P ml at tt_0), which the held node carries as well. Counts are whole units, mirrors given
# as output over diode: RISE_OUT on the diode's other node over RISE_DIODE, as trips-loads.
# With TYPE p this is the latch folded onto P loads with its sinks at I_S = I_B, where each fold
# carries the other side's pair current, so the same fold holds with IB.
# held_leak_rise is the V_GS = 0 current of the diode on the node held low below the rising
# trip (the falling mirror's), held_leak_fall the same above the falling trip.
proc weakinv::trips_units {corner type unit rise_out rise_diode fall_out fall_diode tail {path ""}} {
    variable trip_pair
    foreach {name value} [list RISE_OUT $rise_out RISE_DIODE $rise_diode FALL_OUT $fall_out \
            FALL_DIODE $fall_diode] {
        require -atleast 1 $name $value
        if {$value != round($value)} {
            error "$name must be a whole number of units, got $value"
        }
    }
    require -above 0 IB $tail
    set pair [unit_fit $corner {*}$trip_pair $path]
    set low [unit_low $corner $type $unit $path]
    set ut [ut [corner_temp $corner]]
    set leak [expr {max([dict get $low i0], [dict get $low id0])}]
    set i0_rise [expr {$rise_diode * $leak}]
    set i0_fall [expr {$fall_diode * $leak}]
    set trips [trips_loads [dict get $pair n] $ut [expr {double($rise_out) / $rise_diode}] \
        [expr {double($fall_out) / $fall_diode}] $tail $i0_rise $i0_fall [dict get $low n]]
    concat $trips [list held_leak_rise $i0_fall held_leak_fall $i0_rise \
        n [dict get $pair n] n_load [dict get $low n]]
}

# Trips of a stage without a latch whose pair's drains take a tail imbalance: FIXED into the
# drain of the + input's device, and STEERED into the same drain while OUT is low and into the
# other while it is high. The stage switches where the pair's currents differ by the imbalance,
# so in weak inversion the trips are the law's with the ratios of currents
#   r_rise = (I_B + I_F + I_H)/(I_B - I_F - I_H),  r_fall = (I_B - I_F + I_H)/(I_B + I_F - I_H),
# and the width n UT ln(r_rise r_fall) is there while I_H > 0. n is the pair's (P wi) at CORNER.
proc weakinv::trips_imbalance {corner tail fixed steered {path ""}} {
    variable trip_pair
    require -above 0 IB $tail I_STEERED $steered
    require -atleast 0 I_FIXED $fixed
    if {!($fixed + $steered < $tail)} {
        error [format "I_FIXED + I_STEERED (%.4g A) must be below IB (%.4g A)" [expr {$fixed + $steered}] $tail]
    }
    set n [dict get [unit_fit $corner {*}$trip_pair $path] n]
    set ut [ut [corner_temp $corner]]
    set rise [expr {($tail + $fixed + $steered) / ($tail - $fixed - $steered)}]
    set fall [expr {($tail - $fixed + $steered) / ($tail + $fixed - $steered)}]
    concat [trips_weak $n $ut $rise $fall] [list r_rise $rise r_fall $fall n $n]
}

# "an N unit" or "a P unit" for a unit drawn in one type.
proc weakinv::type_words {unit} {
    variable unit_types
    return [expr {[dict get $unit_types $unit] eq "n" ? "an N unit" : "a P unit"}]
}

# The n and I0 fixture (sizing/units.fixture, written by sizing/fit/units.tcl), as a dict of
# two tables, each CORNER -> TYPE -> UNIT: fits, the fit over 1 to 10 nA {n i0 err_pct}, and
# low, the fit over 0.1 to 1 nA with the simulated current at V_GS = 0 {n i0 err_pct id0}.
# A missing file, a line of another form, a line of a type the unit is not drawn in (P nl), a
# line given twice, another kit, a fixture without low lines or a corner without every unit of
# every type it is drawn in, in both tables, fails.
proc weakinv::read_tables {{path ""}} {
    variable fixture
    variable kit
    variable types
    variable units
    variable unit_types
    if {$path eq ""} { set path $fixture }
    set data [fixture::read $path]

    set tables [dict create fits {} low {}]
    set fixture_kit [dict get $data kit]
    foreach {number fields line} [dict get $data lines] {
        if {[lindex $fields 0] eq "low"} {
            set table low
            set prefix "low "
            set names {n i0 err_pct id0}
            set fields [lrange $fields 1 end]
        } else {
            set table fits
            set prefix ""
            set names {n i0 err_pct}
        }
        set numbers [lrange $fields 3 end]
        lassign $fields corner type unit
        lassign $numbers n i0 err id0
        if {[llength $numbers] != [llength $names] || $type ni $types || $unit ni $units
                || 0 in [lmap value $numbers { string is double -strict $value }]
                || !($n >= 1) || !($i0 > 0) || !($err >= 0) || ($table eq "low" && !($id0 > 0))} {
            error "$path:$number: not ${prefix}CORNER TYPE UNIT [string toupper [join $names]]: '$line'"
        }
        if {$type ni [dict get $unit_types $unit]} {
            error "$path:$number: $unit is [type_words $unit] only, no $type $unit: '$line'"
        }
        if {[dict exists $tables $table $corner $type $unit]} {
            error "$path:$number: $prefix$corner $type $unit given twice"
        }
        set values {}
        foreach name $names value $numbers { dict set values $name $value }
        dict set tables $table $corner $type $unit $values
    }
    if {$fixture_kit ne $kit} {
        error "$path: fixture of kit '$fixture_kit', not $kit"
    }
    if {[dict size [dict get $tables fits]] == 0} {
        error "$path: no fits"
    }
    if {[dict size [dict get $tables low]] == 0} {
        error "$path: no low-range lines (low CORNER TYPE UNIT N I0 ERR_PCT ID0)"
    }

    # every corner of either table, every unit in both
    set corners [lsort -unique [concat [dict keys [dict get $tables fits]] [dict keys [dict get $tables low]]]]
    foreach corner $corners {
        foreach {table prefix} {fits "" low "low "} {
            foreach type $types {
                foreach unit $units {
                    if {$type in [dict get $unit_types $unit]
                            && ![dict exists $tables $table $corner $type $unit]} {
                        error "$path: corner $corner has no $prefix$type $unit line"
                    }
                }
            }
        }
    }
    return $tables
}

# The fits over 1 to 10 nA, CORNER -> TYPE -> UNIT -> {n i0 err_pct}.
proc weakinv::read_fixture {{path ""}} {
    dict get [read_tables $path] fits
}

# A corner, device type and unit that the tables hold, or an error naming what is missing.
proc weakinv::check_unit {tables corner type unit} {
    variable types
    variable units
    variable unit_types
    if {$type ni $types} {
        error "unknown device type '$type' (n or p)"
    }
    if {$unit ni $units} {
        error "unknown unit '$unit' ([join [lrange $units 0 end-1] {, }] or [lindex $units end])"
    }
    if {$type ni [dict get $unit_types $unit]} {
        error "$unit is [type_words $unit] only, there is no $type $unit"
    }
    set fits [dict get $tables fits]
    if {![dict exists $fits $corner]} {
        error "unknown corner '$corner' (fixture has [join [dict keys $fits] {, }])"
    }
}

# One unit's fit over 1 to 10 nA: {n N i0 I0 err_pct E}.
proc weakinv::unit_fit {corner type unit {path ""}} {
    set tables [read_tables $path]
    check_unit $tables $corner $type $unit
    return [dict get $tables fits $corner $type $unit]
}

# One unit's fit over 0.1 to 1 nA and its simulated current at V_GS = 0:
# {n N i0 I0 err_pct E id0 ID0}.
proc weakinv::unit_low {corner type unit {path ""}} {
    set tables [read_tables $path]
    check_unit $tables $corner $type $unit
    return [dict get $tables low $corner $type $unit]
}

# A unit's simulated current at V_GS = 0 at ff_85, and the least current that is 20 times it.
proc weakinv::unit_floor {type unit {path ""}} {
    variable floor_ratio
    variable floor_corner
    set leak [dict get [unit_low $floor_corner $type $unit $path] id0]
    return [list ileak_ff85 $leak floor_20x [expr {$floor_ratio * $leak}]]
}

# CURRENT against the floor of TYPE UNIT: its ratio to the V_GS = 0 current at ff_85, and
# what is left above the floor. A current below the floor fails.
proc weakinv::unit_floor_check {type unit current {path ""}} {
    variable floor_ratio
    require -above 0 I $current
    lassign [unit_floor $type $unit $path] - leak - floor
    if {$current < $floor} {
        error [format "%.4g A is below the floor of %s %s, %.4g A (%d times its %.4g A at V_GS = 0, ff_85)" \
            $current $type $unit $floor $floor_ratio $leak]
    }
    return [list ratio_ff85 [expr {$current / $leak}] margin [expr {$current - $floor}]]
}

# Temperature of a corner named PROCESS_TEMP, such as tt_85
proc weakinv::corner_temp {corner} {
    if {![regexp {^[a-z]+_(-?[0-9]+)$} $corner -> temp]} {
        error "corner '$corner' does not end in its temperature"
    }
    return $temp
}

# A unit's gm/I at CURRENT from the charge-based EKV model,
#   I = I_spec (q^2 + q),  V_GS = n UT (2 q + ln q) + constant,  gm/I = 1/(n UT (1 + q)),
# which is 2/(1 + sqrt(1 + 4 IC))/(n UT) with IC = I/I_spec. n is the fit over 0.1 to 1 nA, where
# the units are in weak inversion, and I_spec is set so that V_GS rises by n_fit UT ln 10 from 1 to
# 10 nA, as the fit over that decade does. The nl unit and the ml units bend into moderate
# inversion within that decade, so the fit over it alone would overstate their gm at 10 to 100 nA.
# A unit whose fit over 1 to 10 nA is no steeper than its low fit (the P wi unit at 85 C, whose
# low fit leakage distorts) is taken in weak inversion with the 1 to 10 nA fit's n.
proc weakinv::gm_over_i {corner type unit current {path ""}} {
    require -above 0 I $current
    set tables [read_tables $path]
    check_unit $tables $corner $type $unit
    set fit [dict get $tables fits $corner $type $unit]
    set low [dict get $tables low $corner $type $unit]
    set ut [ut [corner_temp $corner]]
    set n_fit [dict get $fit n]
    set n [dict get $low n]
    if {$n_fit <= $n} {
        return [list gm_over_i [expr {1.0 / ($n_fit * $ut)}] ic 0.0 i_spec Inf n $n_fit]
    }

    # I_spec by bisection: the rise from 1 to 10 nA falls as I_spec grows
    set target [expr {$n_fit * log(10)}]
    set lower 1e-15
    set upper 1.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        set q1 [expr {(sqrt(1 + 4e-9 / $middle) - 1) / 2}]
        set q10 [expr {(sqrt(1 + 4e-8 / $middle) - 1) / 2}]
        set rise [expr {$n * (2 * ($q10 - $q1) + log($q10 / $q1))}]
        if {$rise > $target} { set lower $middle } else { set upper $middle }
    }
    set ic [expr {$current / $middle}]
    set q [expr {(sqrt(1 + 4 * $ic) - 1) / 2}]
    return [list gm_over_i [expr {1.0 / ($n * $ut * (1 + $q))}] ic $ic i_spec $middle n $n]
}

# commands
proc weakinv::command_ut {temp_c} { list ut [ut $temp_c] }
proc weakinv::command_gm_weak {current n ut} { list gm [gm_weak $current $n $ut] }
proc weakinv::command_gm_pair {tail n ut} { list gm [gm_pair $tail $n $ut] }

size::command ut {TEMP_C} weakinv::command_ut
size::command gm-weak {I N UT} weakinv::command_gm_weak
size::command gm-pair {IB N UT} weakinv::command_gm_pair
size::command cap {F0 GM CPAR} weakinv::cap
size::command linear-range {IB N UT D} weakinv::linear_range
size::command offset-ota {A_PAIR_UM2 A_DEG_UM2 D N A_NIN_UM2 A_NOUT_UM2 A_PIN_UM2 A_POUT_UM2} \
    weakinv::offset_ota_default
size::command offset-ota-ic {A_PAIR_UM2 A_DEG_UM2 D N A_NIN_UM2 A_NOUT_UM2 A_PIN_UM2 A_POUT_UM2 IC_N IC_P N_P_OVER_N_N} \
    weakinv::offset_ota
size::command offset-ota-folded {CORNER IB IS A_PAIR_UM2 A_SINK_UM2 A_MIRROR_UM2} \
    weakinv::offset_ota_folded_at {CORNER}
size::command offset-ota-folded-units \
    {CORNER IB IS PAIR_UNIT A_PAIR_UM2 SINK_UNIT A_SINK_UM2 MIRROR_UNIT A_MIRROR_UM2} \
    weakinv::offset_ota_folded_units {CORNER PAIR_UNIT SINK_UNIT MIRROR_UNIT}
size::command linear-range-well {IB N UT} weakinv::linear_range_well
size::command linear-range-well-at {CORNER IB} weakinv::linear_range_well_at {CORNER}
size::command gm-over-i {CORNER TYPE UNIT I} weakinv::gm_over_i {CORNER TYPE UNIT}
size::command trips-weak {N UT R_RISE R_FALL} weakinv::trips_weak
size::command trips-loads {N UT R_RISE R_FALL IB I0_RISE I0_FALL N_LOAD} weakinv::trips_loads
size::command trips-strong {BETA IB R_RISE R_FALL} weakinv::trips_strong
size::command trips-units {CORNER TYPE UNIT RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE IB} weakinv::trips_units \
    {CORNER TYPE UNIT}
size::command trips-imbalance {CORNER IB I_FIXED I_STEERED} weakinv::trips_imbalance {CORNER}
size::command unit-floor {TYPE UNIT} weakinv::unit_floor {TYPE UNIT}
size::command unit-floor-check {TYPE UNIT I} weakinv::unit_floor_check {TYPE UNIT}
