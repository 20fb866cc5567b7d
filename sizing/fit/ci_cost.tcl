#!/usr/bin/env tclsh
# Generator of sizing/ci_cost.fixture: tclsh sizing/fit/ci_cost.tcl ?FIXTURE? ?KIND ...?

source [file join [file dirname [file normalize [info script]]] corner.tcl]

namespace eval fit_ci_cost {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # The deck timed for each kind of bench of benches/step_limits.spice: the ota_wr_speed bench's
    # transient on one ota_wr_s1, and the step-limit study's decks on the receiver's stand-in.
    variable decks {
        ota      benches/timing/ota_wr_speed_timing.spice
        pulse    benches/study_step_detect.spice
        leak     benches/study_step_leak.spice
        offset   benches/study_step_offset.spice
        sawtooth benches/study_step_sawtooth.spice
    }
    variable includes {benches/stimulus.spice benches/study_step_rx.spice benches/step_limits.spice}
    variable cells {ota_wr_s1 buffer_s1}
    # Other jobs on the machine slow single runs by up to 2 times, and the budget takes the
    # median, so five runs.
    variable runs 5
}

# PSP instances of CELL in a netlist: every sg13_lv_nmos and sg13_lv_pmos line of its subcircuit,
# the dummies included, since they are simulated.
proc fit_ci_cost::instances {path cell} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set inside 0
    set count 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
        } elseif {[lindex $fields 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {sg13_lv_[np]mos} $line]} {
            incr count
        }
    }
    if {$count == 0} {
        error "$path: no PSP instance in subcircuit $cell"
    }
    return $count
}

