# Tests of checks/latchup.py on hand-painted layouts (tests/cases/latchup.tcl) and on the
# lg unit's leaf and row as the library draws them. Runs inside Magic via tests/draw.tcl,
# which paints the cases; the check runs as its own process, as make check-layout runs it.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib draw.tcl]
source [file join $here cases rings.tcl]
source [file join $here cases latchup.tcl]
set tiles::build_dir [file join $root build tests latchup_lib]
set painted [file join $root build tests latchup]
latchup_cases $painted

# Run the check, with -env {NAME VALUE ...} set for it alone (through env(1)); returns its
# exit code and its own lines.
proc check {dir args} {
    global root env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set command [list $python [file join $root checks latchup.py] -dir $dir]
    if {[lindex $args 0] eq "-env"} {
        set command [list env {*}[lmap {k v} [lindex $args 1] {string cat $k = $v}] {*}$command]
        set args [lrange $args 2 end]
    }
    set code 0
    if {[catch {exec {*}$command {*}$args 2>@1} out options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $status 2]
    }
    set lines {}
    foreach line [split $out \n] {
        if {[string match "latchup: *" $line]} { lappend lines [string range $line 9 end] }
    }
    return [list $code $lines]
}

# The figure in um that an ok or FAIL line gives for the farthest N+Activ.
proc figure {line} {
    if {![regexp {N\+Activ (?:at most )?([0-9.]+) um} $line - v]} { error "no figure in: $line" }
    return $v
}

# A kit folder under build/tests holding only the rule values file, from tests/cases.
proc fake_kit {name json} {
    global root here
    set dir [file join $root build tests latchup_kits $name]
    set deck [file join $dir ihp-sg13g2 libs.tech klayout tech drc rule_decks]
    file delete -force $dir
    file mkdir $deck
    if {$json ne {}} {
        file copy -force [file join $here cases $json] [file join $deck sg13g2_tech_default.json]
    }
    return $dir
}

