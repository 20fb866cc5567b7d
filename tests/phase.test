# Tests of the phase sizing code (sizing/phase.tcl) and of its simulation check.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing size.tcl]

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# name = value lines of size::run, as a dict
proc run {args} {
    set out {}
    foreach line [size::run $args] {
        lassign [split $line =] name value
        dict set out [string trim $name] [string trim $value]
    }
    return $out
}

set degree [expr {180.0 / acos(-1)}]
set one_db [expr {10.0 ** (1.0 / 20.0)}]

# identity
test phase-identity-knee "at x = 1 all three sides are -90 degrees" -body {
    lmap side [phase::identity 1.0] { near $side -90.0 1e-12 }
} -result {1 1 1}

test phase-identity-points "the three sides agree from below the knee to far above it" -body {
    set out {}
    foreach x {0 0.01 0.3 1 3.7 100 1e5} {
        lassign [phase::identity $x] quotient atan lowpass
        lappend out [expr {[near $quotient $atan 1e-9] && [near $lowpass $atan 1e-9]}]
    }
    set out
} -result {1 1 1 1 1 1 1}

test phase-identity-values "-2 atan x at x = 0.1 and 10: -11.421 and -168.579 degrees" -body {
    list [format %.3f [lindex [phase::identity 0.1] 0]] [format %.3f [lindex [phase::identity 10] 2]]
} -result {-11.421 -168.579}

test phase-identity-command "allpass and lowpass differ by rounding alone over 1 Hz to 1 MHz" -body {
    set out [run allpass-lowpass-identity-at 5k]
    list [near [dict get $out largest_difference_deg] 0 1e-9] \
        [expr {[dict get $out at_frequency] >= 1 && [dict get $out at_frequency] <= 1e6}]
} -result {1 1}

test phase-identity-centred "with no argument the knee is 1 kHz and x spans 0.001 to 1000" -body {
    set out [run allpass-lowpass-identity]
    list [near [dict get $out largest_difference_deg] 0 1e-9] \
        [expr {[dict get $out at_frequency] >= 1 && [dict get $out at_frequency] <= 1e6}]
} -result {1 1}

test phase-identity-extra "the centred form takes no argument" -body {
    size::run {allpass-lowpass-identity 5k}
} -returnCodes error -result {allpass-lowpass-identity takes 0 arguments (), got 1}

test phase-identity-zero "a knee of 0 Hz fails" -body {
    size::run {allpass-lowpass-identity-at 0}
} -returnCodes error -result {F0 must be above 0 Hz, got 0.0}

# phase filter of the reference thesis
test phase-thesis-one-db "R2/R1 = 5.75 % loses 1 dB above the knee" -body {
    near [dict get [run phase-filter 0.0575] gain_db] -1.0 0.001
} -result 1

test phase-thesis-ratio-one-db "1 dB above the knee needs R2/R1 = 5.75 %" -body {
    format %.4f [phase::ratio_for_alpha [expr {-1.0 / $one_db}]]
} -result 0.0575

test phase-thesis-fit "alpha = -0.83 is Gm1/Gm2 = 9.3 % with equal amplitudes" -body {
    format %.4f [phase::ratio_for_alpha -0.83]
} -result 0.0929

# The thesis takes the 1 dB of vn off the fitted loss and leaves 0.62 dB to the filter.
test phase-thesis-fit-asymmetry "alpha = -0.83 less 1 dB is 3.6 %, which alone loses 0.6 dB" -body {
    set ratio [phase::ratio_for_alpha [expr {-0.83 * $one_db}]]
    list [format %.3f $ratio] [format %.2f [dict get [run phase-filter $ratio] gain_db]]
} -result {0.036 -0.62}

test phase-thesis-fit-exact "the node equations put alpha = -0.83 with vn 1 dB low at 3.35 %" -body {
    format %.4f [phase::ratio_for_alpha -0.83 [expr {1.0 / $one_db}]]
} -result 0.0335

