# Phase of the allpass, the phase filter and the lowpass

namespace eval phase {
    variable degree [expr {180.0 / acos(-1)}]

    # search grid in f/f0, shared with benches/study_phase_filter.spice
    variable bottom 1e-3
    variable top 1e3
    variable per_decade 100
}

# complex helpers
proc phase::arg {re im} {
    variable degree
    return [expr {$degree * atan2($im, $re)}]
}

proc phase::quotient {a b c d} {
    set denominator [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $denominator}] [expr {($b * $c - $a * $d) / $denominator}]]
}

# The allpass (1 - jx)/(1 + jx) and the lowpass 1/(1 + jx)^2, x = w R C, have one phase:
#   (1 - jx)/(1 + jx) = (1 - jx)^2/(1 + x^2) and 1/(1 + jx)^2 = (1 - jx)^2/(1 + x^2)^2
# point the same way, so arg((1 - jx)/(1 + jx)) = 2 arg(1 - jx) = -2 atan x = 2 arg(1/(1 + jx)).
proc phase::allpass_deg {x} {
    return [arg {*}[quotient 1.0 [expr {-$x}] 1.0 $x]]
}

# Each pole's phase lies within -90 degrees, so the sum needs no unwrapping.
proc phase::lowpass_deg {order x} {
    return [expr {$order * [arg {*}[quotient 1.0 0.0 1.0 $x]]}]
}

# The identity's three sides at x: arg((1 - jx)/(1 + jx)), -2 atan x, 2 arg(1/(1 + jx)).
proc phase::identity {x} {
    variable degree
    return [list [allpass_deg $x] [expr {-2.0 * $degree * atan($x)}] [lowpass_deg 2 $x]]
}

# Log grid from low to high at per_decade points a decade, on the decade's own points.
proc phase::grid {low high per_decade} {
    set first [expr {int(ceil($per_decade * log10($low) - 1e-9))}]
    set last [expr {int(floor($per_decade * log10($high) + 1e-9))}]
    set points {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend points [expr {10.0 ** (double($k) / $per_decade)}]
    }
    return $points
}

# The pair {x value} of largest |value| in a list of such pairs; the first one on a tie.
proc phase::largest {points} {
    if {[llength $points] == 0} {
        error "no points to search"
    }
    set best {}
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "not an {x value} pair: '$point'"
        }
        if {$best eq "" || abs([lindex $point 1]) > abs([lindex $best 1])} {
            set best $point
        }
    }
    return $best
}

# Largest deviation of CURVE (a command prefix taking x, returning degrees) over the grid up to high.
proc phase::largest_deviation {curve {high ""}} {
    variable bottom
    variable top
    variable per_decade
    if {$high eq ""} {
        set high $top
    }
    set points {}
    foreach x [grid $bottom $high $per_decade] {
        lappend points [list $x [{*}$curve $x]]
    }
    return [largest $points]
}

# Reference thesis, section 4.3.2: R1 from the in-phase input to the output, R2 and C in series
# from the inverted input. With -v on the R2 side and x = w R1 C, r = R2/R1,
#   T = (R2 + 1/sC - R1)/(R1 + R2 + 1/sC) = (1 + jx (r - 1))/(1 + jx (1 + r))
#     = (s alpha + w0)/(s + w0),  w0 = 1/((R1 + R2) C),  alpha = (R2 - R1)/(R1 + R2) = (r - 1)/(r + 1),
# so |T| tends to |alpha| above the knee. In the OTA filter R = 1/Gm: R1 = 1/Gm1, R2 = 1/Gm2.
#
# The receiver's filter adds two things. vn reaches the R2 side with g = 1/asymmetry times vp's
# gain, and pf_out carries C_p = p C_pf to ground. The node equations at pf_out and at Gm2's
# output give, with x = w C_pf/Gm1 and r = Gm1/Gm2,
#   T = (1 + jx (r - g))/(1 - p r x^2 + jx (1 + r + p)),
# which is the thesis's T at g = 1, p = 0. The parasitic adds a second pole near
# x = (1 + r + p)/(p r); between the two poles |T| stays near |r - g|/(1 + r + p).
proc phase::filter_deg {ratio gain parasitic x} {
    set zero [arg 1.0 [expr {($ratio - $gain) * $x}]]
    set poles [arg [expr {1.0 - $parasitic * $ratio * $x * $x}] [expr {(1.0 + $ratio + $parasitic) * $x}]]
    return [expr {$zero - $poles}]
}

# Filter phase minus the allpass phase at the knee x = 1, in degrees.
proc phase::filter_deviation {ratio gain parasitic x} {
    return [expr {[filter_deg $ratio $gain $parasitic $x] - [allpass_deg $x]}]
}

proc phase::alpha {ratio {gain 1.0} {parasitic 0.0}} {
    return [expr {($ratio - $gain) / (1.0 + $ratio + $parasitic)}]
}

# Inverse of alpha at p = 0: alpha (1 + r) = r - g.
proc phase::ratio_for_alpha {alpha {gain 1.0}} {
    return [expr {($gain + $alpha) / (1.0 - $alpha)}]
}

