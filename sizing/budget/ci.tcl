# CI cost of the receiver's simulations against the specification's 60-minute limit

namespace eval budget::ci {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable fixture [file join $root sizing ci_cost.fixture]
    variable generator sizing/fit/ci_cost.tcl
    variable netlist [file join $root blocks ota_wr ota_wr.spice]

    # the specification's limit for one CI run, on its cores
    variable limit_min 60
    variable cores 2

    # Installs, layout, DRC, LVS and extraction of every cell: architecture, section 9 (Sign-off).
    variable fixed_min 25

    # Simulated pulse periods of one CI run, from the CI budget table of architecture section 9
    # (Sign-off): name, runs, steps a run, periods a step, share of rx_top's instances simulated,
    # and the kind of bench whose cost a period the line takes (benches/step_limits.spice).
    # The faults rebuild rx_top and cost as much as a row. The unity-ratio fault runs the leak
    # bench on a comparator without hysteresis, whose edges it must count, so it costs as a
    # pulse train. idle and its straddle fault hold the comparator's state under background
    # alone, as the leak count does. bg_move is a moving background under pulses, as the
    # sawtooth is. hysteresis_width is a trip search on the comparator alone, about a twentieth
    # of rx_top. The AC rows (phase, phase_tight, phase_mismatch and the halved-C fault) simulate
    # no periods.
    variable table {
        detect               36  1  20  1     pulse
        detect_wide          24  1  20  1     pulse
        detect_supply_range  24  1  20  1     pulse
        sawtooth             12  1 179  1     sawtooth
        leak                 18  1  20  1     leak
        unity_ratio_fault    18  1  20  1     pulse
        supply               12  1  20  1     pulse
        offset              120 10   5  1     offset
        idle                120  1   5  1     leak
        straddle_fault      120  1   5  1     leak
        bg_move              12  1 385  1     sawtooth
        dc_shift             12  1  20  1     pulse
        detect_mismatch      30  1  20  1     pulse
        hysteresis_width     90 10   1  0.05  offset
    }

    # The architecture shortens this search first when the budget does not close (fewer
    # periods a step), and never drops a row.
    variable search offset
}

source [file join $budget::ci::root sizing fixture.tcl]
source [file join $budget::ci::root sizing fit ci_cost.tcl]
if {![namespace exists ::budget::design]} {
    source [file join $budget::ci::here design.tcl]
}

# A whole number of at least 1, or an error naming NAME.
proc budget::ci::require_count {name value} {
    if {![string is double -strict $value] || $value != floor($value) || $value < 1} {
        error "$name must be a whole number of at least 1, got $value"
    }
    return [expr {entier($value)}]
}

proc budget::ci::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# The fixture of sizing/fit/ci_cost.tcl as a dict: kind -> {deck limit reltol instances periods
# figures}, figures being each run's seconds per period per PSP instance. A missing file, a first
# line that does not name the generator, a line of another form or before the first kind, a kind
# given twice or without its instances, periods, limit, reltol or a run, and a run whose figure is
# not its wall time over periods and instances fail.
proc budget::ci::read_fixture {{path ""}} {
    variable fixture
    variable generator
    if {$path eq ""} { set path $fixture }
    set data [fixture::read $path $generator]
    if {[dict get $data kit] ne ""} {
        error "$path: a kit line, which this fixture does not hold"
    }

    # blocks
    set result {}
    set kind ""
    foreach {number fields line} [dict get $data lines] {
        set key [lindex $fields 0]
        if {$key eq "kind" && [llength $fields] == 3} {
            set kind [lindex $fields 1]
            if {[dict exists $result $kind]} {
                error "$path:$number: kind $kind given twice"
            }
            dict set result $kind [dict create deck [lindex $fields 2] runs {}]
            continue
        }
        if {$kind eq ""} {
            error "$path:$number: '[string trim $line]' before the first kind line"
        }
        if {$key in {limit reltol} && [llength $fields] == 2
                && ![catch {size::number [lindex $fields 1]} value] && $value > 0} {
            dict set result $kind $key [lindex $fields 1]
        } elseif {$key in {instances periods} && [llength $fields] == 2
                && [string is double -strict [lindex $fields 1]] && [lindex $fields 1] > 0} {
            if {[dict exists $result $kind $key]} {
                error "$path:$number: $key of $kind given twice"
            }
            dict set result $kind $key [lindex $fields 1]
        } elseif {$key eq "run" && [llength $fields] == 6} {
            dict set result $kind runs [concat [dict get $result $kind runs] [list $number [lrange $fields 1 end]]]
        } else {
            error "$path:$number: not a fixture line: '[string trim $line]'"
        }
    }
    if {[dict size $result] == 0} {
        error "$path: no kind line"
    }

    # runs
    dict for {kind block} $result {
        foreach key {limit reltol instances periods} {
            if {![dict exists $block $key]} {
                error "$path: no $key line for $kind"
            }
        }
        if {[llength [dict get $block runs]] == 0} {
            error "$path: no run line for $kind"
        }
        set figures {}
        foreach {number run} [dict get $block runs] {
            lassign $run index wall transient points figure
            foreach value [list $wall $transient $points $figure] {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "$path:$number: not run NUMBER WALL_S TRANSIENT_S TIMEPOINTS FIGURE: 'run [join $run]'"
                }
            }
            set periods [dict get $block periods]
            set instances [dict get $block instances]
            if {abs($wall / $periods / $instances / $figure - 1) > 1e-3} {
                error "$path:$number: figure $figure is not wall $wall s over $periods periods and $instances instances"
            }
            lappend figures $figure
        }
        dict set result $kind [dict create deck [dict get $block deck] limit [dict get $block limit] \
            reltol [dict get $block reltol] instances [dict get $block instances] \
            periods [dict get $block periods] figures $figures]
    }
    return $result
}

