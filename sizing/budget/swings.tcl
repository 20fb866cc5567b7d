# Swing budget: signed excursions of the signal nodes against the input and linear ranges of the OTAs that read them

namespace eval budget::swings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable corners {tt_0 tt_85 ff_0 ff_85 ss_0 ss_85}
    variable photorec_columns {vph_30n vph_60n vph_1500n vph_3u dv_bg_mv p1_30n_mv p4_30n_mv
        p1_3u_mv p4_3u_mv p4_60n_mv saw_30n_mv saw_1500n_mv}

    # bg_move row's ramp (architecture, section 2). The fraction k of it that the first gain
    # stage passes is read for this ramp from sizing/dc_element.fixture.
    variable ramp 10e-3
    # locked stimulus: pulse rate and duty, sawtooth rate and falling fraction
    variable fpulse 35e3
    variable duty 0.25
    variable fsaw 200
    variable saw_fall 0.1
    # Filter corner 5 to 8 kHz and Gm2/Gm1 of 20 to 30 (architecture, section 3.3). Every
    # combination is taken and the worst kept, because the design has not fixed them.
    variable f0s {5e3 8e3}
    variable ratios {20 30}

    # Who reads which node (architecture, section 3.3). Each reader is held against the cell the
    # design file draws it as (budget::design::otas).
    variable readers {
        gm1  {plus vp     minus pf_out}
        gm2  {plus vn     minus vn}
        int1 {plus vp     minus lp_mid}
        int2 {plus lp_mid minus lp_out}
    }
    variable nodes {vn vp pf_out lp_mid lp_out}

    # Who drives each node, for its output range, and whose offsets set its DC level: vn and vp
    # come from the splitter's two gainamps, each holding its output at vref through its DC
    # element (vn's DC does not pass the second stage's C1); pf_out, lp_mid and lp_out follow vp
    # through Gm1 and the integrators (architecture, section 3.1, Signs and DC plan).
    variable drivers {vn gainamp_g vp gainamp_1 pf_out gm1 lp_mid int1 lp_out int2}
    variable chains {
        vn     {gainamp_g}
        vp     {gainamp_1}
        pf_out {gainamp_1 gm1}
        lp_mid {gainamp_1 int1}
        lp_out {gainamp_1 int1 int2}
    }

    # the columns of sizing/ota_ranges.fixture after cell, corner and bias
    variable range_figures {icmr_lo icmr_hi linear_mv out_lo out_hi}
}

source [file join $budget::swings::root sizing fixture.tcl]
if {![namespace exists ::budget::design]} {
    source [file join $budget::swings::here design.tcl]
}

# Lines of a fixture after its generator line, without comments. Fails on a missing file or a
# first line that does not name GENERATOR.
proc budget::swings::fixture_lines {path generator} {
    set data [fixture::read $path $generator]
    if {[dict get $data kit] ne "ihp-sg13g2"} {
        error "$path: no kit line"
    }
    set out {}
    foreach {number fields line} [dict get $data lines] {
        lappend out $number $fields
    }
    return $out
}

# sizing/photorec.fixture as corner -> column -> value (V, or mV for columns ending in _mv)
proc budget::swings::read_photorec {path} {
    variable corners
    variable photorec_columns

    set table {}
    foreach {number fields} [fixture_lines $path sizing/fit/photorec.tcl] {
        set corner [lindex $fields 0]
        if {$corner ni $corners} {
            error "$path:$number: unknown corner '$corner'"
        }
        if {[dict exists $table $corner]} {
            error "$path:$number: $corner twice"
        }
        if {[llength $fields] != [llength $photorec_columns] + 1} {
            error "$path:$number: [llength $fields] fields, not [expr {[llength $photorec_columns] + 1}]"
        }
        foreach column $photorec_columns value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "$path:$number: $column is not a number: '$value'"
            }
            dict set table $corner $column $value
        }

        # A light pulse and more background both lower vph (architecture, section 3.1).
        foreach column {dv_bg_mv p1_30n_mv p4_30n_mv p1_3u_mv p4_3u_mv p4_60n_mv saw_30n_mv saw_1500n_mv} {
            if {[dict get $table $corner $column] <= 0} {
                error "$path:$number: $column must be positive (light lowers vph), got [dict get $table $corner $column]"
            }
        }
    }
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "$path: no $corner"
        }
    }
    return $table
}

