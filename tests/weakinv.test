# Tests of the weak-inversion sizing (sizing/weakinv.tcl) and of the fit behind its fixture, in tclsh.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. sizing size.tcl]
source [file join $here .. sizing fit units.tcl]

# name = value lines of one command, as a dict of numbers
proc sized {args} {
    set out {}
    foreach line [size::run $args] {
        lassign [split $line =] name value
        dict set out [string trim $name] [string trim $value]
    }
    return $out
}

# values of a dict rounded to DIGITS decimals
proc rounded {values digits} {
    set out {}
    dict for {name value} $values { lappend out $name [format %.${digits}f $value] }
    return $out
}

test weakinv-commands "every command is registered with the front end" -body {
    set names [dict keys $size::commands]
    lmap name {ut gm-weak gm-pair cap linear-range linear-range-well linear-range-well-at offset-ota
               offset-ota-ic offset-ota-folded offset-ota-folded-units gm-over-i trips-weak trips-loads
               trips-strong trips-units trips-imbalance unit-floor unit-floor-check} {
        expr {$name in $names}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# thermal voltage
test weakinv-ut "UT = kT/q at 0 and 85 C" -body {
    list [dict get [rounded [sized ut 0] 6] ut] [dict get [rounded [sized ut 85] 6] ut]
} -result {0.023538 0.030863}

test weakinv-ut-zero "absolute zero fails, just above it passes" -body {
    list [catch {weakinv::ut -273.15} message] $message [expr {[weakinv::ut -273.14] > 0}]
} -result {1 {TEMP_C must be above -273.15, got -273.15} 1}

# transconductance
test weakinv-gm-weak "gm of one device, I/(n UT)" -body {
    rounded [sized gm-weak 5n 1.2 25m] 12
} -result {gm 0.000000166667}

test weakinv-gm-pair "gm of a pair, I_B/(2 n UT): half of one device's at I_B" -body {
    rounded [sized gm-pair 20n 1.2 25m] 12
} -result {gm 0.000000333333}

test weakinv-gm-n-one "n just below 1 fails, 1 passes" -body {
    list [catch {weakinv::gm_weak 5e-9 0.999 0.025} message] $message \
        [format %.4g [weakinv::gm_weak 5e-9 1 0.025]]
} -result {1 {N must be at least 1, got 0.999} 2e-07}

test weakinv-gm-no-current "a zero current fails" -body {
    size::run {gm-pair 0 1.2 25m}
} -returnCodes error -result {IB must be above 0, got 0.0}

# C from f0
set total [expr {100e-9 / (2 * acos(-1) * 5e3)}]

test weakinv-cap "C from f0 less the parasitics" -body {
    rounded [sized cap 5k 100n 1p] 16
} -result {c_draw 0.0000000000021831 c_total 0.0000000000031831}

test weakinv-cap-equal "parasitics equal to the total fail" -body {
    weakinv::cap 5e3 100e-9 $total
} -returnCodes error -match glob -result {the parasitics alone (3.183e-12 F) reach the total 3.183e-12 F*}

test weakinv-cap-above "parasitics just above the total fail" -body {
    weakinv::cap 5e3 100e-9 [expr {$total * 1.000001}]
} -returnCodes error -match glob -result {the parasitics alone*}

test weakinv-cap-below "parasitics just below the total leave a small capacitor" -body {
    set c [weakinv::cap 5e3 100e-9 [expr {$total * 0.999999}]]
    list [expr {[dict get $c c_draw] > 0 && [dict get $c c_draw] < 1e-17}] [dict get $c c_total]
} -result [list 1 $total]

test weakinv-cap-one-line "the reason is one line through the command line" -body {
    set status [catch {exec tclsh [file join $here .. sizing size.tcl] cap 5k 100n 4p} out]
    list $status [llength [split [string trim $out] \n]] [string match "size: the parasitics*" $out]
} -result {1 1 1}

# linear range
test weakinv-linear-constant "2 acosh(1/sqrt(0.7)), as in benches/ota_wr_gm.spice" -body {
    format %.4f $weakinv::linear_constant
} -result 1.2302

test weakinv-linear-range "1.2302 n UT D and I_B/(2 n UT D), D = 1 and 2" -body {
    list [rounded [sized linear-range 20n 1.2 25m 1] 12] [rounded [sized linear-range 20n 1.2 25m 2] 12]
} -result {{v_lin_mv 36.907300000000 gm 0.000000333333} {v_lin_mv 73.814600000000 gm 0.000000166667}}

test weakinv-linear-d-one "D just below 1 fails" -body {
    size::run {linear-range 20n 1.2 25m 0.999}
} -returnCodes error -result {D must be at least 1, got 0.999}

# linear range of the well-input cell: n = 1.25 gives m = 5, 1.23024 * 5 * 25 mV = 153.781 mV and
# 20 nA/(2 * 5 * 25 mV) = 80 nS
test weakinv-linear-range-well "1.2302 m UT and I_B/(2 m UT), m = n/(n - 1)" -body {
    rounded [sized linear-range-well 20n 1.25 25m] 9
} -result {v_lin_mv 153.781000000 gm 0.000000080 m 5.000000000}

test weakinv-linear-range-well-n "n of 1 fails, just above it passes" -body {
    list [catch {size::run {linear-range-well 20n 1 25m}} message] $message \
        [catch {size::run {linear-range-well 20n 1.001 25m}}]
} -result {1 {N must be above 1, got 1.0} 0}

# ota_wr_wide's simulated linear range at I_B = 10 nA: 211.9 mV at tt_0 (signoff sim
# signoff/rx.toml ota_wr_wide_gm --corner tt_0 --at ibias=10n) and 243.9 mV at tt_85 (signoff run
# signoff/rx.toml), both on the extracted cell at 71af059. The formula's gate-swept n reads the well's coupling
# low, so it gives 0.80 and 0.74 of them; a factor of 2 either way falls outside 0.6 to 1.
test weakinv-linear-range-well-simulated "the formula at 0.6 to 1 of the simulated range" -body {
    lmap {corner simulated} {tt_0 211.9 tt_85 243.9} {
        set ratio [expr {[dict get [weakinv::linear_range_well_at $corner 10e-9] v_lin_mv] / $simulated}]
        list [expr {$ratio > 0.6 && $ratio < 1}] [format %.2f $ratio]
    }
} -result {{1 0.80} {1 0.74}}

test weakinv-linear-range-well-corner "a corner the fixture lacks fails" -body {
    size::run {linear-range-well-at nokit_0 10n}
} -returnCodes error -match glob -result {unknown corner 'nokit_0'*}

# offset of an OTA with N mirrors
test weakinv-offset-nmirror "the N-mirror OTA's hand value before ota_wr was folded, 0.708 mV" -body {
    rounded [sized offset-ota 160 0 1 1.21 160 160 160 160] 3
} -result {sigma_mv 0.708 pair_mv 0.246 diode_mv 0.000 nmir_mv 0.436 pmir_mv 0.246}

test weakinv-offset-degenerated "the same with degeneration diodes, D = 1 + n: 1.52 mV" -body {
    dict get [rounded [sized offset-ota 160 160 2.21 1.21 160 160 160 160] 2] sigma_mv
} -result 1.52

test weakinv-offset-weights "an N mirror's weight: n_P/n_N, and 1/2 at IC = 2; the P mirror's stays 1" -body {
    set plain [weakinv::offset_ota 160 0 1 1.21 160 160 160 160]
    set ratio [weakinv::offset_ota 160 0 1 1.21 160 160 160 160 0 0 0.8]
    set strong [sized offset-ota-ic 160 0 1 1.21 160 160 160 160 2 0 1]
    list [format %.3f [expr {[dict get $ratio nmir_mv] / [dict get $plain nmir_mv]}]] \
        [format %.3f [expr {[dict get $strong nmir_mv] / [dict get $plain nmir_mv]}]] \
        [format %.3f [expr {[dict get $strong pmir_mv] / [dict get $plain pmir_mv]}]]
} -result {0.800 0.500 1.000}

test weakinv-offset-mirror-areas "a mirror's areas in and out enter alike" -body {
    set a [weakinv::offset_ota 160 0 1 1.21 80 320 160 160]
    set b [weakinv::offset_ota 160 0 1 1.21 320 80 160 160]
    expr {[dict get $a sigma_mv] == [dict get $b sigma_mv]}
} -result 1

test weakinv-offset-limits "D just below 1, a zero pair area or a negative diode area fails" -body {
    lmap arguments {
        {160 0 0.999 1.21 160 160 160 160}
        {0 0 1 1.21 160 160 160 160}
        {160 -1 1 1.21 160 160 160 160}
    } { catch {weakinv::offset_ota {*}$arguments} message; set message }
} -result {{D must be at least 1, got 0.999} {A_PAIR must be above 0, got 0} {A_DEG must be at least 0, got -1}}

# offset of the folded OTA
# The bench's 1.498 mV takes the kit's 3.9 mV um one-device sigma times sqrt 2, 5.515 mV um,
# where weakinv takes 5.52; its current terms are the sinks' width (0.765 mV) and current factor
# (0.095 mV), together 0.771 mV.
test weakinv-offset-folded-hand "with the op point's weights the bench's hand value (benches/ota_wr_offset.spice)" -body {
    rounded [weakinv::offset_ota_folded 80 25 80 [expr {313 / 290.0}] [expr {279 / 290.0}] 0.771] 3
} -result {sigma_mv 1.499 pair_mv 0.348 sink_mv 1.192 mirror_mv 0.335 current_mv 0.771}

test weakinv-offset-folded-at "at I_B = I_S = 20 nA, tt_0, the weights from the unit fixture" -body {
    rounded [sized offset-ota-folded tt_0 20n 20n 80 25 80] 3
} -result {sigma_mv 1.528 pair_mv 0.348 sink_mv 1.222 mirror_mv 0.348 current_mv 0.773 weight_sink 1.107 weight_mirror 1.000 gm_pair 0.000 gm_sink 0.000 gm_mirror 0.000}

# 300 schematic samples at tt_0, 20 nA gave 1.455 mV (signoff sim signoff/rx.toml ota_wr_offset
# --corner tt_0 --schematic --samples 300 on the tree of 7474f81): a factor of 2 or of sqrt(2)
# either way, or a lost current term (1.317 mV), falls outside 0.9 to 1.1
test weakinv-offset-folded-simulated "the formula within 10 % of 300 simulated samples" -body {
    set ratio [expr {[dict get [weakinv::offset_ota_folded_at tt_0 20e-9 20e-9 80 25 80] sigma_mv] / 1.455}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format %.3f $ratio]
} -result {1 1.050}

test weakinv-offset-folded-units "ml units give offset-ota-folded's value; cp pair and mirror weigh 4 times" -body {
    set ml [sized offset-ota-folded-units tt_0 5n 10n ml 80 nl 25 ml 80]
    set folded [sized offset-ota-folded tt_0 5n 10n 80 25 80]
    set cp [sized offset-ota-folded-units tt_0 5n 10n cp 5 nl 25 cp 5]
    list [expr {$ml eq $folded}] [format %.2f [dict get $ml sigma_mv]] [format %.2f [dict get $cp sigma_mv]] \
        [format %.2f [expr {[dict get $cp pair_mv] / [dict get $ml pair_mv]}]]
} -result {1 3.18 5.11 4.00}

test weakinv-offset-folded-units-names "an N unit for the pair or an unknown unit fails" -body {
    lmap arguments {{tt_0 5n 10n nl 5 nl 25 cp 5} {tt_0 5n 10n cp 5 nl 25 xx 5}} {
        catch {size::run [list offset-ota-folded-units {*}$arguments]} message; set message
    }
} -result {{nl is an N unit only, there is no p nl} {unknown unit 'xx' (wi, ml, nl, cn, cp, lg, pl or vl)}}

# sqrt(2) sqrt((4 nm/0.5 um)^2 + (0.5 % um/5 um)^2) = 1.1402 % for one nl unit a side, and for
# four ml units a side sqrt(2) sqrt((4 nm/(4 um sqrt 4))^2 + (0.33 % um/sqrt 320 um)^2) = 0.0754 %
test weakinv-current-mismatch "a pair's current error from width and current factor" -body {
    list [format %.5f [weakinv::current_mismatch n nl 25]] [format %.6f [weakinv::current_mismatch p ml 320]]
} -result {0.01140 0.000754}

test weakinv-current-mismatch-limits "a zero area fails" -body {
    weakinv::current_mismatch n nl 0
} -returnCodes error -result {AREA must be above 0, got 0}

test weakinv-offset-folded-weights "the sinks and the mirror weigh by their gm over the pair's, either way" -body {
    set sink [weakinv::offset_ota_folded 80 25 80 2 1]
    set mirror [weakinv::offset_ota_folded 80 25 80 1 2]
    list [format %.3f [dict get $sink sink_mv]] [format %.3f [dict get $mirror sink_mv]] \
        [format %.3f [dict get $sink mirror_mv]] [format %.3f [dict get $mirror mirror_mv]]
} -result {2.208 1.104 0.348 0.695}

test weakinv-offset-folded-sink "I_S at I_B/2 fails, just above it passes" -body {
    list [catch {weakinv::offset_ota_folded_at tt_0 20e-9 10e-9 80 25 80} message] $message \
        [catch {weakinv::offset_ota_folded_at tt_0 20e-9 10.001e-9 80 25 80}]
} -result {1 {IS must be above IB/2 = 1e-08, got 1e-08} 0}

test weakinv-offset-folded-limits "a zero area or a negative weight fails" -body {
    lmap arguments {{0 25 80 1 1} {80 25 80 -0.1 1}} {
        catch {weakinv::offset_ota_folded {*}$arguments} message; set message
    }
} -result {{A_PAIR must be above 0, got 0} {WEIGHT_SINK must be at least 0, got -0.1}}

# gm/I of a unit
test weakinv-gm-over-i-weak "far below I_spec gm/I is 1/(n UT) with the low fit's n" -body {
    set fit [weakinv::gm_over_i tt_0 n nl 1e-15]
    format %.4f [expr {[dict get $fit gm_over_i] * [dict get $fit n] * [weakinv::ut 0]}]
} -result 1.0000

test weakinv-gm-over-i-ic "at I = 2 I_spec gm/I is half the weak-inversion value" -body {
    set spec [dict get [weakinv::gm_over_i tt_0 n nl 1e-9] i_spec]
    set fit [weakinv::gm_over_i tt_0 n nl [expr {2 * $spec}]]
    format %.4f [expr {[dict get $fit gm_over_i] * [dict get $fit n] * [weakinv::ut 0]}]
} -result 0.5000

test weakinv-gm-over-i-rise "the model's V_GS rises by n_fit UT ln 10 from 1 to 10 nA, as the fixture's fit" -body {
    set spec [dict get [weakinv::gm_over_i tt_0 n nl 1e-9] i_spec]
    set n [dict get [weakinv::unit_low tt_0 n nl] n]
    set rise 0.0
    foreach current {1e-9 1e-8} sign {-1 1} {
        set q [expr {(sqrt(1 + 4 * $current / $spec) - 1) / 2}]
        set rise [expr {$rise + $sign * $n * (2 * $q + log($q))}]
    }
    list [format %.4f [expr {$rise / log(10)}]] [dict get [weakinv::unit_fit tt_0 n nl] n]
} -result {1.6460 1.6460}

test weakinv-gm-over-i-op "the sink's and the pair's gm within 0.8 to 1.25 of the OTA's op point at 20 nA, tt_0" -body {
    set sink [expr {19.6e-9 * [dict get [weakinv::gm_over_i tt_0 n nl 19.6e-9] gm_over_i] / 313e-9}]
    set pair [expr {10e-9 * [dict get [weakinv::gm_over_i tt_0 p ml 10e-9] gm_over_i] / 290e-9}]
    list [format %.3f $sink] [format %.3f $pair] [expr {$sink > 0.8 && $sink < 1.25 && $pair > 0.8 && $pair < 1.25}]
} -result {1.033 1.021 1}

test weakinv-gm-over-i-flat "a unit whose decade fit is no steeper than its low fit stays in weak inversion" -body {
    set fit [weakinv::gm_over_i tt_85 p wi 20e-9]
    list [dict get $fit ic] [dict get $fit i_spec] [dict get $fit n]
} -result {0.0 Inf 1.2461}

test weakinv-gm-over-i-limits "a zero current, an unknown corner or a P nl fails" -body {
    lmap arguments {{tt_0 n nl 0} {tt_27 n nl 1e-9} {tt_0 p nl 1e-9}} {
        catch {weakinv::gm_over_i {*}$arguments} message; set message
    }
} -result {{I must be above 0, got 0} {unknown corner 'tt_27' (fixture has tt_0, tt_85, ff_0, ff_85, ss_0, ss_85)} {nl is an N unit only, there is no p nl}}

test weakinv-corner-temp "a corner's temperature from its name; a name without one fails" -body {
    list [weakinv::corner_temp ss_85] [catch {weakinv::corner_temp typical} message] $message
} -result {85 1 {corner 'typical' does not end in its temperature}}

# comparator trips, weak inversion
set nut [expr {1.25 * 0.024}]

test weakinv-trips-weak "rising +n UT ln r_rise, falling -n UT ln r_fall, width between" -body {
    rounded [sized trips-weak 1.25 24m 3 2] 4
} -result {rise_mv 32.9584 fall_mv -20.7944 width_mv 53.7528}

test weakinv-trips-weak-swapped "the ratios swapped swap the trips' sizes" -body {
    rounded [sized trips-weak 1.25 24m 2 3] 4
} -result {rise_mv 20.7944 fall_mv -32.9584 width_mv 53.7528}

test weakinv-trips-weak-one "a ratio of 1 puts its trip at zero, either ratio" -body {
    list [rounded [sized trips-weak 1.25 24m 1 2] 4] [rounded [sized trips-weak 1.25 24m 2 1] 4]
} -result {{rise_mv 0.0000 fall_mv -20.7944 width_mv 20.7944} {rise_mv 20.7944 fall_mv 0.0000 width_mv 20.7944}}

test weakinv-trips-weak-below-one "a ratio below 1 moves its trip across zero, either ratio" -body {
    list [rounded [sized trips-weak 1.25 24m 3 0.5] 4] [rounded [sized trips-weak 1.25 24m 0.5 3] 4]
} -result {{rise_mv 32.9584 fall_mv 20.7944 width_mv 12.1640} {rise_mv -20.7944 fall_mv -32.9584 width_mv 12.1640}}

test weakinv-trips-product-one "r_rise r_fall = 1 has no hysteresis and fails" -body {
    size::run {trips-weak 1.25 24m 2 0.5}
} -returnCodes error -result {no hysteresis: R_RISE*R_FALL = 1 must be above 1}

test weakinv-trips-product-limit "a product just below 1 fails, just above passes" -body {
    list [catch {weakinv::trips_weak 1.25 0.024 0.999 1} message] $message \
        [expr {[dict get [weakinv::trips_weak 1.25 0.024 1.001 1] width_mv] > 0}]
} -result {1 {no hysteresis: R_RISE*R_FALL = 0.999 must be above 1} 1}

test weakinv-trips-zero-ratio "a ratio of 0 fails" -body {
    size::run {trips-weak 1.25 24m 0 3}
} -returnCodes error -result {R_RISE must be above 0, got 0.0}

# gm/I of a unit
test weakinv-gm-over-i-weak "far below I_spec gm/I is 1/(n UT) with the low fit's n" -body {
    set fit [weakinv::gm_over_i tt_0 n nl 1e-15]
    format %.4f [expr {[dict get $fit gm_over_i] * [dict get $fit n] * [weakinv::ut 0]}]
} -result 1.0000

test weakinv-gm-over-i-ic "at I = 2 I_spec gm/I is half the weak-inversion value" -body {
    set spec [dict get [weakinv::gm_over_i tt_0 n nl 1e-9] i_spec]
    set fit [weakinv::gm_over_i tt_0 n nl [expr {2 * $spec}]]
    format %.4f [expr {[dict get $fit gm_over_i] * [dict get $fit n] * [weakinv::ut 0]}]
} -result 0.5000

test weakinv-gm-over-i-rise "the model's V_GS rises by n_fit UT ln 10 from 1 to 10 nA, as the fixture's fit" -body {
    set spec [dict get [weakinv::gm_over_i tt_0 n nl 1e-9] i_spec]
    set n [dict get [weakinv::unit_low tt_0 n nl] n]
    set rise 0.0
    foreach current {1e-9 1e-8} sign {-1 1} {
        set q [expr {(sqrt(1 + 4 * $current / $spec) - 1) / 2}]
        set rise [expr {$rise + $sign * $n * (2 * $q + log($q))}]
    }
    list [format %.4f [expr {$rise / log(10)}]] [dict get [weakinv::unit_fit tt_0 n nl] n]
} -result {1.6460 1.6460}

test weakinv-gm-over-i-op "the sink's and the pair's gm within 0.8 to 1.25 of the OTA's op point at 20 nA, tt_0" -body {
    set sink [expr {19.6e-9 * [dict get [weakinv::gm_over_i tt_0 n nl 19.6e-9] gm_over_i] / 313e-9}]
    set pair [expr {10e-9 * [dict get [weakinv::gm_over_i tt_0 p ml 10e-9] gm_over_i] / 290e-9}]
    list [format %.3f $sink] [format %.3f $pair] [expr {$sink > 0.8 && $sink < 1.25 && $pair > 0.8 && $pair < 1.25}]
} -result {1.033 1.021 1}

test weakinv-gm-over-i-flat "a unit whose decade fit is no steeper than its low fit stays in weak inversion" -body {
    set fit [weakinv::gm_over_i tt_85 p wi 20e-9]
    list [dict get $fit ic] [dict get $fit i_spec] [dict get $fit n]
} -result {0.0 Inf 1.2461}

test weakinv-gm-over-i-limits "a zero current, an unknown corner or a P nl fails" -body {
    lmap arguments {{tt_0 n nl 0} {tt_27 n nl 1e-9} {tt_0 p nl 1e-9}} {
        catch {weakinv::gm_over_i {*}$arguments} message; set message
    }
} -result {{I must be above 0, got 0} {unknown corner 'tt_27' (fixture has tt_0, tt_85, ff_0, ff_85, ss_0, ss_85)} {nl is an N unit only, there is no p nl}}

test weakinv-corner-temp "a corner's temperature from its name; a name without one fails" -body {
    list [weakinv::corner_temp ss_85] [catch {weakinv::corner_temp typical} message] $message
} -result {85 1 {corner 'typical' does not end in its temperature}}

# comparator trips, weak inversion with leaky loads
test weakinv-trips-loads-law "loads without current of their own give the law" -body {
    rounded [sized trips-loads 1.25 24m 3 2 20n 0 0 1.25] 4
} -result {rise_mv 32.9584 fall_mv -20.7944 width_mv 53.7528}

test weakinv-trips-loads "single ml loads at 20 nA, tt_0, against the fold computed apart from weakinv.tcl" -body {
    rounded [sized trips-loads 1.2047 23.5382m 3 2 20n 100.95p 100.95p 1.2383] 2
} -result {rise_mv 22.89 fall_mv -10.72 width_mv 33.61}

test weakinv-trips-loads-swapped "the mirrors swapped swap the trips' sizes, in both orders" -body {
    list [rounded [sized trips-loads 1.25 24m 3 2 20n 50p 100p 1.25] 3] \
        [rounded [sized trips-loads 1.25 24m 2 3 20n 100p 50p 1.25] 3]
} -result {{rise_mv 24.329 fall_mv -14.394 width_mv 38.724} {rise_mv 14.394 fall_mv -24.329 width_mv 38.724}}

test weakinv-trips-loads-order "a leakier load lowers the trip it sets, whichever comes first" -body {
    set a [weakinv::trips_loads 1.25 0.024 3 2 20e-9 10e-12 20e-12 1.25]
    set b [weakinv::trips_loads 1.25 0.024 3 2 20e-9 10e-12 40e-12 1.25]
    set c [weakinv::trips_loads 1.25 0.024 3 2 20e-9 40e-12 20e-12 1.25]
    list [expr {[dict get $b rise_mv] < [dict get $a rise_mv]}] [expr {[dict get $c fall_mv] > [dict get $a fall_mv]}]
} -result {1 1}

test weakinv-trips-loads-below-one "a falling ratio below 1 keeps the falling trip above zero" -body {
    rounded [sized trips-loads 1.2047 23.5382m 3 0.666667 100n 25.2375p 75.7125p 1.2383] 2
} -result {rise_mv 29.92 fall_mv 12.46 width_mv 17.46}

test weakinv-trips-loads-none "loads so leaky that the trips cross leave no hysteresis and fail" -body {
    size::run {trips-loads 1.2461 30.863m 3 2 20n 2.7395n 2.7395n 1.2441}
} -returnCodes error -result {no hysteresis with these loads: the rising trip -21.69 mV is not above the falling trip 49.81 mV}

test weakinv-trips-loads-negative "a negative load current fails" -body {
    size::run {trips-loads 1.25 24m 3 2 20n -1p 0 1.25}
} -returnCodes error -result {I0_RISE must be at least 0, got -1e-12}

# comparator trips from a unit's fits, and from a tail imbalance
test weakinv-trips-units "P ml trip mirrors at tt_0: trips-loads with the case fixture's pair n and the unit's low fit" -body {
    set path [file join $cases units_tt0.fixture]
    set units [weakinv::trips_units tt_0 p ml 5 4 7 8 100e-9 $path]
    set hand [weakinv::trips_loads 1.2047 [weakinv::ut 0] 1.25 0.875 100e-9 [expr {4 * 3.9861e-13}] \
        [expr {8 * 3.9861e-13}] 1.2056]
    list [rounded [dict filter $units key *_mv] 4] [rounded $hand 4]
} -result {{rise_mv 6.2532 fall_mv 3.8425 width_mv 2.4106} {rise_mv 6.2532 fall_mv 3.8425 width_mv 2.4106}}

test weakinv-trips-units-leak "each unit's current at V_GS = 0 is the larger of I0 and id0, in both orders" -body {
    set path [file join $cases units_tt0.fixture]
    # P ml: id0 3.9861e-13 above I0 8.1047e-14; N nl: I0 5.9149e-12 above id0 5.2350e-12
    set p [weakinv::trips_units tt_0 p ml 5 4 7 8 100e-9 $path]
    set n [weakinv::trips_units tt_0 n nl 5 4 7 8 100e-9 $path]
    list [format %.5g [dict get $p held_leak_rise]] [format %.5g [dict get $p held_leak_fall]] \
        [format %.5g [dict get $n held_leak_rise]] [format %.5g [dict get $n held_leak_fall]]
} -result {3.1889e-12 1.5944e-12 4.7319e-11 2.366e-11}

test weakinv-trips-units-swapped "the mirrors swapped swap and negate the trips, in both orders" -body {
    set path [file join $cases units_tt0.fixture]
    list [rounded [dict filter [weakinv::trips_units tt_0 n nl 5 4 7 8 100e-9 $path] key *_mv] 3] \
        [rounded [dict filter [weakinv::trips_units tt_0 n nl 7 8 5 4 100e-9 $path] key *_mv] 3]
} -result {{rise_mv 6.036 fall_mv 4.005 width_mv 2.030} {rise_mv -4.005 fall_mv -6.036 width_mv 2.030}}

test weakinv-trips-units-leaky "ml N loads at ff_85 leave no hysteresis and fail" -body {
    weakinv::trips_units ff_85 n ml 5 4 7 8 100e-9 [file join $cases units_ff85.fixture]
} -returnCodes error -result {no hysteresis with these loads: the rising trip -9.253 mV is not above the falling trip 18.82 mV}

test weakinv-trips-units-count "a count of 0 or of part of a unit fails, 1 passes" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::trips_units tt_0 p ml 5 0 7 8 100e-9 $path} zero] $zero \
        [catch {weakinv::trips_units tt_0 p ml 5 4 7.5 8 100e-9 $path} part] $part \
        [expr {[dict get [weakinv::trips_units tt_0 p ml 2 1 1 1 100e-9 $path] width_mv] > 0}]
} -result {1 {RISE_DIODE must be at least 1, got 0} 1 {FALL_OUT must be a whole number of units, got 7.5} 1}

