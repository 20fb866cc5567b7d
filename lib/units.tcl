# mudlark-tiles: the table of unit devices. Every matched device of a block is 1 to 4
# units (architecture, section 4). One finger a unit, so each unit extracts as one
# PSP instance and the simulated instance count equals the unit count.
#
#   name  w (um)  l (um)  what it is for
#   wi    16      5       weak-inversion matching unit: 80 um2, W/L = 3.2 (input pairs, comparator)
#   ml    4       20      long-L mirror unit: 80 um2, W/L = 0.2 (mirrors toward strong inversion)

namespace eval tiles {
    variable units {
        wi {w 16.0 l 5.0}
        ml {w 4.0 l 20.0}
    }
}