test phase-thesis-sixteen "R2/R1 = 16 % nears 1 degree and 3 dB" -body {
    set out [run phase-filter 0.16]
    list [format %.2f [dict get $out deviation_deg]] [format %.2f [dict get $out gain_db]]
} -result {0.96 -2.80}

# For small r the deviation is 2 r^2 x^3/(1 + x^2)^2 rad, largest at x = sqrt(3).
test phase-thesis-peak "5.75 % deviates most near x = sqrt(3), by 0.123 degrees" -body {
    set out [run phase-filter 0.0575]
    list [near [dict get $out deviation_deg] [expr {2 * 0.0575**2 * 3 * sqrt(3) / 16 * $degree}] 0.001] \
        [near [dict get $out at_f_over_f0] [expr {sqrt(3)}] 0.02]
} -result {1 1}

test phase-thesis-measured "3.6 % with vn 1 dB below vp deviates by more than 3 degrees" -body {
    format %.2f [dict get [run phase-filter-gm 0.036 $one_db 0 1000] deviation_deg]
} -result 3.47

test phase-thesis-zero "R2/R1 = 0 is the allpass: alpha -1, 0 dB, no deviation" -body {
    set out [run phase-filter 0]
    list [dict get $out alpha] [dict get $out gain_db] [near [dict get $out deviation_deg] 0 1e-9]
} -result {-1 0 1}

test phase-thesis-negative "a negative R2/R1 fails" -body {
    size::run {phase-filter -0.001}
} -returnCodes error -result {R2_OVER_R1 must not be negative, got -0.001}

test phase-thesis-unity "R2 = R1 leaves alpha at 0 and fails" -body {
    size::run {phase-filter 1}
} -returnCodes error -result {R2_OVER_R1 must be below 1 (alpha < 0), got 1.0}

test phase-thesis-below-unity "R2/R1 just below 1 passes" -body {
    format %.6f [dict get [run phase-filter 0.999] alpha]
} -result -0.000500

# our phase filter
test phase-gm-thesis "equal amplitudes and no parasitic give the thesis's figures" -body {
    expr {[run phase-filter-gm 0.05 1 0 1000] eq [run phase-filter 0.05]}
} -result 1

test phase-gm-asymmetry-sign "vp 1 dB below vn deviates the other way" -body {
    set out [run phase-filter-gm 0.036 [expr {1.0 / $one_db}] 0 1000]
    list [format %.2f [dict get $out deviation_deg]] [format %.4f [dict get $out alpha]]
} -result {-3.38 -1.0483}

test phase-gm-zero "Gm1/Gm2 = 0 (ideal Gm2) is the allpass" -body {
    set out [run phase-filter-gm 0 1 0 1000]
    list [dict get $out alpha] [near [dict get $out deviation_deg] 0 1e-9]
} -result {-1 1}

test phase-gm-negative "a negative Gm1/Gm2 fails" -body {
    size::run {phase-filter-gm -0.001 1 0 1000}
} -returnCodes error -result {GM1_OVER_GM2 must not be negative, got -0.001}

test phase-gm-inverted "Gm1/Gm2 at vn's gain over vp's fails, just below passes" -body {
    list [catch {size::run {phase-filter-gm 0.8 1.25 0 1000}} message] $message \
        [catch {size::run {phase-filter-gm 0.799 1.25 0 1000}}]
} -result {1 {GM1_OVER_GM2 must be below 1/ASYMMETRY = 0.8 (alpha < 0), got 0.8} 0}

test phase-gm-asymmetry-zero "an asymmetry of 0 fails" -body {
    size::run {phase-filter-gm 0.05 0 0 1000}
} -returnCodes error -result {ASYMMETRY must be above 0, got 0.0}

