# The receiver's budgets gathered: tclsh sizing/budget.tcl --report | --choice ?PATH?

namespace eval budget {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable generator sizing/budget.tcl

    # The parts of architecture section 7 (Sizing is code). A part without a file, or whose
    # rows cannot be had, is reported as missing or failed, never as met.
    variable expected {swings ci supply area offset hysteresis window}

    variable report_path [file join $root doc budget.md]
    variable choice_path [file join $root sizing choice.tcl]
}

# Arguments of a part's rows proc from the design file, by parameter name; a parameter with a
# default is left out.
proc budget::rows_arguments {part} {
    variable here
    namespace upvar ::budget::design trips trips trip_plan kind servo_pair_units servo_units \
        comparator_pair_um2 pair comparator_tail tail trip_series series
    set values [dict create vref $budget::design::vref gain $budget::design::gain \
        vplus $budget::design::vplus vminus $budget::design::vminus offset $budget::design::offset \
        servo_area [expr {$servo_units * 80.0}]]

    # the trip plan and the comparator's offset parts, from the hysteresis part
    if {[llength [info commands ::budget::offset::comparator]]} {
        if {![llength [info commands ::budget::hysteresis::plan]]} {
            uplevel #0 [list source [file join $here budget hysteresis.tcl]]
        }
        if {$kind eq "imbalance"} {
            set plan [budget::hysteresis::plan_imbalance $tail [dict get $trips fixed] [dict get $trips steered]]
        } else {
            lassign [dict get $trips r10] rise_out rise_diode
            lassign [dict get $trips r11] fall_out fall_diode
            set plan [budget::hysteresis::plan $tail $rise_out $rise_diode $fall_out $fall_diode $series]
        }
        dict set values plan $plan
        dict set values comparator [budget::hysteresis::comparator $plan $pair]
    }
    set out {}
    foreach name [info args ::budget::${part}::rows] {
        if {[info default ::budget::${part}::rows $name value]} {
            break
        }
        if {![dict exists $values $name]} {
            error "rows needs $name, which the design file does not hold"
        }
        lappend out [dict get $values $name]
    }
    return $out
}

# Every part, expected or present: name -> {status STATUS rows ROWS reason TEXT}. STATUS is
# closes, open (some row not met), missing (no file) or failed (no rows proc, or its rows
# failed, with the reason).
proc budget::gather {{directory ""} {expected ""}} {
    variable here
    if {$directory eq ""} { set directory [file join $here budget] }
    if {$expected eq ""} { set expected $::budget::expected }
    # Parts name their namespaces relative to the global one, so they are sourced there.
    uplevel #0 [list source [file join $here budget design.tcl]]

    set names $expected
    foreach path [lsort [glob -nocomplain -directory $directory *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name ne "design" && $name ni $names} {
            lappend names $name
        }
    }

    set out {}
    foreach name $names {
        set path [file join $directory $name.tcl]
        if {![file exists $path]} {
            dict set out $name [dict create status missing rows {} reason "no sizing/budget/$name.tcl"]
            continue
        }
        if {[catch {
            uplevel #0 [list source $path]
            if {[info procs ::budget::${name}::rows] eq ""} {
                error "no budget::${name}::rows"
            }
            set rows [::budget::${name}::rows {*}[rows_arguments $name]]
            check_rows $rows
        } message]} {
            dict set out $name [dict create status failed rows {} reason [lindex [split $message \n] 0]]
            continue
        }
        if {[llength $rows] == 0} {
            dict set out $name [dict create status failed rows {} reason "no rows"]
            continue
        }
        dict set out $name [dict create status [expr {[closes $rows] ? "closes" : "open"}] \
            rows $rows reason ""]
    }
    return $out
}

# Fails on a row that is not {budget item corner figure bound margin unit source} with
# numbers for figure, bound and margin.
proc budget::check_rows {rows} {
    foreach row $rows {
        if {[llength $row] != 8} {
            error "row of [llength $row] fields, not 8: '$row'"
        }
        foreach index {3 4 5} {
            if {![string is double -strict [lindex $row $index]]} {
                error "not a number in row '$row'"
            }
        }
    }
}

# 1 when every row's margin is above 0
proc budget::closes {rows} {
    foreach row $rows {
        if {!([lindex $row 5] > 0)} {
            return 0
        }
    }
    return 1
}

# The row of least margin; the first of equal margins wins.
proc budget::worst {rows} {
    set best ""
    foreach row $rows {
        if {$best eq "" || [lindex $row 5] < [lindex $best 5]} {
            set best $row
        }
    }
    return $best
}

