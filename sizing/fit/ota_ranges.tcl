#!/usr/bin/env tclsh
# Generator of sizing/ota_ranges.fixture: signoff run signoff/rx.toml, then tclsh sizing/fit/ota_ranges.tcl ?SPECDIR? ?FIXTURE?

source [file join [file dirname [file normalize [info script]]] corner.tcl]

namespace eval fit_ota_ranges {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt_0 tt_85 ff_0 ff_85 ss_0 ss_85}

    # Each cell with the suffix of its bench figures, its benches, the biases of its rows, the
    # biases of its linear-range and output-range rows where they are fewer, and the gain that
    # bounds its output range. ota_wr_plain's output range is its follower's, from its AC bench,
    # at each supply of its rows; it has no input-range or linear-range rows.
    variable cells {
        ota_wr_s1 {suffix s1 dc ota_wr_dc gm ota_wr_gm biases {5n 20n 100n}
            linear {5n 20n 100n} output {5n 20n 100n} gain_db 60}
        ota_wr_wide {suffix w dc ota_wr_wide_dc gm ota_wr_wide_gm biases {10n 20n 50n 100n}
            linear {10n 20n 50n} output {10n 20n 50n} gain_db 49.5}
        ota_wr_plain {suffix p ac ota_wr_plain_ac biases {5n 10n} supplies {1.08 1.2} gain_db 60}
    }

    # the fixture's word for a figure that the cell's rows do not measure at that bias
    variable unmeasured unmeasured
}

# The rows of values.csv as a dict {row where} -> value.
proc fit_ota_ranges::read_values {path} {
    set lines [fit::values_lines $path]
    set values {}
    foreach line $lines {
        # quoted fields hold commas; the OTA's range rows have none
        if {[regexp {^([a-z0-9_]+),([a-z0-9_]+ ibias=[0-9a-z.]+(?: [a-z]+=[0-9a-z.]+)*),([^,]*),} $line -> row where value]} {
            dict set values [list $row $where] $value
        }
    }
    return $values
}

# The value of "NAME = X" in one bench log, or "" when the bench's measure failed. With GAIN
# and BOUND, also "" where the log's GAIN lies under BOUND, because the bench then prints no
# output range.
proc fit_ota_ranges::read_log {path name {gain ""} {bound ""}} {
    if {![file readable $path]} {
        error "no bench log at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[regexp -line "^${name}\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        return $value
    }
    if {[regexp -line "^\\s*meas \\S+ $name .* failed!" $text]} {
        return ""
    }
    if {$gain ne "" && [regexp -line "^${gain}\\s*=\\s*(\\S+)\\s*$" $text -> level]} {
        if {![string is double -strict $level]} {
            error "$path: $gain is not a number: '$level'"
        }
        if {$level < $bound} {
            return ""
        }
        error "$path: $gain is $level, not under $bound, but no $name"
    }
    error "$path: neither a value nor a failed measure for $name"
}

# One figure: the row's value, "none" where the bench's measure found no crossing (or, with
# GAIN and BOUND, no range).
proc fit_ota_ranges::figure {values row where log name {gain ""} {bound ""}} {
    if {[dict exists $values [list $row $where]]} {
        set value [dict get $values [list $row $where]]
    } else {
        set value [read_log $log $name $gain $bound]
    }
    if {$value eq ""} {
        return none
    }
    if {![string is double -strict $value]} {
        error "$row at $where: not a number: '$value'"
    }
    return $value
}

# The narrower of two output ranges {low high}: the higher low end and the lower high end. A
# "none" at either end stays.
proc fit_ota_ranges::narrower {first second} {
    lassign $first low high
    lassign $second other_low other_high
    if {$low ne "none" && $other_low ne "none"} {
        set low [expr {max($low, $other_low)}]
    } else {
        set low none
    }
    if {$high ne "none" && $other_high ne "none"} {
        set high [expr {min($high, $other_high)}]
    } else {
        set high none
    }
    list $low $high
}