test phase-gm-parasitic-negative "a negative parasitic fails, 0 passes" -body {
    list [catch {size::run {phase-filter-gm 0.05 1 -0.001 1000}} message] $message \
        [catch {size::run {phase-filter-gm 0.05 1 0 1000}}]
} -result {1 {CP_OVER_CPF must not be negative, got -0.001} 0}

test phase-gm-top-limits "the top of the band lies from 0.001 to 1000" -body {
    lmap top {0.00099 0.001 1000 1000.1} { catch {size::run [list phase-filter-gm 0.05 1 0 $top]} }
} -result {1 0 0 1}

test phase-gm-parasitic-band "C_p = 0.1 C_pf costs -1.09 degrees at f = 0.2 f0" -body {
    set out [run phase-filter-gm 0.05 1 0.1 0.2]
    list [format %.2f [dict get $out deviation_deg]] [format %.4f [dict get $out at_f_over_f0]]
} -result {-1.09 0.1995}

test phase-gm-parasitic-alpha "the plateau above the knee is (r - g)/(1 + r + p)" -body {
    format %.6f [dict get [run phase-filter-gm 0.05 1 0.1 1000] alpha]
} -result -0.826087

# search
test phase-largest-order-first "the larger of two values, given first" -body {
    phase::largest {{1 -0.7} {2 0.5}}
} -result {1 -0.7}

test phase-largest-order-last "the larger of two values, given last" -body {
    phase::largest {{2 0.5} {1 -0.7}}
} -result {1 -0.7}

test phase-largest-tie "the first of two equal magnitudes" -body {
    phase::largest {{1 0.5} {2 -0.5}}
} -result {1 0.5}

test phase-largest-empty "no points fails" -body {
    phase::largest {}
} -returnCodes error -result {no points to search}

test phase-largest-garbled "a garbled point fails" -body {
    phase::largest {{1 0.5} {2 x}}
} -returnCodes error -result {not an {x value} pair: '2 x'}

proc bump {x} { expr {10.0 * $x / (1.0 + $x * $x)} }
proc rising {x} { expr {atan($x)} }
proc falling {x} { expr {-atan(1.0 / $x)} }

test phase-search-inside "a curve peaking at x = 1 inside the grid" -body {
    phase::largest_deviation bump
} -result {1.0 5.0}

test phase-search-upper "a rising curve peaks at the upper end" -body {
    lindex [phase::largest_deviation rising] 0
} -result 1000.0

test phase-search-lower "a falling curve peaks at the lower end" -body {
    lindex [phase::largest_deviation falling] 0
} -result 0.001

test phase-search-top "the search stops at the given top" -body {
    lindex [phase::largest_deviation rising 0.2] 0
} -result 0.19952623149688797

test phase-search-filter-upper "C_p = 0.1 C_pf at Gm2 = 20 Gm1 peaks at the upper end" -body {
    set out [run phase-filter-gm 0.05 1 0.1 1000]
    list [dict get $out at_f_over_f0] [format %.1f [dict get $out deviation_deg]]
} -result {1000 -77.1}

# lowpass
test phase-lowpass-first "first order at f0: -3.01 dB, -45 degrees" -body {
    set out [run lowpass 1 5k 5k]
    list [format %.2f [dict get $out gain_db]] [dict get $out phase_deg]
} -result {-3.01 -45}

test phase-lowpass-second "second order at f0: -6.02 dB, -90 degrees" -body {
    set out [run lowpass 2 5k 5k]
    list [format %.2f [dict get $out gain_db]] [dict get $out phase_deg]
} -result {-6.02 -90}

test phase-lowpass-decade "second order a decade above f0: -40.09 dB, -168.58 degrees" -body {
    set out [run lowpass 2 5k 50k]
    list [format %.2f [dict get $out gain_db]] [format %.2f [dict get $out phase_deg]]
} -result {-40.09 -168.58}

test phase-lowpass-dc "at 0 Hz: 0 dB, 0 degrees" -body {
    run lowpass 2 5k 0
} -result {gain_db 0 phase_deg 0}