# sizing/dc_element.fixture as a list of {G RAMP_MS TABLE}, TABLE corner -> {k_rise k_fall
# peak_rise peak_fall fc_hz dc_mv}. Every G and ramp it names must hold every corner.
proc budget::swings::read_dc_element {path} {
    variable corners

    set groups {}
    foreach {number fields} [fixture_lines $path sizing/fit/dc_element.tcl] {
        if {[llength $fields] != 9} {
            error "$path:$number: [llength $fields] fields, not 9"
        }
        lassign $fields corner gain ramp k_rise k_fall peak_rise peak_fall fc dc
        if {$corner ni $corners} {
            error "$path:$number: unknown corner '$corner'"
        }
        foreach name {gain ramp_ms k_rise k_fall peak_rise peak_fall fc_hz dc_mv} \
                value [lrange $fields 1 end] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path:$number: $name is not a number: '$value'"
            }
        }
        if {$gain < 1} {
            error "$path:$number: G must be at least 1, got $gain"
        }
        foreach name {ramp_ms fc_hz} value [list $ramp $fc] {
            if {!($value > 0)} {
                error "$path:$number: $name = $value is not above 0"
            }
        }

        # A DC element passes some of the move and never more than all of it.
        foreach name {k_rise k_fall peak_rise peak_fall} \
                value [list $k_rise $k_fall $peak_rise $peak_fall] {
            if {!($value > 0 && $value <= 1)} {
                error "$path:$number: $name = $value is outside 0 to 1"
            }
        }

        set group [group $groups $gain $ramp]
        if {$group < 0} {
            lappend groups [list $gain $ramp {}]
            set group [expr {[llength $groups] - 1}]
        }
        set table [lindex $groups $group 2]
        if {[dict exists $table $corner]} {
            error "$path:$number: $corner at G = $gain and $ramp ms twice"
        }
        dict set table $corner [dict create k_rise $k_rise k_fall $k_fall peak_rise $peak_rise \
            peak_fall $peak_fall fc_hz $fc dc_mv $dc]
        lset groups $group 2 $table
    }
    if {[llength $groups] == 0} {
        error "$path: no lines"
    }
    foreach entry $groups {
        lassign $entry gain ramp table
        foreach corner $corners {
            if {![dict exists $table $corner]} {
                error "$path: no $corner at G = $gain and a $ramp ms ramp"
            }
        }
    }
    return $groups
}

# Index in GROUPS of the entry at GAIN and RAMP_MS, compared as numbers, or -1
proc budget::swings::group {groups gain ramp} {
    set index 0
    foreach entry $groups {
        lassign $entry g r
        if {abs($g - $gain) < 1e-9 && abs($r - $ramp) < 1e-9 * $ramp} {
            return $index
        }
        incr index
    }
    return -1
}

# The offset part, whose fixture reader and bias parser this part shares; sourced on first use,
# because the offset part sources this one.
proc budget::swings::offset_part {} {
    variable here
    if {[info procs ::budget::offset::read_offsets] eq ""} {
        uplevel #0 [list source [file join $here offset.tcl]]
    }
}

# The sigma lines of sizing/ota_offsets.fixture as cell -> sigma in mV, read by the offset part's
# reader (budget::offset::read_offsets), which fails on a missing file, another generator, a
# garbled or repeated line, a sigma that is not a positive number or a cell without its lines.
proc budget::swings::read_sigmas {path} {
    offset_part
    dict map {cell spec} [dict get [budget::offset::read_offsets $path] sigma] { lindex $spec 3 }
}

