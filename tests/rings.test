# Tests of checks/rings.tcl on hand-painted rings (tests/cases/rings.tcl) and hand-written
# .mag files, and of the ring tiler's cells as the check reads them. Runs inside Magic via
# tests/draw.tcl; the check itself runs as its own Magic process, as make check-layout runs it.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib draw.tcl]
source [file join $here cases rings.tcl]
set tiles::build_dir [file join $root build tests]
set painted [file join $root build tests rings]
set written [file join $here cases]
rings_cases $painted

# Run the check; returns its exit code and its own lines.
proc check {dir args} {
    global root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $root checks rings.tcl] \
                    -dir $dir {*}$args 2>@1} out options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $status 2]
    }
    set lines {}
    foreach line [split $out \n] {
        if {[string match "rings: *" $line]} { lappend lines [string range $line 7 end] }
    }
    return [list $code $lines]
}

# clean rings
test rings-clean-ptap "a closed ptap ring with its strap and contacts 0.50 um apart passes" -body {
    check $painted rc_clean_ptap
} -result {0 {{ok rc_clean_ptap: ptap ring (0.000, 0.000)-(10.300, 6.300) closed, strap whole, 64 contacts at most 0.500 um apart} {PASS, 1 cells, 1 rings, 0 failures}}}

test rings-clean-ntap "a closed ntap ring in its n-well passes" -body {
    check $painted rc_clean_ntap
} -result {0 {{ok rc_clean_ntap: ntap ring (0.000, 0.000)-(10.300, 6.300) closed, strap whole, 64 contacts at most 0.500 um apart} {PASS, 1 cells, 1 rings, 0 failures}}}

test rings-hier "a ring in a subcell is found, in the parent's coordinates" -body {
    check $painted rc_hier_ptap
} -match glob -result {0 {{ok rc_hier_ptap: ptap ring (2.000, 3.000)-(12.300, 9.300) closed*} *}}

# gaps
test rings-gap-top "a gap of one grid step across the top side fails, naming the place" -body {
    check $painted rc_gap_ptap
} -result {1 {{FAIL rc_gap_ptap: ptap ring is open, no diffusion from (5.400, 6.300) to (5.405, 6.300)} {FAIL, 1 cells, 1 rings, 1 failures}}}

test rings-gap-left "a gap of one grid step across the left side of an ntap ring fails" -body {
    check $painted rc_gapleft_ntap
} -result {1 {{FAIL rc_gapleft_ntap: ntap ring is open, no diffusion from (0.000, 3.400) to (0.000, 3.405)} {FAIL, 1 cells, 1 rings, 1 failures}}}

test rings-open-side "a ring without one side fails in a cell that asks for no ring" -body {
    check $painted rc_open
} -result {1 {{FAIL rc_open: ptap ring is open, no diffusion from (0.300, 6.000) to (10.000, 6.000)} {FAIL, 1 cells, 1 rings, 1 failures}}}

# contacts and strap
test rings-pitch "contacts one grid step over the pitch fail" -body {
    check $painted rc_pitch_ptap
} -result {1 {{FAIL rc_pitch_ptap: ptap ring (0.000, 0.000)-(10.300, 6.300): contacts at (4.650, 0.150) and (5.155, 0.150) lie 0.505 um apart along it, over 0.500} {FAIL, 1 cells, 1 rings, 1 failures}}}

test rings-strap "a strap with a gap fails, naming the bare stretch" -body {
    check $painted rc_strap_ptap
} -result {1 {{FAIL rc_strap_ptap: ptap ring (0.000, 0.000)-(10.300, 6.300): no Metal1 strap over (10.000, 3.350)-(10.300, 3.450)} {FAIL, 1 cells, 1 rings, 1 failures}}}

# diffusion the cell asks for
test rings-wrong "a closed ring of the wrong diffusion fails" -body {
    check $painted rc_wrong_ptap
} -result {1 {{FAIL rc_wrong_ptap: ntap ring (0.000, 0.000)-(10.300, 6.300), where the name asks for ptap} {FAIL rc_wrong_ptap: no ptap ring in (-0.240, -0.240)-(10.540, 6.540), where the name asks for one} {FAIL, 1 cells, 1 rings, 2 failures}}}

test rings-outside "a transistor outside the ring that the name asks for fails" -body {
    check $painted rc_outside_ptap
} -result {1 {{ok rc_outside_ptap: ptap ring (0.000, 0.000)-(10.300, 6.300) closed, strap whole, 64 contacts at most 0.500 um apart} {FAIL rc_outside_ptap: transistor (11.000, 4.000)-(13.000, 4.500) lies outside its ptap ring} {FAIL, 1 cells, 1 rings, 1 failures}}}

test rings-bare "a cell without a ring is reported and passes" -body {
    check $painted rc_bare
} -result {0 {{rc_bare: no guard ring} {PASS, 1 cells, 0 rings, 0 failures}}}