test phase-lowpass-order-three "order 3 fails" -body {
    size::run {lowpass 3 5k 1k}
} -returnCodes error -result {ORDER must be 1 or 2, got 3.0}

test phase-lowpass-order-others "orders 0, 1.5 and -1 fail" -body {
    lmap order {0 1.5 -1} { catch {size::run [list lowpass $order 5k 1k]} }
} -result {1 1 1}

test phase-lowpass-knee "a knee of 0 Hz fails" -body {
    size::run {lowpass 1 0 1k}
} -returnCodes error -result {F0 must be above 0 Hz, got 0.0}

test phase-lowpass-negative "a negative frequency fails" -body {
    size::run {lowpass 1 5k -1}
} -returnCodes error -result {F must not be negative, got -1.0}

# front end
test phase-run-missing "a missing argument fails" -body {
    lmap argv {{phase-filter} {phase-filter-gm 0.05 1 0} {lowpass 2 5k} {allpass-lowpass-identity-at}} {
        catch {size::run $argv}
    }
} -result {1 1 1 1}

test phase-run-garbled "a garbled argument fails and names itself" -body {
    size::run {phase-filter 5%}
} -returnCodes error -result {phase-filter: R2_OVER_R1: not a number: '5%'}

test phase-run-garbled-gm "a garbled asymmetry fails" -body {
    size::run {phase-filter-gm 0.05 1dB 0 1000}
} -returnCodes error -result {phase-filter-gm: ASYMMETRY: not a number: '1dB'}

# comparison with simulation
test phase-misfits-within "1 % off passes, a location one grid step off passes" -body {
    phase::misfits {deviation_deg 2.0 alpha -0.9 at_f_over_f0 1.0} \
        {deviation_deg 2.019 alpha -0.9089 at_f_over_f0 1.0232}
} -result {}

test phase-misfits-past "just past 1 % fails, two grid steps fail" -body {
    phase::misfits {deviation_deg 2.0 alpha -0.9 at_f_over_f0 1.0} \
        {deviation_deg 2.021 alpha -0.9091 at_f_over_f0 1.0471}
} -result {{deviation_deg = 2.021, computed 2} {alpha = -0.9091, computed -0.9} {at_f_over_f0 = 1.0471, computed 1}}

test phase-misfits-twice "a factor of 2 fails" -body {
    phase::misfits {deviation_deg 3.47} {deviation_deg 6.94}
} -result {{deviation_deg = 6.94, computed 3.47}}

test phase-misfits-sign "a swapped sign fails" -body {
    phase::misfits {deviation_deg 3.47 alpha -0.83} {deviation_deg -3.47 alpha 0.83}
} -result {{deviation_deg = -3.47, computed 3.47} {alpha = 0.83, computed -0.83}}

test phase-misfits-gain "gain_db within 0.086 dB (1 %) passes, 0.09 dB fails" -body {
    list [phase::misfits {gain_db -1.0} {gain_db -1.085}] [phase::misfits {gain_db -1.0} {gain_db -1.09}]
} -result {{} {{gain_db = -1.09, computed -1}}}

test phase-misfits-missing "a missing or garbled figure fails" -body {
    phase::misfits {deviation_deg 3.47 alpha -0.83} {alpha failed}
} -result {{deviation_deg missing} {alpha = 'failed', not a number}}

