# Runs tests/draw.test inside Magic (the kit's rc file): `make test` calls it via tests/run.sh.
set argv {}
set argc 0
package require tcltest 2
namespace import tcltest::*
if {[catch {
    source [file join [file dirname [file normalize [info script]]] draw.test]
} err]} {
    puts "draw.tcl: $err"
    puts "all.tcl:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
    puts "==== draw.tcl FAILED"
}
exit 0
