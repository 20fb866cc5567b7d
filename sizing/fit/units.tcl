#!/usr/bin/env tclsh
# Generator of sizing/units.fixture: tclsh sizing/fit/units.tcl ?FIXTURE?

source [file join [file dirname [file normalize [info script]]] corner.tcl]

namespace eval fit_units {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt_0 {tt 0} tt_85 {tt 85} ff_0 {ff 0} ff_85 {ff 85} ss_0 {ss 0} ss_85 {ss 85}}
    variable columns {{n wi} {n ml} {n nl} {n cn} {n lg} {n vl} {p wi} {p ml} {p cp} {p pl}}
    variable range {1e-9 10e-9}
    variable low_range {1e-10 1e-9}
    variable min_points 10
    variable k_over_q 8.617333262e-5
}

# The sweep that sizing/fit/units.spice writes: a header of names, then one row of numbers
# a point. Returns the list of rows; fails on a missing file, a wrong header or a garbled row.
proc fit_units::read_sweep {path} {
    variable columns
    if {![file readable $path]} {
        error "no sweep at $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set expected [list v-sweep {*}[lmap column $columns { join $column _ }]]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "$path: header '$header' is not $expected"
    }
    set width [llength $expected]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "$path:$number: [llength $row] fields, not $width"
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

# The current at the point nearest V_GS = 0. The sweep's own zero is a few 1e-16 V off, so
# the nearest point must lie within half a step (0.5 mV).
proc fit_units::at_zero {volts currents} {
    set best ""
    foreach v $volts i $currents {
        if {$best eq "" || abs($v) < abs([lindex $best 0])} {
            set best [list $v $i]
        }
    }
    if {$best eq "" || abs([lindex $best 0]) > 0.5e-3} {
        error "no point within 0.5 mV of V_GS = 0"
    }
    return [lindex $best 1]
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

# Runs the deck at one corner in RUNDIR and returns {TYPE UNIT result ...} for the nine units,
# each result a dict of the two fits (fit, low) and the current at V_GS = 0 (id0).
proc fit_units::corner {name process temp rundir} {
    variable here
    variable columns
    variable range
    variable low_range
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
    set index 0
    foreach column $columns {
        incr index
        set currents [lmap row $rows { lindex $row $index }]
        if {[catch {
            set result [dict create fit [fit $volts $currents $ut {*}$range] \
                low [fit $volts $currents $ut {*}$low_range] id0 [at_zero $volts $currents]]
        } message]} {
            error "$name [join $column { }]: $message"
        }
        lappend out $column $result
    }
    return $out
}

# Every corner of the specification, written as the fixture.
proc fit_units::main {path} {
    variable root
    variable corners
    variable range
    variable low_range

    set version [fit::ngspice_environment]

    # both fits, each corner
    set lines {}
    set low_lines {}
    foreach {name setting} $corners {
        lassign $setting process temp
        set results [corner $name $process $temp [file join $root build fit_units $name]]
        foreach {column result} $results {
            lassign $column type unit
            set fit [dict get $result fit]
            lappend lines [format {%-6s %s %s %.4f %.4e %.2f} $name $type $unit \
                [dict get $fit n] [dict get $fit i0] [dict get $fit err_pct]]
            set low [dict get $result low]
            lappend low_lines [format {low %-6s %s %s %.4f %.4e %.2f %.4e} $name $type $unit \
                [dict get $low n] [dict get $low i0] [dict get $low err_pct] [dict get $result id0]]
        }
    }
    lassign $range low high
    lassign $low_range low_bottom low_top

    set f [open $path w]
    puts $f "# generated by sizing/fit/units.tcl from sizing/fit/units.spice: tclsh sizing/fit/units.tcl"
    puts $f "# $version, the kit's cornerMOSlv.lib. One unit at |V_DS| = 0.3 V, a P unit with its n-well"
    puts $f "# at its source. n and i0 from a least-squares fit of ln I_D on |V_GS| over [nanoamps $low] to [nanoamps $high] nA:"
    puts $f "# I_D = i0 exp(|V_GS|/(n UT)), UT = kT/q at the corner's temperature, so i0 is the fitted"
    puts $f "# current at V_GS = 0. err_pct is the largest deviation of the fit from the sweep in that range."
    puts $f "kit ihp-sg13g2"
    puts $f "# corner type unit n i0 err_pct"
    puts $f [join $lines \n]
    puts $f "# The same fit over [nanoamps $low_bottom] to [nanoamps $low_top] nA, each line led by \"low\", and id0, the"
    puts $f "# simulated I_D at V_GS = 0 (the point of the sweep nearest 0 V), which is not fitted."
    puts $f "# low corner type unit n i0 err_pct id0"
    puts $f [join $low_lines \n]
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
