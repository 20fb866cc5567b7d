# Tests of checks/dummies.tcl, run as make check-layout runs it: each case in a Magic of its
# own, on the layouts of tests/cases/dummies_cases.tcl and on every cell of `make layout`.
# Runs inside Magic via tests/draw.tcl.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib draw.tcl]
set tiles::build_dir [file join $root build tests dummies]
file delete -force $tiles::build_dir
source [file join $here cases dummies_cases.tcl]
cases::draw_all

# Exit status of the check and its own lines (those starting "dummies:").
proc run_check {args} {
    global root
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status 0
    set top [pwd]
    cd $root
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc checks/dummies.tcl {*}$args 2>@1} out opts]
    cd $top
    if {$failed} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        set status [lindex $code 2]
    }
    set lines [lmap line [split $out \n] {expr {[string match "dummies: *" $line] ? $line : [continue]}}]
    return [list $status {*}$lines]
}

proc case {cell} {
    return [file join $tiles::build_dir mag $cell.mag]
}

# rows
test dummies-clean-row "a clean mirror row passes" -body {
    run_check [case dm_clean]
} -result {0 {dummies: PASS, cells: 1 (leaves: 0), rows: 1, capacitor arrays: 0, failures: 0}}

test dummies-no-right "a row missing only its right-hand dummy fails, naming the row and the end" -body {
    run_check [case dm_noright]
} -match glob -result {1 {dummies: FAIL dm_noright: row at y = 2.100 um: no dummy at the right end (sg13_lv_nmos at x = 107.680 um is live: gate in, *)} {dummies: FAIL, *failures: 1}}

test dummies-no-left "a row missing only its left-hand dummy fails" -body {
    run_check [case dm_noleft]
} -match glob -result {1 {dummies: FAIL dm_noleft: row at y = 2.100 um: no dummy at the left end (sg13_lv_nmos at x = 0.380 um is live: gate in, *)} {dummies: FAIL, *failures: 1}}

test dummies-live-end "an end device with its diffusions on the rail and its gate off it fails" -body {
    run_check [case dm_liveend]
} -match glob -result {1 {dummies: FAIL dm_liveend: row at y = 2.100 um: no dummy at the right end (* is live: gate in, diffusions vss and vss, body vss)} {dummies: FAIL, *failures: 1}}

test dummies-second-row "of two rows, only the second misses a dummy: the second is named" -body {
    run_check [case dm_tworows]
} -match glob -result {1 {dummies: FAIL dm_tworows: row at y = 10.800 um: no dummy at the right end *} {dummies: FAIL, *rows: 2, *failures: 1}}