# The seconds per period per PSP instance the budget takes for each kind: the middle of its
# runs.
proc budget::ci::seconds {{path ""}} {
    set result {}
    dict for {kind block} [read_fixture $path] {
        dict set result $kind [median [dict get $block figures]]
    }
    return $result
}

# PSP instances of the six OTA instances of architecture section 3.3, each counted in the
# netlist of the cell the design file draws it as: cell -> count, and total.
proc budget::ci::ota_instances {{path ""}} {
    variable netlist
    if {$path eq ""} { set path $netlist }
    set counts {}
    set total 0
    dict for {name wiring} $budget::design::otas {
        set cell [dict get $wiring cell]
        if {![dict exists $counts $cell]} {
            dict set counts $cell [fit_ci_cost::instances $path $cell]
        }
        incr total [dict get $counts $cell]
    }
    return [dict merge $counts [dict create total $total]]
}

# The drawn blocks besides the OTAs that rx_top holds: block -> {netlist cell}
variable budget::ci::blocks {
    bias     {blocks/bias/bias.spice bias}
    photorec {blocks/photorec/photorec.spice photorec_ntap}
}

# PSP instances of rx_top as far as it is drawn: the six OTAs (ota_instances) and the drawn
# blocks, each counted in its schematic: name -> count, and total.
proc budget::ci::drawn_instances {{path ""}} {
    variable root
    variable blocks
    set counts [ota_instances $path]
    set total [dict get $counts total]
    set out [dict create otas $total]
    dict for {block spec} $blocks {
        lassign $spec netlist cell
        set count [fit_ci_cost::instances [file join $root $netlist] $cell]
        dict set out $block $count
        incr total $count
    }
    dict set out total $total
    return $out
}

# Each line's periods in rx_top-equivalents, with the search's periods a step replaced by
# STEP_PERIODS when it is given.
proc budget::ci::periods {{table ""} {step_periods ""}} {
    variable search
    if {$table eq ""} { set table $::budget::ci::table }
    set result {}
    foreach {name runs steps per_step share kind} $table {
        if {$name eq $search && $step_periods ne ""} {
            set per_step $step_periods
        }
        dict set result $name [expr {$runs * $steps * $per_step * $share}]
    }
    return $result
}