# Each node's DC level about vref at one corner: {shift spread} in V. shift is the level at rest
# of the gainamp that sets it (its DC element's, sizing/dc_element.fixture: vn at G, the others at
# the second stage's G = 1). spread is vref's own spread plus 3 sigma of the offsets along the
# node's chain of OTAs, in quadrature (sizing/ota_offsets.fixture, each cell's sigma at its row).
proc budget::swings::levels {corner passed_g passed_1 sigmas} {
    variable chains
    set out {}
    dict for {node chain} $chains {
        set shift [expr {1e-3 * [dict get [expr {$node eq "vn" ? $passed_g : $passed_1}] $corner dc_mv]}]
        set squares 0.0
        foreach name $chain {
            set cell [dict get $budget::design::otas $name cell]
            if {![dict exists $sigmas $cell]} {
                error "no offset sigma of $cell, the cell of $name"
            }
            set squares [expr {$squares + [dict get $sigmas $cell] ** 2}]
        }
        set spread [expr {$budget::design::vref_spread + 3e-3 * sqrt($squares)}]
        dict set out $node [list $shift $spread]
    }
    return $out
}

# The biases of CELL's rows that bracket an instance's I_B TAIL (amps) for FIGURE: the measured
# bias at or below it and the one at or above it, or the end one where TAIL lies beyond them.
proc budget::swings::bracket {ranges cell corner figure tail} {
    offset_part
    set below {}
    set above {}
    dict for {bias values} [dict get $ranges $cell $corner] {
        if {[dict get $values $figure] eq "unmeasured"} {
            continue
        }
        set amps [budget::offset::amps $bias]
        if {$amps <= $tail * (1 + 1e-9) && ($below eq "" || $amps > [lindex $below 0])} {
            set below [list $amps $bias]
        }
        if {$amps >= $tail * (1 - 1e-9) && ($above eq "" || $amps < [lindex $above 0])} {
            set above [list $amps $bias]
        }
    }
    lsort -unique [lmap pair [list $below $above] { if {$pair eq ""} continue; lindex $pair 1 }]
}

# corner -> {k_rise k_fall peak_rise peak_fall fc_hz dc_mv} of sizing/dc_element.fixture at GAIN
# for the bg_move ramp. Fails where the fixture holds no line for that G and ramp.
proc budget::swings::passed {path gain} {
    variable ramp
    set groups [read_dc_element $path]
    set ramp_ms [expr {1e3 * $ramp}]
    set group [group $groups $gain $ramp_ms]
    if {$group < 0} {
        error "$path: no k at G = $gain for a [format %g $ramp_ms] ms ramp"
    }
    lindex $groups $group 2
}

# sizing/ota_ranges.fixture as cell -> corner -> bias -> {icmr_lo icmr_hi linear_mv out_lo
# out_hi}. A value may be "none" (no crossing) or "unmeasured" (no row of the cell at that
# bias). Every cell it names must hold every corner, each at the same biases.
proc budget::swings::read_ranges {path} {
    variable corners
    variable range_figures

    set table {}
    foreach {number fields} [fixture_lines $path sizing/fit/ota_ranges.tcl] {
        if {[llength $fields] != [llength $range_figures] + 3} {
            error "$path:$number: [llength $fields] fields, not [expr {[llength $range_figures] + 3}]"
        }
        lassign $fields cell corner bias
        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            error "$path:$number: not a cell name: '$cell'"
        }
        if {$corner ni $corners} {
            error "$path:$number: unknown corner '$corner'"
        }
        if {![regexp {^[0-9.]+[nu]$} $bias]} {
            error "$path:$number: bias '$bias' is not a current"
        }
        if {[dict exists $table $cell $corner $bias]} {
            error "$path:$number: $cell $corner $bias twice"
        }
        set values {}
        foreach figure $range_figures value [lrange $fields 3 end] {
            if {$value ni {none unmeasured} && ![string is double -strict $value]} {
                error "$path:$number: not a number: '$value'"
            }
            dict set values $figure $value
        }
        dict set table $cell $corner $bias $values
    }
    dict for {cell figures} $table {
        foreach corner $corners {
            if {![dict exists $figures $corner]} {
                error "$path: no $cell at $corner"
            }
        }
        set biases [lsort -unique [concat {*}[lmap corner $corners { dict keys [dict get $figures $corner] }]]]
        foreach corner $corners {
            foreach bias $biases {
                if {![dict exists $figures $corner $bias]} {
                    error "$path: no $cell at $corner $bias"
                }
            }
        }
    }
    return $table
}

