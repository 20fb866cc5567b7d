# A part whose rows carry a word for a figure
namespace eval budget::garbled {}
proc budget::garbled::rows {} {
    list [list garbled {first a} tt_0 high 2.0 1.0 V "case"]
}
