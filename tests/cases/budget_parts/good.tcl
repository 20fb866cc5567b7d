# A part whose every row is met
namespace eval budget::good {}
proc budget::good::rows {vref} {
    list [list good {first a} tt_0 1.0 2.0 1.0 V "vref $vref"] \
        [list good {second b} tt_0 1.0 1.5 0.5 V "units.fixture"]
}
