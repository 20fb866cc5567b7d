# Tests of the ota_wr bench decks' measurements, run on behavioural stand-ins in ngspice.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

if {[info exists env(PDK_ROOT)]} { set pdk_root $env(PDK_ROOT) } else { set pdk_root /opt/pdk }

# "name = number" lines of an ngspice log, as a dict
proc figures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$} \
                $line - name value]} {
            dict set out $name $value
        }
    }
    return $out
}

# Runs benches/DECK.spice on the stand-ins of tests/cases/STANDIN in build/tests/benches/CASE
# with a header like signoff's, at I_B = IBIAS, and returns the figures it printed. A case runs
# once; later calls return its figures.
proc bench {case deck standin {ibias 20n}} {
    global root pdk_root runs
    if {[info exists runs($case)]} { return $runs($case) }
    set dir [file join $root build tests benches $case]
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
    puts $f ".param ibias=$ibias"
    puts $f ".include [file join $root tests cases $standin]"
    puts $f [join [lrange $lines 1 end] \n]
    close $f

    # The kit's .spiceinit finds the PSP model through PDK_ROOT and PDK, so both are set for
    # ngspice whatever the shell holds. ngspice exits 1 on a fatal error; the log is read
    # either way.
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
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend out "$name = [dict get $figures $name], expected $value +- $tolerance"
        }
    }
    return $out
}

# Those of NAMES that were printed, with their values
proc present {figures names} {
    set out {}
    foreach name $names {
        if {[dict exists $figures $name]} { lappend out $name [dict get $figures $name] }
    }
    return $out
}

# reader
test benches-reader "meas and echo lines are figures; blanks, 'failed' and prose are not" -body {
    figures [join {
        {vsg_lo              =  2.072911e-01}
        {gm_s1_ns = 333.331}
        {lr_s1_mv = }
        {vos_s1_mv           =   failed}
        {Total analysis time (seconds) = 0.0374353}
        {Stack = 0 bytes.}
        { meas dc v1_lo when g1=2.333330e-08 cross=last from=-3.000000e-01 to=0 failed!}
    } \n]
} -result {vsg_lo 2.072911e-01 gm_s1_ns 333.331}

test benches-missing "a missing figure fails its check" -body {
    misfits {gm_s1_ns 333.331} {gm_s1_ns 333.33 3.3 lr_s1_mv 36.91 0.37}
} -result {{lr_s1_mv missing}}

# gm bench
set acosh_70 [expr {log(1/sqrt(0.7) + sqrt(1/0.7 - 1))}]

# gm = I_B/(2 V_L) = 20n/60m = 333.3 nS and 20n/130m = 153.8 nS;
# lr = 2 acosh(1/sqrt(0.7)) V_L = 1.2302*30m = 36.91 mV and 1.2302*65m = 79.97 mV
test benches-gm-tanh "gm and linear range of a clean tanh stand-in" -body {
    misfits [bench gm_tanh ota_wr_gm ota_wr_tanh.spice] {gm_s1_ns 333.33 3.3 lr_s1_mv 36.907 0.37}
} -result {}

test benches-gm-tanh-wide "gm and linear range of a wider tanh stand-in" -body {
    misfits [bench gm_tanh_wide ota_wr_gm ota_wr_tanh_wide.spice] {gm_s1_ns 153.85 1.5 lr_s1_mv 79.966 0.8}
} -result {}

# gm_ratio = gm/(I_B/(2 n UT)), UT = 8.617333262e-5*300.15 V at 27 C
test benches-gm-hand-gm "gm_ratio is gm over its hand value, with the printed n" -body {
    set f [bench gm_tanh ota_wr_gm ota_wr_tanh.spice]
    set n [dict get $f n]
    set ut [expr {8.617333262e-5*300.15}]
    set s1 [expr {[dict get $f gm_s1_ns]*1e-9/(20e-9/(2*$n*$ut))}]
    misfits $f [list gm_ratio_s1 $s1 [expr {0.002*$s1}]]
} -result {}

