# Decision window: the comparator's trips against the simulated d = pf_out - lp_out and the decision offset

namespace eval budget::window {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable generator sizing/fit/window.tcl
    variable corners {tt_0 tt_85 ff_0 ff_85 ss_0 ss_85}
    variable columns {p1_mv peak_mv least_peak_mv between_mv last_between_mv leak_p_mv leak_peak_mv}

    # The architecture's plan for the trips at vph and the decision offset's 3 sigma
    # (architecture, section 3.2, Hysteresis width): V+ 7.5 mV, V- 4.5 mV, 3 mV. The
    # hysteresis and offset budgets will supply the figures that replace them.
    variable plan {7.5 4.5 3.0}

    # locked stimulus: pulse rate, duty and the 16 judged cycles
    variable fpulse 35e3
    variable duty 0.25
    variable cycles 16

    # Ratio of a simulated figure to the one computed from the transfer functions. A factor of
    # 2 or a swapped sign lies far outside it. The computed train has ideal steps at vph, so the
    # receptor's lag at 30 nA puts the simulated weakest pulse 6 to 11 % and its between-pulse
    # level up to 15 % below it.
    variable tolerance 0.2
}

source [file join $budget::window::root sizing fixture.tcl]

# A finite decimal number; Tcl's own test also takes nan and inf.
proc budget::window::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# sizing/window.fixture as a list of {corner f0 ratio figures}, figures a dict of the columns in
# mV. Fails on a missing file, a first line that does not name the generator, a garbled or
# repeated line, a missing corner, or a sign that a light pulse cannot give.
proc budget::window::read_fixture {{path ""}} {
    variable root
    variable generator
    variable corners
    variable columns

    if {$path eq ""} { set path [file join $root sizing window.fixture] }
    set data [fixture::read $path $generator]
    set kit [expr {[dict get $data kit] eq "ihp-sg13g2"}]

    set out {}
    set seen {}
    foreach {number fields line} [dict get $data lines] {
        if {[llength $fields] != [llength $columns] + 3} {
            error "$path:$number: [llength $fields] fields, not [expr {[llength $columns] + 3}]"
        }
        set fields [lassign $fields corner f0 ratio]
        if {$corner ni $corners} {
            error "$path:$number: unknown corner '$corner'"
        }
        foreach {name value} [list f0 $f0 ratio $ratio] {
            if {![is_number $value] || $value <= 0} {
                error "$path:$number: $name is not a positive number: '$value'"
            }
        }
        set key [list $corner [expr {double($f0)}] [expr {double($ratio)}]]
        if {$key in $seen} {
            error "$path:$number: $corner at f0 $f0 and ratio $ratio twice"
        }
        lappend seen $key

        set figures {}
        foreach column $columns value $fields {
            if {![is_number $value]} {
                error "$path:$number: $column is not a number: '$value'"
            }
            dict set figures $column $value
        }

        # A light pulse lowers vph and raises d (architecture, section 3.1).
        foreach column {p1_mv leak_p_mv} {
            if {[dict get $figures $column] <= 0} {
                error "$path:$number: $column must be positive (light lowers vph), got [dict get $figures $column]"
            }
        }
        foreach column {peak_mv least_peak_mv leak_peak_mv} {
            if {[dict get $figures $column] <= 0} {
                error "$path:$number: $column must be positive (light raises d), got [dict get $figures $column]"
            }
        }
        if {[dict get $figures least_peak_mv] > [dict get $figures peak_mv]} {
            error "$path:$number: least_peak_mv [dict get $figures least_peak_mv] is above the last cycle's peak_mv [dict get $figures peak_mv]"
        }
        lappend out [list $corner $f0 $ratio $figures]
    }
    if {!$kit} {
        error "$path: no kit line"
    }
    foreach corner $corners {
        if {[lsearch -exact -index 0 $out $corner] < 0} {
            error "$path: no $corner"
        }
    }
    return $out
}

# Rows {budget item corner figure bound margin unit source}, margin > 0 when met, in mV at vph.
# item is {CHECK f0 ratio}. The figure is the level the trip must clear, the bound the trip.
# The weakest pulse is taken at the least of its 16 peaks, because row 1 judges every cycle,
# and the between-pulse level at the highest of its 16 lows.
proc budget::window::rows {vplus vminus offset {path ""}} {
    variable root
    if {$offset < 0} {
        error "OFFSET must not be negative, got $offset"
    }
    if {$path eq ""} { set path [file join $root sizing window.fixture] }
    set source [file tail $path]

    set out {}
    foreach line [read_fixture $path] {
        lassign $line corner f0 ratio figures
        set leak [expr {[dict get $figures leak_peak_mv] + $offset}]
        set weakest [expr {[dict get $figures least_peak_mv] - $offset}]
        set between [expr {[dict get $figures between_mv] + $offset}]
        lappend out \
            [list window [list vplus_leak $f0 $ratio] $corner $leak $vplus \
                [expr {$vplus - $leak}] mV "leak_peak_mv + offset; $source"] \
            [list window [list vplus_weakest $f0 $ratio] $corner $weakest $vplus \
                [expr {$weakest - $vplus}] mV "least_peak_mv - offset; $source"] \
            [list window [list vminus_offset $f0 $ratio] $corner $offset $vminus \
                [expr {$vminus - $offset}] mV "zero + offset"] \
            [list window [list vminus_between $f0 $ratio] $corner $between $vminus \
                [expr {$vminus - $between}] mV "between_mv + offset; $source"]
    }
    return $out
}

