#!/usr/bin/env tclsh
# Generator of sizing/step_limit.fixture and benches/step_limits.spice: tclsh sizing/fit/step_limit.tcl

source [file join [file dirname [file normalize [info script]]] corner.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] fixture.tcl]

namespace eval step_limit {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable fixture [file join $root sizing step_limit.fixture]
    variable limits_file [file join $root benches step_limits.spice]
    variable generator sizing/fit/step_limit.tcl

    # Limits tried, the first the benches' earlier one and the reference of every comparison.
    variable limits {100n 200n 500n 1u 2u 5u}
    variable reltols {1e-4 1e-3}

    # Resolution of each class of figure: an edge time or other time in us, a trip or other
    # voltage in mV; a count must not change.
    variable resolution {us 0.1 mv 0.1}

    # Each kind of bench: its deck, its cases as deck edits, the waveform file it writes, and its
    # printed figures with their class. The OTA deck is the ota_wr_speed bench's transient at
    # the bench's three tail currents.
    variable kinds {
        ota {
            deck benches/timing/ota_wr_speed_timing.spice
            cases {5n {} 20n {{\n\.param ibias = 5n\n} "\n.param ibias = 20n\n"}
                   100n {{\n\.param ibias = 5n\n} "\n.param ibias = 100n\n"}}
            wave {}
            printed {tau_us us rise_tau_us us offset_mv mv dc_shift_mv mv overshoot_mv mv}
        }
        pulse {
            deck benches/study_step_detect.spice
            cases {amp4 {}}
            wave detect.txt
            printed {}
        }
        leak {
            deck benches/study_step_leak.spice
            cases {leak {}}
            wave leak.txt
            printed {}
        }
        offset {
            deck benches/study_step_offset.spice
            cases {search {}}
            wave {}
            printed {pulse_mv mv trip_mv mv}
        }
        sawtooth {
            deck benches/study_step_sawtooth.spice
            cases {amp4 {}}
            wave sawtooth.txt
            printed {}
        }
    }
    variable includes {benches/stimulus.spice benches/study_step_rx.spice}
    variable cells {ota_wr_s1 buffer_s1}
}

# A number as written on a SPICE line: 100n, 1e-4, 35k.
proc step_limit::number {text} {
    set scale {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12}
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|k|m|u|n|p)?$} \
            [string tolower $text] -> mantissa suffix]} {
        return [expr {double($mantissa) * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "not a number: '$text'"
}

# The locked stimulus's parameters that the cycle rule needs, in SI units, and vdd.
proc step_limit::stimulus {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root benches stimulus.spice] }
    if {![file readable $path]} {
        error "no stimulus at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set result [dict create vdd 1.2]
    foreach name {fpulse duty ncycles t_start t_edge out_hi out_lo t_dmax fsaw} {
        if {![regexp "\n\\.param $name = (\\S+)\n" $text -> value]} {
            error "$path: no .param $name"
        }
        dict set result $name [number $value]
    }
    return $result
}

# Columns of a wrdata file with one time scale and a header line, as a dict of lists by the
# header's names. A missing file, a short row or a word that is no number fails.
proc step_limit::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform at $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path:1: not a wrdata header: '[lindex $lines 0]'"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] columns, not [llength $names]"
        }
        set i 0
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "$path:$number: not a number: '$value'"
            }
            lset columns $i [concat [lindex $columns $i] [list $value]]
            incr i
        }
    }
    if {$number < 3} {
        error "$path: fewer than two samples"
    }
    set result {}
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Times after FROM at which the waveform crosses LEVEL, each found by linear interpolation
# between the two samples around it, with its direction: a list of {time rise|fall}.
proc step_limit::crossings {times values level {from -1e99}} {
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level && $v1 >= $level) || ($v0 >= $level && $v1 < $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t > $from} {
                lappend out [list $t [expr {$v1 > $v0 ? "rise" : "fall"}]]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# The waveform's value at time T, linear between samples.
proc step_limit::value_at {times values t} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$t <= $t0} { return $v0 }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Greatest (or least, with WHICH min) value of the waveform from A to B, its values at A and B
# included.
proc step_limit::extreme {times values a b {which max}} {
    set best [value_at $times $values $a]
    set end [value_at $times $values $b]
    if {($which eq "max" && $end > $best) || ($which eq "min" && $end < $best)} { set best $end }
    foreach t $times v $values {
        if {$t <= $a} { continue }
        if {$t >= $b} { break }
        if {($which eq "max" && $v > $best) || ($which eq "min" && $v < $best)} { set best $v }
    }
    return $best
}

