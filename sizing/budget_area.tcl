# Front-end commands of the area budget: budget-area, budget-area-check

source [file join [file dirname [file normalize [info script]]] budget area.tcl]

# Each block's area and margin in um2, the sum and its margin, the largest block and closes = 1 or 0.
proc budget::area::command {} {
    set table [read_fixture]
    set blocks [blocks $table]
    set rows [rows_of $blocks $table]
    set out {}
    set closes 1
    foreach row $rows {
        lassign $row budget item corner figure bound margin
        set name [join $item _]
        lappend out ${name}_um2 $figure ${name}_margin_um2 $margin
        if {$margin <= 0} { set closes 0 }
    }
    lassign [largest $blocks] block area
    lappend out largest_${block}_um2 $area closes $closes
}

# The check of the capacitor model on caparray_11: computed, measured and their ratio.
proc budget::area::command_check {} {
    set result [check_sample [read_fixture]]
    list caparray_11_computed_um2 [dict get $result computed_um2] \
        caparray_11_measured_um2 [dict get $result measured_um2] ratio [dict get $result ratio] \
        tolerance [dict get $result tolerance]
}

size::command budget-area {} budget::area::command
size::command budget-area-check {} budget::area::command_check
