# Tests of the tilings that blocks/ota_wr/ota_wr.tcl draws against its schematic, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib place.tcl]
source [file join $here .. lib spice.tcl]
source [file join $here .. blocks ota_wr ota_wr.tcl]

# Device lines of one .subckt as {d g s b model w l}, in the order written.
proc schematic_devices {path cell} {
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set inside 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt { set inside [expr {[lindex $w 1] eq $cell}] }
            .ends { set inside 0 }
            x* { if {$inside} { lappend out [lrange $w 1 7] } }
        }
    }
    return $out
}

# The same for the tilings of the cell, in the schematic's order of sections.
proc tiling_devices {} {
    set plans [ota_wr::plans]
    set out {}
    foreach name {pml pcas pair nsink ncas} {
        foreach line [split [tiles::plan_netlist $name [dict get $plans $name]] \n] {
            if {[string match X* $line]} { lappend out [lrange $line 1 7] }
        }
    }
    return $out
}

set schematic [file join $here .. blocks ota_wr ota_wr.spice]

test ota-s1-devices "ota_wr_s1: the tilings list the schematic's devices in its order" -body {
    set s [schematic_devices $schematic ota_wr_s1]
    list [llength $s] [expr {[tiling_devices] eq $s}]
} -result {21 1}

test ota-reader-order "the comparison sees two devices swapped" -body {
    set s [schematic_devices $schematic ota_wr_s1]
    set d [tiling_devices]
    set d [lreplace $d 6 7 [lindex $d 7] [lindex $d 6]]
    expr {$d eq $s}
} -result 0

test ota-tilings "five tilings, one for each unit and well" -body {
    lsort [dict keys [ota_wr::plans]]
} -result {ncas nsink pair pcas pml}

# Every N device's gate, from the schematic: the sinks and their diode carry I_S, the cascodes
# share the diode's gate. No N device takes its gate from a signal node.
test ota-n-gates "every N device's gate is the sink diode's node ibn or its own tie-off" -body {
    set out {}
    foreach d [schematic_devices $schematic ota_wr_s1] {
        lassign $d drain gate source body model
        if {$model eq "sg13_lv_nmos" && $gate ni {ibn vss}} { lappend out $d }
    }
    set out
} -result {}

cleanupTests