test weakinv-trips-units-type "a P nl trip unit and an unknown corner fail" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::trips_units tt_0 p nl 5 4 7 8 100e-9 $path} type] $type \
        [catch {weakinv::trips_units ss_85 p ml 5 4 7 8 100e-9 $path} corner] $corner
} -result {1 {nl is an N unit only, there is no p nl} 1 {unknown corner 'ss_85' (fixture has tt_0)}}

test weakinv-trips-units-garbled "a garbled current fails at the front end" -body {
    size::run {trips-units tt_0 p ml 5 4 7 8 100nA}
} -returnCodes error -result {trips-units: IB: not a number: '100nA'}

test weakinv-trips-imbalance "10 and 2.5 nA of imbalance on 100 nA at tt_0: the law with the currents' ratios" -body {
    set out [weakinv::trips_imbalance tt_0 100e-9 10e-9 2.5e-9 [file join $cases units_tt0.fixture]]
    set hand [weakinv::trips_weak 1.2047 [weakinv::ut 0] [expr {112.5 / 87.5}] [expr {92.5 / 107.5}]]
    list [rounded [dict filter $out key *_mv] 4] [rounded $hand 4] [format %.5f [dict get $out r_rise]] \
        [format %.5f [dict get $out r_fall]]
} -result {{rise_mv 7.1264 fall_mv 4.2615 width_mv 2.8649} {rise_mv 7.1264 fall_mv 4.2615 width_mv 2.8649} 1.28571 0.86047}

