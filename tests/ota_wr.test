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

# The same for the tilings of a cell, in the schematic's order of sections. The compensation
# capacitor of ota_wr_plain is drawn as a tiling of its own, whose netlist holds one line.
proc tiling_devices {names} {
    set plans [ota_wr::plans]
    set out {}
    foreach name $names {
        if {$name eq "plain_cc"} {
            set text [ota_wr::cc_line]
        } else {
            set text [tiles::plan_netlist $name [dict get $plans $name]]
        }
        foreach line [split $text \n] {
            if {[string match X* $line]} { lappend out [lrange $line 1 7] }
        }
    }
    return $out
}

set schematic [file join $here .. blocks ota_wr ota_wr.spice]
set sections {
    ota_wr_s1    {pml pcas pair nsink ncas}
    ota_wr_wide  {pml pcas wpa wpb nsink ncas}
    ota_wr_plain {plain_p plain_pair plain_nsink plain_ncas plain_cc}
}

test ota-devices "each cell's tilings list the schematic's devices in its order" -body {
    lmap {cell names} $sections {
        set s [schematic_devices $schematic $cell]
        list $cell [llength $s] [expr {[tiling_devices $names] eq $s}]
    }
} -result {{ota_wr_s1 21 1} {ota_wr_wide 23 1} {ota_wr_plain 23 1}}

test ota-reader-order "the comparison sees two devices swapped" -body {
    set s [schematic_devices $schematic ota_wr_s1]
    set d [tiling_devices [dict get $sections ota_wr_s1]]
    set d [lreplace $d 6 7 [lindex $d 7] [lindex $d 6]]
    expr {$d eq $s}
} -result 0

test ota-cells "the cells and their tilings are those the layout draws" -body {
    set out {}
    dict for {cell spec} $ota_wr::cells {
        lappend out $cell [lsort [dict get $spec tilings]]
    }
    set out
} -result {ota_wr_s1 {ncas nsink pair pcas pml} ota_wr_wide {ncas nsink pcas pml wpa wpb} ota_wr_plain {plain_cc plain_ncas plain_nsink plain_p plain_pair}}

# Every N device's gate, from the schematic: the sinks, their diode and the cascodes sit on
# ibn, the output sink and its diode on io. No N device takes its gate from a signal node.
test ota-n-gates "every N device's gate is a bias diode's node or its own tie-off" -body {
    set out {}
    foreach cell {ota_wr_s1 ota_wr_wide ota_wr_plain} {
        foreach d [schematic_devices $schematic $cell] {
            lassign $d drain gate source body model
            if {$model eq "sg13_lv_nmos" && $gate ni {ibn io vss}} { lappend out "$cell $d" }
        }
    }
    set out
} -result {}

# At most 24 PSP instances a cell (architecture, section 3.3), dummies counted
test ota-instances "every cell holds 24 PSP instances or fewer" -body {
    lmap cell {ota_wr_s1 ota_wr_wide ota_wr_plain} {
        llength [lsearch -all -inline -regexp [schematic_devices $schematic $cell] {sg13_lv_[np]mos}]
    }
} -result {21 23 22}

cleanupTests
