#!/usr/bin/env tclsh
# Generator of sizing/units.fixture: tclsh sizing/fit/units.tcl ?FIXTURE?

source [file join [file dirname [file normalize [info script]]] corner.tcl]

namespace eval fit_units {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt_0 {tt 0} tt_85 {tt 85} ff_0 {ff 0} ff_85 {ff 85} ss_0 {ss 0} ss_85 {ss 85}}
    variable columns {{n wi} {n ml} {p wi} {p ml}}
    variable low 1e-9
    variable high 10e-9
    variable min_points 10
    variable k_over_q 8.617333262e-5
}

# The sweep that sizing/fit/units.spice writes: a header of names, then one row of numbers
# a point. Returns the list of rows; fails on a missing file, a wrong header or a garbled row.
proc fit_units::read_sweep {path} {
    if {![file readable $path]} {
        error "no sweep at $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {v-sweep n_wi n_ml p_wi p_ml}} {
        error "$path: header '$header' is not v-sweep n_wi n_ml p_wi p_ml"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 5} {
            error "$path:$number: [llength $row] fields, not 5"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path:$number: not a number: '$value'"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no points"
    }
    return $rows
}

proc fit_units::nanoamps {amps} {
    return [format %g [expr {$amps * 1e9}]]
}

# Least-squares fit of ln I on V over the points with LOW <= I <= HIGH:
# I = i0 exp(V/(n UT)). err_pct is the largest deviation of the fit from a point in range.
proc fit_units::fit {volts currents ut {low 1e-9} {high 10e-9}} {
    variable min_points
    set xs {}
    set ys {}
    foreach v $volts i $currents {
        if {$i >= $low && $i <= $high} {
            lappend xs $v
            lappend ys [expr {log($i)}]
        }
    }
    set count [llength $xs]
    if {$count < $min_points} {
        error "$count points between [nanoamps $low] and [nanoamps $high] nA, need $min_points"
    }

    # slope and intercept
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set slope [expr {($count*$sxy - $sx*$sy) / ($count*$sxx - $sx*$sx)}]
    if {$slope <= 0} {
        error "current does not rise with V_GS between [nanoamps $low] and [nanoamps $high] nA"
    }
    set intercept [expr {($sy - $slope*$sx) / $count}]

    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs(exp($intercept + $slope*$x - $y) - 1)}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return [dict create n [expr {1.0 / ($slope*$ut)}] i0 [expr {exp($intercept)}] \
        err_pct [expr {100*$worst}] points $count]
}

# Runs the deck at one corner in RUNDIR and returns {TYPE UNIT fit ...} for the four units.
proc fit_units::corner {name process temp rundir} {
    variable here
    variable columns
    variable low
    variable high
    variable k_over_q

    # deck for this corner
    fit::corner_deck [file join $here units.spice] $process $temp $rundir

    # sweep
    set status [catch {exec sh -c "cd '$rundir' && ngspice -b units.spice > units.log 2>&1"} message]
    if {$status} {
        error "$name: ngspice failed ($message), see [file join $rundir units.log]"
    }
    set rows [read_sweep [file join $rundir units.dat]]

    # fit each unit
    set ut [expr {$k_over_q * ($temp + 273.15)}]
    set volts [lmap row $rows { lindex $row 0 }]
    set out {}
    foreach column $columns index {1 2 3 4} {
        set currents [lmap row $rows { lindex $row $index }]
        if {[catch {fit $volts $currents $ut $low $high} result]} {
            error "$name [join $column { }]: $result"
        }
        lappend out $column $result
    }
    return $out
}

# Every corner of the specification, written as the fixture.
proc fit_units::main {path} {
    variable root
    variable corners
    variable low
    variable high
    global env

    # The kit's .spiceinit loads the PSP model through PDK_ROOT and PDK.
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set version [lindex [regexp -inline {ngspice-\S+} [exec sh -c {ngspice -v 2>&1}]] 0]

    set lines {}
    foreach {name setting} $corners {
        lassign $setting process temp
        set fits [corner $name $process $temp [file join $root build fit_units $name]]
        foreach {column result} $fits {
            lassign $column type unit
            lappend lines [format {%-6s %s %s %.4f %.4e %.2f} $name $type $unit \
                [dict get $result n] [dict get $result i0] [dict get $result err_pct]]
        }
    }

    set f [open $path w]
    puts $f "# generated by sizing/fit/units.tcl from sizing/fit/units.spice: tclsh sizing/fit/units.tcl"
    puts $f "# $version, the kit's cornerMOSlv.lib. One unit at |V_DS| = 0.3 V, a P unit with its n-well"
    puts $f "# at its source. n and i0 from a least-squares fit of ln I_D on |V_GS| over [nanoamps $low] to [nanoamps $high] nA:"
    puts $f "# I_D = i0 exp(|V_GS|/(n UT)), UT = kT/q at the corner's temperature, so i0 is the fitted"
    puts $f "# current at V_GS = 0. err_pct is the largest deviation of the fit from the sweep in that range."
    puts $f "kit ihp-sg13g2"
    puts $f "# corner type unit n i0 err_pct"
    puts $f [join $lines \n]
    close $f
    return [llength $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $fit_units::root sizing units.fixture]}]
    if {[catch {fit_units::main $path} count]} {
        puts stderr "fit_units: $count"
        exit 1
    }
    puts "fit_units: wrote $count fits to $path"
}