# lr_ratio = lr/(2 acosh(1/sqrt(0.7)) n UT) = lr/(1.2302 n UT)
test benches-gm-hand-lr "lr_ratio is the linear range over its hand value, with the printed n" -body {
    set f [bench gm_tanh_wide ota_wr_gm ota_wr_tanh_wide.spice]
    set n [dict get $f n]
    set ut [expr {8.617333262e-5*300.15}]
    set s1 [expr {[dict get $f lr_s1_mv]*1e-3/(2*$acosh_70*$n*$ut)}]
    misfits $f [list lr_ratio_s1 $s1 [expr {0.002*$s1}]]
} -result {}

# n from the fit unit, a P ml unit at I_B/2 = 10 nA and 27 C: about 1.3 to 1.5, never the 2 or
# more of a unit read at the wrong current or a factor of UT off
test benches-gm-fit-n "the fitted n is that of a pair unit in weak inversion" -body {
    set n [dict get [bench gm_tanh ota_wr_gm ota_wr_tanh.spice] n]
    expr {$n > 1.2 && $n < 1.6}
} -result 1

# As benches-gm-tanh: gm climbs back above 70 % over each hump at +-45 mV (0.597 + 0.15 of
# gm(0)) and +-90 mV (0.640 + 0.15), and the humps move the inner crossings by under 0.02 mV.
test benches-gm-hump "the 70 % points are the crossings nearest vd = 0" -body {
    misfits [bench gm_hump ota_wr_gm ota_wr_hump.spice] {gm_s1_ns 333.33 3.3 lr_s1_mv 36.907 0.37}
} -result {}

test benches-gm-hump-wide "the same with the humps further out" -body {
    misfits [bench gm_hump_wide ota_wr_gm ota_wr_hump_wide.spice] {gm_s1_ns 153.85 1.5 lr_s1_mv 79.966 0.8}
} -result {}

# 70 % points at -1.2302*40m = -49.21 mV and +1.2302*25m = +30.76 mV;
# lr = 1.2302*(40m + 25m)/2 = 39.98 mV
test benches-gm-skew-left "a stand-in wider on the left gives the wider 70 % point below vd = 0" -body {
    misfits [bench gm_skew_left ota_wr_gm ota_wr_skew_left.spice] {
        v1_lo -0.04921 0.0004 v1_hi 0.030756 0.0003 lr_s1_mv 39.983 0.4 gm_s1_ns 333.33 3.3
    }
} -result {}

test benches-gm-skew-right "a stand-in wider on the right gives the wider 70 % point above vd = 0" -body {
    misfits [bench gm_skew_right ota_wr_gm ota_wr_skew_right.spice] {
        v1_lo -0.030756 0.0003 v1_hi 0.04921 0.0004 lr_s1_mv 39.983 0.4 gm_s1_ns 333.33 3.3
    }
} -result {}

# 70 % points at +-1.2302*300m = +-369 mV, outside the +-0.3 V sweep; gm = 20n/600m = 33.3 nS
test benches-gm-beyond "a 70 % point beyond the sweep leaves the linear range missing" -body {
    set f [bench gm_beyond ota_wr_gm ota_wr_beyond.spice]
    list [present $f {lr_s1_mv lr_ratio_s1}] [misfits $f {gm_s1_ns 33.333 0.33}]
} -result {{} {}}

# dc bench
# gain = 20 log10(gm ro/(1 + 18 e^-10 + ...)), gm ro = 20n/100m*50G = 1e4, so 79.99 dB;
# gout = 10/ro at out_lo and out_hi, so 60 dB there
test benches-dc-gain "DC gain at 0.4 V" -body {
    misfits [bench dc_range ota_wr_dc ota_wr_range.spice] {gain_db_s1 79.993 0.1}
} -result {}

test benches-dc-out "output range at the chosen 60 dB edges" -body {
    misfits [bench dc_range ota_wr_dc ota_wr_range.spice] {out_lo_s1 0.20 0.001 out_hi_s1 0.90 0.001}
} -result {}