test rings-bare-asks "a cell without a ring fails where its name asks for one" -body {
    check $painted rc_bare_ptap
} -result {1 {{FAIL rc_bare_ptap: no ptap ring in (0.000, 0.000)-(6.000, 0.300), where the name asks for one} {FAIL, 1 cells, 0 rings, 1 failures}}}

# inputs it cannot read
test rings-missing "a missing layout file fails" -body {
    check $written rc_absent
} -match glob -result {1 {{FAIL rc_absent: cannot read its layout: no layout file */tests/cases/rc_absent.mag} {FAIL, 1 cells, 0 rings, 1 failures}}}

test rings-unknown-cell "a layout that uses a cell no file holds fails" -body {
    check $written rc_orphan
} -match glob -result {1 {{FAIL rc_orphan: cannot read its layout: uses unknown cell 'rc_nowhere'*} *}}

test rings-garbled "a garbled layout fails, naming the line" -body {
    check $written rc_garbled
} -match glob -result {1 {{FAIL rc_garbled: cannot read its layout: line 6 of */rc_garbled.mag: bad rect} *}}

test rings-nokit "a layout of another kit fails" -body {
    check $written rc_nokit
} -match glob -result {1 {{FAIL rc_nokit: cannot read its layout: * is drawn for kit 'nokit', not 'ihp-sg13g2'} *}}

test rings-path "a cell given as a path to its .mag file is read from that folder" -body {
    check [file join $root build mag] [file join $painted rc_clean_ptap.mag] [file join $written rc_absent.mag]
} -match glob -result {1 {{ok rc_clean_ptap: *} {FAIL rc_absent: cannot read its layout: no layout file */tests/cases/rc_absent.mag} {FAIL, 2 cells, 1 rings, 1 failures}}}

test rings-no-cell "no cell given fails" -body {
    check $written
} -match glob -result {1 {{FAIL no cell given*}}}

test rings-mixed "one unreadable cell among clean ones fails the run" -body {
    lindex [check $painted rc_clean_ptap rc_absent rc_clean_ntap] 0
} -result 1

# the tiler's rings, as the check reads them
test rings-tiler "tiles::ring draws a ptap and an ntap ring that pass" -body {
    tiles::ring t_ring_ptap ptap {0 0 20 8}
    tiles::ring t_ring_ntap ntap {0 0 20 8}
    lindex [check [file join $tiles::build_dir mag] t_ring_ptap t_ring_ntap] 1 end
} -result {PASS, 2 cells, 2 rings, 0 failures}

test rings-tiler-pitch "a ring drawn at a pitch one grid step over the check's fails" -body {
    tiles::ring t_ring_wide_ptap ptap {0 0 20 8} -pitch 0.505
    check [file join $tiles::build_dir mag] t_ring_wide_ptap
} -match glob -result {1 {{FAIL t_ring_wide_ptap: * lie 0.505 um apart along it, over 0.500} *}}

test rings-around "tiles::ring_around labels the tiling's ports and writes its netlist with the ring's net" -body {
    set r [tiles::ring_around t_ring_pair ntap [tiles::ccpair t_ring_pair_core p wi 2]]
    set f [open [file join $tiles::build_dir spice t_ring_pair.spice]]
    set text [read $f]
    close $f
    list [dict get $r ports] [regexp -all -line {^X} $text] \
        [regexp -inline -line {^\.subckt t_ring_pair .*$} $text] [regexp -inline -line {^Xcore .*$} $text] \
        [lindex [check [file join $tiles::build_dir mag] t_ring_pair] 0]
} -result {{ga gb da db s b vdd} 7 {{.subckt t_ring_pair ga gb da db s b vdd}} {{Xcore ga gb da db s b t_ring_pair_core}} 0}

test rings-around-tie "a ring whose net the tiling has is joined to it: one vdd node, as Magic extracts it flat" -body {
    set r [tiles::ring_around t_ring_pmir ntap [tiles::mirror t_ring_pmir_core p ml {1 2}]]
    set top [pwd]
    cd [file join $tiles::build_dir mag]
    load t_ring_pmir -silent
    flatten t_ring_pmir_flat
    load t_ring_pmir_flat -silent
    extract all
    cd $top
    set f [open [file join $tiles::build_dir mag t_ring_pmir_flat.ext]]
    set text [read $f]
    close $f
    list [dict get $r ports] [llength [regexp -all -inline -line {^node "vdd" } $text]] \
        [lindex [check [file join $tiles::build_dir mag] t_ring_pmir] 0]
} -result {{in out vdd} 1 0}

test rings-tie-layer "a ring joins a port on metal2 only" -body {
    tiles::ring_tie [tiles::ring_plan ptap {0 0 5 5}] {m3 4.6 1.0 5.0 1.26}
} -returnCodes error -result {tiles: a ring joins a port on m2 only; its pin is on m3}

cleanupTests