test weakinv-trips-imbalance-steered "no steered current is no hysteresis and fails; a little passes" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::trips_imbalance tt_0 100e-9 10e-9 0 $path} message] $message \
        [expr {[dict get [weakinv::trips_imbalance tt_0 100e-9 10e-9 1e-12 $path] width_mv] > 0}]
} -result {1 {I_STEERED must be above 0, got 0} 1}

test weakinv-trips-imbalance-limit "an imbalance just below the tail passes, at the tail fails" -body {
    set path [file join $cases units_tt0.fixture]
    list [expr {[dict get [weakinv::trips_imbalance tt_0 100e-9 97.4e-9 2.5e-9 $path] rise_mv] > 0}] \
        [catch {weakinv::trips_imbalance tt_0 100e-9 97.5e-9 2.5e-9 $path} message] $message
} -result {1 1 {I_FIXED + I_STEERED (1e-07 A) must be below IB (1e-07 A)}}

test weakinv-trips-imbalance-order "the fixed current moves both trips, the steered one the width, each way" -body {
    set path [file join $cases units_tt0.fixture]
    set a [weakinv::trips_imbalance tt_0 100e-9 10e-9 2.5e-9 $path]
    set more_fixed [weakinv::trips_imbalance tt_0 100e-9 12e-9 2.5e-9 $path]
    set more_steered [weakinv::trips_imbalance tt_0 100e-9 10e-9 4e-9 $path]
    list [expr {[dict get $more_fixed rise_mv] > [dict get $a rise_mv]}] \
        [expr {[dict get $more_fixed fall_mv] > [dict get $a fall_mv]}] \
        [expr {[dict get $more_steered width_mv] > [dict get $a width_mv]}] \
        [expr {[dict get $more_steered fall_mv] < [dict get $a fall_mv]}]
} -result {1 1 1 1}

