#!/usr/bin/env tclsh
# Sizing front end: tclsh sizing/size.tcl COMMAND ARGS...

namespace eval size {
    variable commands {}
    variable here [file dirname [file normalize [info script]]]
}

# A module registers each command with its argument names and the proc that computes it.
# The proc takes the arguments in order, each parsed as a number unless WORDS names it, and
# returns a list of name value pairs.
proc size::command {name arguments procname {words {}}} {
    variable commands
    dict set commands $name [dict create arguments $arguments proc $procname words $words]
}

# A number as written on a SPICE line: 20n, 1.5e-9, 3meg, 10k.
proc size::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $lower -> mantissa suffix]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {double($mantissa) * [dict get $scale $suffix]}]
    }
    error "not a number: '$text'"
}

# One value for printing: names ending in _mv, _db, _deg are already in those units.
proc size::format_value {value} {
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    return [format %.6g $value]
}

# Run one command; returns the lines to print. Errors carry a one-line reason.
proc size::run {argv} {
    variable commands
    if {[llength $argv] == 0} {
        error "usage: size.tcl COMMAND ARGS... (commands: [lsort [dict keys $commands]])"
    }
    set name [lindex $argv 0]
    if {![dict exists $commands $name]} {
        error "unknown command '$name' (commands: [lsort [dict keys $commands]])"
    }
    set expected [dict get $commands $name arguments]
    set given [lrange $argv 1 end]
    if {[llength $given] != [llength $expected]} {
        error "$name takes [llength $expected] arguments ($expected), got [llength $given]"
    }
    set values {}
    foreach argname $expected text $given {
        if {$argname in [dict get $commands $name words]} {
            lappend values $text
            continue
        }
        if {[catch {number $text} value]} {
            error "$name: $argname: $value"
        }
        lappend values $value
    }
    set lines {}
    foreach {key value} [[dict get $commands $name proc] {*}$values] {
        lappend lines "$key = [format_value $value]"
    }
    return $lines
}

# modules
foreach module [lsort [glob -nocomplain -directory $size::here *.tcl]] {
    if {[file tail $module] ne "size.tcl"} {
        source $module
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::run $argv} lines]} {
        puts stderr "size: $lines"
        exit 1
    }
    puts [join $lines \n]
}
