# Layout check: a dummy at both ends of every tiled row, a dummy ring round every capacitor array.

namespace eval dummies {
    variable mag_dir build/mag
    variable work_dir build/checks/dummies
    variable BREAK 1.5   ;# a row or an array ends where the next unit lies over 1.5 pitches away
    variable flat_count 0
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable cap_models {cap_cmim cap_rfcmim}
}

# The .mag file of an argument: a path when it ends in .mag, else a cell of mag_dir.
proc dummies::resolve {arg} {
    variable mag_dir
    if {[file extension $arg] eq ".mag"} {
        if {![file isfile $arg]} {
            error "cannot read: no file $arg"
        }
        return [file normalize $arg]
    }
    set path [file join $mag_dir $arg.mag]
    if {![file isfile $path]} {
        error "cannot read: unknown cell (no $path)"
    }
    return [file normalize $path]
}

# Read a .mag file and the files of the cells it uses, and stop on anything Magic would
# skip with only a message: a wrong kit, an unknown layer, a line it cannot parse, a
# truncated file or a used cell with no file.
proc dummies::read_mag {path {seen {}}} {
    if {[dict exists $seen $path]} {
        return $seen
    }
    dict set seen $path 1
    set name [file rootname [file tail $path]]
    if {[catch {open $path} f]} {
        error "cannot read $name: $f"
    }
    set lines [split [read $f] \n]
    close $f
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "magic"} {
        error "cannot read $name: not a Magic layout (first line '[lindex $lines 0]')"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "cannot read $name: no '<< end >>' line, the file is cut short"
    }
    set shapes 0
    set uses {}
    set number {^-?[0-9]+$}
    set n 0
    foreach line $lines {
        incr n
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            magic - timestamp - magscale - transform - box - port - string - array {}
            tech {
                if {[lindex $words 1] ne [tech name]} {
                    error "cannot read $name: drawn for kit '[lindex $words 1]', not [tech name]"
                }
            }
            << {
                set section [lindex $words 1]
                if {$section ni {end labels properties checkpaint error_p error_s error_ps}
                        && [tech layers $section] eq ""} {
                    error "cannot read $name: line $n: unknown layer '$section'"
                }
            }
            rect - tri {
                foreach v [lrange $words 1 4] {
                    if {![regexp $number $v]} {
                        error "cannot read $name: line $n: '$line'"
                    }
                }
                incr shapes
            }
            rlabel - flabel - label {
                if {[llength $words] < 7} {
                    error "cannot read $name: line $n: '$line'"
                }
            }
            use {
                set used [lindex $words 1]
                set dir [file dirname $path]
                if {[llength $words] > 3} {
                    set dir [file join $dir [lindex $words 3]]
                }
                set sub [file join $dir $used.mag]
                if {![file isfile $sub]} {
                    error "cannot read $name: it uses cell $used, which has no file"
                }
                lappend uses [file normalize $sub]
                incr shapes
            }
            default {
                error "cannot read $name: line $n: '$line'"
            }
        }
    }
    if {$shapes == 0} {
        error "cannot read $name: no geometry"
    }
    foreach sub $uses {
        set seen [read_mag $sub $seen]
    }
    return $seen
}