test benches-dc-out-narrow "output range at nearer edges" -body {
    misfits [bench dc_range_narrow ota_wr_dc ota_wr_range_narrow.spice] {out_lo_s1 0.30 0.001 out_hi_s1 0.55 0.001}
} -result {}

# gm window 1/(1 + 1/9) = 0.9 at in_lo and in_hi
test benches-dc-icmr "input range at the chosen 90 % edges" -body {
    misfits [bench dc_range ota_wr_dc ota_wr_range.spice] {icmr_lo_s1 0.15 0.001 icmr_hi_s1 0.95 0.001}
} -result {}

test benches-dc-icmr-narrow "input range at nearer edges" -body {
    misfits [bench dc_range_narrow ota_wr_dc ota_wr_range_narrow.spice] {icmr_lo_s1 0.25 0.001 icmr_hi_s1 0.60 0.001}
} -result {}

# edges at 0.06 and 1.14 V, one 60 mV step inside each end of the sweeps
test benches-dc-edge "ranges that end just inside the sweeps end there" -body {
    misfits [bench dc_range_edge ota_wr_dc ota_wr_range_edge.spice] {
        out_lo_s1 0.06 0.001 out_hi_s1 1.14 0.001 icmr_lo_s1 0.06 0.001 icmr_hi_s1 1.14 0.001
    }
} -result {}

# no edge inside either sweep
test benches-dc-whole "ranges that hold over the whole sweeps end at 0 and 1.2 V" -body {
    misfits [bench dc_range_whole ota_wr_dc ota_wr_range_whole.spice] {
        gain_db_s1 80.0 0.1 out_lo_s1 0 1e-9 out_hi_s1 1.2 1e-9 icmr_lo_s1 0 1e-9 icmr_hi_s1 1.2 1e-9
    }
} -result {}

# 1 + 36 sech^2(u) = 10 at u = acosh(2) = 1.3170: crossings nearest 0.4 V at
# 0.22 + 1.3170*20m = 0.2463, 0.83 - 1.3170*20m = 0.8037, 0.30 + 1.3170*10m = 0.3132,
# 0.60 - 1.3170*10m = 0.5868; the gain recovers beyond them and falls again at out_lo, out_hi
test benches-dc-dip "the output range ends at the 60 dB crossings nearest 0.4 V" -body {
    concat [misfits [bench dc_dip ota_wr_dc ota_wr_dip.spice] {out_lo_s1 0.24634 0.001 out_hi_s1 0.80366 0.001}] \
        [misfits [bench dc_dip_narrow ota_wr_dc ota_wr_dip_narrow.spice] {out_lo_s1 0.31317 0.001 out_hi_s1 0.58683 0.001}]
} -result {}

# 1 + (4/9) sech^2(u) = 1/0.9 at u = acosh(2) = 1.3170: crossings nearest 0.4 V at
# 0.20 + 1.3170*20m = 0.2263, 0.70 - 1.3170*20m = 0.6737, 0.28 + 1.3170*10m = 0.2932,
# 0.52 - 1.3170*10m = 0.5068; gm recovers beyond them and falls again at in_lo, in_hi
test benches-dc-notch "the input range ends at the 90 % crossings nearest 0.4 V" -body {
    concat [misfits [bench dc_dip ota_wr_dc ota_wr_dip.spice] {icmr_lo_s1 0.22634 0.001 icmr_hi_s1 0.67366 0.001}] \
        [misfits [bench dc_dip_narrow ota_wr_dc ota_wr_dip_narrow.spice] {icmr_lo_s1 0.29317 0.001 icmr_hi_s1 0.50683 0.001}]
} -result {}

