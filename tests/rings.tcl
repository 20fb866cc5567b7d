# Runs tests/rings.test inside Magic (the kit's rc file): `make test` calls it via tests/run.sh.
set argv {}
set argc 0
package require tcltest 2
namespace import tcltest::*
if {[catch {
    source [file join [file dirname [file normalize [info script]]] rings.test]
} err]} {
    puts "rings.tcl: $err"
    puts "rings.tcl:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
    puts "==== rings.tcl FAILED"
}
exit 0
