# Run by `make layout`: magic -dnull -noconsole -rcfile <kit rc> scripts/layout.tcl
# Draws every cell into build/mag and build/gds, and each netlist into build/spice.
if {[catch {
    source lib/cells.tcl
    set made [tiles::build_all]
    puts "layout: drew [llength $made] cells: $made"
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
