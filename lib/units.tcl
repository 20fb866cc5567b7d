# mudlark-tiles: the table of unit devices. Every matched device of a block is 1 to 4
# units (architecture, section 4). One finger a unit, so each unit extracts as one
# PSP instance and the simulated instance count equals the unit count.
#
#   name  w (um)  l (um)  what it is for
#   wi    16      5       weak-inversion matching unit: 80 um2, W/L = 3.2 (input pairs, comparator)
#   ml    4       20      long-L mirror unit: 80 um2, W/L = 0.2 (mirrors toward strong inversion)
#   nl    0.5     50      narrow long N unit: 25 um2, W/L = 0.01, for N devices at a few nA
#                         (0.38 nA at V_GS = 0 at ff_85 against 5.4 nA for ml); N only
#   cn    8       4       N cascode unit: W/L = 2, 200 times nl's, so that a cascode sharing its
#                         gate with an nl sink holds the sink at UT ln(200 I_sink/I_cascode); N only
#   cp    1       5       P cascode unit: W/L = 0.2 as ml, with a quarter of its drain; P only
#   lg    20      1       log element of the photoreceptor: W/L = 20, in or near weak inversion
#                         from 10 nA to 15 uA; N only
#   pl    0.4     40      narrow long P unit: nl's W/L = 0.01, in moderate inversion at a few nA,
#                         for the bias reference's triode device and its gate diode; P only
#   vl    0.5     200     very long narrow N unit: 100 um2, W/L = 0.0025, a trip-mirror candidate
#                         with a third of nl's current at V_GS = 0 (0.13 nA at ff_85); N only
#
# The capacitor unit is one cap_cmim of CAP_SIDE x CAP_SIDE um: 10 x 10, 151.6 fF
# (1.5 fF/um2 and 40 aF/um of edge in the kit's model).

namespace eval tiles {
    variable units {
        wi {w 16.0 l 5.0}
        ml {w 4.0 l 20.0}
        nl {w 0.5 l 50.0 types n}
        cn {w 8.0 l 4.0 types n}
        cp {w 1.0 l 5.0 types p}
        lg {w 20.0 l 1.0 types n}
        pl {w 0.4 l 40.0 types p}
        vl {w 0.5 l 200.0 types n}
    }
    variable CAP_SIDE 10.0
}
