# mudlark-tiles: netlists of leaf cells and tilings, written from the same parameters
# as the layout (pure Tcl). Every unit, dummies included, is one device line.

namespace eval tiles {
    variable models {n sg13_lv_nmos p sg13_lv_pmos}
}

proc tiles::model_of {type} {
    variable models
    need_type $type
    return [dict get $models $type]
}

# One device line: name, nets {d g s b}, type, unit.
proc tiles::device_line {name nets type unit} {
    set u [need_unit $unit]
    lassign $nets d g s b
    return [format "X%s %s %s %s %s %s w=%gu l=%gu ng=1 m=1" \
                $name $d $g $s $b [model_of $type] [dict get $u w] [dict get $u l]]
}

# Netlist text of a tiling plan (see place.tcl): devices in placement order,
# row by row, left to right; dummies carry the plan's dummy net on every pin.
proc tiles::plan_netlist {cell plan} {
    set type [dict get $plan type]
    set unit [dict get $plan unit]
    set nets [dict get $plan nets]
    set dn [dict get $plan dummy]
    set lines [list "* $cell: written by lib/spice.tcl from the tiler's parameters" \
                   "* rows: [dict get $plan placement]" \
                   ".subckt $cell [dict get $plan ports]"]
    set r 0
    foreach row [dict get $plan placement] {
        set x 0
        foreach s $row {
            if {$s eq "D"} {
                lappend lines [device_line "D${r}_$x" [list $dn $dn $dn $dn] $type $unit]
            } else {
                lappend lines [device_line "M${r}_${x}" [lindex $nets $s] $type $unit]
            }
            incr x
        }
        incr r
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

proc tiles::leaf_netlist {cell type unit} {
    return [join [list "* $cell: written by lib/spice.tcl from the unit table" \
                      ".subckt $cell d g s b" \
                      [device_line M1 {d g s b} $type $unit] \
                      ".ends $cell"] \n]\n
}

# One unit cap_cmim: top plate first, as the kit's model and LVS expect.
proc tiles::cap_line {name top bottom} {
    variable CAP_SIDE
    return [format "X%s %s %s cap_cmim w=%gu l=%gu m=1" $name $top $bottom $CAP_SIDE $CAP_SIDE]
}

proc tiles::cap_leaf_netlist {cell} {
    return [join [list "* $cell: written by lib/spice.tcl from the unit table" \
                      ".subckt $cell top bot" \
                      [cap_line C1 top bot] \
                      ".ends $cell"] \n]\n
}

# Netlist text of a capacitor array plan (see place.tcl): units row by row from the bottom,
# left to right; a dummy has the dummy net on both plates.
proc tiles::caparray_netlist {cell plan} {
    set names [dict get $plan names]
    set top [dict get $plan top]
    set dn [dict get $plan dummy]
    set lines [list "* $cell: written by lib/spice.tcl from the tiler's parameters" \
                   "* capacitors: $names, units [dict get $plan counts]" \
                   "* rows: [dict get $plan placement]" \
                   ".subckt $cell [dict get $plan ports]"]
    set r 0
    foreach row [dict get $plan placement] {
        set x 0
        foreach s $row {
            if {$s eq "D"} {
                lappend lines [cap_line "D${r}_$x" $dn $dn]
            } else {
                lappend lines [cap_line "C${r}_$x" $top [lindex $names $s]]
            }
            incr x
        }
        incr r
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

proc tiles::write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Netlist of a guard ring cell: the ring is a tie, so it adds only its net. inner is
# {cell ports netlist} of an enclosed tiling, or empty for a ring alone.
proc tiles::ring_netlist {cell plan inner} {
    set net [dict get $plan net]
    set lines [list "* $cell: written by lib/spice.tcl from the ring's parameters"]
    if {$inner eq {}} {
        lappend lines "* [dict get $plan type] guard ring tied to $net, no device" \
            ".subckt $cell $net" ".ends $cell"
        return [join $lines \n]\n
    }
    lassign $inner sub ports text
    set all $ports
    if {$net ni $all} { lappend all $net }
    lappend lines "* [dict get $plan type] guard ring tied to $net around $sub; the ring adds no device" \
        "" [string trimright $text] "" \
        ".subckt $cell $all" "Xcore $ports $sub" ".ends $cell"
    return [join $lines \n]\n
}

proc tiles::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
