# The budget tests' design of ota_wr_s1 alone, sourced by the budget_*.test files after
# sizing/size.tcl. The case fixtures hold ota_wr_s1's lines only, so the parts run on a design
# whose six instances are all that cell, at the biases it was first sized for (the gainamps at
# 20 nA, the integrators at 5 nA). The committed design runs on the committed fixtures in
# budget_report.test and in the tests marked "committed", inside with_committed.
set committed_otas $budget::design::otas
set committed_fixed_bias $budget::design::fixed_bias
set committed_vref_spread $budget::design::vref_spread
set budget::design::otas [dict map {name wiring} $committed_otas { dict set wiring cell ota_wr_s1 }]
set budget::design::fixed_bias {gainamp_g 20e-9 gainamp_1 20e-9 int1 5e-9 int2 5e-9}

# Run SCRIPT in the caller on the committed design, and go back to the s1 design after it
proc with_committed {script} {
    set saved [list $budget::design::otas $budget::design::fixed_bias $budget::design::vref_spread]
    set budget::design::otas $::committed_otas
    set budget::design::fixed_bias $::committed_fixed_bias
    set budget::design::vref_spread $::committed_vref_spread
    set code [catch {uplevel 1 $script} result options]
    lassign $saved budget::design::otas budget::design::fixed_bias budget::design::vref_spread
    return -options $options $result
}