# Good cycles of OUT among the first COUNT after t_start, by the locked stimulus's rule: OUT
# below out_lo*vdd at the pulse's leading edge, above out_hi*vdd before its trailing edge +
# t_dmax, below out_lo*vdd again before the next leading edge, and exactly one rise and one
# fall through vdd/2 in the cycle. The trailing edge is taken where it starts, duty/fpulse
# after the leading edge.
proc step_limit::cycles_ok {times out stimulus count} {
    dict with stimulus {}
    set period [expr {1.0 / $fpulse}]
    set half [expr {$vdd / 2.0}]
    set edges [crossings $times $out $half $t_start]
    set good 0
    for {set k 0} {$k < $count} {incr k} {
        set lead [expr {$t_start + $k * $period}]
        set next [expr {$lead + $period}]
        set deadline [expr {$lead + $duty * $period + $t_dmax}]
        set inside [lmap e $edges {expr {[lindex $e 0] >= $lead && [lindex $e 0] < $next ? $e : [continue]}}]
        if {[llength $inside] != 2 || [lindex $inside 0 1] ne "rise"} { continue }
        if {[value_at $times $out $lead] >= $out_lo * $vdd} { continue }
        if {[extreme $times $out $lead $deadline max] <= $out_hi * $vdd} { continue }
        if {[extreme $times $out [lindex $inside 1 0] $next min] >= $out_lo * $vdd} { continue }
        incr good
    }
    return $good
}

# Figures of a waveform file by kind: OUT's edges after t_start (us), their count, and the
# cycle count or d's highest value (mV). Each figure is {class value}.
proc step_limit::wave_figures {kind path stimulus} {
    set wave [read_wave $path]
    set times [dict get $wave time]
    if {![dict exists $wave v(out)]} {
        error "$path: no v(out) column"
    }
    set out [dict get $wave v(out)]
    set start [dict get $stimulus t_start]
    set edges [crossings $times $out [expr {[dict get $stimulus vdd] / 2.0}] $start]
    set result [dict create edges [list edges [lmap e $edges {expr {[lindex $e 0] * 1e6}}]] \
                    edge_count [list count [llength $edges]]]
    switch -- $kind {
        pulse {
            dict set result cycles_ok [list count [cycles_ok $times $out $stimulus [dict get $stimulus ncycles]]]
        }
        sawtooth {
            set pulses [expr {entier(round([dict get $stimulus fpulse] / [dict get $stimulus fsaw]))}]
            dict set result pulses_missed [list count [expr {$pulses - [cycles_ok $times $out $stimulus $pulses]}]]
        }
        leak {
            if {![dict exists $wave d]} {
                error "$path: no d column"
            }
            set stop [lindex $times end]
            dict set result d_peak_mv [list mv [expr {1e3 * [extreme $times [dict get $wave d] $start $stop max]}]]
        }
    }
    return $result
}

# "name = number" lines of an ngspice log, as a dict.
proc step_limit::printed {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$} $line -> name value]} {
            dict set out $name $value
        }
    }
    return $out
}

# Cost of a run from its log: time points and transient seconds (summed over the analyses
# of a search), and simulated periods.
proc step_limit::cost {text} {
    set points 0
    set seconds 0.0
    foreach {- value} [regexp -all -inline {\nTransient timepoints\s*=\s*(\d+)} $text] { incr points $value }
    foreach {- value} [regexp -all -inline {\nTransient analysis time\s*=\s*(\S+)} $text] {
        set seconds [expr {$seconds + $value}]
    }
    if {$points == 0} {
        error "no transient time points in the log"
    }
    return [dict create points $points transient_s $seconds]
}

