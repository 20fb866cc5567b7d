# A part whose rows fail on a missing fixture
namespace eval budget::broken {}
proc budget::broken::rows {} {
    error "no fixture at sizing/absent.fixture"
}
