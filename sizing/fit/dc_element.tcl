#!/usr/bin/env tclsh
# Generator of sizing/dc_element.fixture: tclsh sizing/fit/dc_element.tcl ?-element N? ?-tmax T? ?-train T? ?-corners LIST? ?-gains LIST? ?-ramps LIST? ?FIXTURE?

source [file join [file dirname [file normalize [info script]]] corner.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] budget swings.tcl]

namespace eval fit_dc_element {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable deck [file join $root benches study_dc_element.spice]
    variable netlists [file join $root build signoff rx netlists]
    variable corners {tt_0 {tt 0} tt_85 {tt 85} ff_0 {ff 0} ff_85 {ff 85} ss_0 {ss 0} ss_85 {ss 85}}
    variable gains {1 2}

    # The bg_move row's 10 ms ramp (architecture, section 2), and 1 ms, which must pass more of
    # the move, so that the fixture shows which ramp each k belongs to.
    variable ramps {10m 1m}

    # Element 1, two cp units with sources and n-well joined, each gate at its own drain: the
    # study's choice. At 10 us the 1 ms ramp's k_fall moved 0.0011 from a 100 ns run, and at
    # 1 us every figure stayed within its resolution (study, section Step limit).
    variable element 1
    variable tmax 1u

    # The amp-4 pulse train is the study's, and no fixture column: 0 leaves it out.
    variable train 0

    variable figures {dc_mv gain_mid fc_hz k_rise peak_rise hold_rise tau_rise_ms k_fall peak_fall
        hold_fall tau_fall_ms}
    variable train_figures {train_first_mv train_mean_mv train_top_mv train_low_mv}
    variable units {ota_wr_plain pmos_u_cp pmos_u_ml pmos_u_wi}
}

# The "dce " figures of the log at PATH for gain G, with the pulse train's when TRAIN is 1, as a
# dict. Fails on a missing log, a missing or garbled figure, a k, peak or hold outside 0 to 1 (0
# excluded), a corner that is not above 0 and a mid-band gain more than 5 % off G.
proc fit_dc_element::read_log {path gain {train 0}} {
    variable figures
    variable train_figures
    if {![file readable $path]} {
        error "no log at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f

    set out {}
    foreach name [concat $figures [expr {$train ? $train_figures : {}}]] {
        if {![regexp -line "^dce ${name} = (\\S+)\\s*$" $text -> value]} {
            error "$path: no $name"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name is not a number: '$value'"
        }
        dict set out $name $value
    }

    foreach name {k_rise peak_rise hold_rise k_fall peak_fall hold_fall} {
        set value [dict get $out $name]
        if {!($value > 0 && $value <= 1)} {
            error "$path: $name = $value is outside 0 to 1"
        }
    }
    if {!([dict get $out fc_hz] > 0)} {
        error "$path: fc_hz = [dict get $out fc_hz] is not above 0"
    }
    set ratio [expr {[dict get $out gain_mid] / $gain}]
    if {!($ratio >= 0.95 && $ratio <= 1.05)} {
        error "$path: gain_mid = [dict get $out gain_mid] is more than 5 % off G = $gain"
    }
    return $out
}

# SPICE number to seconds: 10m, 1u, 100n or a plain number
proc fit_dc_element::seconds {text} {
    if {![regexp {^([0-9]*\.?[0-9]+)([munp]?)$} $text -> number suffix]} {
        error "not a time: '$text'"
    }
    expr {$number * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $suffix]}
}

# The deck's edits for one run: G, element, step limit, ramp, train and the receptor's figures.
proc fit_dc_element::edits {gain element tmax ramp train receptor} {
    set vph0 [dict get $receptor vph_30n]
    set dv [dict get $receptor dv_bg_mv]
    set p4 [dict get $receptor p4_3u_mv]
    list \
        {\n\.param gain = 1\n} "\n.param gain = $gain\n" \
        {\n\.param element = 1\n} "\n.param element = $element\n" \
        {\n\.param tmax = 1u\n} "\n.param tmax = $tmax\n" \
        {\n\.param ramp = 10m\n} "\n.param ramp = $ramp\n" \
        {\n\.param train_len = 0\n} "\n.param train_len = $train\n" \
        {\n\.param vph0 = 0\.7333\n} "\n.param vph0 = $vph0\n" \
        {\n\.param dv = 118\.59m\n} "\n.param dv = ${dv}m\n" \
        {\n\.param p4 = 57\.08m\n} "\n.param p4 = ${p4}m\n"
}