test weakinv-trips-imbalance-garbled "a missing argument fails at the front end" -body {
    size::run {trips-imbalance tt_0 100n 10n}
} -returnCodes error -result {trips-imbalance takes 4 arguments (CORNER IB I_FIXED I_STEERED), got 3}

# The trip plans against benches/study_trip_plan.spice at 3173464 (plain ngspice-45, mos_tt and a
# copy at mos_ff; doc/studies/trip_plan.md): simulated rise, fall in mV. Each trip must lie within
# 0.75 to 1.33 of the committed fixture's figure with its sign and the width within 0.7 to 1.43, so
# a factor of 2 or the trips exchanged (which negates the width) fails.
proc trip_misfits {name simulated figures} {
    set out {}
    foreach {corner rise fall} $simulated {
        set hand [{*}$figures $corner]
        set width [expr {$rise - $fall}]
        foreach {what value lower upper} [list rise $rise 0.75 1.33 fall $fall 0.75 1.33 width $width 0.7 1.43] {
            set ratio [expr {$value / [dict get $hand ${what}_mv]}]
            if {!($ratio >= $lower && $ratio <= $upper)} {
                lappend out [format "%s %s %s %.3f" $name $corner $what $ratio]
            }
        }
    }
    return $out
}

test weakinv-trip-plan-simulated "trips-units (P ml latch) and trips-imbalance against the stand-in at three corners" -body {
    concat [trip_misfits cc {tt_0 6.18795 3.95286 tt_85 8.26861 5.65307 ff_85 7.96874 6.05352} \
            {apply {corner {weakinv::trips_units $corner p ml 5 4 7 8 100e-9}}}] \
        [trip_misfits cb {tt_0 7.40276 4.51779 tt_85 9.88165 6.01807 ff_85 9.88257 6.03791} \
            {apply {corner {weakinv::trips_imbalance $corner 100e-9 10e-9 2.5e-9}}}]
} -result {}

