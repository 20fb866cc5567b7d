# Front-end commands of the offset budget: budget-offset and budget-offset-check

source [file join [file dirname [file normalize [info script]]] budget offset.tcl]

# Per corner and option: sigma of d with its largest term, |mean| + 3 sigma at vph, the margins
# to 5 and 3 mV and the area that reaches 3 mV; then the mean at all six corners and closes.
proc budget::offset::command {pair unit rise_out rise_diode servo_area} {
    variable corners
    variable all_corners
    variable root
    set comparator [comparator $pair $unit $rise_out $rise_diode]
    set table [read_offsets [file join $root sizing ota_offsets.fixture]]
    set rows [rows $comparator $servo_area]
    set out [list vph_gain [vph_gain]]

    foreach corner $corners {
        lassign [mean $table $corner] mean_mv biases
        foreach option {none servo} {
            set terms [terms $option $corner $comparator $servo_area]
            lassign [largest $terms] name value
            lappend out "${option}_sigma_d_mv ($corner, largest $name [format %.3f $value])" \
                [quadrature $terms]
            if {$option eq "none"} {
                lappend out "none_mean_d_mv ($corner, [join $biases])" $mean_mv
            }
            set own [lsearch -all -inline -exact -index 2 [lsearch -all -inline -index 1 $rows "$option *"] $corner]
            lappend out "${option}_figure_mv ($corner)" [lindex $own 0 3]
            foreach row $own {
                lappend out "${option}_[lindex $row 1 1]_margin_mv ($corner)" [lindex $row 5]
            }
            set area [needed $option $corner [expr {$option eq "none" ? $mean_mv : 0.0}] $comparator 3.0]
            set label [expr {$option eq "none" ? "none_area_scale_3mv" : "servo_area_um2_3mv"}]
            if {$area eq "none"} {
                lappend out "$label ($corner, not reachable: set to 0)" 0
            } else {
                lappend out "$label ($corner)" $area
            }
        }
    }
    foreach corner $all_corners {
        lassign [mean $table $corner] mean_mv biases
        lappend out "mean_d_mv $corner ([join $biases])" $mean_mv
    }
    foreach option {none servo} {
        foreach bound {spec target} {
            set worst [worst [lsearch -all -inline -exact -index 1 $rows [list $option $bound]]]
            lappend out "closes_${option}_$bound (least margin at [lindex $worst 2])" \
                [expr {[lindex $worst 5] > 0}]
        }
    }
    return $out
}

# Each drawn cell's computed sigma against the 30-seed signoff figure; fails outside 0.7 to 1.4.
proc budget::offset::command_check {} {
    set out {}
    foreach cell [dict keys $budget::design::cells] {
        lassign [check $cell] computed simulated ratio
        check_band $ratio
        lappend out ${cell}_computed_mv $computed ${cell}_simulated_mv $simulated ${cell}_ratio $ratio
    }
    return $out
}

size::command budget-offset {A_CMP_PAIR_UM2 A_TRIP_UNIT_UM2 RISE_OUT RISE_DIODE A_SERVO_UM2} budget::offset::command
size::command budget-offset-check {} budget::offset::command_check
