# Front-end command of the supply budget: budget-supply

source [file join [file dirname [file normalize [info script]]] budget supply.tcl]

# Each block's current and margin at ff_85 in nA, the sum and its margins, closes = 1 or 0.
proc budget::supply::command {} {
    set rows [rows]
    set out {}
    set closes 1
    foreach row $rows {
        lassign $row budget item corner figure bound margin
        set name [join $item _]
        lappend out ${name}_na $figure ${name}_margin_na $margin
        if {$margin <= 0} { set closes 0 }
    }
    lappend out closes $closes
}

size::command budget-supply {} budget::supply::command