# limit, just inside and just past
test latchup-within "an N+Activ 10.6 um from the tie passes with its figure" -body {
    check $painted lu_within
} -result {0 {{ok lu_within: N+Activ at most 10.600 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-at-limit "an N+Activ whose far edge lies exactly 20.0 um from the tie passes" -body {
    check $painted lu_at
} -result {0 {{ok lu_at: N+Activ at most 20.000 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-past "one grid step past 20 um fails, naming the part beyond" -body {
    check $painted lu_past
} -result {1 {{FAIL lu_past: N+Activ 20.005 um from a substrate tie, past LU.b's 20.000 um: 1 part at (1.000, 20.302)} {FAIL, 1 cells, 1 failures}}}

# the farthest of two, in both orders
test latchup-order-ab "of two columns, 18 um then 15 um, the figure is the farther" -body {
    check $painted lu_order_ab
} -result {0 {{ok lu_order_ab: N+Activ at most 18.000 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-order-ba "of two columns, 15 um then 18 um, the figure is the farther" -body {
    check $painted lu_order_ba
} -result {0 {{ok lu_order_ba: N+Activ at most 18.000 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-past-ab "two columns past LU.b, 21 um then 20.5 um: both named, the figure the farther" -body {
    check $painted lu_past_ab
} -result {1 {{FAIL lu_past_ab: N+Activ 21.000 um from a substrate tie, past LU.b's 20.000 um: 2 parts at (1.000, 20.800), (3.000, 20.550)} {FAIL, 1 cells, 1 failures}}}

test latchup-past-ba "two columns past LU.b, 20.5 um then 21 um: both named, the figure the farther" -body {
    check $painted lu_past_ba
} -result {1 {{FAIL lu_past_ba: N+Activ 21.000 um from a substrate tie, past LU.b's 20.000 um: 2 parts at (1.000, 20.550), (3.000, 20.800)} {FAIL, 1 cells, 1 failures}}}

# a hand figure off the axes: sqrt(10^2 + 13^2) = 16.4012 um; the reach's polygon reads at
# most 1.5 nm long, and the figure is the next whole nm
test latchup-diagonal "a distance along a diagonal reads as the hand figure, within 3 nm above it" -body {
    lassign [check $painted lu_diagonal] code lines
    set v [figure [lindex $lines 0]]
    list $code [expr {$v >= 16.401 && $v <= 16.404}]
} -result {0 1}

test latchup-triangle "a tie that is no box grows as well: 6.000 um, the hand figure" -body {
    check $painted lu_triangle
} -result {0 {{ok lu_triangle: N+Activ at most 6.000 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

# what counts
test latchup-nwell "N+Activ in an n-well is no part of the rule" -body {
    check $painted lu_nwell
} -result {0 {{ok lu_nwell: N+Activ at most 10.600 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-notie "N+Activ with no tie at all fails" -body {
    check $painted lu_notie
} -result {1 {{FAIL lu_notie: N+Activ in PWell and no substrate tie} {FAIL, 1 cells, 1 failures}}}

test latchup-none "a cell without N+Activ passes and says so" -body {
    check $painted lu_none
} -result {0 {{ok lu_none: no N+Activ in PWell} {PASS, 1 cells, 0 failures}}}

test latchup-several "each cell is judged; one failure fails the run" -body {
    check $painted lu_within lu_past
} -match glob -result {1 {{ok lu_within: *} {FAIL lu_past: *} {FAIL, 2 cells, 1 failures}}}

# the limit is the kit's
test latchup-kit-limit "the limit is read from the kit: at LU_b = 16 um the 18 um column fails" -body {
    check $painted -env [list PDK_ROOT [fake_kit lu16 latchup_kit_16.json]] lu_order_ab
} -result {1 {{FAIL lu_order_ab: N+Activ 18.000 um from a substrate tie, past LU.b's 16.000 um: 1 part at (1.000, 17.300)} {FAIL, 1 cells, 1 failures}}}

test latchup-kit-missing "a kit folder without the rule values fails" -body {
    check $painted -env [list PDK_ROOT [fake_kit nokit {}]] lu_within
} -match glob -result {1 {{FAIL the kit's LU.b could not be read: *sg13g2_tech_default.json*}}}

test latchup-kit-garbled "a rule values file that is no JSON fails" -body {
    check $painted -env [list PDK_ROOT [fake_kit garbled latchup_kit_garbled.json]] lu_within
} -match glob -result {1 {{FAIL the kit's LU.b could not be read: *}}}

test latchup-kit-nolub "a rule values file without LU_b fails" -body {
    check $painted -env [list PDK_ROOT [fake_kit nolub latchup_kit_nolub.json]] lu_within
} -match glob -result {1 {{FAIL the kit's LU.b could not be read: *holds no drc_rules.LU_b}}}

test latchup-kit-zero "an LU_b of 0 fails" -body {
    check $painted -env [list PDK_ROOT [fake_kit zero latchup_kit_zero.json]] lu_within
} -match glob -result {1 {{FAIL the kit's LU.b could not be read: *gives LU_b as 0}}}

# inputs that cannot be read
test latchup-missing "a cell without a layout file fails" -body {
    check $painted lu_nosuch
} -match glob -result {1 {{FAIL lu_nosuch: no layout file *lu_nosuch.gds} {FAIL, 1 cells, 1 failures}}}

test latchup-garbled "a file that is no GDS fails" -body {
    set f [open [file join $painted lu_garbled.gds] w]
    puts $f "HEADER 600 this is no stream"
    close $f
    check $painted lu_garbled
} -match glob -result {1 {{FAIL lu_garbled: *} {FAIL, 1 cells, 1 failures}}}

test latchup-dbu "a GDS in another database unit fails" -body {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.dbu = 0.0005
layout.write(sys.argv[2])
} [file join $painted lu_within.gds] [file join $painted lu_dbu.gds]
    check $painted [file join $painted lu_dbu.gds]
} -match glob -result {1 {{FAIL lu_dbu: *database unit of 0.0005 um, not 0.001} {FAIL, 1 cells, 1 failures}}}

test latchup-path "a path ending in .gds is read as given, its cell named by the file" -body {
    check [file join $painted nosuch] [file join $painted lu_within.gds]
} -result {0 {{ok lu_within: N+Activ at most 10.600 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-othercell "a GDS file without the named cell fails" -body {
    file copy -force [file join $painted lu_within.gds] [file join $painted lu_other.gds]
    check $painted lu_other
} -match glob -result {1 {{FAIL lu_other: *holds no cell lu_other} {FAIL, 1 cells, 1 failures}}}

test latchup-dir-nofolder "-dir without a folder fails" -body {
    global env root
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    list [catch {exec $python [file join $root checks latchup.py] -dir} out] [lindex [split $out \n] 0]
} -result {1 {latchup: FAIL -dir needs a folder}}

test latchup-nocell "no cell given fails" -body {
    check $painted
} -result {1 {{FAIL no cell given: checks/latchup.py [-dir DIR] CELL|PATH.gds...}}}

# the library's lg unit: its diffusion is 20 um high, the top tap 0.58 um above it and the
# bottom tap 0.35 um below, so its middle is (20 + 0.58 + 0.35) / 2 = 10.465 um from both;
# the wi unit (16 um, top tap only) reaches 16 + 0.58 = 16.58 um
set lib [file join $tiles::build_dir gds]
test latchup-leaf-lg "nmos_u_lg: 10.465 um, the hand figure" -body {
    tiles::leaf n lg
    check $lib nmos_u_lg
} -result {0 {{ok nmos_u_lg: N+Activ at most 10.465 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-row-lg "a row of lg units with its dummies: 10.465 um" -body {
    tiles::draw_plan lu_lg_row [tiles::plan n lg {{D 0 D}} {{vdd ib ph vss}} vss {ph ib vdd vss}]
    check $lib lu_lg_row
} -result {0 {{ok lu_lg_row: N+Activ at most 10.465 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

test latchup-leaf-wi "nmos_u_wi, with its top tap only: 16.580 um" -body {
    tiles::leaf n wi
    check $lib nmos_u_wi
} -result {0 {{ok nmos_u_wi: N+Activ at most 16.580 um from a substrate tie (LU.b 20.000 um)} {PASS, 1 cells, 0 failures}}}

cleanupTests
