# Shared by the fixture generators: ngspice's environment, one corner's copy of a deck, and
# the rows of signoff's values.csv.

namespace eval fit {}

# TEXT, a deck, with its mos_tt and .temp 0 lines set to PROCESS and TEMP and each further
# PATTERN REPLACEMENT of EDITS applied. Each pattern must match exactly once; NAME names the
# deck in the error.
proc fit::corner_text {name text process temp {edits {}}} {
    foreach {pattern replacement} [list \
            {\n\.lib cornerMOSlv\.lib mos_tt\n} "\n.lib cornerMOSlv.lib mos_$process\n" \
            {\n\.temp 0\n} "\n.temp $temp\n" {*}$edits] {
        if {[regsub -all $pattern $text $replacement text] != 1} {
            error "$name: no single line matching '$pattern'"
        }
    }
    return $text
}

# Writes DECK (a path) into RUNDIR as fit::corner_text sets it, and copies the kit's
# .spiceinit and each of EXTRA there.
proc fit::corner_deck {deck process temp rundir {extra {}} {edits {}}} {
    global env
    set f [open $deck]
    set text [corner_text $deck [read $f] $process $temp $edits]
    close $f
    file delete -force $rundir
    file mkdir $rundir
    set f [open [file join $rundir [file tail $deck]] w]
    puts -nonewline $f $text
    close $f
    foreach path $extra {
        file copy $path $rundir
    }
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $rundir
}

# The kit's .spiceinit loads the PSP model through PDK_ROOT and PDK, and ngspice runs on one
# thread. Returns ngspice's version, for the fixture's header.
proc fit::ngspice_environment {} {
    global env
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    return [lindex [regexp -inline {ngspice-\S+} [exec sh -c {ngspice -v 2>&1}]] 0]
}

# The lines of signoff's spec/values.csv after its header. A missing file or another header
# fails.
proc fit::values_lines {path} {
    if {![file readable $path]} {
        error "no values at $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    return [lrange $lines 1 end]
}
