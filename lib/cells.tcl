# mudlark-tiles: the cells that `make layout` draws (run inside Magic with the kit's rc file).
# Leaf cells for every unit of the table, the sample tilings and the blocks that signoff/rx.toml lists.

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# blocks: blocks/NAME/NAME.tcl defines NAME::build
set tiles::blocks {}
foreach script [lsort [glob -nocomplain [file join $tiles::lib_dir .. blocks * *.tcl]]] {
    source $script
    lappend tiles::blocks [file rootname [file tail $script]]
}

# name  tiler  type  unit  parameter  rows
set tiles::samples {
    nmir14_x1  cascode n ml {1 4} 1
    nmir14_x2  cascode n ml {2 8} 2
    pmir12_x1  mirror p ml {1 2} 1
    pmir12_x2  mirror p ml {2 4} 1
    ppair_x2   ccpair p wi 2     1
    ppair_x4   ccpair p wi 4     2
}

# Guard-ring samples: a sample tiling above placed inside a ring. The name ends in the
# ring's type, which is how checks/rings.tcl knows the ring that the cell asks for.
# name            type  around
set tiles::ring_samples {
    nmir14_x1_ptap  ptap  nmir14_x1
    ppair_x2_ntap   ntap  ppair_x2
}

# name  capacitors  unit counts
set tiles::cap_samples {
    caparray_11 {a b} {8 8}
    caparray_14 {a b} {2 8}
}

proc tiles::build_all {} {
    variable units
    variable samples
    variable ring_samples
    variable cap_samples
    variable blocks
    set made {}
    foreach type {n p} {
        dict for {unit size} $units {
            if {[dict exists $size types] && $type ni [dict get $size types]} { continue }
            lappend made [dict get [leaf $type $unit] cell]
        }
    }
    lappend made [dict get [cap_leaf] cell]
    foreach {name tiler type unit par rows} $samples {
        dict set drawn $name [$tiler $name $type $unit $par $rows]
        lappend made $name
    }
    foreach {name type around} $ring_samples {
        lappend made [dict get [ring_around $name $type [dict get $drawn $around]] cell]
    }
    foreach {name names counts} $cap_samples {
        lappend made [dict get [caparray $name $names $counts] cell]
    }
    foreach block $blocks {
        lappend made {*}[${block}::build]
    }
    return $made
}
