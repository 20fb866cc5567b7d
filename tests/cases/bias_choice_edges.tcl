# A choice for tests/bias.test: each current 0.1 % either side of 10 % from one unit of 13.25 nA
namespace eval budget::choice {
    variable entries {
        ib_above 1.203451e-08 A {supply closes}
        ib_inside_above 1.205641e-08 A {supply closes}
        ib_below 1.473860e-08 A {supply closes}
        ib_inside_below 1.470588e-08 A {supply closes}
    }
}