test dummies-parent "a cell that places a tiling missing a dummy fails, in its own coordinates" -body {
    run_check [case dm_parent]
} -match glob -result {1 {dummies: FAIL dm_parent: row at y = 22.100 um: no dummy at the right end (sg13_lv_nmos at x = 117.680 um *} {dummies: FAIL, *failures: 1}}

test dummies-gap-inside "a right-hand dummy 0.005 um inside 1.5 pitches still ends its row" -body {
    run_check [case dm_gap_inside]
} -match glob -result {0 {dummies: PASS, *rows: 1, *failures: 0}}

test dummies-gap-past "a right-hand dummy 0.005 um past 1.5 pitches leaves the row, which fails" -body {
    run_check [case dm_gap_past]
} -match glob -result {1 {dummies: FAIL dm_gap_past: row at y = 0.000 um: no dummy at the right end (sg13_lv_nmos at x = 64.760 um *} {dummies: FAIL, *failures: 1}}

test dummies-gap-left-inside "a left-hand dummy 0.005 um inside 1.5 pitches still ends its row" -body {
    run_check [case dm_gap_left_inside]
} -match glob -result {0 {dummies: PASS, *rows: 1, *failures: 0}}

test dummies-gap-left-past "a left-hand dummy 0.005 um past 1.5 pitches leaves the row, which fails" -body {
    run_check [case dm_gap_left_past]
} -match glob -result {1 {dummies: FAIL dm_gap_left_past: row at y = 0.000 um: no dummy at the left end (sg13_lv_nmos at x = 32.575 um *} {dummies: FAIL, *failures: 1}}

# capacitor arrays
test dummies-cap-clean "a capacitor array in a complete dummy ring passes" -body {
    run_check [case dm_cap_clean]
} -result {0 {dummies: PASS, cells: 1 (leaves: 0), rows: 0, capacitor arrays: 1, failures: 0}}

test dummies-cap-missing "an array with a border unit missing fails, naming the place" -body {
    run_check [case dm_cap_missing]
} -result {1 {dummies: FAIL dm_cap_missing: array of 4 x 4 at (0.000, 0.000) um: no dummy unit at the border, column 3 row 1, (45.000, 15.000) um} {dummies: FAIL, cells: 1 (leaves: 0), rows: 0, capacitor arrays: 1, failures: 1}}

test dummies-cap-corner "an array with its first corner unit missing fails" -body {
    run_check [case dm_cap_corner]
} -match glob -result {1 {dummies: FAIL dm_cap_corner: array of 4 x 4 at (0.000, 0.000) um: no dummy unit at the border, column 0 row 0, (0.000, 0.000) um} {dummies: FAIL, *failures: 1}}

test dummies-cap-live "an array with a live border unit fails, naming its plates" -body {
    run_check [case dm_cap_live]
} -match glob -result {1 {dummies: FAIL dm_cap_live: array of 4 x 4 at (0.000, 0.000) um: border unit at column 0 row 2, (0.000, 30.000) um, is live: top plate *, bottom plate *} {dummies: FAIL, *failures: 1}}

test dummies-cap-ongrid "a border unit one internal unit (0.005 um) off its grid point counts" -body {
    run_check [case dm_cap_ongrid]
} -match glob -result {0 {dummies: PASS, *capacitor arrays: 1, failures: 0}}

test dummies-cap-offgrid "a border unit two internal units (0.010 um) off its grid point fails" -body {
    run_check [case dm_cap_offgrid]
} -match glob -result {1 {dummies: FAIL dm_cap_offgrid: * unit at (45.010, 30.000) um is off the array's grid} {dummies: FAIL dm_cap_offgrid: * no dummy unit at the border, column 3 row 2, (45.000, 30.000) um} {dummies: FAIL, *failures: 2}}

test dummies-cap-away "a ring side moved just past 1.5 pitches leaves live units on the border" -body {
    run_check [case dm_cap_away]
} -match glob -result {1 {dummies: FAIL dm_cap_away: array of 3 x 4 * column 2 row 1, (30.000, 15.000) um, is live: *} {dummies: FAIL dm_cap_away: array of 3 x 4 * column 2 row 2, (30.000, 30.000) um, is live: *} {dummies: FAIL, *capacitor arrays: 2, failures: 2}}

# inputs it cannot read
test dummies-missing-file "a missing input file fails" -body {
    run_check [case dm_none]
} -match glob -result {1 {dummies: FAIL dm_none: cannot read: no file *dm_none.mag} {dummies: FAIL, *failures: 1}}

test dummies-unknown-cell "an unknown cell fails" -body {
    run_check dm_nothere
} -result {1 {dummies: FAIL dm_nothere: cannot read: unknown cell (no build/mag/dm_nothere.mag)} {dummies: FAIL, cells: 1 (leaves: 0), rows: 0, capacitor arrays: 0, failures: 1}}

test dummies-garbled "a garbled layout line fails" -body {
    run_check [file join $here cases dm_garbled.mag]
} -match glob -result {1 {dummies: FAIL dm_garbled: cannot read dm_garbled: line 6: 'rect 0 0 100 2O0'} *}

test dummies-cut "a layout file cut short fails" -body {
    run_check [file join $here cases dm_cut.mag]
} -match glob -result {1 {dummies: FAIL dm_cut: cannot read dm_cut: no '<< end >>' line*} *}

test dummies-wrong-kit "a layout of another kit fails" -body {
    run_check [file join $here cases dm_nokit.mag]
} -match glob -result {1 {dummies: FAIL dm_nokit: cannot read dm_nokit: drawn for kit 'nokit', not ihp-sg13g2} *}

test dummies-unknown-subcell "a layout that uses a cell with no file fails" -body {
    run_check [file join $here cases dm_nosub.mag]
} -match glob -result {1 {dummies: FAIL dm_nosub: cannot read dm_nosub: it uses cell dm_absent, which has no file} *}

test dummies-no-cell "a run with no cell fails" -body {
    run_check
} -result {1 {dummies: FAIL no cell given} {dummies: FAIL, cells: 0 (leaves: 0), rows: 0, capacitor arrays: 0, failures: 1}}

test dummies-one-bad-of-many "one failing cell among clean ones fails the run" -body {
    run_check [case dm_clean] [case dm_noright] [case dm_cap_clean]
} -match glob -result {1 {dummies: FAIL dm_noright: *} {dummies: FAIL, cells: 3 (leaves: 0), rows: 2, capacitor arrays: 1, failures: 1}}

# the built cells
test dummies-leaf "a leaf is reported as one and passes" -body {
    run_check nmos_u_ml
} -result {0 {dummies: leaf nmos_u_ml: no rows and no capacitor array} {dummies: PASS, cells: 1 (leaves: 1), rows: 0, capacitor arrays: 0, failures: 0}}

test dummies-built "every cell that make layout draws passes" -body {
    set cells [lmap f [lsort [glob -directory [file join $root build mag] *.mag]] {file rootname [file tail $f]}]
    set r [run_check {*}$cells]
    list [lindex $r 0] [lsearch -all -inline [lrange $r 1 end] "dummies: FAIL*"] \
        [regexp "cells: [llength $cells] \\(" [lindex $r end]] [expr {[llength $cells] > 0}]
} -result {0 {} 1 1}

cleanupTests
