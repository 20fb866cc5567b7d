# Front-end command of the swing budget: budget-swings VREF G

source [file join [file dirname [file normalize [info script]]] budget swings.tcl]

# Worst margin per node, with its corner, case, side and reader in the name, and closes = 1 or 0.
proc budget::swings::command {vref gain} {
    set rows [rows $vref $gain]
    set out {}
    dict for {node row} [worst $rows] {
        lassign $row budget item corner figure bound margin unit
        lassign $item node case side reader
        lappend out "${node}_margin_mv ($corner $case $side, $reader)" $margin
    }
    lappend out closes [closes $rows]
}

size::command budget-swings {VREF G} budget::swings::command

# The vref of the widest window: budget-swings-scan FROM TO STEP G
proc budget::swings::command_scan {from to step gain} {
    set best [scan $from $to $step $gain]
    lassign [dict get $best row] budget item corner
    list vref [dict get $best vref] "margin_mv ($corner [join $item])" [dict get $best margin_mv]
}

size::command budget-swings-scan {FROM TO STEP G} budget::swings::command_scan