proc phase::db {magnitude} {
    return [expr {20.0 * log10(abs($magnitude))}]
}

# Simulated figures against the computed ones: a line for each figure that is missing or whose
# ratio to the computed value lies outside 1 +- tolerance. gain_db is held to the same tolerance
# in magnitude, at_f_over_f0 to one step of the grid.
proc phase::misfits {computed simulated {tolerance 0.01}} {
    variable per_decade
    set out {}
    dict for {name value} $computed {
        if {![dict exists $simulated $name]} {
            lappend out "$name missing"
            continue
        }
        set other [dict get $simulated $name]
        if {![string is double -strict $other]} {
            lappend out "$name = '$other', not a number"
            continue
        }
        switch -- $name {
            gain_db {
                set bad [expr {abs($other - $value) > 20.0 * log10(1.0 + $tolerance)}]
            }
            at_f_over_f0 {
                set bad [expr {$other <= 0 || abs(log10($other / $value)) > 1.0001 / $per_decade}]
            }
            default {
                set bad [expr {$value == 0 || abs($other / $value - 1.0) > $tolerance}]
            }
        }
        if {$bad} {
            lappend out "$name = $other, computed [format %.6g $value]"
        }
    }
    return $out
}

# commands

proc phase::identity_command {knee} {
    if {$knee <= 0} {
        error "F0 must be above 0 Hz, got $knee"
    }
    set points {}
    foreach frequency [grid 1.0 1e6 100] {
        set x [expr {$frequency / $knee}]
        lappend points [list $frequency [expr {[allpass_deg $x] - [lowpass_deg 2 $x]}]]
    }
    lassign [largest $points] frequency difference
    return [list largest_difference_deg $difference at_frequency $frequency]
}

# With the knee at 1 kHz, the geometric centre of 1 Hz to 1 MHz, x spans 0.001 to 1000.
proc phase::identity_centred {} {
    return [identity_command 1000.0]
}

# R2/R1 of 0 is the allpass itself (R2 shorted). At R2 = R1 alpha is 0 and the filter no longer
# inverts above the knee, so the ratio must be below 1.
proc phase::thesis_command {ratio} {
    if {$ratio < 0} {
        error "R2_OVER_R1 must not be negative, got $ratio"
    }
    if {$ratio >= 1} {
        error "R2_OVER_R1 must be below 1 (alpha < 0), got $ratio"
    }
    set alpha [alpha $ratio]
    lassign [largest_deviation [list phase::filter_deviation $ratio 1.0 0.0]] x deviation
    return [list alpha $alpha gain_db [db $alpha] deviation_deg $deviation at_f_over_f0 $x]
}

# Gm1/Gm2 of 0 is an ideal Gm2 (infinite), the allpass. A negative ratio is a transconductor
# with its inputs swapped, which the filter cannot use.
proc phase::gm_command {ratio asymmetry parasitic high} {
    variable bottom
    variable top
    if {$ratio < 0} {
        error "GM1_OVER_GM2 must not be negative, got $ratio"
    }
    if {$asymmetry <= 0} {
        error "ASYMMETRY must be above 0, got $asymmetry"
    }
    if {$parasitic < 0} {
        error "CP_OVER_CPF must not be negative, got $parasitic"
    }
    if {$high < $bottom || $high > $top} {
        error "F_TOP_OVER_F0 must lie from $bottom to $top, got $high"
    }
    set gain [expr {1.0 / $asymmetry}]
    if {$ratio >= $gain} {
        error "GM1_OVER_GM2 must be below 1/ASYMMETRY = [format %.6g $gain] (alpha < 0), got $ratio"
    }
    set alpha [alpha $ratio $gain $parasitic]
    lassign [largest_deviation [list phase::filter_deviation $ratio $gain $parasitic] $high] x deviation
    return [list alpha $alpha gain_db [db $alpha] deviation_deg $deviation at_f_over_f0 $x]
}

proc phase::lowpass_command {order knee frequency} {
    if {$order != 1 && $order != 2} {
        error "ORDER must be 1 or 2, got $order"
    }
    if {$knee <= 0} {
        error "F0 must be above 0 Hz, got $knee"
    }
    if {$frequency < 0} {
        error "F must not be negative, got $frequency"
    }
    set x [expr {$frequency / $knee}]
    # adding 0.0 turns the -0.0 at f = 0 into 0.0
    set gain_db [expr {-10.0 * $order * log10(1.0 + $x * $x) + 0.0}]
    return [list gain_db $gain_db phase_deg [lowpass_deg [expr {int($order)}] $x]]
}

size::command allpass-lowpass-identity {} phase::identity_centred
size::command allpass-lowpass-identity-at {F0} phase::identity_command
size::command phase-filter {R2_OVER_R1} phase::thesis_command
size::command phase-filter-gm {GM1_OVER_GM2 ASYMMETRY CP_OVER_CPF F_TOP_OVER_F0} phase::gm_command
size::command lowpass {ORDER F0 F} phase::lowpass_command
