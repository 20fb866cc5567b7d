# Runs a tcltest file inside Magic (the kit's rc file), tests/draw.test unless another is
# named after this script: `make test` calls it via tests/run.sh for draw.test, dummies.test,
# rings.test and latchup.test.
set script [file normalize [info script]]
set at [lsearch -exact [lmap a $argv {file normalize $a}] $script]
set suite [expr {$at >= 0 && $at + 1 < [llength $argv] ? [lindex $argv $at+1] : "draw.test"}]
set argv {}
set argc 0
package require tcltest 2
namespace import tcltest::*
if {[catch {
    source [file join [file dirname $script] $suite]
} err]} {
    puts "draw.tcl: $suite: $err"
    puts "all.tcl:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
    puts "==== draw.tcl FAILED"
}
exit 0