# Worst deviations of FIGURES from REFERENCE, by class: edges (us), us, mv, and the count of
# counts that changed. A figure missing from either, or edge lists of unequal length, counts as
# a changed count.
proc step_limit::deviations {figures reference} {
    set worst [dict create us 0.0 mv 0.0 counts 0]
    dict for {name entry} $reference {
        lassign $entry class value
        if {![dict exists $figures $name]} {
            dict incr worst counts
            continue
        }
        set other [lindex [dict get $figures $name] 1]
        switch -- $class {
            edges {
                if {[llength $other] != [llength $value]} {
                    dict incr worst counts
                    continue
                }
                foreach a $value b $other {
                    dict set worst us [expr {max([dict get $worst us], abs($a - $b))}]
                }
            }
            count {
                if {$other != $value} { dict incr worst counts }
            }
            us - mv {
                dict set worst $class [expr {max([dict get $worst $class], abs($other - $value))}]
            }
            default {
                error "figure $name: unknown class '$class'"
            }
        }
    }
    dict for {name entry} $figures {
        if {![dict exists $reference $name]} { dict incr worst counts }
    }
    return $worst
}

# Whether worst deviations stay within the resolutions: an edge or time within 0.1 us, a
# voltage within 0.1 mV, no count changed.
proc step_limit::holds {worst} {
    variable resolution
    expr {[dict get $worst us] <= [dict get $resolution us] * (1 + 1e-9)
          && [dict get $worst mv] <= [dict get $resolution mv] * (1 + 1e-9)
          && [dict get $worst counts] == 0}
}

# The choice of one kind from its runs, a list of {case limit reltol holds}: the largest limit at
# which every case holds at reltol 1e-4, at this limit and every smaller one, and reltol 1e-3
# where every case also holds at that limit with it.
proc step_limit::choose {runs} {
    set tried {}
    foreach run $runs {
        lassign $run case limit reltol ok
        dict set tried [number $limit] $limit
    }
    set chosen ""
    foreach value [lsort -real [dict keys $tried]] {
        set here [lmap run $runs {
            lassign $run case limit reltol ok
            expr {[number $limit] == $value && $reltol == 1e-4 ? $ok : [continue]}
        }]
        if {[llength $here] == 0 || 0 in $here} { break }
        set chosen [dict get $tried $value]
    }
    if {$chosen eq ""} {
        error "no limit holds, not even the reference"
    }
    set loose [lmap run $runs {
        lassign $run case limit reltol ok
        expr {$limit eq $chosen && $reltol == 1e-3 ? $ok : [continue]}
    }]
    if {[llength $loose] > 0 && 0 ni $loose} {
        return [list $chosen 1e-3]
    }
    return [list $chosen 1e-4]
}

# Text of a step_limits.spice from CHOICES, kind -> {limit reltol}.
proc step_limit::limits_text {choices header} {
    set lines [list {*}$header]
    dict for {kind choice} $choices {
        lassign $choice limit reltol
        lappend lines ".param tmax_$kind = $limit" ".param reltol_$kind = $reltol"
    }
    dict for {kind choice} $choices {
        lappend lines ".csparam tmax_$kind = {tmax_$kind}" ".csparam reltol_$kind = {reltol_$kind}"
    }
    return [join $lines \n]\n
}