# Runs benches/study_phase_filter.spice in build/tests/phase/NAME, as it is or with its circuit
# replaced by tests/cases/STANDIN, and returns its cases: number -> {parameters {...} figures {...}}.
proc deck {name {standin ""}} {
    global root decks
    if {[info exists decks($name)]} { return $decks($name) }
    set dir [file join $root build tests phase $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $root benches study_phase_filter.spice]]
    set text [read $f]
    close $f
    if {$standin ne ""} {
        set text "* study_phase_filter on $standin\n.include [file join $root tests cases $standin]\n[string range $text [string first .control $text] end]"
    }
    set f [open [file join $dir run.sp] w]
    puts -nonewline $f $text
    close $f

    # ngspice exits 1 on a fatal error; the log is read either way.
    set old [pwd]
    cd $dir
    catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp >& run.log}
    cd $old
    set f [open [file join $dir run.log]]
    set cases {}
    set case ""
    foreach line [split [read $f] \n] {
        if {[regexp {^case (\d+): ratio (\S+) asymmetry (\S+) parasitic (\S+) top (\S+)$} $line - case \
                ratio asymmetry parasitic top]} {
            dict set cases $case parameters [list ratio $ratio asymmetry $asymmetry parasitic $parasitic top $top]
            dict set cases $case figures {}
        } elseif {$case ne "" && [regexp {^(\w+) = (\S+)$} $line - key value]} {
            dict set cases $case figures $key $value
        }
    }
    close $f
    set decks($name) $cases
    return $cases
}

# The deck reads its gain at f = 1000 f0, which is alpha only where the parasitic's pole lies at
# least a hundred times higher.
proc computed {parameters} {
    dict with parameters {
        set out [phase::gm_command $ratio $asymmetry $parasitic $top]
        if {$parasitic * $ratio * 1e5 > 1.0 + $ratio + $parasitic} {
            set out [dict remove $out alpha gain_db]
        }
    }
    return $out
}

test phase-deck-cases "the deck runs its seven cases" -body {
    dict keys [deck filter]
} -result {1 2 3 4 5 6 7}

foreach case {1 2 3 4 5 6 7} {
    test phase-deck-case-$case "case $case agrees with phase-filter-gm" -body {
        set run [dict get [deck filter] $case]
        phase::misfits [computed [dict get $run parameters]] [dict get $run figures]
    } -result {}
}

test phase-deck-thesis "the equal-amplitude cases agree with phase-filter" -body {
    set out {}
    foreach case {1 2} {
        set run [dict get [deck filter] $case]
        lappend out [phase::misfits [phase::thesis_command [dict get $run parameters ratio]] \
            [dict get $run figures]]
    }
    set out
} -result {{} {}}

# The stand-ins deviate by atan(x_h/x) - atan(x/x_l) degrees, so the two ends differ.
proc ends {highpass lowpass x} {
    global degree
    expr {$degree * (atan($highpass / $x) - atan($x / $lowpass))}
}

test phase-deck-lower-end "the deck's search finds the larger end first: +84.29 at 0.001 f0" -body {
    set figures [dict get [deck ends_low phase_ends_low.spice] 1 figures]
    phase::misfits [list deviation_deg [ends 0.01 200 0.001] at_f_over_f0 0.001] $figures
} -result {}

test phase-deck-upper-end "the deck's search finds the larger end last: -84.29 at 1000 f0" -body {
    set figures [dict get [deck ends_high phase_ends_high.spice] 1 figures]
    phase::misfits [list deviation_deg [ends 0.005 100 1000] at_f_over_f0 1000] $figures
} -result {}

test phase-deck-band-top "with the top at 0.2 f0 the deck searches no further" -body {
    set figures [dict get [deck ends_high phase_ends_high.spice] 5 figures]
    phase::misfits [list deviation_deg [ends 0.005 100 0.001] at_f_over_f0 0.001] $figures
} -result {}

test phase-deck-garbled "a garbled circuit gives no figures, so the check fails" -body {
    set cases [deck garbled phase_garbled.spice]
    list [dict size $cases] [phase::misfits {deviation_deg 3.47} {}]
} -result {0 {{deviation_deg missing}}}

test phase-deck-absent "an absent circuit gives no figures" -body {
    list [file exists [file join $root tests cases phase_absent.spice]] \
        [dict size [deck absent phase_absent.spice]]
} -result {0 0}

cleanupTests