# The least margin per check: check -> row. Rows of equal margin keep the first.
proc budget::window::worst {rows} {
    set out {}
    foreach row $rows {
        set check [lindex $row 1 0]
        if {![dict exists $out $check] || [lindex $row 5] < [lindex [dict get $out $check] 5]} {
            dict set out $check $row
        }
    }
    return $out
}

# 1 when every row's margin is positive
proc budget::window::closes {rows} {
    foreach row $rows {
        if {[lindex $row 5] <= 0} {
            return 0
        }
    }
    return 1
}

# d at vph for a train of 16 vph drops of HEIGHT from rest, through the filters' transfer
# functions: the phase filter alpha + (1 - alpha)/(1 + s tau_p) of sizing/phase.tcl with
# Gm1/Gm2 = 1/ratio, tau_p = (1 + Gm1/Gm2)/w0, and the lowpass 1/(1 + s/w0)^2, both with
# the knee w0 = 2 pi f0. The drops are ideal steps. Returns peak (last cycle), least_peak,
# highest_peak and between (the highest of the cycles' lows), in the unit of HEIGHT.
proc budget::window::train {f0 ratio height} {
    variable fpulse
    variable duty
    variable cycles

    set r [expr {1.0 / $ratio}]
    set alpha [phase::alpha $r]
    set omega [expr {2 * acos(-1) * $f0}]
    set steps 700
    set h [expr {1.0 / $fpulse / $steps}]
    set decay [expr {exp(-$omega * $h)}]
    set decay_p [expr {exp(-$omega * $h / (1 + $r))}]
    set high [expr {round($duty * $steps)}]

    # vp falls by the drop (G = 1), so u = -height during a pulse
    set z 0.0
    set y1 0.0
    set y2 0.0
    set least {}
    set highest {}
    set between {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set top {}
        set low {}
        for {set step 0} {$step < $steps} {incr step} {
            set u [expr {$step < $high ? -$height : 0.0}]
            foreach phase {start end} {
                if {$phase eq "end"} {
                    set z [expr {$u + ($z - $u) * $decay_p}]
                    set y2 [expr {$u + ($y2 - $u) * $decay + $omega * $h * ($y1 - $u) * $decay}]
                    set y1 [expr {$u + ($y1 - $u) * $decay}]
                }
                set d [expr {$alpha * $u + (1 - $alpha) * $z - $y2}]
                if {$step < $high || ($step == $high && $phase eq "start")} {
                    if {$top eq "" || $d > $top} { set top $d }
                } else {
                    if {$low eq "" || $d < $low} { set low $d }
                }
            }
        }
        if {$least eq "" || $top < $least} { set least $top }
        if {$highest eq "" || $top > $highest} { set highest $top }
        if {$between eq "" || $low > $between} { set between $low }
    }
    dict create peak $top least_peak $least highest_peak $highest between $between
}

# Simulated against computed for every fixture line: rows {figure corner f0 ratio simulated
# computed ratio}. The weakest pulse's height comes from the photoreceptor fixture, the leak's
# from the window fixture (the photoreceptor fixture has none).
proc budget::window::check {{path ""} {photorec ""}} {
    variable root
    if {$photorec eq ""} { set photorec [file join $root sizing photorec.fixture] }
    set heights [budget::swings::read_photorec $photorec]

    set out {}
    foreach line [read_fixture $path] {
        lassign $line corner f0 ratio figures
        set weak [train $f0 $ratio [dict get $heights $corner p1_30n_mv]]
        set leak [train $f0 $ratio [dict get $figures leak_p_mv]]
        foreach {figure computed} [list peak_mv [dict get $weak peak] \
                least_peak_mv [dict get $weak least_peak] between_mv [dict get $weak between] \
                leak_peak_mv [dict get $leak highest_peak]] {
            set simulated [dict get $figures $figure]
            lappend out [list $figure $corner $f0 $ratio $simulated $computed \
                [expr {$simulated / $computed}]]
        }
    }
    return $out
}

# Lines for the check's rows whose ratio lies outside 1 +- tolerance.
proc budget::window::misfits {checks {limit ""}} {
    variable tolerance
    if {$limit eq ""} { set limit $tolerance }
    set out {}
    foreach row $checks {
        lassign $row figure corner f0 ratio simulated computed quotient
        if {abs($quotient - 1) > $limit} {
            lappend out "$figure at $corner f0 $f0 ratio $ratio: simulated $simulated mV, computed [format %.3f $computed] mV"
        }
    }
    return $out
}