# Runs the deck once in RUNDIR and returns its figures.
proc fit_dc_element::run {name process temp gain element tmax ramp train receptor rundir} {
    variable deck
    variable netlists
    variable units

    set extra {}
    foreach unit $units {
        set path [file join $netlists $unit.spice]
        if {![file readable $path]} {
            error "no extracted netlist at $path: run signoff run signoff/rx.toml --only drc,lvs,pex"
        }
        lappend extra $path
    }
    fit::corner_deck $deck $process $temp $rundir $extra \
        [edits $gain $element $tmax $ramp $train $receptor]

    set log [file join $rundir study_dc_element.log]
    if {[catch {exec sh -c "cd '$rundir' && ngspice -b study_dc_element.spice > study_dc_element.log 2>&1"} message]} {
        error "$name G $gain ramp $ramp: ngspice failed ($message), see $log"
    }
    return [read_log $log $gain [expr {[seconds $train] > 0}]]
}

proc fit_dc_element::main {path options command} {
    variable root
    variable corners

    foreach name [dict get $options corners] {
        if {![dict exists $corners $name]} {
            error "unknown corner '$name'"
        }
    }

    set version [fit::ngspice_environment]
    set receptor [budget::swings::read_photorec [file join $root sizing photorec.fixture]]
    set element [dict get $options element]
    set tmax [dict get $options tmax]
    set train [dict get $options train]

    set lines {}
    foreach {name setting} $corners {
        if {$name ni [dict get $options corners]} {
            continue
        }
        lassign $setting process temp
        foreach gain [dict get $options gains] {
            foreach ramp [dict get $options ramps] {
                set rundir [file join $root build fit_dc_element \
                    [join [list $name g$gain $ramp e$element $tmax t$train] -]]
                set values [run $name $process $temp $gain $element $tmax $ramp $train \
                    [dict get $receptor $name] $rundir]
                lappend lines [format {%-6s %2s %5s %7.4f %7.4f %7.4f %7.4f %9.4g %8.2f} $name $gain \
                    [format %g [expr {1e3 * [seconds $ramp]}]] {*}[lmap column \
                    {k_rise k_fall peak_rise peak_fall fc_hz dc_mv} { dict get $values $column }]]
            }
        }
    }

    set f [open $path w]
    puts $f "# generated by sizing/fit/dc_element.tcl from benches/study_dc_element.spice: $command"
    puts $f "# $version, the kit's cornerMOSlv.lib and cap_typ, extracted ota_wr_plain at I_B = 10 nA, vref 0.4 V,"
    puts $f "# C2 two cap_cmim units, C1 2 G units; DC element $element of the deck, step limit $tmax. vph"
    puts $f "# follows the log of a background ramped linearly 30 nA -> 3 uA (rise) or back (fall) in"
    puts $f "# ramp_ms, by dv_bg of sizing/photorec.fixture. k: out's move at the ramp's end over G times"
    puts $f "# vph's move; peak: out's largest move during the ramp and 10 ms after it, over the same."
    puts $f "# fc_hz: the stage's high-pass corner, dc_mv: out - vref at rest."
    puts $f "kit ihp-sg13g2"
    puts $f "# corner gain ramp_ms k_rise k_fall peak_rise peak_fall fc_hz dc_mv"
    puts $f [join $lines \n]
    close $f
    return [llength $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [join [concat tclsh sizing/fit/dc_element.tcl [lmap word $argv {
        expr {[llength $word] > 1 ? "\"$word\"" : $word} }]] " "]
    set options [dict create element $fit_dc_element::element tmax $fit_dc_element::tmax \
        train $fit_dc_element::train \
        corners [dict keys $fit_dc_element::corners] gains $fit_dc_element::gains \
        ramps $fit_dc_element::ramps]
    set path [file join $fit_dc_element::root sizing dc_element.fixture]
    set words $argv
    while {[llength $words]} {
        set words [lassign $words word]
        switch -- $word {
            -element - -tmax - -train - -corners - -gains - -ramps {
                set words [lassign $words value]
                dict set options [string range $word 1 end] $value
            }
            default { set path $word }
        }
    }
    if {[catch {fit_dc_element::main $path $options $command} count]} {
        puts stderr "fit_dc_element: $count"
        exit 1
    }
    puts "fit_dc_element: wrote $count lines to $path"
}