# (1 + 4*0.1^2)/(1 + 4 (c - c0)^2) = 0.9 at c = c0 +- 0.1972, c0 = 0.5 and 0.3
test benches-dc-icmr-reference "the 90 % level is taken from gm at 0.4 V, a peak either side" -body {
    concat [misfits [bench dc_bow ota_wr_dc ota_wr_bow.spice] {icmr_lo_s1 0.30280 0.001 icmr_hi_s1 0.69720 0.001}] \
        [misfits [bench dc_bow_low ota_wr_dc ota_wr_bow_low.spice] {icmr_lo_s1 0.10280 0.001 icmr_hi_s1 0.49720 0.001}]
} -result {}

# gm ro = 20n/100m*2.5G = 500, 53.98 dB
test benches-dc-lowgain "a gain below 60 dB at 0.4 V leaves the output range missing" -body {
    set f [bench dc_lowgain ota_wr_dc ota_wr_lowgain.spice]
    list [present $f {out_lo_s1 out_hi_s1}] [misfits $f {gain_db_s1 53.979 0.1}]
} -result {{} {}}

test benches-dc-lowgain-others "the other figures of that run still come out" -body {
    misfits [bench dc_lowgain ota_wr_dc ota_wr_lowgain.spice] {icmr_lo_s1 0.15 0.001 icmr_hi_s1 0.95 0.001}
} -result {}

# supply = I_B + I_S + idd, both bias currents drawn from the first copy's supply:
# 20 + 20 + 7 = 47 nA, budget 4.5*20 = 90 nA, so -43 nA
test benches-dc-supply "supply and its excess over 4.5 I_B at I_S = I_B" -body {
    misfits [bench dc_supply ota_wr_dc ota_wr_supply.spice] {supply_na 47 0.05 supply_excess_na -43 0.05}
} -result {}

# at I_B = 5 nA, I_S = 10 nA: 5 + 10 + 7 = 22 nA, budget 4.5*5 + 3*(10 - 5) = 37.5 nA
test benches-dc-supply-sinks "the sinks' current above the tail's is added to the budget" -body {
    misfits [bench dc_supply_5n ota_wr_dc ota_wr_supply.spice 5n] {supply_na 22 0.05 supply_excess_na -15.5 0.05}
} -result {}

# 20 + 20 + 50.5 = 90.5 nA against 90 nA
test benches-dc-supply-over "a supply 0.5 nA over the budget gives an excess of +0.5 nA" -body {
    misfits [bench dc_supply_over ota_wr_dc ota_wr_supply_over.spice] {supply_excess_na 0.5 0.05}
} -result {}

# offset bench
# I_B tanh((vd - vos)/(2 V_L)) is zero at vd = vos
test benches-offset "input offsets of +0.7 mV and -1.3 mV" -body {
    concat [misfits [bench offset_vos ota_wr_offset ota_wr_vos.spice] {vos_s1_mv 0.7 0.01}] \
        [misfits [bench offset_vos_negative ota_wr_offset ota_wr_vos_negative.spice] {vos_s1_mv -1.3 0.01}]
} -result {}

test benches-offset-outside "an offset outside the +-20 mV sweep is missing" -body {
    present [bench offset_outside ota_wr_offset ota_wr_vos_outside.spice] {vos_s1 vos_s1_mv}
} -result {}

# garbled and absent stand-ins
test benches-garbled "a stand-in with a syntax error gives no figures" -body {
    lmap deck {ota_wr_gm ota_wr_dc ota_wr_offset} {
        dict size [bench garbled_$deck $deck ota_wr_garbled.spice]
    }
} -result {0 0 0}

test benches-absent "an absent stand-in file gives no figures" -body {
    list [file exists [file join $root tests cases ota_wr_absent.spice]] \
        [lmap deck {ota_wr_gm ota_wr_dc ota_wr_offset} {
            dict size [bench absent_$deck $deck ota_wr_absent.spice]
        }]
} -result {0 {0 0 0}}

# ota_wr_wide's benches, on the same tanh stand-in with the wide cell's name
test benches-wide-gm "gm and linear range of the wide cell's tanh stand-in" -body {
    misfits [bench wide_tanh ota_wr_wide_gm ota_wr_wide_tanh.spice] {gm_w_ns 333.33 3.3 lr_w_mv 36.907 0.37}
} -result {}

