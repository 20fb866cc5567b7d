# A part whose rows ask for an argument that the design file does not hold
namespace eval budget::needs {}
proc budget::needs::rows {trip} {
    list [list needs {first a} tt_0 1.0 2.0 1.0 V "case"]
}
