# A choice for tests/bias.test whose current is garbled
namespace eval budget::choice {
    variable entries {
        ib_a 1O-09 A {supply closes}
    }
}
