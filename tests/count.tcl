# Counts one tcltest log for tests/run.sh: tclsh tests/count.tcl LOG MISSES
# Prints a line per failed case (FAIL NAME, or MISS NAME where tests/misses lists it) and
# last `counted P F M` (passed, failed, missed). Exits 1, printing why, on a log it cannot
# read: a missing file, no summary line or more than one, or failure lines that disagree
# with the summary's count.
#   tclsh tests/count.tcl --stale MISSES NAME ...   prints each case that MISSES lists but that
#   is not among the NAMEs that missed in this run (it passes now: it must leave the list).

# Names listed in a misses file (first word of each line; # comments and blank lines skipped).
proc read_misses {misses_file} {
    set misses {}
    if {[file readable $misses_file]} {
        set f [open $misses_file]
        foreach line [split [read $f] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} { continue }
            lappend misses [lindex [split $line] 0]
        }
        close $f
    }
    return $misses
}

proc stale_misses {misses_file seen} {
    set out {}
    foreach t [read_misses $misses_file] { if {$t ni $seen} { lappend out $t } }
    return $out
}

proc count_log {log misses_file} {
    if {![file readable $log]} { error "no log $log" }
    set f [open $log]; set text [read $f]; close $f
    set misses [read_misses $misses_file]
    set sums [regexp -all -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text]
    if {[llength $sums] != 5} {
        error "[expr {[llength $sums] / 5}] tcltest summary lines in $log, expected 1"
    }
    lassign $sums - total passed skipped nfail
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    set out {}
    set failed 0; set missed 0; set n 0
    foreach {- name} $names {
        incr n
        if {$name in $misses} { lappend out "MISS $name"; incr missed } else { lappend out "FAIL $name"; incr failed }
    }
    if {$n != $nfail} { error "summary says $nfail failed, $n failure lines in $log" }
    if {$passed + $skipped + $nfail != $total} { error "summary of $log does not add up: $total != $passed + $skipped + $nfail" }
    lappend out "counted $passed $failed $missed"
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq "count.tcl"} {
    if {[lindex $argv 0] eq "--stale" && [llength $argv] >= 2} {
        foreach t [stale_misses [lindex $argv 1] [lrange $argv 2 end]] { puts $t }
        exit 0
    }
    if {[llength $argv] != 2} { puts "usage: tclsh tests/count.tcl LOG MISSES"; exit 1 }
    if {[catch {count_log {*}$argv} r]} { puts "count: $r"; exit 1 }
    puts $r
}