# The least favourable value of FIGURE over the biases of one cell and corner, and its bias:
# the highest lower end (icmr_lo, out_lo) or the lowest of the others. With an instance's I_B
# TAIL only the rows around it count (bracket); without it, every bias. A bias whose rows do not
# measure the figure is passed over, and a cell with no measured value fails. A counted bias
# where the figure is "none" fails rather than passing.
proc budget::swings::bound {ranges cell corner figure {tail ""}} {
    if {![dict exists $ranges $cell]} {
        error "no ranges of $cell in the range fixture"
    }
    set near [expr {$tail eq "" ? "" : [bracket $ranges $cell $corner $figure $tail]}]
    set worst {}
    dict for {bias values} [dict get $ranges $cell $corner] {
        set value [dict get $values $figure]
        if {$value eq "unmeasured" || ($near ne "" && $bias ni $near)} {
            continue
        }
        if {$value eq "none"} {
            error "no $figure of $cell at $corner $bias"
        }
        if {$worst eq ""} {
            set worst [list $value $bias]
            continue
        }
        set previous [lindex $worst 0]
        if {$figure in {icmr_lo out_lo} ? $value > $previous : $value < $previous} {
            set worst [list $value $bias]
        }
    }
    if {$worst eq ""} {
        error "$cell has no $figure at $corner: its rows do not measure it"
    }
    return $worst
}

# Filter response to a train of vp pulses of -1 from rest (16 cycles of the locked stimulus):
# node -> {lowest highest} and reader -> largest input difference, per unit of G P.
# pf_out = alpha vp + (1 - alpha) L(vp), lp_mid = L(vp), lp_out = L(L(vp)), with L a first-order
# lowpass at f0 and alpha = -(r - 1)/(r + 1) for Gm2/Gm1 = r (reference thesis, section 4.3.2).
proc budget::swings::pulse_response {f0 ratio} {
    variable fpulse
    variable duty

    set alpha [expr {-($ratio - 1.0) / ($ratio + 1.0)}]
    set steps 400
    set period [expr {1.0 / $fpulse}]
    set h [expr {$period / $steps}]
    set omega [expr {2 * acos(-1) * $f0}]
    set decay [expr {exp(-$omega * $h)}]
    set high [expr {round($duty * $steps)}]

    set y1 0.0
    set y2 0.0
    set extremes {pf_out {0 0} lp_mid {0 0} lp_out {0 0}}
    set largest {gm1 0 gm2 0 int1 0 int2 0}
    for {set cycle 0} {$cycle < 16} {incr cycle} {
        for {set step 0} {$step < $steps} {incr step} {
            set u [expr {$step < $high ? -1.0 : 0.0}]

            # states at the start of the step (after an edge) and at its end
            foreach phase {start end} {
                if {$phase eq "end"} {
                    set y2 [expr {$u + ($y2 - $u) * $decay + $omega * $h * ($y1 - $u) * $decay}]
                    set y1 [expr {$u + ($y1 - $u) * $decay}]
                }
                set pf [expr {$alpha * $u + (1 - $alpha) * $y1}]
                foreach node {pf_out lp_mid lp_out} value [list $pf $y1 $y2] {
                    lassign [dict get $extremes $node] low top
                    dict set extremes $node [list [expr {min($low, $value)}] [expr {max($top, $value)}]]
                }
                set gm1 [expr {abs($u - $pf)}]
                foreach reader {gm1 gm2 int1 int2} value [list $gm1 [expr {$gm1 / $ratio}] \
                        [expr {abs($u - $y1)}] [expr {abs($y1 - $y2)}]] {
                    if {$value > [dict get $largest $reader]} {
                        dict set largest $reader $value
                    }
                }
            }
        }
    }
    return [dict merge [dict create vn {0 1} vp {-1 0}] $extremes $largest]
}

# Lag of each reader's input difference behind a ramp of unit slope (V/s), at f0 and r.
proc budget::swings::ramp_lag {f0 ratio} {
    set omega [expr {2 * acos(-1) * $f0}]
    dict create gm1 [expr {2.0 * $ratio / ($ratio + 1) / $omega}] \
        gm2 [expr {2.0 / ($ratio + 1) / $omega}] \
        int1 [expr {1 / $omega}] int2 [expr {1 / $omega}]
}