# gm_ratio_w = gm/(I_B/(2 m UT)), lr_ratio_w = lr/(1.2302 m UT), with the printed m
test benches-wide-hand "the wide cell's ratios are over its hand values with the printed m" -body {
    set f [bench wide_tanh ota_wr_wide_gm ota_wr_wide_tanh.spice]
    set m [dict get $f m]
    set ut [expr {8.617333262e-5*300.15}]
    set gm [expr {[dict get $f gm_w_ns]*1e-9/(20e-9/(2*$m*$ut))}]
    set lr [expr {[dict get $f lr_w_mv]*1e-3/(2*$acosh_70*$m*$ut)}]
    misfits $f [list gm_ratio_w $gm [expr {0.002*$gm}] lr_ratio_w $lr [expr {0.002*$lr}]]
} -result {}

# The well's slope factor of a P unit is n/(n - 1), 4 to 10 at 27 C; the gate's n of 1.2 to 1.5
# would mean the fit swept the gate
test benches-wide-m "the fitted m is a well's slope factor" -body {
    set m [dict get [bench wide_tanh ota_wr_wide_gm ota_wr_wide_tanh.spice] m]
    expr {$m > 3 && $m < 12}
} -result 1

# gm ro = 20n/100m*14.927G = 2985.4, 69.5 dB; 10/ro at 0.2 and 0.7 V, so 49.5 dB there
test benches-wide-dc "the wide cell's gain, its 49.5 dB output range and its input range" -body {
    misfits [bench wide_range ota_wr_wide_dc ota_wr_wide_range.spice] {
        gain_db_w 69.5 0.1 out_lo_w 0.2 0.001 out_hi_w 0.7 0.001 icmr_lo_w 0.15 0.001 icmr_hi_w 0.95 0.001
    }
} -result {}

# 20 + 20 + 7 = 47 nA against 4.5*20 = 90 nA
test benches-wide-supply "the wide cell's supply and its excess" -body {
    misfits [bench wide_supply ota_wr_wide_dc ota_wr_wide_supply.spice] {supply_na 47 0.05 supply_excess_na -43 0.05}
} -result {}

test benches-wide-offset "the wide cell's input offset of +0.7 mV" -body {
    misfits [bench wide_vos ota_wr_wide_offset ota_wr_wide_vos.spice] {vos_w_mv 0.7 0.01}
} -result {}

# ota_wr_plain's benches, on a two-pole stand-in at I_B = 20 nA: gm1 = 20n/60m = 333.3 nS into
# C_c = 303.0 fF, so f1 = gm1/(2 pi C_c) = 175.1 kHz, and R2 = 909.0 kOhm with 1 pF puts the second
# pole p2 there. |A| = 1 where x^2 (1 + x^2 (f1/p2)^2) = 1, x = fu/f1:
#   p2 = f1     x = 0.7862, fu = 137.7 kHz, PM = 90 - atan(0.7862) = 51.83 degrees
#   p2 = f1/2   x = 0.6248, fu = 109.4 kHz, PM = 90 - atan(1.2496) = 38.67 degrees
# gm1 R1 = 1e4 and the first pole at 17.5 Hz: 79.986 dB at 1 Hz
test benches-plain-poles "unity-gain frequency, phase margin and gain of a two-pole stand-in" -body {
    misfits [bench plain_poles ota_wr_plain_ac ota_wr_plain_poles.spice] {
        fu_khz 137.7 0.8 pm_deg 51.83 0.3 gain_db_p 79.986 0.02
    }
} -result {}

test benches-plain-pm-low "the second pole twice as low gives the lower margin" -body {
    misfits [bench plain_pm_low ota_wr_plain_ac ota_wr_plain_pm_low.spice] {fu_khz 109.4 0.8 pm_deg 38.67 0.3}
} -result {}