test weakinv-trip-plan-simulated-vl "trips-units (N vl latch) against the stand-in at three corners" -body {
    trip_misfits ca {tt_0 5.52944 4.77271 tt_85 6.72985 6.59317 ff_85 6.75461 6.75432} \
        {apply {corner {weakinv::trips_units $corner n vl 5 4 7 8 150e-9}}}
} -result {}

test weakinv-trip-plan-misfit "a trip off by 2 and trips exchanged are caught" -body {
    set figures {apply {corner {weakinv::trips_imbalance $corner 100e-9 10e-9 2.5e-9}}}
    list [trip_misfits double {tt_0 14.80552 9.03558} $figures] [trip_misfits swapped {tt_0 4.51779 7.40276} $figures]
} -result {{{double tt_0 rise 2.078} {double tt_0 fall 2.120} {double tt_0 width 2.014}} {{swapped tt_0 rise 0.634} {swapped tt_0 fall 1.737} {swapped tt_0 width -1.007}}}

# comparator trips, strong inversion
test weakinv-trips-strong "sqrt(2 I_B/beta) (sqrt(r) - 1)/sqrt(1 + r): 200 mV at r = 4, beta 200 uA/V2, 20 uA" -body {
    rounded [sized trips-strong 200u 20u 4 4] 4
} -result {rise_mv 200.0000 fall_mv -200.0000 width_mv 400.0000}