# PSP instances that a deck simulates: its top-level lines with each X line expanded into the
# subcircuit it names, from the deck and the files it includes in its folder. A kit device
# line counts one; a subcircuit defined in none of them (the kit's cap_cmim) counts none.
proc fit_ci_cost::deck_instances {path} {
    set folder [file dirname $path]
    set top {}
    set subckts {}
    set files [list $path]
    set seen {}
    while {[llength $files]} {
        set files [lassign $files file]
        if {$file in $seen} { continue }
        lappend seen $file
        if {![file readable $file]} {
            error "no netlist at $file"
        }
        set f [open $file]
        set text [string tolower [read $f]]
        close $f
        set text [regsub -all {\n\+} $text " "]
        set inside ""
        set first [expr {$file eq $path}]
        foreach line [split $text \n] {
            if {$first} { set first 0; continue }
            set fields [regexp -all -inline {\S+} $line]
            set key [lindex $fields 0]
            if {$key eq ".control"} { set inside .control }
            if {$inside eq ".control"} {
                if {$key eq ".endc"} { set inside "" }
                continue
            }
            if {$key eq ".include"} {
                lappend files [file join $folder [string trim [lindex $fields 1] {"'}]]
            } elseif {$key eq ".subckt"} {
                set inside [lindex $fields 1]
                dict set subckts $inside {}
            } elseif {$key eq ".ends"} {
                set inside ""
            } elseif {[string index $key 0] eq "x"} {
                set words [lmap w [lrange $fields 1 end] {expr {[string first = $w] < 0 ? $w : [continue]}}]
                set model [lindex $words end]
                if {$inside eq ""} {
                    lappend top $model
                } else {
                    dict lappend subckts $inside $model
                }
            }
        }
    }
    set count [count_models $top $subckts {}]
    if {$count == 0} {
        error "$path: no PSP instance"
    }
    return $count
}

proc fit_ci_cost::count_models {models subckts path} {
    set count 0
    foreach model $models {
        if {[regexp {^sg13_lv_[np]mos$} $model]} {
            incr count
        } elseif {[dict exists $subckts $model]} {
            if {$model in $path} {
                error "subcircuit $model holds itself"
            }
            incr count [count_models [dict get $subckts $model] $subckts [concat $path [list $model]]]
        }
    }
    return $count
}

# The figures of one ngspice log: transient time and time points, summed over the analyses
# of a search, and simulated periods.
proc fit_ci_cost::read_log {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set result [dict create transient_s 0.0 points 0]
    foreach {- value} [regexp -all -inline {\nTransient analysis time\s*=\s*(\S+)} $text] {
        dict set result transient_s [expr {[dict get $result transient_s] + $value}]
    }
    foreach {- value} [regexp -all -inline {\nTransient timepoints\s*=\s*(\d+)} $text] {
        dict incr result points $value
    }
    if {[dict get $result points] == 0} {
        error "$path: no 'points' figure"
    }
    if {![regexp {\nperiods = (\S+)} $text -> value] || ![string is double -strict $value]} {
        error "$path: no 'periods' figure"
    }
    dict set result periods $value
    return $result
}

# A run folder for DECK: the deck, the files it includes and the extracted cells.
proc fit_ci_cost::prepare {deck rundir netlists} {
    variable root
    variable includes
    global env
    file delete -force $rundir
    file mkdir $rundir
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $rundir
    file copy [file join $root $deck] $rundir
    foreach path $includes {
        file copy [file join $root $path] $rundir
    }
    dict for {cell path} $netlists {
        file copy $path [file join $rundir $cell.spice]
    }
    return [file join $rundir [file tail $deck]]
}

# One run of a deck in its folder: wall time around the whole ngspice run, so it includes
# reading the models and the operating point, as the budget counts a CI run.
proc fit_ci_cost::run {path} {
    set rundir [file dirname $path]
    set name [file tail $path]
    set log [file rootname $name].log
    set start [clock microseconds]
    set status [catch {exec sh -c "cd '$rundir' && ngspice -b '$name' > '$log' 2>&1"} message]
    set wall [expr {([clock microseconds] - $start) * 1e-6}]
    if {$status} {
        error "ngspice failed ($message), see [file join $rundir $log]"
    }
    return [dict merge [read_log [file join $rundir $log]] [dict create wall_s $wall]]
}

# The kind's step limit and reltol from benches/step_limits.spice.
proc fit_ci_cost::limit_of {kind} {
    variable root
    set f [open [file join $root benches step_limits.spice]]
    set text [read $f]
    close $f
    if {![regexp "\n\\.param tmax_$kind = (\\S+)\n" $text -> limit]
            || ![regexp "\n\\.param reltol_$kind = (\\S+)\n" $text -> reltol]} {
        error "benches/step_limits.spice holds no limit of $kind"
    }
    return [list $limit $reltol]
}

proc fit_ci_cost::main {path kinds} {
    variable root
    variable decks
    variable cells
    variable runs

    set version [fit::ngspice_environment]
    set commit [exec git -C $root describe --always --dirty]
    set cpu unknown
    if {[file readable /proc/cpuinfo]} {
        set f [open /proc/cpuinfo]
        regexp {model name\s*:\s*([^\n]+)} [read $f] -> cpu
        close $f
    }
    # nproc alone counts OMP_NUM_THREADS, which is 1 here
    set cores [exec nproc --all]
    set netlists {}
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no extracted $cell at $netlist: run signoff extract signoff/rx.toml $cell"
        }
        dict set netlists $cell $netlist
    }
    set load [lindex [split [exec cat /proc/loadavg]] 0]

    # runs, one after the other, deck by deck
    set blocks {}
    foreach kind $kinds {
        set deck [dict get $decks $kind]
        lassign [limit_of $kind] limit reltol
        set lines [list "kind $kind $deck" "limit $limit" "reltol $reltol"]
        set count ""
        set points {}
        for {set number 1} {$number <= $runs} {incr number} {
            set copy [prepare $deck [file join $root build ci-budget $kind run$number] $netlists]
            if {$count eq ""} {
                set count [deck_instances $copy]
                lappend lines "instances $count"
            }
            set figures [run $copy]
            dict with figures {}
            if {$number == 1} {
                lappend lines "periods [format %g $periods]"
            }
            # The figure comes from the wall time as printed, so that a reader can check it.
            set wall [format %.3f $wall_s]
            lappend lines [format {run %d %s %.3f %d %.4e} $number $wall $transient_s $points \
                [expr {$wall / $periods / $count}]]
            puts [lindex $lines end]
        }
        lappend blocks [join $lines \n]
    }
    set load_end [lindex [split [exec cat /proc/loadavg]] 0]

    set f [open $path w]
    puts $f "# generated by sizing/fit/ci_cost.tcl from the decks below: make ci-budget"
    puts $f "# $version at $commit, $cores cores ($cpu), load average $load before and $load_end after,"
    puts $f "# one ngspice thread, runs one after the other."
    puts $f "# Each deck runs at its kind's step limit and reltol (benches/step_limits.spice) on the"
    puts $f "# extracted cells, and each run is the whole ngspice run, timed around it. The figure a run"
    puts $f "# is its wall time over the simulated periods of 28.6 us and the deck's PSP instances."
    puts $f "# run number wall_s transient_s timepoints seconds_per_period_per_instance"
    puts $f [join $blocks \n]
    close $f
    return $blocks
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $fit_ci_cost::root sizing ci_cost.fixture]}]
    set kinds [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : [dict keys $fit_ci_cost::decks]}]
    foreach kind $kinds {
        if {![dict exists $fit_ci_cost::decks $kind]} {
            puts stderr "fit_ci_cost: unknown kind '$kind' (kinds: [dict keys $fit_ci_cost::decks])"
            exit 1
        }
    }
    if {[catch {fit_ci_cost::main $path $kinds} blocks]} {
        puts stderr "fit_ci_cost: $blocks"
        exit 1
    }
    puts "fit_ci_cost: wrote $path"
}
