#!/usr/bin/env tclsh
# photorec_pulse's drops over the budget's figures at the run's corner (signoff's post script)

namespace eval photorec_fixture {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # drop printed by the bench -> {fixture column} it is held against
    variable photorec_pairs {p1_30n_mv p1_30n_mv p1_3u_mv p1_3u_mv p4_3u_mv p4_3u_mv}
    variable window_pair {leak_3u_mv leak_p_mv}
}

source [file join $photorec_fixture::root sizing budget swings.tcl]
source [file join $photorec_fixture::root sizing budget window.tcl]

# "name = number" lines of a run's log, as a dict; a name printed twice keeps its last value.
proc photorec_fixture::figures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set out $name $value
        }
    }
    return $out
}

# The fixture's corner name for signoff's process and temperature, e.g. ff and 85 -> ff_85.
proc photorec_fixture::corner {process temp} {
    if {![regexp {^(tt|ff|ss|sf|fs)$} $process]} {
        error "process '$process' is none of tt, ff, ss, sf, fs"
    }
    if {![string is double -strict $temp]} {
        error "temperature '$temp' is not a number"
    }
    return ${process}_[format %g $temp]
}

# The leak's drop at CORNER from the window fixture's lines. Every line of a corner comes from
# the same receptor run, so their leak_p_mv must agree.
proc photorec_fixture::window_leak {lines corner} {
    set found {}
    foreach line $lines {
        lassign $line name f0 ratio figures
        if {$name ne $corner} { continue }
        set value [dict get $figures leak_p_mv]
        if {$found ne {} && $value != $found} {
            error "window fixture: $corner has leak_p_mv $found and $value"
        }
        set found $value
    }
    if {$found eq {}} {
        error "window fixture: no $corner"
    }
    return $found
}

# Ratios {name value ...} of the bench's drops over the fixtures' at CORNER.
proc photorec_fixture::ratios {figures corner photorec window} {
    variable photorec_pairs
    variable window_pair

    if {![dict exists $photorec $corner]} {
        error "photorec fixture: no $corner"
    }
    set references {}
    foreach {drop column} $photorec_pairs {
        lappend references $drop [dict get $photorec $corner $column]
    }
    lappend references [lindex $window_pair 0] [window_leak $window $corner]

    set out {}
    foreach {drop reference} $references {
        if {![dict exists $figures $drop]} {
            error "the run printed no $drop"
        }
        set value [dict get $figures $drop]
        if {![budget::window::is_number $value] || $value <= 0} {
            error "$drop is not a positive number: '$value'"
        }
        lappend out [string map {_mv _ratio} $drop] [expr {$value / $reference}]
    }
    return $out
}

proc photorec_fixture::main {} {
    global env
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} { error "no run log at $log" }
    set f [open $log]
    set text [read $f]
    close $f

    set corner [corner $env(SIGNOFF_PROCESS) $env(SIGNOFF_TEMP)]
    set photorec [budget::swings::read_photorec [file join $root sizing photorec.fixture]]
    set window [budget::window::read_fixture [file join $root sizing window.fixture]]
    foreach {name value} [ratios [figures $text] $corner $photorec $window] {
        puts [format "%s = %.5f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {photorec_fixture::main} message]} {
        puts stderr "photorec_fixture: $message"
        exit 1
    }
}
