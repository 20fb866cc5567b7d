# Tests of the photoreceptor benches' measurements (on behavioural stand-ins in ngspice) and of
# their post script benches/photorec_fixture.tcl.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches photorec_fixture.tcl]

if {[info exists env(PDK_ROOT)]} { set pdk_root $env(PDK_ROOT) } else { set pdk_root /opt/pdk }

# Runs benches/DECK.spice on the stand-in tests/cases/STANDIN in build/tests/photorec/CASE with
# a header like signoff's at tt and 27 C, and returns the figures it printed. A case runs once.
proc bench {case deck standin} {
    global root pdk_root runs
    if {[info exists runs($case)]} { return $runs($case) }
    set dir [file join $root build tests photorec $case]
    file delete -force $dir
    file mkdir $dir
    set kit [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    file copy [file join $kit .spiceinit] [file join $root benches stimulus.spice] $dir

    # header, then the deck without its title line
    set f [open [file join $root benches $deck.spice]]
    set lines [split [read $f] \n]
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* $deck on $standin"
    puts $f ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
    puts $f ".temp 27"
    puts $f ".param vdd=1.2"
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
    set runs($case) [photorec_fixture::figures [read $f]]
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

# The stand-in's law: vph = 0.9 V - U ln(I/1 nA), U = 25 mV, and UT at 27 C
set u 0.025
set ut [expr {8.617333262e-5 * 300.15}]
proc vph {current} { expr {0.9 - $::u * log($current / 1e-9)} }

# Fall time, 10 to 90 % of the settled drop U ln 2, of the stand-in on cj = 0.5 pF when the
# photocurrent ramps from I to 2 I in t_edge = 200 ns: C dd/dt = I_ph(t) - I exp(d/U) for the
# drop d, integrated by Runge-Kutta in 0.5 ns steps.
proc rise_hand {current} {
    set h 0.5e-9
    set final [expr {$::u * log(2)}]
    set rate {{current t d} {
        set light [expr {$t < 200e-9 ? $current * (1 + $t / 200e-9) : 2 * $current}]
        expr {($light - $current * exp($d / $::u)) / 0.5e-12}
    }}
    set t 0.0
    set d 0.0
    set crossings {}
    foreach level {0.1 0.9} {
        while {$d < $level * $final} {
            set k1 [apply $rate $current $t $d]
            set k2 [apply $rate $current [expr {$t + $h / 2}] [expr {$d + $h * $k1 / 2}]]
            set k3 [apply $rate $current [expr {$t + $h / 2}] [expr {$d + $h * $k2 / 2}]]
            set k4 [apply $rate $current [expr {$t + $h}] [expr {$d + $h * $k3}]]
            set previous $d
            set d [expr {$d + $h * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6}]
            set t [expr {$t + $h}]
        }
        # linear between the last two steps
        lappend crossings [expr {$t - $h * ($d - $level * $final) / ($d - $previous)}]
    }
    return [expr {1e6 * ([lindex $crossings 1] - [lindex $crossings 0])}]
}

# dc bench
# A pure log has a central difference equal to its slope: U ln 10 = 57.565 mV a decade at both
# points, and 25/25.865 = 0.96655 of UT ln 10 at 27 C.
test photorec-dc-slope "slopes of the log stand-in at 30 nA and 15 uA" -body {
    set slope [expr {1e3 * $u * log(10)}]
    misfits [bench dc_log photorec_dc photorec_log.spice] [list \
        slope_30n_mv $slope 0.01 slope_15u_mv $slope 0.01 \
        slope_30n_ratio [expr {$u / $ut}] 0.0002 slope_15u_ratio [expr {$u / $ut}] 0.0002]
} -result {}

test photorec-dc-levels "vph from 10 nA to 10 uA on the stand-in's law" -body {
    set wanted {}
    foreach {name current} {vph_10n 10e-9 vph_30n 30e-9 vph_100n 100e-9 vph_300n 300e-9
                            vph_1u 1e-6 vph_3u 3e-6 vph_10u 10e-6} {
        lappend wanted $name [vph $current] 1e-5
    }
    misfits [bench dc_log photorec_dc photorec_log.spice] $wanted
} -result {}

# vdd - vph(10 nA) = 1.2 - 0.9 + 25m ln 10 = 0.35756 V, 13.824 UT at 27 C
test photorec-dc-vds "drain headroom at 10 nA, in V and in UT" -body {
    set vds [expr {1.2 - [vph 10e-9]}]
    misfits [bench dc_log photorec_dc photorec_log.spice] [list vds_10n $vds 1e-5 vds_10n_ut [expr {$vds / $ut}] 0.001]
} -result {}

test photorec-dc-study "the study receptor's slope is printed, and ours over it" -body {
    set f [bench dc_log photorec_dc photorec_log.spice]
    set study [dict get $f slope_15u_study_mv]
    list [expr {$study > 57.6 && $study < 200}] \
        [misfits $f [list slope_15u_vs_study [expr {1e3 * $u * log(10) / $study}] 0.0001]]
} -result {1 {}}

# The stand-in leaks 1.2 V over 1.2 GOhm = 1 nA besides the sink's current out of ib.
test photorec-dc-supply "supply less photocurrent, the sink's current, and the rest" -body {
    set f [bench dc_log photorec_dc photorec_log.spice]
    list [misfits $f {supply_excess_na 1.0 0.001}] \
        [expr {abs([dict get $f supply_na] - [dict get $f bias_na] - 1.0) < 0.001}] \
        [expr {[dict get $f bias_na] > 9 && [dict get $f bias_na] < 12}]
} -result {{} 1 1}

test photorec-dc-absent "no cell to run: no figure" -body {
    set f [bench dc_absent photorec_dc photorec_absent.spice]
    lmap name {vph_10n slope_30n_ratio slope_15u_vs_study vds_10n_ut} {dict exists $f $name}
} -result {0 0 0 0}

# pulse bench
# Settled drops of a pure log: U ln 2 = 17.329 mV (amp 1), U ln 5 = 40.236 mV (amp 4) and
# U ln 1.08 = 1.9240 mV (leak), at any background.
test photorec-pulse-drops "drops of the log stand-in" -body {
    misfits [bench pulse_log photorec_pulse photorec_log.spice] [list \
        p1_30n_mv [expr {1e3 * $u * log(2)}] 0.01 p1_3u_mv [expr {1e3 * $u * log(2)}] 0.01 \
        p4_3u_mv [expr {1e3 * $u * log(5)}] 0.01 leak_3u_mv [expr {1e3 * $u * log(1.08)}] 0.002]
} -result {}

test photorec-pulse-rise "10-90 % fall of the first pulse at 30 nA against the integrated law" -body {
    misfits [bench pulse_log photorec_pulse photorec_log.spice] [list rise_30n_us [rise_hand 30e-9] 0.01]
} -result {}

# One pulse of 2.1 I among pulses of 2 I: the drop is U ln 2.1 = 18.548 mV wherever it falls.
test photorec-pulse-early "the largest drop is taken when it is the first pulse's" -body {
    misfits [bench pulse_early photorec_pulse photorec_log_early.spice] [list p1_30n_mv [expr {1e3 * $u * log(2.1)}] 0.01]
} -result {}

test photorec-pulse-late "the largest drop is taken when it is the last pulse's" -body {
    misfits [bench pulse_late photorec_pulse photorec_log_late.spice] [list p1_30n_mv [expr {1e3 * $u * log(2.1)}] 0.01]
} -result {}

test photorec-pulse-absent "no cell to run: no figure" -body {
    set f [bench pulse_absent photorec_pulse photorec_absent.spice]
    lmap name {p1_30n_mv rise_30n_us p1_3u_mv p4_3u_mv leak_3u_mv} {dict exists $f $name}
} -result {0 0 0 0 0}

# post script
set photorec {tt_0 {p1_30n_mv 17.0 p1_3u_mv 21.0 p4_3u_mv 55.0} ff_85 {p1_30n_mv 22.0 p1_3u_mv 27.0 p4_3u_mv 70.0}}
set window {{tt_0 5e3 20 {leak_p_mv 2.2}} {tt_0 8e3 30 {leak_p_mv 2.2}} {ff_85 5e3 20 {leak_p_mv 2.9}}}
set drops {p1_30n_mv 18.7 p1_3u_mv 21.0 p4_3u_mv 49.5 leak_3u_mv 2.42}

test photorec-post-ratios "each drop over the fixture's at the corner" -body {
    concat {*}[lmap {name value} [photorec_fixture::ratios $drops tt_0 $photorec $window] {
        list $name [format %.4f $value]
    }]
} -result {p1_30n_ratio 1.1000 p1_3u_ratio 1.0000 p4_3u_ratio 0.9000 leak_3u_ratio 1.1000}

test photorec-post-corner-apart "another corner reads its own line" -body {
    concat {*}[lmap {name value} [photorec_fixture::ratios $drops ff_85 $photorec $window] {
        list $name [format %.4f $value]
    }]
} -result {p1_30n_ratio 0.8500 p1_3u_ratio 0.7778 p4_3u_ratio 0.7071 leak_3u_ratio 0.8345}

test photorec-post-corner "signoff's process and temperature name the fixture's corner" -body {
    list [photorec_fixture::corner ff 85] [photorec_fixture::corner tt 0.0] [photorec_fixture::corner ss 85.0]
} -result {ff_85 tt_0 ss_85}

test photorec-post-corner-bad "an unknown process or a garbled temperature fails" -body {
    list [catch {photorec_fixture::corner xx 85} a] $a [catch {photorec_fixture::corner ff 8S} b] $b
} -result {1 {process 'xx' is none of tt, ff, ss, sf, fs} 1 {temperature '8S' is not a number}}

test photorec-post-nocorner "a corner that a fixture does not hold fails" -body {
    list [catch {photorec_fixture::ratios $drops sf_0 $photorec $window} a] $a \
        [catch {photorec_fixture::ratios $drops ff_85 $photorec [lrange $window 0 1]} b] $b
} -result {1 {photorec fixture: no sf_0} 1 {window fixture: no ff_85}}

test photorec-post-leak-rising "a corner whose window lines disagree on the leak fails, rising" -body {
    photorec_fixture::window_leak {{tt_0 5e3 20 {leak_p_mv 2.2}} {tt_0 8e3 20 {leak_p_mv 2.3}}} tt_0
} -returnCodes error -result {window fixture: tt_0 has leak_p_mv 2.2 and 2.3}

test photorec-post-leak-falling "the same, falling" -body {
    photorec_fixture::window_leak {{tt_0 5e3 20 {leak_p_mv 2.3}} {tt_0 8e3 20 {leak_p_mv 2.2}}} tt_0
} -returnCodes error -result {window fixture: tt_0 has leak_p_mv 2.3 and 2.2}

test photorec-post-missing "a drop the run did not print fails" -body {
    photorec_fixture::ratios [dict remove $drops leak_3u_mv] tt_0 $photorec $window
} -returnCodes error -result {the run printed no leak_3u_mv}

test photorec-post-garbled "a garbled drop fails" -body {
    photorec_fixture::ratios [dict replace $drops p1_3u_mv 2l.0] tt_0 $photorec $window
} -returnCodes error -result {p1_3u_mv is not a positive number: '2l.0'}

test photorec-post-zero "a drop of zero fails, the least positive one passes" -body {
    list [catch {photorec_fixture::ratios [dict replace $drops p4_3u_mv 0] tt_0 $photorec $window} a] $a \
        [format %.4g [dict get [photorec_fixture::ratios [dict replace $drops p4_3u_mv 1e-9] tt_0 $photorec $window] p4_3u_ratio]]
} -result {1 {p4_3u_mv is not a positive number: '0'} 1.818e-11}

test photorec-post-figures "name = number lines are read; prose and a meas with its time are not" -body {
    photorec_fixture::figures [join {
        {p1_30n_mv = 17.326}
        {before              =  6.146766e-01}
        {low                 =  5.913046e-01 at=  1.002140e-04}
        {Total analysis time (seconds) = 0.0374353}
    } \n]
} -result {p1_30n_mv 17.326 before 6.146766e-01}

test photorec-post-main "the post script prints four ratios from a run's log" -body {
    set dir [file join $root build tests photorec post]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir run.log] w]
    puts $f [join [lmap {name value} $drops {list $name = $value}] \n]
    close $f
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_PROCESS=tt SIGNOFF_TEMP=0 tclsh [file join $root benches photorec_fixture.tcl]]
    lmap line [split $out \n] {lindex $line 0}
} -result {p1_30n_ratio p1_3u_ratio p4_3u_ratio leak_3u_ratio}

test photorec-post-nolog "a run folder without its log fails" -body {
    set dir [file join $root build tests photorec nolog]
    file delete -force $dir
    file mkdir $dir
    list [catch {exec env SIGNOFF_DIR=$dir SIGNOFF_PROCESS=tt SIGNOFF_TEMP=0 tclsh [file join $root benches photorec_fixture.tcl]} message] \
        [string match "photorec_fixture: no run log at *" $message]
} -result {1 1}

cleanupTests
