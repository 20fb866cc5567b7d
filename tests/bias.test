# Tests of the bias benches' measurements, on the behavioural stand-in tests/cases/bias_standin.spice
# in ngspice, and of the block's output table against sizing/choice.tcl.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
namespace eval ::tiles {}
source [file join $root blocks bias bias.tcl]

if {[info exists env(PDK_ROOT)]} { set pdk_root $env(PDK_ROOT) } else { set pdk_root /opt/pdk }

# the stand-in's parameters, each case's own given over these
set defaults {i0 10n sa 0 sb 0 ov 0 tau 100u rb 1 iph 12n isup 30n vsgz 0}

# "name = number" lines of a log, as a dict; a name printed twice keeps its last value
proc figures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set out $name $value
        }
    }
    return $out
}

# Runs benches/DECK.spice on STANDIN in build/tests/bias/CASE with a header like signoff's at tt
# and 27 C and the stand-in's PARAMS, and returns the figures it printed. A case runs once.
proc bench {case deck standin {params {}}} {
    global root pdk_root runs defaults
    if {[info exists runs($case)]} { return $runs($case) }
    set dir [file join $root build tests bias $case]
    file delete -force $dir
    file mkdir $dir
    set kit [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    file copy [file join $kit .spiceinit] $dir

    # header, then the deck without its title line
    set f [open [file join $root benches $deck.spice]]
    set lines [split [read $f] \n]
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* $deck on $standin"
    puts $f ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
    puts $f ".temp 27"
    puts $f ".param vdd=1.2"
    dict for {name value} [dict merge $defaults $params] {
        puts $f ".param $name=$value"
    }
    puts $f ".include [file join $root tests cases $standin]"
    puts $f [join [lrange $lines 1 end] \n]
    close $f

    # The kit's .spiceinit finds the PSP model through PDK_ROOT and PDK. ngspice exits 1 on a
    # fatal error; the log is read either way.
    set old [pwd]
    cd $dir
    catch {exec env PDK_ROOT=$pdk_root PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp >& run.log}
    cd $old
    set f [open [file join $dir run.log]]
    set runs($case) [figures [read $f]]
    close $f
    return $runs($case)
}

# Figures against {name value tolerance ...}: a line for each one missing or off
proc misfits {figures wanted} {
    set out {}
    foreach {name value tolerance} $wanted {
        if {![dict exists $figures $name]} {
            lappend out "$name missing"
        } elseif {![string is double -strict [dict get $figures $name]]
                  || abs([dict get $figures $name] - $value) > $tolerance} {
            lappend out "$name = [dict get $figures $name], expected $value +- $tolerance"
        }
    }
    return $out
}

set ut [expr {8.617333262e-5 * 300.15}]

# dc bench
test bias-dc-outputs "the four outputs, the supply less the P outputs and the least nl current" -body {
    misfits [bench dc_base bias_dc bias_standin.spice] {
        iref_na 10 1e-4 ibn_na 10 1e-4 io_na 10 1e-4 iph_na 12 1e-4 supply_na 30 1e-4 nl_least_na 10 1e-4
    }
} -result {}

test bias-dc-nl-least "the photoreceptor's sink below I_ref is the least nl current" -body {
    misfits [bench dc_iph9 bias_dc bias_standin.spice {iph 9n}] {nl_least_na 9 1e-4 iref_na 10 1e-4}
} -result {}

# gb = I_ref/(n UT), n fitted on the kit's ml unit at I_ref/2
test bias-dc-gb "gb_ns is I_ref over n UT with the fitted n, and n is a weak-inversion slope" -body {
    set f [bench dc_base bias_dc bias_standin.spice]
    set n [dict get $f n_pair]
    list [expr {$n > 1.1 && $n < 1.5}] \
        [misfits $f [list gb_ns [expr {10e-9 / ($n * $ut) * 1e9}] 0.01]]
} -result {1 {}}

test bias-dc-hand "I_spec of the kit's pl unit is a few nA at 27 C, and the ratio is I_ref over 3.546 I_spec" -body {
    set f [bench dc_base bias_dc bias_standin.spice]
    set ispec [dict get $f ispec_na]
    list [expr {$ispec > 1 && $ispec < 5}] \
        [misfits $f [list iref_hand_na [expr {3.546 * $ispec}] 1e-3 \
                         iref_hand_ratio [expr {10 / (3.546 * $ispec)}] 1e-4]]
} -result {1 {}}

# I_ref (1 + sa dv + sb dv^2): sa 0.45833, sb 1.7361 gives +8 % at 1.32 V and -3 % at 1.08 V;
# sb of the other sign gives +3 % and -8 %.
test bias-dc-vdd-high "the larger move, at 1.32 V" -body {
    misfits [bench dc_vdd_high bias_dc bias_standin.spice {sa 0.458333 sb 1.736111}] {
        iref_hv_na 10.8 1e-4 iref_lv_na 9.7 1e-4 vdd_dev_pct 8 1e-3
    }
} -result {}

test bias-dc-vdd-low "the larger move, at 1.08 V" -body {
    misfits [bench dc_vdd_low bias_dc bias_standin.spice {sa 0.458333 sb -1.736111}] {
        iref_hv_na 10.3 1e-4 iref_lv_na 9.2 1e-4 vdd_dev_pct 8 1e-3
    }
} -result {}

test bias-dc-vdd-past "a move of 10.1 % reads 10.1, just past the row's 10" -body {
    misfits [bench dc_vdd_past bias_dc bias_standin.spice {sa 0.841667}] {vdd_dev_pct 10.1 1e-3}
} -result {}

# The replicas take the block's own z: at V_SG = 0 the start-up device passes the cp unit's
# leakage, a few pA; 0.4 V below vdd it passes nanoamperes.
test bias-dc-start-off "no start-up current once z is at vdd" -body {
    expr {[dict get [bench dc_base bias_dc bias_standin.spice] istart_na] < 0.01}
} -result 1

test bias-dc-start-on "the start-up current follows z" -body {
    expr {[dict get [bench dc_start_on bias_dc bias_standin.spice {vsgz 0.4}] istart_na] > 1}
} -result 1

test bias-dc-absent "no cell to run: no figure" -body {
    set f [bench dc_absent bias_dc bias_absent.spice]
    lmap name {iref_na gb_ns iref_hand_ratio vdd_dev_pct istart_na supply_na nl_least_na} {dict exists $f $name}
} -result {0 0 0 0 0 0 0}

# start bench
# I = i0 (1 - w), w = exp(-t/tau): 90 % and the last time outside +-10 % at tau ln 10 = 230.26 us
test bias-start-plain "a first-order start reaches and settles at tau ln 10" -body {
    misfits [bench start_plain bias_start bias_standin.spice] {
        t_reach_us 230.26 0.5 t_settle_us 230.26 0.5 end_ratio 1 1e-4 iref_dc_na 10 1e-4
    }
} -result {}

# I = i0 (1 + 2 w - 3 w^2): it reaches 90 % at w = 0.71343 (33.77 us), peaks at 4/3 i0 and falls
# back within 10 % at w = 0.054445 (291.05 us)
test bias-start-overshoot "an overshoot settles later than it reaches" -body {
    misfits [bench start_over bias_start bias_standin.spice {ov 1}] {
        t_reach_us 33.77 0.5 t_settle_us 291.05 0.5 peak_na 13.333 0.01 end_ratio 1 1e-4
    }
} -result {}

test bias-start-stuck "a block that does not start within 2 ms ends far below its operating point" -body {
    expr {[dict get [bench start_stuck bias_start bias_standin.spice {tau 1}] end_ratio] < 0.01}
} -result 1

test bias-start-absent "no cell to run: no figure" -body {
    set f [bench start_absent bias_start bias_absent.spice]
    lmap name {end_ratio t_reach_us t_settle_us} {dict exists $f $name}
} -result {0 0 0}

# mismatch bench: ibn 1 % above ib reads 100 (1/1.01 - 1) = -0.990099 %
test bias-mc-branch "the branch ratio of the two single-unit outputs" -body {
    misfits [bench mc_branch bias_mc bias_standin.spice {rb 1.01}] {branch_pct -0.990099 1e-5 iref_na 10 1e-4}
} -result {}

test bias-mc-absent "no cell to run: no figure" -body {
    dict exists [bench mc_absent bias_mc bias_absent.spice] branch_pct
} -result 0

# the output table against the choice
test bias-choice "every bias current of sizing/choice.tcl has its output within 10 %" -body {
    bias::check_choice [file join $root sizing choice.tcl]
} -result {}

test bias-units "p and p/s units read as numbers" -body {
    list [bias::units 16] [bias::units 3/2] [bias::units 1/3]
} -result {16.0 1.5 0.3333333333333333}

test bias-units-garbled "garbled, zero or fractional units fail" -body {
    lmap text {3//2 0 1/0 1.5 x {}} {catch {bias::units $text}}
} -result {1 1 1 1 1 1}

test bias-choice-base "a table that meets the choice, a voltage entry left aside" -body {
    bias::check_choice [file join $cases bias_choice_base.tcl] {ib_a 3/4 - is_a 1 ibn photorec 1 iph}
} -result {}

test bias-choice-lacking "a choice current without an output, and an output the choice lacks" -body {
    bias::check_choice [file join $cases bias_choice_base.tcl] {ib_a 3/4 - is_b 1 ibn}
} -result {{is_a: 13.25 nA in the choice, no output} {is_b: an output, not in the choice}}

# one unit of 13.25 nA against currents 10.1 % and 9.9 % below it and above it
test bias-choice-edges "0.1 % past 10 % fails and 0.1 % inside passes, above and below" -body {
    bias::check_choice [file join $cases bias_choice_edges.tcl] \
        {ib_above 1 - ib_inside_above 1 - ib_below 1 - ib_inside_below 1 -}
} -result {{ib_above: 12.03 nA in the choice, 13.25 nA from 1 units} {ib_below: 14.74 nA in the choice, 13.25 nA from 1 units}}

test bias-choice-bad "a missing choice, one without entries, a garbled current and one in volts fail" -body {
    lmap name {bias_choice_absent.tcl bias_choice_empty.tcl bias_choice_garbled.tcl bias_choice_volts.tcl} {
        catch {bias::choice_currents [file join $::cases $name]} message
        regsub {^.*/} $message {}
    }
} -result {bias_choice_absent.tcl {bias_choice_empty.tcl: no budget::choice entries} {bias_choice_garbled.tcl: ib_a is not a positive current in A: '1O-09 A'} {bias_choice_volts.tcl: ib_a is not a positive current in A: '1e-08 V'}}

test bias-table-units "every unit count of the table reads" -body {
    set out {}
    foreach {name units port} $bias::outputs {
        if {[catch {bias::units $units}]} { lappend out $name }
    }
    set out
} -result {}

cleanupTests
