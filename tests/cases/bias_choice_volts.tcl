# A choice for tests/bias.test that gives a bias current in volts
namespace eval budget::choice {
    variable entries {
        ib_a 1e-08 V {supply closes}
    }
}