# The row of least margin for each first word of the item, in the order first seen.
proc budget::worst_by_item {rows} {
    set out {}
    foreach row $rows {
        set key [lindex $row 1 0]
        if {![dict exists $out $key] || [lindex $row 5] < [lindex [dict get $out $key] 5]} {
            dict set out $key $row
        }
    }
    dict values $out
}

# The generator's command and the commit of a fixture, from its header: {command commit}.
# The commit is "not recorded" when no header line names one.
proc budget::fixture_origin {path} {
    if {![file readable $path]} {
        error "no fixture at $path"
    }
    set f [open $path]
    set header {}
    while {[gets $f line] >= 0 && [string match #* $line]} {
        lappend header $line
    }
    close $f
    if {![regexp {^# generated by (\S+) .*?: (.+)$} [lindex $header 0] -> generator command]} {
        error "$path: first line does not name its generator and command"
    }
    set commit "not recorded"
    foreach line $header {
        if {[regexp {\mat ([0-9a-f]{7,40})\M} $line -> hash]} {
            set commit $hash
            break
        }
    }
    list $command $commit
}

# The fixtures named in the rows' sources, and units.fixture and ota_gm.fixture, which the design
# file reads for every part's currents.
proc budget::fixtures_read {parts} {
    set names {units.fixture ota_gm.fixture}
    dict for {name part} $parts {
        foreach row [dict get $part rows] {
            foreach word [regexp -all -inline {[a-z_]+\.fixture} [lindex $row 7]] {
                if {$word ni $names} { lappend names $word }
            }
        }
    }
    lsort $names
}

proc budget::commit {} {
    variable root
    set hash [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain -- sizing]] ne ""} {
        append hash " with uncommitted changes in sizing/"
    }
    return $hash
}

# A figure for the report: small values keep three decimals, so that a margin of -0.001 keeps its sign.
proc budget::number {value} {
    format [expr {abs($value) < 10 ? "%.3f" : "%.1f"}] $value
}

proc budget::status_text {status} {
    dict get {closes closes open "does not close" missing "missing" failed "failed"} $status
}

# doc/budget.md as text
proc budget::report_text {parts} {
    variable root
    set commit [commit]
    set out {}
    lappend out "<!-- generated by sizing/budget.tcl: tclsh sizing/budget.tcl --report -->"
    lappend out "# Budget report" ""
    lappend out "Made by `tclsh sizing/budget.tcl --report` at $commit, for the choice of\
        `sizing/budget/design.tcl` (vref $budget::design::vref V, G $budget::design::gain)." ""

    # summary
    lappend out "| budget | status | worst row | figure | bound | margin |" "|---|---|---|---|---|---|"
    dict for {name part} $parts {
        set status [status_text [dict get $part status]]
        if {[dict get $part rows] eq ""} {
            lappend out "| $name | $status | [dict get $part reason] | | | |"
            continue
        }
        lassign [worst [dict get $part rows]] budget item corner figure bound margin unit
        set where [expr {$corner eq "-" ? "" : " at $corner"}]
        lappend out "| $name | $status | [join $item { }]$where | [number $figure] $unit\
            | [number $bound] $unit | [number $margin] $unit |"
    }

    # one table a budget
    dict for {name part} $parts {
        lappend out "" "## $name" ""
        if {[dict get $part rows] eq ""} {
            lappend out "[string totitle [status_text [dict get $part status]]]: [dict get $part reason]."
            continue
        }
        set rows [dict get $part rows]
        lappend out "[string totitle [status_text [dict get $part status]]]. [llength $rows] rows;\
            the worst row of each item:" ""
        lappend out "| item | corner | figure | bound | margin | unit | source |" "|---|---|---|---|---|---|---|"
        foreach row [worst_by_item $rows] {
            lassign $row budget item corner figure bound margin unit source
            lappend out "| [join $item { }] | $corner | [number $figure] | [number $bound]\
                | [number $margin] | $unit | $source |"
        }
    }

    # fixtures
    lappend out "" "## Fixtures" "" "| fixture | command | commit |" "|---|---|---|"
    foreach name [fixtures_read $parts] {
        lassign [fixture_origin [file join $root sizing $name]] command commit
        lappend out "| `sizing/$name` | `$command` | $commit |"
    }
    join $out \n
}

# The budget that constrains each choice and its status there
proc budget::constraint {parts name} {
    if {![dict exists $parts $name]} {
        return "$name missing"
    }
    return "$name [status_text [dict get $parts $name status]]"
}

# sizing/choice.tcl as text
proc budget::choice_text {parts} {
    set commit [commit]
    set biases [budget::design::biases]
    set sinks [budget::design::sinks $biases]
    set capacitors [budget::design::capacitors $biases]
    set out {}
    lappend out "# generated by sizing/budget.tcl: tclsh sizing/budget.tcl --choice"
    lappend out "# The choice the budgets were run for, at $commit. Each entry: name value unit, the"
    lappend out "# budgets that constrain it and whether each closes there."
    lappend out "namespace eval budget::choice \{" "    variable entries \{"
    set swings [constraint $parts swings]
    set offset [constraint $parts offset]
    lappend out [format {        vref %s V {%s}} $budget::design::vref $swings]
    lappend out [format {        gain %s - {%s}} $budget::design::gain $swings]
    dict for {name wiring} $budget::design::otas {
        lappend out [format {        d_%s %s - {%s, %s; D asked %s}} $name [dict get $wiring cell] \
            $swings $offset [dict get $wiring d_asked]]
    }
    dict for {name value} $biases {
        lappend out [format {        ib_%s %.4g A {%s}} $name $value [constraint $parts supply]]
    }
    dict for {name value} $sinks {
        lappend out [format {        is_%s %.4g A {%s, %s}} $name $value [constraint $parts supply] $offset]
    }
    dict for {name value} [budget::design::outputs $biases] {
        if {$value > 0} {
            lappend out [format {        io_%s %.4g A {%s}} $name $value [constraint $parts supply]]
        }
    }
    dict for {name value} $capacitors {
        lassign $value farads units
        lappend out [format {        %s %.4g F {%s; %d units}} $name $farads [constraint $parts area] $units]
    }
    lappend out [format {        servo_pair_area %d um2 {%s}} \
        [expr {$budget::design::servo_pair_units * 80}] $offset]
    lappend out [format {        servo_crossover %s Hz {%s}} $budget::design::servo_crossover $offset]
    set hysteresis [constraint $parts hysteresis]
    set window [constraint $parts window]
    lappend out [format {        trip_plan %s - {%s}} $budget::design::trip_plan $hysteresis]
    lappend out [format {        comparator_tail %.4g A {%s, %s}} $budget::design::comparator_tail $hysteresis \
        [constraint $parts supply]]
    if {$budget::design::trip_plan eq "imbalance"} {
        dict for {name current} $budget::design::trips {
            lappend out [format {        trip_%s %.4g A {%s, %s; one %d um2 P unit}} $name $current $hysteresis \
                $window $budget::design::trip_unit_um2]
        }
    } else {
        dict for {name ratio} $budget::design::trips {
            lassign $ratio a b
            lappend out [format {        %s %d:%d - {%s, %s}} $name $a $b $hysteresis $window]
            lappend out [format {        %s_area %d:%d um2 {%s}} $name \
                [expr {$a * $budget::design::trip_unit_um2}] [expr {$b * $budget::design::trip_unit_um2}] $hysteresis]
        }
    }
    lappend out "    \}" "\}"
    join $out \n
}

proc budget::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# summary command: each part's status as 1 (closes), 0 (does not close) or -1 (missing or failed)
proc budget::command_summary {} {
    set out {}
    dict for {name part} [gather] {
        lappend out ${name}_closes [dict get {closes 1 open 0 missing -1 failed -1} [dict get $part status]]
    }
    return $out
}

if {[info commands ::size::command] ne ""} {
    size::command budget-summary {} budget::command_summary
}

# Run alone, this file loads the front end first (which sources it again as a module), so
# that every module and the unit fixture's reader are there before the budgets run.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && ![info exists ::budget::running]} {
    set ::budget::running 1
    source [file join $budget::here size.tcl]
    set usage "usage: tclsh sizing/budget.tcl --report | --choice ?PATH?"
    if {[llength $argv] ni {1 2} || [lindex $argv 0] ni {--report --choice}} {
        puts stderr $usage
        exit 1
    }
    if {[catch {
        set parts [budget::gather]
        if {[lindex $argv 0] eq "--report"} {
            set path [expr {[llength $argv] == 2 ? [lindex $argv 1] : $budget::report_path}]
            budget::write $path [budget::report_text $parts]
        } else {
            set path [expr {[llength $argv] == 2 ? [lindex $argv 1] : $budget::choice_path}]
            budget::write $path [budget::choice_text $parts]
        }
        puts "budget: wrote $path"
    } message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
