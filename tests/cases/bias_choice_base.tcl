# A choice for tests/bias.test: two OTA currents besides a voltage
namespace eval budget::choice {
    variable entries {
        vref 0.4 V {swings closes}
        ib_a 1e-08 A {supply closes}
        is_a 1.325e-08 A {supply closes}
    }
}