# The cases of one corner from the receptor's FIGURES and the first gain stage's PASSED: name ->
# {shift pulse slope}, all at vph in V and V/s. shift moves vn up and every other node down; the
# pulse rides on it. A background move shifts the nodes by its peak fraction, the largest move
# the stage passes, because with a fast element the peak comes early in the log-shaped ramp and
# not at its end.
proc budget::swings::cases {figures passed} {
    variable ramp
    variable fsaw
    variable saw_fall

    set mv [lmap column {dv_bg_mv p1_30n_mv p1_3u_mv p4_3u_mv p4_60n_mv saw_30n_mv saw_1500n_mv} {
        expr {1e-3 * [dict get $figures $column]}
    }]
    lassign $mv move p1_30n p1_3u p4_3u p4_60n saw_30n saw_1500n
    set fall [expr {$saw_fall / $fsaw}]
    dict create \
        pulse [list 0.0 $p4_3u 0.0] \
        saw_30n [list $saw_30n $p4_60n \
            [expr {([dict get $figures vph_30n] - [dict get $figures vph_60n]) / $fall}]] \
        saw_1500n [list $saw_1500n $p4_3u \
            [expr {([dict get $figures vph_1500n] - [dict get $figures vph_3u]) / $fall}]] \
        bg_rise [list [expr {[dict get $passed peak_rise] * $move}] $p4_3u [expr {$move / $ramp}]] \
        bg_fall [list [expr {-[dict get $passed peak_fall] * $move}] [expr {max($p1_30n, $p1_3u)}] \
            [expr {$move / $ramp}]]
}

# The two rows of a node's swing {LOW TOP} (V about vref) against a range from FLOOR to CEILING
# (V): the top under the ceiling as ITEM_HI, the bottom over the floor as ITEM_LO, in mV.
proc budget::swings::range_rows {item_hi item_lo corner swing vref ceiling floor source_hi source_lo} {
    lassign $swing low top
    set room [expr {1e3 * ($ceiling - $vref)}]
    set figure [expr {1e3 * $top}]
    set hi [list swings $item_hi $corner $figure $room [expr {$room - $figure}] mV $source_hi]
    set room [expr {1e3 * ($floor - $vref)}]
    set figure [expr {1e3 * $low}]
    list $hi [list swings $item_lo $corner $figure $room [expr {$figure - $room}] mV $source_lo]
}

