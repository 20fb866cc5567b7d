# Front-end commands of the hysteresis budget: budget-hysteresis, budget-hysteresis-units,
# budget-hysteresis-imbalance

source [file join [file dirname [file normalize [info script]]] budget hysteresis.tcl]

# Per corner: the trips and width at vph, the width's sigma, the bound, and the margins of the
# width and of the falling trip with and without the servo; then closes.
proc budget::hysteresis::report {plan pair servo_area} {
    set comparator [comparator $plan $pair]
    set rows [rows $plan $comparator $servo_area]
    set scale [budget::offset::vph_gain]

    set out [list trip_unit_um2 [dict get $plan unit_area] vph_gain $scale]
    foreach corner $budget::hysteresis::width_corners {
        set trip [trips $plan $corner]
        set spread [sigmas $plan $corner]
        foreach name {rise_mv fall_mv width_mv} {
            lappend out "$name ($corner)" [expr {[dict get $trip $name] / $scale}]
        }
        lappend out "width_sigma_mv ($corner)" [expr {[dict get $spread width_mv] / $scale}]
        foreach row [lsearch -all -inline -exact -index 2 $rows $corner] {
            set item [join [lindex $row 1] _]
            lappend out "${item}_figure_mv ($corner)" [lindex $row 3] \
                "${item}_margin_mv ($corner, bound [format %.3f [lindex $row 4]])" [lindex $row 5]
        }
    }
    foreach item {width {falling none} {falling servo}} {
        set worst [budget::offset::worst [lsearch -all -inline -exact -index 1 $rows $item]]
        lappend out "closes_[join $item _] (least margin at [lindex $worst 2])" [expr {[lindex $worst 5] > 0}]
    }
    return $out
}

proc budget::hysteresis::command {tail rise_out rise_diode fall_out fall_diode series pair servo_area} {
    report [plan $tail $rise_out $rise_diode $fall_out $fall_diode $series] $pair $servo_area
}

proc budget::hysteresis::command_units {type unit tail rise_out rise_diode fall_out fall_diode series pair servo_area} {
    report [plan $tail $rise_out $rise_diode $fall_out $fall_diode $series $type $unit] $pair $servo_area
}

proc budget::hysteresis::command_imbalance {tail fixed steered pair servo_area} {
    report [plan_imbalance $tail $fixed $steered] $pair $servo_area
}

size::command budget-hysteresis {IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2} \
    budget::hysteresis::command
size::command budget-hysteresis-units \
    {TYPE UNIT IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2} \
    budget::hysteresis::command_units {TYPE UNIT}
size::command budget-hysteresis-imbalance {IB I_FIXED I_STEERED A_CMP_PAIR_UM2 A_SERVO_UM2} \
    budget::hysteresis::command_imbalance