# fu_ratio = fu/(I_B/(2 n UT)/(2 pi 151.6 fF)), with the printed n
test benches-plain-fu-ratio "fu_ratio is fu over gm1/(2 pi C_c) with the printed n" -body {
    set f [bench plain_poles ota_wr_plain_ac ota_wr_plain_poles.spice]
    set ut [expr {8.617333262e-5*300.15}]
    set hand [expr {20e-9/(2*[dict get $f n]*$ut)/(2*acos(-1)*303.0e-15)}]
    set ratio [expr {[dict get $f fu_khz]*1e3/$hand}]
    misfits $f [list fu_ratio $ratio [expr {0.002*$ratio}]]
} -result {}

# gm1 falls to a tenth at out_lo and out_hi, so 60 dB there; at 0.184 and 0.716 V the factor is
# 1/(1 + 9 e^0.8) = 0.04755 and 1/(1 + 9 e^-4.2) = 0.8813: 53.53 and 78.89 dB, the first pole
# taking 0.014 dB
test benches-plain-range "the output range ends where the gain falls to 60 dB" -body {
    misfits [bench plain_poles ota_wr_plain_ac ota_wr_plain_poles.spice] {
        out_lo_p 0.2 0.0002 out_hi_p 0.8 0.0002 gain_lo_db 53.53 0.02 gain_hi_db 78.89 0.02
    }
} -result {}

test benches-plain-range-narrow "nearer edges" -body {
    misfits [bench plain_range_narrow ota_wr_plain_ac ota_wr_plain_range_narrow.spice] {
        out_lo_p 0.3 0.0002 out_hi_p 0.6 0.0002
    }
} -result {}

test benches-plain-range-whole "a gain that holds to the search's ends gives 0.02 and 1.18 V" -body {
    misfits [bench plain_range_whole ota_wr_plain_ac ota_wr_plain_range_whole.spice] {
        out_lo_p 0.02 1e-9 out_hi_p 1.18 1e-9
    }
} -result {}

# as a follower at 0.45 V: vos + 0.45 V/1e4 = 0.745 mV
test benches-plain-offset "the follower's offset counts the finite gain" -body {
    misfits [bench plain_vos ota_wr_plain_dc ota_wr_plain_vos.spice] {vos_p_mv 0.745 0.005}
} -result {}

# 20 + 40 + 160 + 7 = 227 nA against 1.05 (3*40 + 2*160) = 462 nA
test benches-plain-supply "the plain cell's supply and its excess over 1.05 (3 I_S + 2 I_O)" -body {
    misfits [bench plain_supply ota_wr_plain_dc ota_wr_plain_supply.spice] {supply_na 227 0.05 supply_excess_na -235 0.05}
} -result {}

test benches-variants-garbled "the variants' benches give no figures on a garbled or an absent stand-in" -body {
    lmap deck {ota_wr_wide_gm ota_wr_wide_dc ota_wr_wide_offset ota_wr_plain_ac ota_wr_plain_dc} {
        list [dict size [bench garbled_$deck $deck ota_wr_garbled.spice]] \
            [dict size [bench absent_$deck $deck ota_wr_absent.spice]]
    }
} -result {{0 0} {0 0} {0 0} {0 0} {0 0}}

# capacitor array benches
# caparray_11: ca = 1000 fF, cb = 995 fF, so 100*(995/1000 - 1) = -0.5 %;
# caparray_14: ca = 300 fF, cb = 1212 fF, so 100*(1212/1200 - 1) = +1.0 %
test benches-caparray-11 "each capacitor from its top plate, couplings to the other ports left out" -body {
    misfits [bench cap11 caparray_11 caparray_ideal.spice] {
        ca_ff 1000 0.01 cb_ff 995 0.01 ratio_err_pct -0.5 0.001
    }
} -result {}

test benches-caparray-14 "the 1:4 ratio error is against four times the smaller capacitor" -body {
    misfits [bench cap14 caparray_14 caparray_ideal.spice] {
        ca_ff 300 0.01 cb_ff 1212 0.01 ratio_err_pct 1.0 0.001
    }
} -result {}

cleanupTests