test weakinv-trips-strong-swapped "rising and falling swapped, in both orders, with a ratio of 1" -body {
    list [rounded [sized trips-strong 200u 20u 4 1] 4] [rounded [sized trips-strong 200u 20u 1 4] 4]
} -result {{rise_mv 200.0000 fall_mv 0.0000 width_mv 200.0000} {rise_mv 0.0000 fall_mv -200.0000 width_mv 200.0000}}

test weakinv-trips-strong-below-one "a falling ratio below 1 puts the falling trip above zero" -body {
    rounded [sized trips-strong 200u 20u 4 0.5625] 3
} -result {rise_mv 200.000 fall_mv 89.443 width_mv 110.557}

test weakinv-trips-strong-no-hysteresis "r_rise r_fall = 1 fails in strong inversion too" -body {
    size::run {trips-strong 200u 20u 4 0.25}
} -returnCodes error -result {no hysteresis: R_RISE*R_FALL = 1 must be above 1}

# the front end's own checks, once
test weakinv-run-missing "a missing argument fails" -body {
    size::run {gm-pair 20n 1.2}
} -returnCodes error -result {gm-pair takes 3 arguments (IB N UT), got 2}

test weakinv-run-garbled "a garbled argument fails" -body {
    size::run {cap 5k 100nS 1p}
} -returnCodes error -result {cap: GM: not a number: '100nS'}

# the n and I0 fixture
test weakinv-fixture "the committed fixture holds the six corners, each with every unit of each type in both fits" -body {
    set tables [weakinv::read_tables]
    set out {}
    foreach table {fits low} {
        set fits [dict get $tables $table]
        lappend out [lsort [dict keys $fits]] [lsort [dict keys [dict get $fits ss_85 n]]] \
            [lsort [dict keys [dict get $fits ss_85 p]]]
    }
    set out
} -result {{ff_0 ff_85 ss_0 ss_85 tt_0 tt_85} {cn lg ml nl vl wi} {cp ml pl wi} {ff_0 ff_85 ss_0 ss_85 tt_0 tt_85} {cn lg ml nl vl wi} {cp ml pl wi}}

test weakinv-fixture-values "n of every fit between 1.1 and 1.4, i0 positive" -body {
    set out {}
    dict for {corner by_type} [weakinv::read_fixture] {
        dict for {type by_unit} $by_type {
            dict for {unit fit} $by_unit {
                set n [dict get $fit n]
                if {$n < 1.1 || $n > 1.4 || [dict get $fit i0] <= 0} { lappend out "$corner $type $unit" }
            }
        }
    }
    set out
} -result {}

test weakinv-fixture-low-values "n of every low-range fit between 1.1 and 1.4, i0 and id0 positive" -body {
    set out {}
    dict for {corner by_type} [dict get [weakinv::read_tables] low] {
        dict for {type by_unit} $by_type {
            dict for {unit fit} $by_unit {
                set n [dict get $fit n]
                if {$n < 1.1 || $n > 1.4 || [dict get $fit i0] <= 0 || [dict get $fit id0] <= 0} {
                    lappend out "$corner $type $unit"
                }
            }
        }
    }
    set out
} -result {}

test weakinv-fixture-nl-leak "the committed nl unit's current at V_GS = 0, ff_85, is the kit's 0.38 nA" -body {
    format %.2f [expr {1e9 * [dict get [weakinv::unit_low ff_85 n nl] id0]}]
} -result 0.38

test weakinv-unit-fit "one unit's fit from a fixture" -body {
    weakinv::unit_fit tt_0 p wi [file join $cases units_tt0.fixture]
} -result {n 1.2047 i0 1.1248e-12 err_pct 0.21}

test weakinv-unit-fit-nl "the nl unit's two fits and its current at V_GS = 0" -body {
    set path [file join $cases units_tt0.fixture]
    list [weakinv::unit_fit tt_0 n nl $path] [weakinv::unit_low tt_0 n nl $path]
} -result {{n 1.6460 i0 2.1088e-11 err_pct 9.19} {n 1.2606 i0 5.9149e-12 err_pct 2.05 id0 5.2350e-12}}

test weakinv-fixture-n-one "n of exactly 1 is read" -body {
    dict get [weakinv::unit_fit tt_0 p wi [file join $cases units_n_one.fixture]] n
} -result 1.0000

test weakinv-fixture-missing "a missing fixture fails" -body {
    weakinv::read_fixture [file join $cases units_absent.fixture]
} -returnCodes error -match glob -result {no fixture at */units_absent.fixture}

test weakinv-fixture-garbled "a garbled number fails, naming the line" -body {
    weakinv::read_fixture [file join $cases units_garbled.fixture]
} -returnCodes error -match glob -result {*units_garbled.fixture:8: not CORNER TYPE UNIT N I0 ERR_PCT: 'tt_0   p wi 1.2O47 1.1248e-12 0.21'}

test weakinv-fixture-low-garbled "a garbled id0 in the low-range block fails, naming the line" -body {
    weakinv::read_fixture [file join $cases units_low_garbled.fixture]
} -returnCodes error -match glob -result {*units_low_garbled.fixture:13: not low CORNER TYPE UNIT N I0 ERR_PCT ID0: 'low tt_0   n nl 1.2606 5.9149e-12 2.05 5.235Oe-12'}

test weakinv-fixture-short "a line one field short fails" -body {
    weakinv::read_fixture [file join $cases units_short.fixture]
} -returnCodes error -match glob -result {*units_short.fixture:4: not CORNER TYPE UNIT*}

test weakinv-fixture-low-short "a low-range line without its id0 fails" -body {
    weakinv::read_fixture [file join $cases units_low_short.fixture]
} -returnCodes error -match glob -result {*units_low_short.fixture:13: not low CORNER TYPE UNIT N I0 ERR_PCT ID0:*}

test weakinv-fixture-id0-zero "an id0 of 0 fails" -body {
    weakinv::read_fixture [file join $cases units_id0_zero.fixture]
} -returnCodes error -match glob -result {*units_id0_zero.fixture:13: not low CORNER*}