# The largest of NAME VALUE pairs; the first of equal values wins.
proc budget::ci::largest {pairs} {
    set best ""
    foreach {name value} $pairs {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# The cost a period and PSP instance of each line of the table: SECONDS is kind -> seconds, or
# one figure for every kind.
proc budget::ci::line_costs {seconds table} {
    set result {}
    foreach {name runs steps per_step share kind} $table {
        if {[string is double -strict $seconds]} {
            set cost $seconds
        } elseif {[dict exists $seconds $kind]} {
            set cost [dict get $seconds $kind]
        } else {
            error "no cost of the $kind kind, which line $name takes"
        }
        if {![string is double -strict $cost] || !($cost > 0)} {
            error "seconds per period per instance must be above 0, got $cost for $kind"
        }
        dict set result $name $cost
    }
    return $result
}

# Minutes on the specification's cores for each line, the total with the fixed share, the
# margin against the limit, the largest line and the instance count that just fits.
proc budget::ci::budget {instances seconds {table ""} {step_periods ""}} {
    variable limit_min
    variable fixed_min
    variable cores
    if {$table eq ""} { set table $::budget::ci::table }
    set instances [require_count INSTANCES $instances]
    set costs [line_costs $seconds $table]

    # minutes a line
    set minutes {}
    set all_periods 0.0
    set per_instance 0.0
    dict for {name count} [periods $table $step_periods] {
        set cost [dict get $costs $name]
        dict set minutes $name [expr {$count * $cost * $instances / $cores / 60.0}]
        set all_periods [expr {$all_periods + $count}]
        set per_instance [expr {$per_instance + $count * $cost}]
    }
    set simulation [tcl::mathop::+ 0.0 {*}[dict values $minutes]]
    set total [expr {$simulation + $fixed_min}]

    # the count that just fits
    set core_seconds [expr {($limit_min - $fixed_min) * 60.0 * $cores}]
    set fit [expr {entier(floor($core_seconds / $per_instance * (1 + 1e-12)))}]

    return [dict create minutes $minutes periods $all_periods simulation_min $simulation \
        fixed_min $fixed_min total_min $total limit_min $limit_min \
        margin_min [expr {$limit_min - $total}] largest [largest $minutes] instances_fit $fit]
}

# The most periods a step, from the table's own down to 1, at which the offset search lets
# INSTANCES fit the limit, or 0 when even 1 does not.
proc budget::ci::search_fit {instances seconds {table ""}} {
    variable search
    variable limit_min
    if {$table eq ""} { set table $::budget::ci::table }
    set most 0
    foreach {name runs steps per_step share kind} $table {
        if {$name eq $search} { set most [require_count "periods a step of $name" $per_step] }
    }
    for {set step_periods $most} {$step_periods >= 1} {incr step_periods -1} {
        if {[dict get [budget $instances $seconds $table $step_periods] total_min] <= $limit_min} {
            return $step_periods
        }
    }
    return 0
}

# The same, failing with the figure reached when the total is above the limit.
proc budget::ci::check {instances seconds {table ""} {step_periods ""}} {
    set result [budget $instances $seconds $table $step_periods]
    dict with result {}
    if {$total_min > $limit_min} {
        error [format "CI budget does not close: %.1f min against the specification's %d min, largest line %s at %.1f min, %d instances fit" \
            $total_min $limit_min {*}$largest $instances_fit]
    }
    return $result
}

# commands
proc budget::ci::lines {result seconds instances {step_periods ""}} {
    dict with result {}
    set out {}
    dict for {kind cost} $seconds {
        lappend out seconds_per_period_instance_$kind $cost
    }
    lappend out instances $instances
    dict for {name value} $minutes {
        lappend out ${name}_min $value
    }
    lappend out periods $periods simulation_min $simulation_min fixed_min $fixed_min \
        total_min $total_min limit_min $limit_min margin_min $margin_min \
        largest_[lindex $largest 0]_min [lindex $largest 1] instances_fit $instances_fit
    if {$step_periods eq ""} {
        lappend out instances_fit_search_1 [dict get [budget $instances $seconds "" 1] instances_fit] \
            search_periods_a_step [search_fit $instances $seconds]
    }
    return $out
}

proc budget::ci::command_budget {instances} {
    require_count INSTANCES $instances
    set seconds [seconds]
    return [lines [budget $instances $seconds] $seconds $instances]
}

proc budget::ci::command_check {instances} {
    require_count INSTANCES $instances
    set seconds [seconds]
    return [lines [check $instances $seconds] $seconds $instances]
}

proc budget::ci::command_search {instances step_periods} {
    require_count INSTANCES $instances
    set step_periods [require_count PERIODS_A_STEP $step_periods]
    set seconds [seconds]
    return [lines [budget $instances $seconds "" $step_periods] $seconds $instances $step_periods]
}

proc budget::ci::command_otas {} {
    set counts [ota_instances]
    set out [dict remove $counts total]
    lappend out otas [dict get $counts total]
}

# Rows {budget item corner figure bound margin unit source} for the report, at INSTANCES, by
# default rx_top's instances as far as it is drawn (drawn_instances: the six OTAs, the bias block
# and the photoreceptor, counted in their netlists; Budgets, section CI cost): the total
# against the limit, with the largest line and the offset search's periods a step that fit in the
# item, and the instance cap of rx_top against those instances.
proc budget::ci::rows {{instances ""}} {
    variable limit_min
    if {$instances eq ""} { set instances [dict get [drawn_instances] total] }
    set seconds [seconds]
    set result [budget $instances $seconds]
    lassign [dict get $result largest] line minutes
    set source "ci_cost.fixture; the six OTAs, bias and photorec_ntap in their schematics"
    set cap [dict get $result instances_fit]
    list [list ci [list total $instances instances, largest $line [format %.1f $minutes] min, \
                       search fits at [search_fit $instances $seconds] periods a step] - \
              [dict get $result total_min] $limit_min [dict get $result margin_min] min $source] \
        [list ci [list instance cap of rx_top] - $cap $instances [expr {$cap - $instances}] instances $source]
}