# The figures of one cell at one corner and bias: {icmr_lo icmr_hi linear_mv out_lo out_hi}.
proc fit_ota_ranges::cell_figures {specdir values cell spec corner bias} {
    variable unmeasured
    set short [dict get $spec suffix]
    set where "$corner ibias=$bias"
    set run ${corner}_ibias_$bias

    # follower range of the plain cell, the narrower over its supplies
    if {[dict exists $spec ac]} {
        set range {}
        foreach vdd [dict get $spec supplies] {
            set log [file join $specdir [dict get $spec ac] ${run}_vdd_$vdd run.log]
            set pair [lmap side {lo hi} {
                figure $values ${cell}_out_$side "$where vdd=$vdd" $log out_${side}_$short
            }]
            set range [expr {$range eq "" ? $pair : [narrower $range $pair]}]
        }
        return [list $unmeasured $unmeasured $unmeasured {*}$range]
    }

    set dclog [file join $specdir [dict get $spec dc] $run run.log]
    set gmlog [file join $specdir [dict get $spec gm] $run run.log]
    set low [figure $values ${cell}_icmr_lo $where $dclog icmr_lo_$short]
    set high [figure $values ${cell}_icmr_hi $where $dclog icmr_hi_$short]

    # values.csv holds the linear range as a ratio; its log holds it in mV
    if {$bias ni [dict get $spec linear]} {
        set linear $unmeasured
    } else {
        set linear [read_log $gmlog lr_${short}_mv]
        if {$linear eq ""} {
            set linear none
        } elseif {![string is double -strict $linear]} {
            error "$gmlog: lr_${short}_mv is not a number: '$linear'"
        }
    }

    # output range at the cell's gain bound; the bench prints none where the gain at vref is under it
    if {$bias ni [dict get $spec output]} {
        set range [list $unmeasured $unmeasured]
    } else {
        set range [lmap side {lo hi} {
            figure $values ${cell}_out_$side $where $dclog out_${side}_$short \
                gain_db_$short [dict get $spec gain_db]
        }]
    }
    list $low $high $linear {*}$range
}

proc fit_ota_ranges::main {specdir path} {
    variable root
    variable cells
    variable corners

    set values [read_values [file join $specdir values.csv]]
    set lines {}
    dict for {cell spec} $cells {
        foreach corner $corners {
            foreach bias [dict get $spec biases] {
                set columns [list $cell $corner $bias]
                foreach value [cell_figures $specdir $values $cell $spec $corner $bias] digits {4 4 2 4 4} {
                    if {[string is double -strict $value]} {
                        set value [format %.${digits}f $value]
                    }
                    lappend columns $value
                }
                lappend lines [format {%-12s %-5s %-4s %10s %10s %10s %10s %10s} {*}$columns]
            }
        }
    }

    set f [open $path w]
    puts $f "# generated by sizing/fit/ota_ranges.tcl from build/signoff/rx/spec: signoff run signoff/rx.toml; tclsh sizing/fit/ota_ranges.tcl"
    puts $f "# The OTA rows of signoff/ota.toml on the extracted netlists, at the biases of each cell's rows."
    puts $f "# icmr_lo and icmr_hi (V): the input levels either side of 0.4 V where gm falls to 90 %, from"
    puts $f "# values.csv. linear_mv: half the vd span where gm >= 70 % of gm(0), from the gm bench's log."
    puts $f "# out_lo and out_hi (V): the output levels either side of 0.4 V where the gain falls to the"
    puts $f "# cell's own bound, 60 dB for ota_wr_s1 and 49.5 dB for ota_wr_wide, from values.csv or the DC"
    puts $f "# bench's log. For ota_wr_plain they are its follower's levels where the open-loop gain at 1 Hz"
    puts $f "# falls to 60 dB, the narrower of its ranges at vdd = 1.08 and 1.2 V, and 0.0200 or 1.1800"
    puts $f "# where the gain holds at the end of its search."
    puts $f "# 0.0000 or 1.2000: the figure holds to that end of the sweep. none: the bench found no"
    puts $f "# crossing, or no output range where the gain at 0.4 V is under the bound. unmeasured: the"
    puts $f "# cell's rows do not ask the figure at that bias (ota_wr_plain has no input or linear range rows)."
    set where [file normalize $specdir]
    if {[string first $root/ $where] == 0} {
        set where [string range $where [string length $root/] end]
    }
    puts $f "# Written at [string trim [exec git -C $root rev-parse --short HEAD]] from the spec run in $where."
    puts $f "kit ihp-sg13g2"
    puts $f "# cell corner ibias icmr_lo icmr_hi linear_mv out_lo out_hi"
    puts $f [join $lines \n]
    close $f
    return [llength $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set specdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $fit_ota_ranges::root build signoff rx spec]}]
    set path [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $fit_ota_ranges::root sizing ota_ranges.fixture]}]
    if {[catch {fit_ota_ranges::main $specdir $path} count]} {
        puts stderr "fit_ota_ranges: $count"
        exit 1
    }
    puts "fit_ota_ranges: wrote $count rows to $path"
}