# Rows {budget item corner figure bound margin unit source}, margin > 0 when met. item is
# {NODE CASE SIDE READER}: SIDE hi and lo against the reader's input range, linear against its
# linear range, for the node at the reader's plus input.
proc budget::swings::rows {vref gain {photorec ""} {ranges ""} {dc_element ""} {offsets ""}} {
    variable root
    variable corners
    variable readers
    variable nodes
    variable drivers
    variable f0s
    variable ratios

    if {$gain < 1} {
        error "G must be at least 1, got $gain"
    }
    if {$photorec eq ""} { set photorec [file join $root sizing photorec.fixture] }
    if {$ranges eq ""} { set ranges [file join $root sizing ota_ranges.fixture] }
    if {$dc_element eq ""} { set dc_element [file join $root sizing dc_element.fixture] }
    set receptor [read_photorec $photorec]
    set bounds [read_ranges $ranges]
    set passed [passed $dc_element $gain]
    set passed_1 [passed $dc_element 1]
    if {$offsets eq ""} { set offsets [file join $root sizing ota_offsets.fixture] }
    set sigmas [read_sigmas $offsets]
    set sources "[file tail $photorec], [file tail $ranges], [file tail $dc_element], [file tail $offsets]"

    # filter models
    set models {}
    foreach f0 $f0s {
        foreach ratio $ratios {
            lappend models [list $f0 $ratio [pulse_response $f0 $ratio] [ramp_lag $f0 $ratio]]
        }
    }

    set out {}
    set tails [budget::design::biases]
    foreach corner $corners {
        set level [levels $corner $passed $passed_1 $sigmas]
        dict for {case values} [cases [dict get $receptor $corner] [dict get $passed $corner]] {
            lassign $values shift pulse slope

            # node excursions, worst over the models
            set swing {}
            foreach node $nodes {
                set base [expr {($node eq "vn" ? 1 : -1) * $gain * $shift}]
                set low {}
                set top {}
                foreach model $models {
                    lassign [dict get [lindex $model 2] $node] a b
                    set a [expr {$base + $gain * $pulse * $a}]
                    set b [expr {$base + $gain * $pulse * $b}]
                    if {$low eq "" || $a < $low} { set low $a }
                    if {$top eq "" || $b > $top} { set top $b }
                }
                # the node's DC level: its rest shift, widened by its spread either way
                lassign [dict get $level $node] rest spread
                dict set swing $node [list [expr {$low + $rest - $spread}] [expr {$top + $rest + $spread}]]
            }

            # output range of each node's driver
            dict for {node driver} $drivers {
                set cell [dict get $budget::design::otas $driver cell]
                lassign [bound $bounds $cell $corner out_lo [dict get $tails $driver]] floor floor_bias
                lassign [bound $bounds $cell $corner out_hi [dict get $tails $driver]] ceiling ceiling_bias
                lappend out {*}[range_rows [list $node $case out_hi $driver] [list $node $case out_lo $driver] \
                    $corner [dict get $swing $node] $vref $ceiling $floor \
                    "$cell out_hi at $ceiling_bias; $sources" "$cell out_lo at $floor_bias; $sources"]
            }

            # input range of every reader of each node
            dict for {reader wiring} $readers {
                set cell [dict get $budget::design::otas $reader cell]
                lassign [bound $bounds $cell $corner icmr_lo [dict get $tails $reader]] floor floor_bias
                lassign [bound $bounds $cell $corner icmr_hi [dict get $tails $reader]] ceiling ceiling_bias
                foreach node [lsort -unique [list [dict get $wiring plus] [dict get $wiring minus]]] {
                    lappend out {*}[range_rows [list $node $case hi $reader] [list $node $case lo $reader] \
                        $corner [dict get $swing $node] $vref $ceiling $floor \
                        "$cell icmr_hi at $ceiling_bias; $sources" "$cell icmr_lo at $floor_bias; $sources"]
                }

                # linear range: the pulse's step and the lag behind a ramp
                lassign [bound $bounds $cell $corner linear_mv [dict get $tails $reader]] linear linear_bias
                set difference 0
                foreach model $models {
                    set value [expr {1e3 * $gain * ($pulse * [dict get [lindex $model 2] $reader] \
                        + $slope * [dict get [lindex $model 3] $reader])}]
                    set difference [expr {max($difference, $value)}]
                }
                lappend out [list swings [list [dict get $wiring plus] $case linear $reader] $corner \
                    $difference $linear [expr {$linear - $difference}] mV \
                    "$cell linear_mv at $linear_bias; $sources"]
            }
        }
    }
    return $out
}

# The least margin per node: node -> row. Rows of equal margin keep the first.
proc budget::swings::worst {rows} {
    set out {}
    foreach row $rows {
        set node [lindex $row 1 0]
        if {![dict exists $out $node] || [lindex $row 5] < [lindex [dict get $out $node] 5]} {
            dict set out $node $row
        }
    }
    return $out
}

# 1 when every row's margin is positive
proc budget::swings::closes {rows} {
    foreach row $rows {
        if {[lindex $row 5] <= 0} {
            return 0
        }
    }
    return 1
}

# The least margin over every row at each vref from FROM to TO in STEP (V), and the vref of the
# largest least margin: {best VREF margin_mv M row ROW}. The least margin is the vref window's
# measure: positive where every swing fits.
proc budget::swings::scan {from to step gain} {
    foreach {name value} [list FROM $from TO $to STEP $step] {
        if {![string is double -strict $value]} {
            error "$name is not a number: '$value'"
        }
    }
    if {!($step > 0) || !($to >= $from)} {
        error "STEP must be above 0 and TO at least FROM"
    }
    set best {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set vref [expr {$from + $index * $step}]
        set least {}
        foreach row [rows $vref $gain] {
            if {$least eq "" || [lindex $row 5] < [lindex $least 5]} { set least $row }
        }
        if {$best eq "" || [lindex $least 5] > [dict get $best margin_mv]} {
            set best [dict create vref $vref margin_mv [lindex $least 5] row $least]
        }
    }
    return $best
}