test weakinv-fixture-n-below-one "n just below 1 fails" -body {
    weakinv::read_fixture [file join $cases units_n_below_one.fixture]
} -returnCodes error -match glob -result {*units_n_below_one.fixture:7: not CORNER*}

test weakinv-fixture-nokit "a fixture of another kit fails" -body {
    weakinv::read_fixture [file join $cases units_nokit.fixture]
} -returnCodes error -match glob -result {*units_nokit.fixture: fixture of kit 'nokit', not ihp-sg13g2}

test weakinv-fixture-incomplete "a corner without one of its units fails" -body {
    weakinv::read_fixture [file join $cases units_incomplete.fixture]
} -returnCodes error -match glob -result {*units_incomplete.fixture: corner tt_0 has no p ml line}

test weakinv-fixture-no-nl "a corner without its nl line, in either fit, fails" -body {
    lmap name {units_nonl.fixture units_nonl_low.fixture} {
        catch {weakinv::read_fixture [file join $::cases $name]} message
        regsub {^.*/} $message {}
    }
} -result {{units_nonl.fixture: corner tt_0 has no n nl line} {units_nonl_low.fixture: corner tt_0 has no low n nl line}}

test weakinv-fixture-no-low "a fixture without the low-range block fails" -body {
    weakinv::read_fixture [file join $cases units_nolow.fixture]
} -returnCodes error -match glob -result {*units_nolow.fixture: no low-range lines (low CORNER TYPE UNIT N I0 ERR_PCT ID0)}

test weakinv-fixture-p-nl "a line for a P nl unit fails" -body {
    weakinv::read_fixture [file join $cases units_pnl.fixture]
} -returnCodes error -match glob -result {*units_pnl.fixture:10: nl is an N unit only, no p nl: 'tt_0   p nl 1.3000 1.0000e-14 1.00'}

test weakinv-fixture-twice "a line given twice fails" -body {
    weakinv::read_fixture [file join $cases units_twice.fixture]
} -returnCodes error -match glob -result {*units_twice.fixture:10: tt_0 p wi given twice}

test weakinv-fixture-unknown-corner "an unknown corner fails" -body {
    weakinv::unit_fit tt_85 p wi [file join $cases units_tt0.fixture]
} -returnCodes error -result {unknown corner 'tt_85' (fixture has tt_0)}

test weakinv-fixture-unknown-unit "an unknown unit or device type fails" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::unit_fit tt_0 p xl $path} unit] $unit [catch {weakinv::unit_fit tt_0 q wi $path} type] $type
} -result {1 {unknown unit 'xl' (wi, ml, nl, cn, cp, lg, pl or vl)} 1 {unknown device type 'q' (n or p)}}

test weakinv-fixture-unit-p-nl "asking for a P nl unit fails in both fits" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::unit_fit tt_0 p nl $path} fit] $fit [catch {weakinv::unit_low tt_0 p nl $path} low] $low
} -result {1 {nl is an N unit only, there is no p nl} 1 {nl is an N unit only, there is no p nl}}

test weakinv-unit-types "a P cn and an N cp are refused, each naming its unit's type" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::unit_fit tt_0 p cn $path} p_cn] $p_cn [catch {weakinv::unit_fit tt_0 n cp $path} n_cp] $n_cp
} -result {1 {cn is an N unit only, there is no p cn} 1 {cp is a P unit only, there is no n cp}}

test weakinv-unit-type-lg "a P lg is refused in both fits, and the N lg reads" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::unit_fit tt_0 p lg $path} fit] $fit [catch {weakinv::unit_low tt_0 p lg $path} low] $low \
        [weakinv::unit_fit tt_0 n lg $path]
} -result {1 {lg is an N unit only, there is no p lg} 1 {lg is an N unit only, there is no p lg} {n 1.2264 i0 3.8813e-09 err_pct 0.10}}

test weakinv-unit-type-pl "an N pl is refused in both fits, and the P pl reads" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::unit_fit tt_0 n pl $path} fit] $fit [catch {weakinv::unit_low tt_0 n pl $path} low] $low \
        [weakinv::unit_low tt_0 p pl $path]
} -result {1 {pl is a P unit only, there is no n pl} 1 {pl is a P unit only, there is no n pl} {n 1.3592 i0 1.6980e-14 err_pct 5.38 id0 3.4837e-14}}
test weakinv-unit-type-vl "a P vl is refused in both fits, and the N vl reads its low fit and id0" -body {
    set path [file join $cases units_tt0.fixture]
    list [catch {weakinv::unit_fit tt_0 p vl $path} fit] $fit [catch {weakinv::unit_low tt_0 p vl $path} low] $low \
        [weakinv::unit_low tt_0 n vl $path]
} -result {1 {vl is an N unit only, there is no p vl} 1 {vl is an N unit only, there is no p vl} {n 1.4108 i0 4.2320e-12 err_pct 5.82 id0 2.4946e-12}}

test weakinv-units-table "the known units, their types and sizes are those of lib/units.tcl" -body {
    namespace eval ::tiles {}
    source [file join $here .. lib units.tcl]
    set table {}
    dict for {unit spec} $tiles::units {
        lappend table $unit [expr {[dict exists $spec types] ? [dict get $spec types] : {n p}}]
    }
    set ours {}
    foreach unit $weakinv::units {
        lappend ours $unit [dict get $weakinv::unit_types $unit]
    }
    set sizes {}
    dict for {unit spec} $tiles::units {
        lappend sizes $unit [list [dict get $spec w] [dict get $spec l]]
    }
    list [expr {$table eq $ours}] [expr {$sizes eq $weakinv::unit_sizes}]
} -result {1 1}

# the 20-times floor
test weakinv-floor "20 times the nl unit's current at V_GS = 0, ff_85" -body {
    lassign [weakinv::unit_floor n nl [file join $cases units_ff85.fixture]] leak_name leak floor_name floor
    list $leak_name [format %.5g $leak] $floor_name [format %.5g $floor]
} -result {ileak_ff85 3.7987e-10 floor_20x 7.5974e-09}

test weakinv-floor-measured "the floor follows the simulated id0, not the fitted i0" -body {
    set path [file join $cases units_ff85.fixture]
    expr {[dict get [weakinv::unit_floor n wi $path] floor_20x] == 20 * 1.2232e-07}
} -result 1

test weakinv-floor-no-corner "a fixture without ff_85 fails" -body {
    weakinv::unit_floor n nl [file join $cases units_tt0.fixture]
} -returnCodes error -result {unknown corner 'ff_85' (fixture has tt_0)}

test weakinv-floor-p-nl "the floor of a P nl unit fails, through the command line too" -body {
    set status [catch {exec tclsh [file join $here .. sizing size.tcl] unit-floor p nl} out]
    list $status $out
} -result {1 {size: nl is an N unit only, there is no p nl}}

test weakinv-floor-command "the command prints the committed nl floor" -body {
    set out [sized unit-floor n nl]
    list [format %.2f [expr {1e9 * [dict get $out ileak_ff85]}]] [format %.2f [expr {1e9 * [dict get $out floor_20x]}]]
} -result {0.38 7.60}