# The committed limits as a dict kind -> {limit reltol}. A missing file, a first line that
# does not name the generator, a kind with a limit and no reltol or the reverse, or a value
# that is no SPICE number fails.
proc step_limit::read_limits {{path ""}} {
    variable limits_file
    variable generator
    if {$path eq ""} { set path $limits_file }
    if {![file readable $path]} {
        error "no step limits at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {![string match "* generated by $generator *" [lindex $lines 0]]} {
        error "$path:1: does not name its generator $generator"
    }
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\.param (tmax|reltol)_(\w+) = (\S+)$} $line -> what kind value]} {
            if {[catch {number $value} number_value] || !($number_value > 0)} {
                error "$path:$number: $what of $kind is not a positive number: '$value'"
            }
            dict set found $kind $what $value
        } elseif {[regexp {^\.param } $line]} {
            error "$path:$number: not a limit line: '$line'"
        }
    }
    set result {}
    dict for {kind values} $found {
        if {![dict exists $values tmax] || ![dict exists $values reltol]} {
            error "$path: $kind needs both tmax_$kind and reltol_$kind"
        }
        dict set result $kind [list [dict get $values tmax] [dict get $values reltol]]
    }
    if {[dict size $result] == 0} {
        error "$path: no limit"
    }
    return $result
}

# The fixture as a dict: runs, a list of {kind case limit reltol points transient_s us mv
# counts holds}, and choices, kind -> {limit reltol}. A missing file, a first line that does not
# name the generator, a line of another form, or a run whose holds disagrees with its
# deviations fails.
proc step_limit::read_fixture {{path ""}} {
    variable fixture
    variable generator
    if {$path eq ""} { set path $fixture }
    set data [fixture::read $path $generator]
    set runs {}
    set choices {}
    foreach {number fields line} [dict get $data lines] {
        set key [lindex $fields 0]
        if {$key eq "run" && [llength $fields] == 11} {
            lassign $fields - kind case limit reltol points seconds us mv counts ok
            foreach value [list $limit $reltol] {
                if {[catch {number $value}]} {
                    error "$path:$number: not a SPICE number: '$value'"
                }
            }
            foreach value [list $points $seconds $us $mv $counts] {
                if {![string is double -strict $value] || $value < 0} {
                    error "$path:$number: not run KIND CASE LIMIT RELTOL POINTS TRANSIENT_S US MV COUNTS HOLDS: '$line'"
                }
            }
            if {$ok ni {yes no}} {
                error "$path:$number: holds must be yes or no, got '$ok'"
            }
            if {($ok eq "yes") != [holds [dict create us $us mv $mv counts $counts]]} {
                error "$path:$number: holds '$ok' disagrees with its deviations"
            }
            lappend runs [list $kind $case $limit $reltol $points $seconds $us $mv $counts [expr {$ok eq "yes"}]]
        } elseif {$key eq "choice" && [llength $fields] == 4} {
            dict set choices [lindex $fields 1] [lrange $fields 2 3]
        } else {
            error "$path:$number: not a fixture line: '$line'"
        }
    }
    if {[llength $runs] == 0} {
        error "$path: no run line"
    }
    return [dict create runs $runs choices $choices]
}

