# Layouts for tests/latchup.test, painted by hand (Magic Tcl): latchup_cases DIR writes each
# case to DIR/NAME.gds (and DIR/NAME.mag). A tie is p+ tap (psd) in the substrate; N+Activ is
# bare n diffusion (ndiff), 1 um wide. The distances in the comments are the hand figures
# that the tests expect: from the farthest corner or edge of the N+Activ to the nearest tie.

# The painting helpers are tests/cases/rings.tcl's (case_rect, case_new, case_save), which
# tests/latchup.test sources first; each case is also written as GDS beside its .mag.
proc lu_save {dir name} {
    case_save $dir $name
    set top [pwd]
    cd $dir
    gds write $name.gds
    cd $top
}

# A tie bar from (0, 0) to (x1, 0.3), and an N+Activ column at x0 .. x0 + 1 whose top
# edge lies far um above the bar's top (its bottom 0.6 um above it).
proc lu_bar {x1} {
    case_rect psd 0 0 $x1 0.3
}
proc lu_column {x0 far} {
    case_rect ndiff $x0 0.9 [expr {$x0 + 1.0}] [expr {0.3 + $far}]
}

proc latchup_cases {dir} {
    file mkdir $dir
    # one column: 10.6, exactly 20.0, and 20.005 um (one grid step past LU.b)
    foreach {name far} {lu_within 10.6 lu_at 20.0 lu_past 20.005} {
        case_new $name
        lu_bar 2.0
        lu_column 0.5 $far
        lu_save $dir $name
    }
    # two columns over one bar, the farther first or second: 18.0 and 15.0 um
    foreach {name a b} {lu_order_ab 18.0 15.0 lu_order_ba 15.0 18.0} {
        case_new $name
        lu_bar 4.0
        lu_column 0.5 $a
        lu_column 2.5 $b
        lu_save $dir $name
    }
    # two columns both past LU.b: 21.0 and 20.5 um, in both orders
    foreach {name a b} {lu_past_ab 21.0 20.5 lu_past_ba 20.5 21.0} {
        case_new $name
        lu_bar 4.0
        lu_column 0.5 $a
        lu_column 2.5 $b
        lu_save $dir $name
    }
    # a diagonal: a tie of 0.3 x 0.3 um at the origin and a 1 x 1 um N+Activ whose near
    # corner is (9, 12) um from the tie's corner (15 um) and far corner (10, 13) um from it:
    # sqrt(269) = 16.4012 um
    case_new lu_diagonal
    case_rect psd 0 0 0.3 0.3
    case_rect ndiff 9.3 12.3 10.3 13.3
    lu_save $dir lu_diagonal
    # an n-well tap 30 um from every tie counts for nothing: only the 10.6 um column counts
    case_new lu_nwell
    lu_bar 2.0
    lu_column 0.5 10.6
    case_rect nwell 29.5 29.5 32.5 32.5
    case_rect nsd 30.0 30.0 32.0 32.0
    lu_save $dir lu_nwell
    # a tie that is no box: the triangle (2, 0), (0, 2), (2, 2) um and a column from y = 3
    # to 8 um over x = 0 to 1, whose top corners lie 6 um above the triangle's top edge
    case_new lu_triangle
    box 0um 0um 2um 2um
    splitpaint ne psd
    case_rect ndiff 0 3 1 8
    lu_save $dir lu_triangle
    # N+Activ and no tie at all
    case_new lu_notie
    lu_column 0.5 5.0
    lu_save $dir lu_notie
    # a tie and no N+Activ
    case_new lu_none
    lu_bar 2.0
    case_rect m1 0 0 2.0 0.3
    lu_save $dir lu_none
}