# Devices of a cell, flattened and extracted by Magic: a list of dicts with model, x, y
# (the lower-left corner of the channel or of the MIM layer), w, l (internal units),
# body, gate, terms (diffusions) for a MOS device, top and bottom for a MIM unit.
# Also returns the size of an internal unit in um.
proc dummies::devices {path} {
    variable work_dir
    variable flat_count
    variable mos_models
    variable cap_models
    set name [file rootname [file tail $path]]
    set top [pwd]
    file mkdir $work_dir
    set dir [file normalize $work_dir]
    # The check writes no cell: without locks it also reads a file that is open elsewhere.
    locking disable
    addpath [file dirname $path]
    load [file rootname $path] -silent
    if {[cellname list window] ne $name} {
        error "cannot read $name: Magic did not load it (a cell of that name from another file is in memory)"
    }
    set flat dummies_flat[incr flat_count]
    flatten $flat
    load $flat -silent
    if {[cellname list window] ne $flat} {
        error "cannot read $name: Magic did not flatten it"
    }
    cd $dir
    file delete -force $flat.ext
    # Distinct nodes that carry the same label would share a name in the .ext file.
    set failed [catch {
        extract unique
        extract do local
        extract no all
        extract all
    } err]
    cd $top
    if {$failed} {
        error "cannot read $name: extraction stopped: $err"
    }
    if {[catch {open [file join $dir $flat.ext]} f]} {
        error "cannot read $name: Magic wrote no extraction ($f)"
    }
    set text [read $f]
    close $f

    if {![regexp -line {^scale \S+ \S+ (\S+)} $text - lambda]} {
        error "cannot read $name: no scale line in its extraction"
    }
    set um [expr {$lambda / 100.0}]
    set out {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} { continue }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set model [lindex $words 2]
        set mos [expr {$model in $mos_models}]
        if {!$mos && $model ni $cap_models} { continue }
        lassign [lrange $words 3 4] x y
        set params {}
        set k 7
        while {$k < [llength $words] && [string index [lindex $words $k] 0] ne "\""} {
            lassign [split [lindex $words $k] =] key value
            dict set params $key $value
            incr k
        }
        set nodes [lmap w [lrange $words $k end] {expr {[string match {"*"} $w] ? [string trim $w \"] : [continue]}}]
        if {![dict exists $params w] || ![dict exists $params l] || [llength $nodes] < 3} {
            error "cannot read $name: device line not understood: $line"
        }
        set d [dict create model $model x $x y $y w [dict get $params w] l [dict get $params l]]
        if {$mos} {
            dict set d body [lindex $nodes 0]
            dict set d gate [lindex $nodes 1]
            dict set d terms [lrange $nodes 2 end]
        } else {
            dict set d top [lindex $nodes 1]
            dict set d bottom [lindex $nodes 2]
        }
        lappend out $d
    }
    return [list $out $um]
}

# Rows: MOS devices of one model and size whose channels start at one y, broken where
# the distance to the next exceeds BREAK times the line's smallest. A row holds at
# least two devices; a device alone on its line is no row.
proc dummies::rows_of {devs} {
    variable BREAK
    set lines {}
    foreach d $devs {
        if {![dict exists $d gate]} { continue }
        dict lappend lines [list [dict get $d model] [dict get $d y] [dict get $d w] [dict get $d l]] $d
    }
    set rows {}
    foreach key [lsort -index 1 -integer [dict keys $lines]] {
        set line [lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} \
                      [dict get $lines $key]]
        set pitch 0
        for {set i 1} {$i < [llength $line]} {incr i} {
            set step [expr {[dict get [lindex $line $i] x] - [dict get [lindex $line $i-1] x]}]
            if {$step > 0 && ($pitch == 0 || $step < $pitch)} { set pitch $step }
        }
        set row [list [lindex $line 0]]
        foreach d [lrange $line 1 end] {
            if {[dict get $d x] - [dict get [lindex $row end] x] > $BREAK * $pitch} {
                if {[llength $row] > 1} { lappend rows $row }
                set row {}
            }
            lappend row $d
        }
        if {[llength $row] > 1} { lappend rows $row }
    }
    return $rows
}

# A MOS dummy has its gate and both diffusions on its body's net, the row's rail.
proc dummies::is_dummy {d} {
    set rail [dict get $d body]
    if {[dict get $d gate] ne $rail} { return 0 }
    foreach t [dict get $d terms] {
        if {$t ne $rail} { return 0 }
    }
    return 1
}

# Arrays: MIM units of one model and size on a common grid, neighbours at most BREAK
# pitches apart in x and in y. An array holds at least two units.
proc dummies::arrays_of {devs} {
    variable BREAK
    set sizes {}
    foreach d $devs {
        if {![dict exists $d top]} { continue }
        dict lappend sizes [list [dict get $d model] [dict get $d w] [dict get $d l]] $d
    }
    set arrays {}
    dict for {size caps} $sizes {
        # pitches: smallest step between units of one row (x) and of one column (y)
        set px {}
        set py {}
        foreach a $caps {
            foreach b $caps {
                set dx [expr {[dict get $b x] - [dict get $a x]}]
                set dy [expr {[dict get $b y] - [dict get $a y]}]
                if {$dy == 0 && $dx > 0 && ($px eq {} || $dx < $px)} { set px $dx }
                if {$dx == 0 && $dy > 0 && ($py eq {} || $dy < $py)} { set py $dy }
            }
        }
        if {$px eq {}} { set px $py }
        if {$py eq {}} { set py $px }
        if {$px eq {}} { continue }

        # groups of neighbours
        set group [lrepeat [llength $caps] -1]
        set ngroups 0
        for {set i 0} {$i < [llength $caps]} {incr i} {
            if {[lindex $group $i] >= 0} { continue }
            lset group $i $ngroups
            set queue [list $i]
            while {[llength $queue]} {
                set j [lindex $queue 0]
                set queue [lrange $queue 1 end]
                set a [lindex $caps $j]
                for {set k 0} {$k < [llength $caps]} {incr k} {
                    if {[lindex $group $k] >= 0} { continue }
                    set b [lindex $caps $k]
                    if {abs([dict get $b x] - [dict get $a x]) <= $BREAK * $px
                            && abs([dict get $b y] - [dict get $a y]) <= $BREAK * $py} {
                        lset group $k $ngroups
                        lappend queue $k
                    }
                }
            }
            incr ngroups
        }
        for {set g 0} {$g < $ngroups} {incr g} {
            set units {}
            foreach d $caps n $group { if {$n == $g} { lappend units $d } }
            if {[llength $units] > 1} {
                lappend arrays [dict create units $units px $px py $py]
            }
        }
    }
    return $arrays
}

# Problems of one array: units off its grid, border positions empty or holding a live unit.
proc dummies::check_array {cell array um} {
    set units [dict get $array units]
    set px [dict get $array px]
    set py [dict get $array py]
    set xs [lmap d $units {dict get $d x}]
    set ys [lmap d $units {dict get $d y}]
    set x0 [tcl::mathfunc::min {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]
    set ncol [expr {round(([tcl::mathfunc::max {*}$xs] - $x0) / double($px)) + 1}]
    set nrow [expr {round(([tcl::mathfunc::max {*}$ys] - $y0) / double($py)) + 1}]
    set place [format "array of %d x %d at (%.3f, %.3f) um" $ncol $nrow [expr {$x0 * $um}] [expr {$y0 * $um}]]
    set out {}
    set at {}
    foreach d $units {
        set col [expr {round(([dict get $d x] - $x0) / double($px))}]
        set row [expr {round(([dict get $d y] - $y0) / double($py))}]
        if {abs($x0 + $col * $px - [dict get $d x]) > 1 || abs($y0 + $row * $py - [dict get $d y]) > 1} {
            lappend out [format "%s: %s: unit at (%.3f, %.3f) um is off the array's grid" \
                             $cell $place [expr {[dict get $d x] * $um}] [expr {[dict get $d y] * $um}]]
            continue
        }
        dict set at $col,$row $d
    }
    for {set row 0} {$row < $nrow} {incr row} {
        for {set col 0} {$col < $ncol} {incr col} {
            if {$row > 0 && $row < $nrow - 1 && $col > 0 && $col < $ncol - 1} { continue }
            set x [expr {($x0 + $col * $px) * $um}]
            set y [expr {($y0 + $row * $py) * $um}]
            if {![dict exists $at $col,$row]} {
                lappend out [format "%s: %s: no dummy unit at the border, column %d row %d, (%.3f, %.3f) um" \
                                 $cell $place $col $row $x $y]
                continue
            }
            set d [dict get $at $col,$row]
            if {[dict get $d top] ne [dict get $d bottom]} {
                lappend out [format "%s: %s: border unit at column %d row %d, (%.3f, %.3f) um, is live: top plate %s, bottom plate %s" \
                                 $cell $place $col $row $x $y [dict get $d top] [dict get $d bottom]]
            }
        }
    }
    return $out
}

# Check one cell. Returns a dict: cell, rows, arrays and failures (one line each).
proc dummies::check_cell {arg} {
    set cell [file rootname [file tail $arg]]
    if {[catch {
        set path [resolve $arg]
        read_mag $path
        lassign [devices $path] devs um
        set failures {}

        # rows of transistors
        set rows [rows_of $devs]
        foreach row $rows {
            set y [format %.3f [expr {[dict get [lindex $row 0] y] * $um}]]
            foreach end {left right} d [list [lindex $row 0] [lindex $row end]] {
                if {[is_dummy $d]} { continue }
                lappend failures [format "%s: row at y = %s um: no dummy at the %s end (%s at x = %.3f um is live: gate %s, diffusions %s, body %s)" \
                                      $cell $y $end [dict get $d model] [expr {[dict get $d x] * $um}] \
                                      [dict get $d gate] [join [dict get $d terms] " and "] [dict get $d body]]
            }
        }

        # capacitor arrays
        set arrays [arrays_of $devs]
        foreach array $arrays {
            lappend failures {*}[check_array $cell $array $um]
        }
    } err]} {
        return [dict create cell $cell rows 0 arrays 0 failures [list "$cell: $err"]]
    }
    return [dict create cell $cell rows [llength $rows] arrays [llength $arrays] failures $failures]
}

# Check every argument; print a line a failure, a line a leaf and a summary. Returns
# the number of failures.
proc dummies::run {args} {
    set cells 0
    set leaves 0
    set rows 0
    set arrays 0
    set failed 0
    foreach arg $args {
        set r [check_cell $arg]
        incr cells
        incr rows [dict get $r rows]
        incr arrays [dict get $r arrays]
        foreach line [dict get $r failures] {
            puts "dummies: FAIL $line"
            incr failed
        }
        if {[dict get $r failures] eq {} && [dict get $r rows] == 0 && [dict get $r arrays] == 0} {
            puts "dummies: leaf [dict get $r cell]: no rows and no capacitor array"
            incr leaves
        }
    }
    if {$cells == 0} {
        puts "dummies: FAIL no cell given"
        incr failed
    }
    puts [format "dummies: %s, cells: %d (leaves: %d), rows: %d, capacitor arrays: %d, failures: %d" \
              [expr {$failed ? "FAIL" : "PASS"}] $cells $leaves $rows $arrays $failed]
    return $failed
}

# magic -dnull -noconsole -rcfile <kit rc> checks/dummies.tcl CELL ...
set dummies::script [file normalize [info script]]
set dummies::at [lsearch -exact [lmap a $argv {file normalize $a}] $dummies::script]
if {$dummies::at >= 0} {
    if {[catch {dummies::run {*}[lrange $argv [expr {$dummies::at + 1}] end]} dummies::failed]} {
        puts "dummies: FAIL the check stopped: $dummies::failed"
        exit 2
    }
    exit [expr {$dummies::failed ? 1 : 0}]
}