# One run of a kind's case at LIMIT and RELTOL in RUNDIR: its figures and cost.
proc step_limit::run {kind case limit reltol rundir netlists} {
    variable root
    variable kinds
    variable includes
    variable cells
    set spec [dict get $kinds $kind]
    set deck [file join $root [dict get $spec deck]]
    fit::corner_deck $deck tt 0 $rundir [lmap path $includes {file join $root $path}] \
        [dict get $spec cases $case]
    foreach cell $cells {
        file copy -force [dict get $netlists $cell] [file join $rundir $cell.spice]
    }
    set header [list "* step limits of one study run: $kind $case at $limit, reltol $reltol"]
    set choices {}
    foreach name [dict keys $kinds] { dict set choices $name [list $limit $reltol] }
    write_text [file join $rundir step_limits.spice] [limits_text $choices $header]

    set name [file tail $deck]
    set log [file join $rundir [file rootname $name].log]
    if {[catch {exec sh -c "cd '$rundir' && ngspice -b '$name' > '[file tail $log]' 2>&1"} message]} {
        error "$kind $case at $limit, reltol $reltol: ngspice failed ($message), see $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    set figures {}
    set values [printed $text]
    foreach {figure class} [dict get $spec printed] {
        if {![dict exists $values $figure]} {
            error "$kind $case at $limit: no $figure in $log"
        }
        dict set figures $figure [list $class [dict get $values $figure]]
    }
    if {[dict get $spec wave] ne ""} {
        set figures [dict merge $figures [wave_figures $kind [file join $rundir [dict get $spec wave]] [stimulus]]]
    }
    return [dict create figures $figures cost [cost $text]]
}

proc step_limit::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A figure's value for the fixture's reference lines.
proc step_limit::show {entry} {
    lassign $entry class value
    switch -- $class {
        edges { return "[llength $value]_edges" }
        count { return $value }
        default { return [format %.4f $value] }
    }
}

proc step_limit::main {wanted} {
    variable root
    variable kinds
    variable limits
    variable reltols
    variable fixture
    variable limits_file
    variable generator
    variable cells

    set version [fit::ngspice_environment]
    set commit [exec git -C $root describe --always --dirty]
    set netlists {}
    foreach cell $cells {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            error "no extracted $cell at $path: run signoff extract signoff/rx.toml $cell"
        }
        dict set netlists $cell $path
    }
    set load [lindex [split [exec cat /proc/loadavg]] 0]

    # runs, one after the other
    set lines {}
    set reference_lines {}
    set choices {}
    foreach kind $wanted {
        set outcomes {}
        foreach case [dict keys [dict get $kinds $kind cases]] {
            set reference {}
            foreach limit $limits {
                foreach reltol $reltols {
                    set rundir [file join $root build step_limit $kind $case ${limit}_$reltol]
                    set result [run $kind $case $limit $reltol $rundir $netlists]
                    set figures [dict get $result figures]
                    if {$reference eq ""} {
                        set reference $figures
                        lappend reference_lines "reference $kind $case [join [lmap {name entry} $figures {list $name [show $entry]}]]"
                    }
                    set worst [deviations $figures $reference]
                    set ok [holds $worst]
                    dict with result cost {}
                    set line [format {run %-8s %-6s %-4s %-4s %6d %8.3f %7.4f %7.4f %d %s} $kind $case $limit \
                                  $reltol $points $transient_s [dict get $worst us] [dict get $worst mv] \
                                  [dict get $worst counts] [expr {$ok ? "yes" : "no"}]]
                    puts $line
                    lappend lines $line
                    lappend outcomes [list $case $limit $reltol $ok]
                }
            }
        }
        dict set choices $kind [choose $outcomes]
    }
    set load_end [lindex [split [exec cat /proc/loadavg]] 0]

    # fixture
    set f [open $fixture w]
    puts $f "# generated by $generator from its study runs: tclsh $generator"
    puts $f "# $version at $commit, tt_0, one ngspice thread, runs one after the other; load average"
    puts $f "# $load before and $load_end after. Each run is compared with the first of its case (100n,"
    puts $f "# reltol 1e-4): its worst edge or time deviation in us, worst voltage deviation in mV, the"
    puts $f "# number of counts that changed, and whether all stay within 0.1 us, 0.1 mV and no change."
    puts $f "# Reference figures (edge lists by their length):"
    foreach line $reference_lines { puts $f "# $line" }
    puts $f "# run kind case limit reltol points transient_s us mv counts holds"
    puts $f [join $lines \n]
    puts $f "# choice kind limit reltol: the largest limit that holds at reltol 1e-4 with every smaller"
    puts $f "# one, and reltol 1e-3 where it holds there too"
    dict for {kind choice} $choices {
        puts $f "choice $kind [join $choice]"
    }
    close $f

    # limits the benches read
    set header [list "* generated by $generator from the runs of sizing/step_limit.fixture: tclsh $generator" \
                    "* Transient step limit (tmax_KIND) and reltol (reltol_KIND) of each kind of bench: ota for" \
                    "* OTA and filter benches without a comparator, pulse for a pulse train with an edge count," \
                    "* leak for the leak count, offset for an offset-search step, sawtooth for the sawtooth."]
    write_text $limits_file [limits_text $choices $header]
    return $choices
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {step_limit::main [dict keys $step_limit::kinds]} result]} {
        puts stderr "step_limit: $result"
        exit 1
    }
    puts "step_limit: chose $result"
}
