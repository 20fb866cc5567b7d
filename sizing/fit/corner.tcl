# Shared by the fixture generators: one corner's copy of a deck in its own run folder.

namespace eval fit {}

# Writes DECK (a path) into RUNDIR with its mos_tt and .temp 0 lines set to PROCESS and TEMP,
# and copies the kit's .spiceinit and each of EXTRA there. The deck must hold each line once.
proc fit::corner_deck {deck process temp rundir {extra {}}} {
    global env
    set f [open $deck]
    set text [read $f]
    close $f
    foreach {pattern replacement} [list \
            {\n\.lib cornerMOSlv\.lib mos_tt\n} "\n.lib cornerMOSlv.lib mos_$process\n" \
            {\n\.temp 0\n} "\n.temp $temp\n"] {
        if {[regsub -all $pattern $text $replacement text] != 1} {
            error "$deck: no single line matching '$pattern'"
        }
    }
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
