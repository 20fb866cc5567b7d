# tcltest driver for the suites that need only tclsh (placement, netlists); the Magic suites run via tests/draw.tcl.
package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -file {*.test} -notfile {draw.test dummies.test rings.test latchup.test} -singleproc 1
runAllTests