test weakinv-floor-check-limit "a current just below the floor fails, at and just above it passes" -body {
    set path [file join $cases units_ff85.fixture]
    set floor [dict get [weakinv::unit_floor n nl $path] floor_20x]
    list [catch {weakinv::unit_floor_check n nl [expr {$floor * (1 - 1e-9)}] $path} below] \
        [format %.6f [dict get [weakinv::unit_floor_check n nl $floor $path] ratio_ff85]] \
        [expr {[dict get [weakinv::unit_floor_check n nl [expr {$floor * (1 + 1e-9)}] $path] margin] > 0}] \
        $below
} -result {1 20.000000 1 {7.597e-09 A is below the floor of n nl, 7.597e-09 A (20 times its 3.799e-10 A at V_GS = 0, ff_85)}}

test weakinv-floor-check-units "the floor is each unit's own: 8 nA meets nl's and fails ml's" -body {
    set path [file join $cases units_ff85.fixture]
    list [catch {weakinv::unit_floor_check n nl 8e-9 $path}] [catch {weakinv::unit_floor_check n ml 8e-9 $path}]
} -result {0 1}

test weakinv-floor-check-zero "a zero current fails" -body {
    weakinv::unit_floor_check n nl 0 [file join $cases units_ff85.fixture]
} -returnCodes error -result {I must be above 0, got 0}

# the fit behind the fixture
# An exponential of n = 1.25 and i0 = 2 pA, a leakage floor below 1 nA and a bend above 10 nA,
# which the fit must leave out.
proc synthetic_sweep {} {
    set ut 0.025
    set volts {}
    set currents {}
    for {set k -300} {$k <= 600} {incr k} {
        set v [expr {$k * 1e-3}]
        set i [expr {2e-12 * exp($v / (1.25 * $ut))}]
        if {$i < 0.8e-9} { set i [expr {$i + 1e-10}] }
        if {$i > 1.2e-8} { set i [expr {$i * ($i/1.2e-8)**-0.3}] }
        lappend volts $v
        lappend currents $i
    }
    return [list $volts $currents]
}

test fit-units-exponential "the fit returns n and i0 of an exponential and leaves out the ends" -body {
    lassign [synthetic_sweep] volts currents
    set fit [fit_units::fit $volts $currents 0.025]
    list [format %.6f [dict get $fit n]] [format %.6g [dict get $fit i0]] \
        [expr {[dict get $fit err_pct] < 1e-6}] [dict get $fit points]
} -result {1.250000 2e-12 1 72}

test fit-units-range-ends "points at exactly 1 and 10 nA are in the range, points just past are not" -body {
    set ut 0.025
    set volts {0 1 2 3 4 5 6 7 8 9 10 11}
    set currents {0.999e-9 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9 10.001e-9}
    dict get [fit_units::fit $volts $currents $ut] points
} -result 10

test fit-units-too-few "nine points in range fail, ten pass" -body {
    set volts {}
    set currents {}
    for {set k 0} {$k < 9} {incr k} {
        lappend volts [expr {0.01 * $k}]
        lappend currents [expr {1e-9 * exp(0.25 * $k)}]
    }
    set nine [catch {fit_units::fit $volts $currents 0.025} message]
    lappend volts 0.09
    lappend currents [expr {1e-9 * exp(0.25 * 9)}]
    list $nine $message [dict get [fit_units::fit $volts $currents 0.025] points]
} -result {1 {9 points between 1 and 10 nA, need 10} 10}

test fit-units-falling "a current that falls with V_GS fails" -body {
    set volts {}
    set currents {}
    for {set k 0} {$k < 20} {incr k} {
        lappend volts [expr {0.01 * $k}]
        lappend currents [expr {9e-9 * exp(-0.1 * $k)}]
    }
    fit_units::fit $volts $currents 0.025
} -returnCodes error -result {current does not rise with V_GS between 1 and 10 nA}

test fit-units-sweep "a sweep file reads as rows of eleven numbers" -body {
    set rows [fit_units::read_sweep [file join $cases units_sweep.dat]]
    list [llength $rows] [lindex $rows 1]
} -result {3 {1.1e-01 1.4e-09 2.8e-10 1.4e-11 2.8e-10 1.4e-09 2.8e-11 4.2e-12 5.6e-13 5.6e-13 5.6e-13}}

test fit-units-sweep-bad "a missing, garbled, short or misnamed sweep fails" -body {
    lmap name {units_absent.dat units_sweep_garbled.dat units_sweep_short.dat units_sweep_header.dat} {
        catch {fit_units::read_sweep [file join $cases $name]} message
        regsub {^.*/} $message {} 
    }
} -result {units_absent.dat {units_sweep_garbled.dat:3: not a number: '2.8e-1O'} {units_sweep_short.dat:3: 8 fields, not 11} {units_sweep_header.dat: header 'v-sweep n_wi n_ml n_nl n_cn n_lg n_vl p_wi q_ml p_cp p_pl' is not v-sweep n_wi n_ml n_nl n_cn n_lg n_vl p_wi p_ml p_cp p_pl}}

test fit-units-low-range-ends "over 0.1 to 1 nA, points at exactly the ends are in, points just past are not" -body {
    set volts {0 1 2 3 4 5 6 7 8 9 10 11}
    set currents {0.0999e-9 0.1e-9 0.2e-9 0.3e-9 0.4e-9 0.5e-9 0.6e-9 0.7e-9 0.8e-9 0.9e-9 1e-9 1.0001e-9}
    dict get [fit_units::fit $volts $currents 0.025 {*}$fit_units::low_range] points
} -result 10

test fit-units-low-too-few "a unit with too few points below 1 nA fails, naming the range" -body {
    fit_units::fit {0 0.01 0.02} {0.2e-9 0.4e-9 0.8e-9} 0.025 {*}$fit_units::low_range
} -returnCodes error -result {3 points between 0.1 and 1 nA, need 10}

test fit-units-zero "the current at the point nearest V_GS = 0, the nearer first or last" -body {
    list [fit_units::at_zero {-0.001 -0.0004 0.0002 0.001} {1 2 3 4}] \
        [fit_units::at_zero {-0.001 -0.0002 0.0004 0.001} {1 2 3 4}]
} -result {3 2}

test fit-units-zero-limit "a nearest point at 0.5 mV is taken, one just past fails" -body {
    list [fit_units::at_zero {-0.1 0.0005 0.1} {1 2 3}] \
        [catch {fit_units::at_zero {-0.1 0.000501 0.1} {1 2 3}} message] $message
} -result {2 1 {no point within 0.5 mV of V_GS = 0}}

test fit-units-zero-empty "an empty sweep fails" -body {
    fit_units::at_zero {} {}
} -returnCodes error -result {no point within 0.5 mV of V_GS = 0}

cleanupTests
