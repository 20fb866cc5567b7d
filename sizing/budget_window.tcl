# Front-end commands of the decision window: budget-window, budget-window-plan, budget-window-check

source [file join [file dirname [file normalize [info script]]] budget window.tcl]

# Least margin per check, with its corner, f0 and ratio in the name, and closes = 1 or 0.
proc budget::window::command {vplus vminus offset} {
    set rows [rows $vplus $vminus $offset]
    set out {}
    dict for {check row} [worst $rows] {
        lassign $row budget item corner figure bound margin
        lassign $item check f0 ratio
        lappend out "${check}_margin_mv ($corner f0 $f0 ratio $ratio)" $margin
    }
    lappend out closes [closes $rows]
}

proc budget::window::command_plan {} {
    variable plan
    command {*}$plan
}

# The ratio farthest from 1 for each figure; fails with every line outside the tolerance.
proc budget::window::command_check {} {
    variable tolerance
    set checks [check]
    set bad [misfits $checks]
    if {[llength $bad]} {
        error "[llength $bad] figures outside 1 +- $tolerance of the transfer functions: [join $bad {; }]"
    }
    set farthest {}
    foreach row $checks {
        lassign $row figure corner f0 ratio simulated computed quotient
        if {![dict exists $farthest $figure]
                || abs($quotient - 1) > abs([lindex [dict get $farthest $figure] end] - 1)} {
            dict set farthest $figure $row
        }
    }
    set out {}
    dict for {figure row} $farthest {
        lassign $row figure corner f0 ratio simulated computed quotient
        lappend out "${figure}_ratio ($corner f0 $f0 ratio $ratio)" $quotient
    }
    lappend out tolerance $tolerance
}

size::command budget-window {VPLUS_MV VMINUS_MV OFFSET_MV} budget::window::command
size::command budget-window-plan {} budget::window::command_plan
size::command budget-window-check {} budget::window::command_check
