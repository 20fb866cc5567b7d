# A part with one row 1 mV short
namespace eval budget::short {}
proc budget::short::rows {{count 3}} {
    list [list short {first a} ss_0 4.0 5.0 1.0 mV "case"] \
        [list short {first b} ss_85 5.001 5.0 -0.001 mV "case"]
}
