# CI cost commands of sizing/budget/ci.tcl

source [file join [file dirname [file normalize [info script]]] budget ci.tcl]

size::command budget-ci {INSTANCES} budget::ci::command_budget
size::command budget-ci-check {INSTANCES} budget::ci::command_check
size::command budget-ci-search {INSTANCES PERIODS_A_STEP} budget::ci::command_search
size::command budget-ci-otas {} budget::ci::command_otas
